"""Gain at 1 GHz after the wake and its settling time, from the wake bench's transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import edges, envelope, wrdata  # noqa: E402

TONE_HZ = 1e9


def measure(table, vdd):
    """(final gain in dB, settling time in s) from the record; the sleep and the wake are the edges of en."""
    time = table["time"]
    half = vdd / 2
    sleep, wake = edges.sleep_and_wake(time, table["v(en)"], half)
    done = np.interp([sleep - 10e-9, time[-1]], time, table["v(cal_done)"])
    if np.any(done < half):
        raise ValueError("cal_done was not high before the sleep and at the end, so no calibrated code was kept")
    starts = np.arange(wake, time[-1] - 1 / TONE_HZ, 1 / TONE_HZ)
    gain = envelope.gain_db(time, table["v(tone)"], table["v(port_out)"], TONE_HZ, starts)
    return envelope.settle_time(starts, gain, wake)


def main():
    table, vdd = wrdata.bench_record("wake.txt")
    final, settle = measure(table, vdd)
    print(f"gain_db = {final:.4f}")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wrdata.TableError, ValueError) as error:
        sys.exit(f"wake: {error}")
