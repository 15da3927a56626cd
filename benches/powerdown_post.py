"""Code held through the power-down bench's sleep, after the calibration that precedes it."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import envelope, wrdata  # noqa: E402


def measure(table, vdd):
    """The code held from the sleep to the end of the record, checked to come from a finished calibration."""
    time, half = table["time"], vdd / 2
    sleeps = envelope.crossings(time, table["v(en)"], half, falling=True)
    if len(sleeps) != 1:
        raise ValueError(f"en fell {len(sleeps)} times, not once")
    finished = envelope.crossings(time, table["v(cal_done)"], half)
    if len(finished) != 1 or finished[0] > sleeps[0]:
        raise ValueError("cal_done did not rise exactly once before the sleep")
    asleep = time >= sleeps[0]
    code = 0
    for bit in range(5):
        level = table[f"v(code{bit})"][asleep]
        if np.any(level > half) and np.any(level < half):
            raise ValueError(f"code{bit} changed during the sleep")
        code |= int(level[-1] > half) << bit
    if table["v(cal_done)"][-1] < half:
        raise ValueError("cal_done is low at the end, so the code was not kept")
    return code


def main():
    table, vdd = wrdata.bench_record("powerdown.txt")
    print(f"code = {measure(table, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (wrdata.TableError, ValueError) as error:
        sys.exit(f"powerdown: {error}")
