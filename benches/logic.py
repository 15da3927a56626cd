"""logic bench: cal_sar's self-checking testbench in Icarus Verilog and in Verilator, and its reset test in Icarus."""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import process  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/cal_sar.sv"
TESTBENCH = ROOT / "benches/logic/cal_sar_tb.sv"
RESET_TEST = ROOT / "benches/logic/cal_sar_reset_tb.sv"
# what the testbench and the reset test run in full
CHECKS = 4708
RESET_SAMPLES = 18
SUMMARY = re.compile(r"logic bench: (\d+) checks, (\d+) failures, (\d+) clock edges")
RESET_SUMMARY = re.compile(r"reset test: (\d+) unknown output bits in (\d+) samples")
# Backstops only: both testbenches bound themselves by clock edges and simulated time.
BUILD_SECONDS = 900
RUN_SECONDS = 300


class LogicError(RuntimeError):
    pass


def run(command, folder, name, seconds):
    """Run one step in the folder, its output in NAME.log; return the output. A failed step raises."""
    return process.run_logged(command, folder, folder / f"{name}.log", seconds, LogicError)


def summary_line(output, prefix, pattern, name):
    lines = [line.strip() for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise LogicError(f"{name}: {len(lines)} summary lines, not one")
    found = pattern.fullmatch(lines[0])
    if not found:
        raise LogicError(f"{name}: garbled summary '{lines[0]}'")
    return [int(value) for value in found.groups()]


def failures(output, name):
    """Failed checks from the testbench's summary, which must cover every check and agree with the FAIL lines."""
    checks, failed, _ = summary_line(output, "logic bench:", SUMMARY, name)
    if checks < CHECKS:
        raise LogicError(f"{name}: {checks} checks ran, expected {CHECKS}")
    reported = sum(line.startswith("FAIL ") for line in output.splitlines())
    if reported < failed or (reported and not failed):
        raise LogicError(f"{name}: {failed} failures in the summary against {reported} FAIL lines")
    return failed


def unknown_outputs(output):
    unknown, samples = summary_line(output, "reset test:", RESET_SUMMARY, "reset test")
    if samples < RESET_SAMPLES:
        raise LogicError(f"reset test: {samples} samples, expected {RESET_SAMPLES}")
    return unknown


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("run this bench through signoff: SIGNOFF_DIR not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    times = {}

    start = time.monotonic()
    run(["iverilog", "-g2012", "-o", "cal_sar_tb.vvp", str(TESTBENCH), str(RTL)], folder, "icarus_build", BUILD_SECONDS)
    icarus = failures(run(["vvp", "-n", "cal_sar_tb.vvp"], folder, "icarus", RUN_SECONDS), "icarus")
    times["icarus"] = time.monotonic() - start

    # ZERODLY only notes that a computed delay could be zero; none of the testbench's is.
    start = time.monotonic()
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-ZERODLY", "--top-module", "cal_sar_tb",
         "-Mdir", "verilator", "-o", "cal_sar_tb", str(TESTBENCH), str(RTL)], folder, "verilator_build", BUILD_SECONDS)
    built = time.monotonic()
    verilator = failures(run([str(folder / "verilator/cal_sar_tb")], folder, "verilator", RUN_SECONDS), "verilator")
    times["verilator build"] = built - start
    times["verilator"] = time.monotonic() - built

    start = time.monotonic()
    run(["iverilog", "-g2012", "-o", "cal_sar_reset_tb.vvp", str(RESET_TEST), str(RTL)], folder, "reset_build",
        BUILD_SECONDS)
    unknown = unknown_outputs(run(["vvp", "-n", "cal_sar_reset_tb.vvp"], folder, "reset", RUN_SECONDS))
    times["reset test"] = time.monotonic() - start

    print(f"failures = {icarus + verilator}")
    print(f"unknown_outputs = {unknown}")
    print("logic: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in times.items()), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")
