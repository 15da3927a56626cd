"""Settling of the bias reference current after the supply ramp and after the enable edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import edges, envelope, wrdata  # noqa: E402

# each settling record ends this long before the next event or the end of the run
GUARD_S = 10e-9


def measure(table, vdd):
    """{figure: value} of both events, found in the record: the ramp of vdda, then en falling and rising."""
    time = table["time"]
    ramp = edges.ramp_start(time, table["v(vdda)"])
    sleep, wake = edges.sleep_and_wake(time, table["v(en)"], vdd / 2)
    if not ramp < sleep:
        raise ValueError("en fell before the supply ramp")
    values = {}
    for name, event, end in (("ramp", ramp, sleep - GUARD_S), ("enable", wake, time[-1] - GUARD_S)):
        final, settle = envelope.settle_of(time, table["reference"], event, end=end)
        if final <= 0:
            raise ValueError(f"no reference current after the {name}")
        values[f"{name}_reference_ua"] = final * 1e6
        values[f"{name}_settle_ns"] = settle * 1e9
    return values


def main():
    table, vdd = wrdata.bench_record("startup.txt")
    values = measure(table, vdd)
    for name in ("ramp", "enable"):
        print(f"{name}_reference_ua = {values[f'{name}_reference_ua']:.4f}")
        print(f"{name}_settle_ns = {values[f'{name}_settle_ns']:.3f}")
        print(f"settle_ns = {values[f'{name}_settle_ns']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wrdata.TableError, ValueError) as error:
        sys.exit(f"startup: {error}")
