"""Decks of the command benches: signoff's header and cells, the top level, the board and ngspice runs."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|undefined parameter|too (few|many) parameters", re.I | re.M)
PORTS = "rf_in rf_out vdda vccd 0 clk rst_n en cal_start gain_low cal_done code0 code1 code2 code3 code4"
BOARD = """* board at each port: 50 ohm, 100 pF DC block, 100 fF pad
cblock_in port_in rf_in 100p
cpad_in rf_in 0 100f
cpad_out rf_out 0 100f
cblock_out rf_out port_out 100p
"""


class BenchError(RuntimeError):
    pass


class Setting:
    """What signoff tells a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"run this bench through signoff: {' '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")


def kit_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def logic_model(setting):
    """The compiled cal_sar, linked into the run folder under a lower-case name (ngspice lowers sim_args).

    CAL_SAR_VVP names another compiled view, such as the routed netlist, in place of the RTL's.
    """
    other = os.environ.get("CAL_SAR_VVP")
    built = ROOT / other if other else ROOT / "build/rtl/cal_sar.vvp"
    if not built.is_file():
        raise BenchError(f"{built} is missing: " + ("check CAL_SAR_VVP" if other else "run make rtl"))
    link = setting.folder / "cal_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    text = (ROOT / "rtl/cal_sar_cosim.spice").read_text()
    return text.replace('"$ROOT/build/rtl/cal_sar.vvp"', '"./cal_sar.vvp"')


def netlist(setting, logic):
    """Header, cells, kit cells, top level and the logic's view: the same text, in the same order, for every run."""
    return "\n".join([
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f'.include "{kit_cells()}"',
        f'.include "{ROOT / "ip/tabard_lna.spice"}"',
        logic,
        f"xdut {PORTS} tabard_lna",
    ])


def sources(reset, enable, start):
    """Supplies, the board, and the clock and logic inputs through kit buffers on a driver supply of their own.

    reset, enable and start are the waveforms of rst_n, en and cal_start at the buffers' inputs; gain_low is held
    low, and a held logic's mode is set by held_low_gain instead.
    """
    return f"""vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vdriver driver 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} 20n 1n 1n 24n 50n)
xclock clock_source 0 0 driver driver clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 {reset}
xreset reset_source 0 0 driver driver rst_n sky130_fd_sc_hd__buf_2
venable enable_source 0 {enable}
xenable enable_source 0 0 driver driver en sky130_fd_sc_hd__buf_2
vstart start_source 0 {start}
xstart start_source 0 0 driver driver cal_start sky130_fd_sc_hd__buf_2
vgain gain_source 0 0
xgain gain_source 0 0 driver driver gain_low sky130_fd_sc_hd__buf_2
{BOARD}"""


def held_parameters(code, replica, low_gain=0):
    """The .param line that sets the held logic's outputs."""
    bits = " ".join(f"held_code{bit}={(code >> bit) & 1}" for bit in range(5))
    return f".param {bits} held_replica={replica} held_low_gain={low_gain}"


def held(code, replica, low_gain=0):
    """Deck lines of a small-signal run: the held logic's starting outputs, its inputs and the two ports."""
    return "\n".join([
        held_parameters(code, replica, low_gain),
        sources(reset="{vdd}", enable="{vdd}", start="0"),
        "vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 port_out 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ])


def hold(vdd, code=None, replica=None, low_gain=None):
    """.control lines that move the held logic outputs. alterparam would need the circuit parsed again."""
    lines = []
    if low_gain is not None:
        lines.append(f"alter @v.xdut.xsar.vlow_gain[dc] = {vdd * low_gain}")
    if code is not None:
        lines += [f"alter @v.xdut.xsar.vcode{bit}[dc] = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    if replica is not None:
        lines += [f"alter @v.xdut.xsar.{name}[dc] = {vdd * replica}" for name in ("vrep_en", "vsample")]
    return "\n".join(lines)


def run(setting, name, text):
    """Run one deck in the bench's folder; return its log. Any ngspice error raises."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"* tabard-lna {name} at {setting.corner or 'no corner'}\n{text}\n.end\n")
    log = setting.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    found = ERRORS.search(output)
    if done.returncode or found:
        raise BenchError(f"ngspice {name}: {found[0].strip() if found else f'exit code {done.returncode}'}; see {log}")
    return output


def printed(log, label):
    """The number of the first line 'label = number' that ngspice's print wrote in a log."""
    for line in log.splitlines():
        left, equals, right = line.partition(" = ")
        if equals and left.strip().lower() == label.lower():
            try:
                return float(right.split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"'{line.strip()}' holds no number") from None
    raise BenchError(f"no line '{label} = number' in the log")


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
