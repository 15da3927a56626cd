import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sweep_tables  # noqa: E402
from tabard import bench  # noqa: E402


def write_log(folder, run, code):
    path = folder / "spec" / "lna" / run
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"cal_cycles = 26.4\ncode = {code}\ns21_min_db = 11.2\n")


def test_code_spread_lists_the_samples_in_order(tmp_path):
    write_log(tmp_path, "tt", 11)
    for sample, code in ((1, 12), (2, 9), (10, 13)):
        write_log(tmp_path, f"tt_sample_{sample}", code)
    text = sweep_tables.code_spread(tmp_path, ["tt"])
    assert "tt: nominal 11, 3 samples from 9 to 13: 12 9 13" in text


def test_code_spread_without_samples_fails(tmp_path):
    write_log(tmp_path, "tt", 11)
    with pytest.raises(bench.BenchError):
        sweep_tables.code_spread(tmp_path, ["tt"])
