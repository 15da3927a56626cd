"""Noise figure from ngspice .noise, with the source resistor at 290 K."""

import numpy as np

from . import wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_noise, source_ohms=50.0):
    """NF from the two-port's own noise referred to its input (V/sqrt(Hz)), against the source's at T0.

    ngspice's port sources (portnum, z0) are noiseless, so inoise_spectrum with the port 1 source as input holds
    the two-port's noise alone.
    """
    input_noise = np.asarray(input_noise, float)
    if np.any(input_noise < 0) or source_ohms <= 0:
        raise ValueError("noise densities must not be negative and the source resistance must be positive")
    return 10 * np.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def read(path, source_ohms=50.0):
    """(frequency, NF in dB) from a wrdata table holding inoise_spectrum."""
    table = wrdata.read(path)
    if "inoise_spectrum" not in table:
        raise wrdata.TableError(f"{path}: no inoise_spectrum")
    return table["frequency"], noise_figure_db(table["inoise_spectrum"], source_ohms)


def worst_in_band(frequency, figure_db, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise ValueError(f"no noise point between {low:g} and {high:g} Hz")
    return float(np.max(np.concatenate((figure_db[inside], np.interp([low, high], frequency, figure_db)))))


def at(frequency, figure_db, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz is outside the noise data")
    return float(np.interp(point, frequency, figure_db))
