"""stability bench: mu factor from 10 MHz to 10 GHz at every calibration code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import bench, sparams, wrdata  # noqa: E402

CODES = range(32)


def main():
    setting = bench.Setting()
    held = (bench.ROOT / "rtl/cal_sar_held.spice").read_text()
    sweeps = []
    for code in CODES:
        sweeps.append(f"{bench.hold(setting.vdd, code=code)}\nsp dec 50 10meg 10g\nwrdata code{code}.txt s_1_1 s_1_2 s_2_1 s_2_2")
    deck = f"""{bench.netlist(setting, held)}
.param held_code0=0 held_code1=0 held_code2=0 held_code3=0 held_code4=1 held_replica=0
{bench.sources('''vreset rst_n 0 {vdd}
venable en 0 {vdd}
vstart cal_start 0 0''')}
vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 port_out 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc"""
    bench.run(setting, "stability", deck)
    least = []
    for code in CODES:
        net = sparams.network(setting.folder / f"code{code}.txt")
        least.append(float(np.min(sparams.mu(net))))
    worst = int(np.argmin(least))
    bench.report({"mu_min": least[worst], "mu_min_code": worst})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, wrdata.TableError, ValueError) as error:
        sys.exit(f"stability: {error}")
