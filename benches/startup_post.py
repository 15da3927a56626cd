"""Settling of the bias reference current after the supply ramp and after the enable edge."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabard import envelope, wrdata  # noqa: E402

# (event, end of its record) in seconds, as in benches/startup.sp
EVENTS = {"ramp": (10e-9, 990e-9), "enable": (1500e-9, 2440e-9)}


def main():
    table = wrdata.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
    for name, (event, end) in EVENTS.items():
        final, settle = envelope.settle_of(table["time"], table["reference"], event, end=end)
        if final <= 0:
            raise ValueError(f"no reference current after the {name}")
        print(f"{name}_reference_ua = {final * 1e6:.4f}")
        print(f"{name}_settle_ns = {settle * 1e9:.3f}")
        print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wrdata.TableError, ValueError) as error:
        sys.exit(f"startup: {error}")
