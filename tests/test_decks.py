"""Digital inputs of the top level and of the benches pass through kit cells."""
import re
from pathlib import Path

from tabard import bench

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ("clk", "rst_n", "en", "cal_start")
BUFFER = "sky130_fd_sc_hd__buf_2"


def elements(text):
    """(name, nodes) of each element line, continuation lines joined; .control sections left out."""
    text = re.sub(r"(?ims)^\.control.*?^\.endc", "", text)
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "vierscx" and not line.startswith("*"):
            found.append((words[0].lower(), [word.lower() for word in words[1:]]))
    return found


def driven_by_buffers(text, nets):
    """Each net's only source is the output of a kit buffer, and no v, e or s element touches it."""
    for name, nodes in elements(text):
        if name[0] == "x" and nodes and nodes[-1] == BUFFER:
            continue
        if name[0] in "ves":
            touched = set(nodes[:4] if name[0] != "v" else nodes[:2]) & set(nets)
            assert not touched, f"{name} drives {touched} directly"
    outputs = [nodes[5] for name, nodes in elements(text) if name[0] == "x" and nodes and nodes[-1] == BUFFER]
    for net in nets:
        assert outputs.count(net) == 1, f"{net} is the output of {outputs.count(net)} kit buffers"


def test_the_top_level_receives_each_digital_input_with_one_kit_buffer():
    text = (ROOT / "ip/tabard_lna.spice").read_text()
    body = text[text.lower().index(".subckt"):]
    for port in ("rst_n", "en", "cal_start"):
        users = [(name, nodes) for name, nodes in elements(body) if port in nodes[:-1]]
        assert len(users) == 1, f"{port} reaches {[name for name, _ in users]}"
        name, nodes = users[0]
        assert nodes[-1] == BUFFER and nodes[0] == port and nodes[1:5] == ["vss", "vss", "vccd", "vccd"]


def test_the_command_benches_drive_the_ports_through_kit_buffers_in_one_order():
    calibration = bench.sources(reset="pwl(0 0 100n 0 101n {vdd})", enable="{vdd}", start="0")
    held = bench.sources(reset="{vdd}", enable="{vdd}", start="0")
    driven_by_buffers(calibration, INPUTS)
    assert [name for name, _ in elements(calibration)] == [name for name, _ in elements(held)]


def test_the_decks_drive_the_ports_through_kit_buffers():
    for deck in ("wake.sp", "powerdown.sp"):
        driven_by_buffers((ROOT / "benches" / deck).read_text(), INPUTS)
    driven_by_buffers((ROOT / "benches/startup.sp").read_text(), ("en",))
