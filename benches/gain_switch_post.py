"""Settling of the 1 GHz gain after each edge of gain_low, from the gain switch bench's transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import envelope, wrdata  # noqa: E402

TONE_HZ = 1e9


def edges_of(time, value, level):
    """(rise, fall): the one rising edge of gain_low and the one falling edge after it."""
    rises = envelope.crossings(time, value, level)
    falls = envelope.crossings(time, value, level, falling=True)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError(f"gain_low rose {len(rises)} and fell {len(falls)} times, not once each in that order")
    return float(rises[0]), float(falls[0])


def measure(table, vdd):
    """Final gain and settling time after each edge: low gain after the rise, high gain after the fall."""
    time = table["time"]
    half = vdd / 2
    rise, fall = edges_of(time, table["v(gain_low)"], half)
    if np.interp(rise - 10e-9, time, table["v(cal_done)"]) < half:
        raise ValueError("cal_done was not high before gain_low rose, so the mode changed before calibration ended")
    found = {}
    for name, start, end in (("low", rise, fall), ("high", fall, time[-1])):
        starts = np.arange(start, end - 1 / TONE_HZ, 1 / TONE_HZ)
        gain = envelope.gain_db(time, table["v(tone)"], table["v(port_out)"], TONE_HZ, starts)
        found[name] = envelope.settle_time(starts, gain, start)
    return found


def main():
    table, vdd = wrdata.bench_record("gain_switch.txt")
    found = measure(table, vdd)
    for name, (final, settle) in found.items():
        print(f"gain_{name}_db = {final:.4f}")
        print(f"settle_{name}_ns = {settle * 1e9:.3f}")
    print(f"settle_ns = {max(settle for _, settle in found.values()) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wrdata.TableError, ValueError) as error:
        sys.exit(f"gain_switch: {error}")
