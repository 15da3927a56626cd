"""Events of a transient record: the phases of the search, the enable edges and the supply ramp."""

import numpy as np

from tabard import envelope


def phase_ends(time, sample, compare_clock, level, bits=5):
    """Times at which the replica's phases end during the search, in order: phase A, phase B, for each bit.

    Phase A ends as sample falls and phase B as the comparator clock rises. Sample falls once more as the
    search leaves its final state, after the last compare, and that edge ends no phase.
    """
    compares = envelope.crossings(time, compare_clock, level)
    tracks = envelope.crossings(time, sample, level, falling=True)
    if len(compares) != bits:
        raise ValueError(f"the comparator clock rose {len(compares)} times, not {bits}")
    tracks = tracks[tracks < compares[-1]]
    if len(tracks) != bits:
        raise ValueError(f"sample fell {len(tracks)} times before the last compare, not {bits}")
    ends = np.column_stack((tracks, compares)).ravel()
    if np.any(np.diff(ends) <= 0):
        raise ValueError("the phase ends do not alternate between sample falling and the comparator clock rising")
    return ends


def least_before(time, value, events, lead):
    """Least value at a time lead before each event, by linear interpolation."""
    time, events = np.asarray(time, float), np.asarray(events, float)
    if len(events) == 0 or np.any(events - lead < time[0]) or np.any(events > time[-1]):
        raise ValueError("no events, or an event outside the record")
    return float(np.min(np.interp(events - lead, time, value)))


def sleep_and_wake(time, enable, level):
    """(sleep, wake): the one falling edge of en, and the one rising edge after it."""
    falls = envelope.crossings(time, enable, level, falling=True)
    if len(falls) != 1:
        raise ValueError(f"en fell {len(falls)} times, not once")
    rises = envelope.crossings(time, enable, level)
    rises = rises[rises > falls[0]]
    if len(rises) != 1:
        raise ValueError(f"en rose {len(rises)} times after it fell, not once")
    return float(falls[0]), float(rises[0])


def ramp_start(time, supply, fraction=0.01):
    """Time at which the supply first rises through fraction of its final value."""
    supply = np.asarray(supply, float)
    final = supply[-1]
    if final <= 0 or supply[0] > fraction * final:
        raise ValueError("the supply does not ramp up from zero")
    return float(envelope.crossings(time, supply, fraction * final)[0])
