"""Summary parsing of the logic bench on known, garbled and missing testbench output."""

import pytest

from bench_module import load

logic = load("logic")
FULL = logic.CHECKS


def output(checks=FULL, failed=0, fail_lines=0):
    lines = [f"FAIL 100.000 ns, scene {index}: code=10000" for index in range(fail_lines)]
    lines.append(f"logic bench: {checks} checks, {failed} failures, 25472 clock edges")
    lines.append("- S i m u l a t i o n   R e p o r t")
    return "\n".join(lines) + "\n"


def test_a_known_summary_gives_its_failures():
    assert logic.failures(output(), "icarus") == 0
    assert logic.failures(output(failed=2, fail_lines=3), "icarus") == 2
    assert logic.unknown_outputs("reset test: 0 unknown output bits in 18 samples\n") == 0
    assert logic.unknown_outputs("unknown step = x\nreset test: 1 unknown output bits in 18 samples\n") == 1


def test_a_garbled_summary_fails():
    for text in ["logic bench: 2967 checks, x failures, 25472 clock edges\n",
                 "logic bench: 2967 checks, 0 failures\n",
                 "logic bench: 2967 checks, 0 failures, 25472 clock edges trailing\n"]:
        with pytest.raises(logic.LogicError, match="garbled"):
            logic.failures(text, "icarus")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.unknown_outputs("reset test: none unknown\n")


def test_a_missing_or_doubled_summary_fails():
    with pytest.raises(logic.LogicError, match="0 summary lines"):
        logic.failures("FAIL 100.000 ns, scene: code=10000\n", "verilator")
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.failures(output() + output(), "verilator")
    with pytest.raises(logic.LogicError, match="0 summary lines"):
        logic.unknown_outputs("")


def test_a_short_run_or_disagreeing_count_fails():
    with pytest.raises(logic.LogicError, match="checks ran"):
        logic.failures(output(checks=FULL - 1), "icarus")
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.failures(output(failed=0, fail_lines=1), "icarus")
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.failures(output(failed=2, fail_lines=1), "icarus")
    with pytest.raises(logic.LogicError, match="samples"):
        logic.unknown_outputs("reset test: 0 unknown output bits in 12 samples\n")


def test_a_missing_simulator_or_folder_fails(tmp_path, monkeypatch):
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.run(["nosim_no_such_simulator", "-V"], tmp_path, "missing", 5)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.LogicError, match="SIGNOFF_DIR"):
        logic.main()
