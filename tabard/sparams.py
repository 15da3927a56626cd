"""Two-port reduction of ngspice .sp results with scikit-rf."""

import numpy as np
import skrf

from . import wrdata

NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def network(path, z0=50.0):
    table = wrdata.read(path, NAMES)
    missing = [name for name in NAMES if name not in table]
    if missing:
        raise wrdata.TableError(f"{path}: missing {' '.join(missing)}")
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise wrdata.TableError(f"{path}: frequencies do not rise")
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (table[name] for name in NAMES)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def band(net, low, high):
    """The network between low and high in Hz, ends included by interpolation."""
    inside = net.f[(net.f > low) & (net.f < high)]
    points = np.unique(np.concatenate(([low, high], inside)))
    if points[0] < net.f[0] or points[-1] > net.f[-1]:
        raise ValueError(f"the band {low:g} to {high:g} Hz is outside the data")
    return net.interpolate(skrf.Frequency.from_f(points, unit="hz"), kind="linear")


def mu(net):
    """Edwards-Sinsky mu factor of port 1, at each frequency."""
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def s21_min_db(net, low, high):
    return float(np.min(band(net, low, high).s_db[:, 1, 0]))


def s11_max_db(net, low, high):
    return float(np.max(band(net, low, high).s_db[:, 0, 0]))


def at(net, row, column, frequency):
    """S[row, column] at one frequency, interpolated."""
    if not net.f[0] <= frequency <= net.f[-1]:
        raise ValueError(f"{frequency:g} Hz is outside the data")
    values = net.s[:, row, column]
    return complex(np.interp(frequency, net.f, values.real) + 1j * np.interp(frequency, net.f, values.imag))


def input_resistance(net, frequency):
    """Real part of the input impedance at the frequency, from S11."""
    s11 = at(net, 0, 0, frequency)
    return float((net.z0[0, 0] * (1 + s11) / (1 - s11)).real)
