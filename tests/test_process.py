"""Logged tool runs of the command benches: output, exit code, time-out and a missing tool."""
import pytest

from tabard import process


class StepError(RuntimeError):
    pass


def test_output_is_logged_and_returned(tmp_path):
    text = process.run_logged(["sh", "-c", "echo made"], tmp_path, tmp_path / "step.log", 10, StepError)
    assert text == "made\n" and (tmp_path / "step.log").read_text() == "made\n"


def test_non_zero_exit_raises_with_the_log_tail(tmp_path):
    with pytest.raises(StepError, match="exited with code 3(.|\n)*broken"):
        process.run_logged(["sh", "-c", "echo broken; exit 3"], tmp_path, tmp_path / "step.log", 10, StepError)


def test_time_out_raises(tmp_path):
    with pytest.raises(StepError, match="ran past 1 s"):
        process.run_logged(["sleep", "5"], tmp_path, tmp_path / "step.log", 1, StepError)


def test_missing_tool_raises(tmp_path):
    with pytest.raises(StepError, match="not installed"):
        process.run_logged(["no-such-tool"], tmp_path, tmp_path / "step.log", 10, StepError)
