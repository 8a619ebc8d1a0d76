import numpy as np
import pytest

from punvo import spice
from punvo.benches import mismatch


def make_corner(tmp_path, vdd=1.8):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=27.0, header=tmp_path / "header.spice",
                        netlist=netlist, directory=tmp_path)


def waves(corner, offset_high, offset_low, tap_high=1.665, tap_low=1.545):
    """Comparator outputs along the bench ramp: comp_hi sets above tap_high + offset_high
    (clears 10 mV lower), comp_lo sets below tap_low + offset_low."""
    points = np.array(mismatch.ramp(corner))
    time = np.arange(0, points[-1, 0], 5e-9)
    vctrl = np.interp(time, points[:, 0], points[:, 1])
    high, low, state_high, state_low = [], [], 0, 0
    for value in vctrl:
        if value > tap_high + offset_high:
            state_high = 1
        if value < tap_high + offset_high - 0.01:
            state_high = 0
        if value < tap_low + offset_low:
            state_low = 1
        high.append(state_high)
        low.append(state_low)
    ones = np.ones_like(time)
    return [(time, vctrl), (time, tap_high * ones), (time, tap_low * ones),
            (time, corner.vdd * np.array(high, dtype=float)), (time, corner.vdd * np.array(low, dtype=float))]


@pytest.mark.parametrize("high, low", [(3e-3, -2e-3), (-2e-3, 3e-3)])
def test_offsets_known(tmp_path, high, low):
    corner = make_corner(tmp_path)
    measured = mismatch.offsets(waves(corner, high, low), corner.vdd)
    assert measured == pytest.approx((high, low), abs=2e-5)


def test_offsets_beyond_the_ramp(tmp_path):
    # a comparator that never trips inside the ramp fails the sample
    corner = make_corner(tmp_path)
    with pytest.raises(ValueError, match="comp_hi: 0 rising"):
        mismatch.offsets(waves(corner, 0.03, 0.0), corner.vdd)


def test_offsets_chatter(tmp_path):
    corner = make_corner(tmp_path)
    data = waves(corner, 0.0, 0.0)
    high = data[3][1].copy()
    first = np.nonzero(high)[0][0]
    high[first + 3] = 0.0
    data[3] = (data[3][0], high)
    with pytest.raises(ValueError, match="2 rising"):
        mismatch.offsets(data, corner.vdd)


def test_offsets_never_trips(tmp_path):
    corner = make_corner(tmp_path)
    data = waves(corner, 0.0, 0.0)
    data[4] = (data[4][0], 0 * data[4][1])
    with pytest.raises(ValueError, match="comp_lo: 0 rising"):
        mismatch.offsets(data, corner.vdd)


def test_offsets_set_at_mid(tmp_path):
    corner = make_corner(tmp_path)
    data = waves(corner, 0.0, 0.0)
    data[3] = (data[3][0], corner.vdd - data[3][1])
    with pytest.raises(ValueError, match="comp_hi is set"):
        mismatch.offsets(data, corner.vdd)


def test_ramp_crosses_both_windows(tmp_path):
    points = np.array(mismatch.ramp(make_corner(tmp_path, vdd=1.71)))
    assert points[:, 1].max() == pytest.approx(1.71 - 0.135 * 1.71 / 1.8 + mismatch.SPAN)
    assert points[:, 1].min() == pytest.approx(1.71 - 0.255 * 1.71 / 1.8 - mismatch.SPAN)
