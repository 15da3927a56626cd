"""Gain at 1 GHz after the wake and its settling time, from the wake bench's transient."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import envelope, wrdata  # noqa: E402

TONE_HZ = 1e9
SLEEP_S = 1550e-9
ENABLE_S = 2000.5e-9


def main():
    table = wrdata.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt")
    time = table["time"]
    half = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    done = np.interp([SLEEP_S - 10e-9, time[-1]], time, table["v(cal_done)"])
    if np.any(done < half):
        raise ValueError("cal_done was not high before the sleep and at the end, so no calibrated code was kept")
    starts = np.arange(ENABLE_S, time[-1] - 1 / TONE_HZ, 1 / TONE_HZ)
    gain = envelope.gain_db(time, table["v(tone)"], table["v(port_out)"], TONE_HZ, starts)
    final, settle = envelope.settle_time(starts, gain, ENABLE_S)
    print(f"gain_db = {final:.4f}")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wrdata.TableError, ValueError) as error:
        sys.exit(f"wake: {error}")
