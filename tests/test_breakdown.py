import numpy as np
import pytest

from tabard import breakdown
from tabard.noise import BOLTZMANN, T0

MOS = "onoise.m.xdut.xcore.xmcs.msky130_fd_pr__nfet_01v8"


def table(shares, gain=4.0):
    """A noise table whose devices add F - 1 of the given shares at a gain of 4."""
    frequency = np.array([1e8, 1e9, 3e9])
    source = 4 * BOLTZMANN * T0 * 50
    total = sum(shares.values())
    columns = {"frequency": frequency,
               "onoise_spectrum": np.full(3, np.sqrt((1 + total) * source) * gain),
               "inoise_spectrum": np.full(3, np.sqrt((1 + total) * source))}
    for column, share in shares.items():
        columns[column] = np.full(3, np.sqrt(share * source) * gain)
    return columns


def test_devices_and_strips_are_grouped():
    found = breakdown.shares(table({MOS: 0.6, MOS + ".id": 0.5, MOS + ".1overf": 0.1,
                                    "onoise_r.xdut.xcore.xrcg1.rbody": 0.1, "onoise_r.xdut.xcore.xrcg2.rbody": 0.1,
                                    "onoise_r.xdut.xcore.xrcg2.rbody_thermal": 0.1}))
    assert set(found) == {"xcore.xmcs", "xcore.xrcg"}
    assert found["xcore.xmcs"] == pytest.approx(0.6)
    assert found["xcore.xrcg"] == pytest.approx(0.2)


def test_largest_first_in_both_orders():
    for first, second in ((0.2, 0.7), (0.7, 0.2)):
        found = breakdown.shares(table({MOS: first, "onoise.m.xdut.xcore.xmsrc.msky130_fd_pr__nfet_01v8": second}))
        picked = breakdown.at([1e8, 1e9, 3e9], found, [0.3e9, 2.5e9])
        assert list(picked.values())[0][0] == pytest.approx(max(first, second))


def test_gain_is_taken_from_the_table():
    low = breakdown.shares(table({MOS: 0.5}, gain=2.0))
    high = breakdown.shares(table({MOS: 0.5}, gain=8.0))
    assert low["xcore.xmcs"] == pytest.approx(high["xcore.xmcs"])


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        breakdown.shares({"frequency": np.ones(3)})
    garbled = table({MOS: 0.5})
    garbled["onoise_spectrum"] = np.zeros(3)
    with pytest.raises(ValueError):
        breakdown.shares(garbled)
    with pytest.raises(ValueError):
        breakdown.shares(table({}))
    with pytest.raises(ValueError):
        breakdown.at([1e8, 1e9], {"x": np.ones(2)}, [5e9])


def test_fingers_are_renamed_to_their_device():
    finger = "onoise.m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8"
    other = "onoise.m.xdut.xcore.x40.msky130_fd_pr__nfet_01v8"
    found = breakdown.shares(table({finger: 0.3, other: 0.2}), rename={"xcore.x12": "xcore.xmcs", "xcore.x40": "xcore.xmcs"})
    assert set(found) == {"xcore.xmcs"}
    assert found["xcore.xmcs"] == pytest.approx(0.5)


def test_strips_inside_a_kit_subcircuit_are_renamed():
    strip = "onoise_r.xdut.xcore.x280.x1.rbody"
    found = breakdown.shares(table({strip: 0.2}), rename={"xcore.x280": "xcore.xrcg"})
    assert set(found) == {"xcore.xrcg"}
