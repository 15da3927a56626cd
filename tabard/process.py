"""Tool runs of the command benches: the output in a log file, a time limit, and a failure that says why."""

import shutil
import subprocess

TAIL_LINES = 20


def tail(path):
    return "\n".join(path.read_text(errors="replace").splitlines()[-TAIL_LINES:])


def run_logged(command, folder, log, seconds, error, environment=None):
    """Run a command in the folder with its output in log; return the output.

    A tool missing from PATH, a time-out or a non-zero exit raises error, with the end of the log.
    """
    if shutil.which(command[0]) is None:
        raise error(f"{command[0]} is not installed or not executable")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise error(f"{log.stem} ran past {seconds} s; see {log}") from None
    if done.returncode:
        raise error(f"{log.stem} exited with code {done.returncode}; see {log}\n{tail(log)}")
    return log.read_text(errors="replace")
