import numpy as np
import pytest

from punvo import blocks, spice
from punvo.benches import window
from benchtools import fake_run, write_vectors


def make_corner(tmp_path, vdd=1.8, temp=27.0):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=temp, header=tmp_path / "header.spice",
                        netlist=netlist, directory=tmp_path)


def pwl(corners, time):
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1])


# WINDOW TRIPS

TRIPS = {"v_high_rise": 1.668, "v_high_fall": 1.652, "v_low_fall": 1.548, "v_low_rise": 1.559}
V_MID = 1.6051


def comparator(vctrl, set_above, clear_below, start=0):
    """Digital state with hysteresis: set above one level, cleared below another."""
    state, states = start, []
    for value in vctrl:
        if set_above is not None and value > set_above:
            state = 1
        if clear_below is not None and value < clear_below:
            state = 0
        states.append(state)
    return np.array(states, dtype=float)


def window_waves(corner, trips=TRIPS):
    corners = blocks.trip_ramp(corner)
    time = np.union1d(np.arange(0, corners[-1][0] + 0.5e-6, 20e-9), [point[0] for point in corners])
    vctrl = pwl(corners, time)
    high = corner.vdd * comparator(vctrl, trips["v_high_rise"], trips["v_high_fall"])
    # comp_lo set below the falling trip, cleared above the rising one
    low = corner.vdd * (1 - comparator(vctrl, trips["v_low_rise"], trips["v_low_fall"], start=1))
    vmid = np.where(time < 0.5e-6, 0.0, V_MID)
    return time, vctrl, high, low, vmid


def fake_window(monkeypatch, change=None):
    def writer(corner, name):
        time, vctrl, high, low, vmid = window_waves(corner)
        if change:
            time, vctrl, high, low, vmid = change(time, vctrl, high, low, vmid)
        write_vectors(corner.directory / "window_trips.data", time, vctrl, high, low, vmid)
    fake_run(monkeypatch, writer)


def test_window_trips_known(tmp_path, monkeypatch):
    fake_window(monkeypatch)
    trips = blocks.measure_trips(make_corner(tmp_path))
    for name, value in TRIPS.items():
        assert trips[name] == pytest.approx(value, abs=1e-4), name
    assert trips["v_mid"] == pytest.approx(V_MID, abs=1e-6)


def test_window_trips_at_low_supply(tmp_path, monkeypatch):
    # the ramp scales with vdd and still crosses every trip
    scaled = {name: value * 1.71 / 1.8 for name, value in TRIPS.items()}

    def writer(corner, name):
        time, vctrl, high, low, vmid = window_waves(corner, scaled)
        write_vectors(corner.directory / "window_trips.data", time, vctrl, high, low, vmid)
    fake_run(monkeypatch, writer)
    trips = blocks.measure_trips(make_corner(tmp_path, vdd=1.71))
    for name, value in scaled.items():
        assert trips[name] == pytest.approx(value, abs=1e-4), name


def test_window_trips_duplicate_breakpoints(tmp_path, monkeypatch):
    def repeat(*arrays):
        index = np.sort(np.concatenate((np.arange(arrays[0].size), np.arange(100, arrays[0].size, 97))))
        return tuple(array[index] for array in arrays)
    fake_window(monkeypatch, repeat)
    trips = blocks.measure_trips(make_corner(tmp_path))
    assert trips["v_high_rise"] == pytest.approx(TRIPS["v_high_rise"], abs=1e-4)
    assert trips["v_low_rise"] == pytest.approx(TRIPS["v_low_rise"], abs=1e-4)


def test_window_trips_chatter(tmp_path, monkeypatch):
    def chatter(time, vctrl, high, low, vmid):
        # one glitch low while comp_hi is set
        index = np.nonzero(high > 0)[0][5]
        high = high.copy()
        high[index] = 0.0
        return time, vctrl, high, low, vmid
    fake_window(monkeypatch, chatter)
    with pytest.raises(ValueError, match="chatter"):
        blocks.measure_trips(make_corner(tmp_path))


def test_window_trips_missing_trip(tmp_path, monkeypatch):
    fake_window(monkeypatch, lambda time, vctrl, high, low, vmid: (time, vctrl, high, 0 * low, vmid))
    with pytest.raises(ValueError, match="missing"):
        blocks.measure_trips(make_corner(tmp_path))


def test_window_trips_set_at_start(tmp_path, monkeypatch):
    fake_window(monkeypatch, lambda time, vctrl, high, low, vmid: (time, vctrl, high, 1.8 - low, vmid))
    with pytest.raises(ValueError, match="set"):
        blocks.measure_trips(make_corner(tmp_path))


def test_window_trips_swapped_outputs(tmp_path, monkeypatch):
    fake_window(monkeypatch, lambda time, vctrl, high, low, vmid: (time, vctrl, low, high, vmid))
    with pytest.raises(ValueError, match="order"):
        blocks.measure_trips(make_corner(tmp_path))


def test_window_trips_wrong_column_count(tmp_path, monkeypatch):
    def writer(corner, name):
        time, vctrl, high, low, _ = window_waves(corner)
        write_vectors(corner.directory / "window_trips.data", time, vctrl, high, low)
    fake_run(monkeypatch, writer)
    with pytest.raises(ValueError):
        blocks.measure_trips(make_corner(tmp_path))


def test_window_trips_no_data(tmp_path, monkeypatch):
    fake_run(monkeypatch, lambda corner, name: None)
    with pytest.raises(ValueError):
        blocks.measure_trips(make_corner(tmp_path))


def test_window_trips_stale_data_removed(tmp_path, monkeypatch):
    corner = make_corner(tmp_path)
    time, vctrl, high, low, vmid = window_waves(corner)
    write_vectors(tmp_path / "window_trips.data", time, vctrl, high, low, vmid)
    # a run that writes nothing must not read the old file
    fake_run(monkeypatch, lambda corner, name: None)
    with pytest.raises(ValueError):
        blocks.measure_trips(corner)
