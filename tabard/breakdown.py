"""Noise factor by device from an ngspice .noise run with a summary point per node."""

import re

import numpy as np

from .noise import BOLTZMANN, T0

# components that ngspice lists beside each MOS total
PARTS = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


def device_name(column, rename=None):
    """The device a noise column belongs to, with strip numbers and the kit model dropped, or None for a part.

    rename maps an instance path (xcore.x12) to the schematic device that it is a finger or strip of.
    """
    if column.startswith("onoise.m."):
        if PARTS.search(column):
            return None
        path = column[len("onoise.m."):].split(".")[:-1]
    elif column.startswith("onoise_r."):
        path = column[len("onoise_r."):].split(".")
        if "_" in path[-1]:
            return None
        path = path[:-1]
    else:
        return None
    if not path:
        raise ValueError(f"no device in the noise column {column}")
    path = [part for part in path if part != "xdut"]
    for end in range(len(path), 0, -1):
        if rename and ".".join(path[:end]) in rename:
            return rename[".".join(path[:end])]
    path[-1] = re.sub(r"\d+$", "", path[-1])
    return ".".join(path)


def shares(table, source_ohms=50.0, rename=None):
    """{device: F - 1 against frequency}: each device's output noise over the gain, against the source's."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in table:
            raise ValueError(f"the noise table has no {name}")
    output = np.asarray(table["onoise_spectrum"], float)
    if np.any(output <= 0):
        raise ValueError("the total output noise must be positive")
    gain_squared = (output / np.asarray(table["inoise_spectrum"], float)) ** 2
    source = 4 * BOLTZMANN * T0 * source_ohms * gain_squared
    found = {}
    for column, values in table.items():
        device = device_name(column, rename)
        if device is not None:
            found[device] = found.get(device, 0) + np.asarray(values, float) ** 2 / source
    if not found:
        raise ValueError("the noise table has no device columns")
    return found


def at(frequency, found, points):
    """{device: [F - 1 at each point]}, largest first by the greatest of its values."""
    frequency = np.asarray(frequency, float)
    if min(points) < frequency[0] or max(points) > frequency[-1]:
        raise ValueError("a point lies outside the noise data")
    picked = {device: [float(np.interp(point, frequency, values)) for point in points] for device, values in found.items()}
    return dict(sorted(picked.items(), key=lambda item: -max(item[1])))
