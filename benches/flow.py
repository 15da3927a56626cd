"""flow bench: cal_sar through the stock flow on sky130hd, then the routed layout timed one Liberty corner at a time."""

import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import process  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow/cal_sar"
CONFIG = DESIGN / "config.mk"
INSTALLED_FLOW = Path("/opt/orfs/flow")
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
FLOW_SECONDS = 25 * 60
TOOL_SECONDS = 5 * 60
RESULT = re.compile(r"^result (\w+) (\S+)\s*$", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)")


class FlowError(RuntimeError):
    pass


def flow_home():
    named = os.environ.get("FLOW_HOME")
    if named:
        home = Path(named)
    elif INSTALLED_FLOW.is_dir():
        home = INSTALLED_FLOW
    else:
        raise FlowError(f"FLOW_HOME is not set and {INSTALLED_FLOW} does not exist")
    if not (home / "Makefile").is_file():
        raise FlowError(f"{home} holds no Makefile of the flow")
    return home


def check_tools():
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")


class Flow:
    """One run of the stock flow, with every output under the bench's own folder."""

    def __init__(self, home, folder):
        self.home = home
        self.folder = folder
        self.work = folder / "orfs"
        self.environment = {**os.environ, "FLOW_HOME": str(home)}

    def make(self, targets, log, seconds):
        command = ["make", "-f", str(self.home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={self.work}", *targets]
        return process.run_logged(command, self.folder, log, seconds, FlowError, self.environment)

    def variables(self, names):
        """Values of the flow's own variables, as it resolves them for this design."""
        text = self.make([f"print-{name}" for name in names], self.folder / "variables.log", TOOL_SECONDS)
        values = {}
        for line in text.splitlines():
            name, colon, value = line.partition(": ")
            if colon and name in names:
                values[name] = value.strip()
        missing = [name for name in names if not values.get(name)]
        if missing:
            raise FlowError(f"the flow gave no value for {' '.join(missing)}")
        return values


def openroad(folder, script, name, environment):
    log = folder / f"{name}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(script)]
    text = process.run_logged(command, folder, log, TOOL_SECONDS, FlowError, {**os.environ, **environment})
    results = {}
    for key, value in RESULT.findall(text):
        try:
            results[key] = float(value)
        except ValueError:
            raise FlowError(f"openroad {name}: '{key} {value}' holds no number") from None
        if not math.isfinite(results[key]) or abs(results[key]) > 1e6:
            raise FlowError(f"openroad {name}: {key} is {value}, so nothing was timed")
    return results


def need(results, key, name):
    if key not in results:
        raise FlowError(f"openroad {name} printed no {key}")
    return results[key]


def route_violations(flow_dirs):
    """Violations of the detailed router, from its report and from the last count in its log."""
    report = Path(flow_dirs["REPORTS_DIR"]) / "5_route_drc.rpt"
    log = Path(flow_dirs["LOG_DIR"]) / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.M))
    counts = ROUTER_COUNT.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no 'Number of violations' line in {log}")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counted {counts[-1]} violations and listed {listed} in {report}")
    return listed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise FlowError("run this bench through signoff: SIGNOFF_DIR not set")
    folder = folder.resolve()
    check_tools()
    flow = Flow(flow_home(), folder)
    shutil.rmtree(flow.work, ignore_errors=True)

    # flow
    started = time.monotonic()
    flow.make(["finish"], folder / "flow.log", FLOW_SECONDS)
    print(f"flow: finished in {time.monotonic() - started:.0f} s", file=sys.stderr)
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    found = flow.variables(names)
    results = Path(found["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # timing, one corner a session
    setup, hold = [], []
    for corner in CORNERS:
        libraries = found[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"{corner} corner: expected one Liberty file, found '{' '.join(libraries)}'")
        timed = openroad(folder, DESIGN / "timing.tcl", f"timing_{corner}",
                         {"LIBERTY": libraries[0], "RESULTS_DIR": str(results),
                          "SDC_PATH": str(DESIGN / "constraint.sdc")})
        bare = need(timed, "unannotated", f"timing_{corner}")
        if bare:
            raise FlowError(f"{corner} corner: {bare:.0f} loaded drivers have no parasitics")
        setup.append(need(timed, "setup_slack_ns", f"timing_{corner}"))
        hold.append(need(timed, "hold_slack_ns", f"timing_{corner}"))

    # routing and antennas
    antennas = openroad(folder, DESIGN / "antennas.tcl", "antennas", {"RESULTS_DIR": str(results)})
    violations = route_violations(found) + int(need(antennas, "antenna_nets", "antennas"))

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
