import math

import numpy as np
import pytest

from punvo import spice
from punvo.benches import loop, pump, vco, well, window


def make_corner(tmp_path, vdd=1.8, temp=27.0):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=temp, header=tmp_path / "header.spice",
                        netlist=netlist, directory=tmp_path)


def write_vectors(path, time, *vectors):
    """wrdata layout: time and value for each vector."""
    data = np.column_stack([item for vector in vectors for item in (time, vector)])
    np.savetxt(path, data, fmt="%.15e")


def fake_run(monkeypatch, writer, figures=None):
    """spice.run that writes data files instead of running ngspice."""
    def run(corner, deck, name, timeout=None):
        writer(corner, name)
        return dict(figures or {})
    monkeypatch.setattr(spice, "run", run)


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
    corners = window._ramp(corner)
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
    trips = window.measure_trips(make_corner(tmp_path))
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
    trips = window.measure_trips(make_corner(tmp_path, vdd=1.71))
    for name, value in scaled.items():
        assert trips[name] == pytest.approx(value, abs=1e-4), name


def test_window_trips_duplicate_breakpoints(tmp_path, monkeypatch):
    def repeat(*arrays):
        index = np.sort(np.concatenate((np.arange(arrays[0].size), np.arange(100, arrays[0].size, 97))))
        return tuple(array[index] for array in arrays)
    fake_window(monkeypatch, repeat)
    trips = window.measure_trips(make_corner(tmp_path))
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
        window.measure_trips(make_corner(tmp_path))


def test_window_trips_missing_trip(tmp_path, monkeypatch):
    fake_window(monkeypatch, lambda time, vctrl, high, low, vmid: (time, vctrl, high, 0 * low, vmid))
    with pytest.raises(ValueError, match="missing"):
        window.measure_trips(make_corner(tmp_path))


def test_window_trips_set_at_start(tmp_path, monkeypatch):
    fake_window(monkeypatch, lambda time, vctrl, high, low, vmid: (time, vctrl, high, 1.8 - low, vmid))
    with pytest.raises(ValueError, match="set"):
        window.measure_trips(make_corner(tmp_path))


def test_window_trips_swapped_outputs(tmp_path, monkeypatch):
    fake_window(monkeypatch, lambda time, vctrl, high, low, vmid: (time, vctrl, low, high, vmid))
    with pytest.raises(ValueError, match="order"):
        window.measure_trips(make_corner(tmp_path))


def test_window_trips_wrong_column_count(tmp_path, monkeypatch):
    def writer(corner, name):
        time, vctrl, high, low, _ = window_waves(corner)
        write_vectors(corner.directory / "window_trips.data", time, vctrl, high, low)
    fake_run(monkeypatch, writer)
    with pytest.raises(ValueError):
        window.measure_trips(make_corner(tmp_path))


def test_window_trips_no_data(tmp_path, monkeypatch):
    fake_run(monkeypatch, lambda corner, name: None)
    with pytest.raises(ValueError):
        window.measure_trips(make_corner(tmp_path))


def test_window_trips_stale_data_removed(tmp_path, monkeypatch):
    corner = make_corner(tmp_path)
    time, vctrl, high, low, vmid = window_waves(corner)
    write_vectors(tmp_path / "window_trips.data", time, vctrl, high, low, vmid)
    # a run that writes nothing must not read the old file
    fake_run(monkeypatch, lambda corner, name: None)
    with pytest.raises(ValueError):
        window.measure_trips(corner)


# VCO SEGMENTS

PERIOD = 1e-9
SEGMENT_FREQUENCIES = (0.95e9, 1.0e9, 1.08e9)   # at V_H, V_mid, V_L


def ring_data(frequencies=SEGMENT_FREQUENCIES, amplitudes=None, vdd=1.8, stopped=None, current=-2e-3):
    """Columns of a code file: time, six ring nodes, clock, vctrl, supply current."""
    ends = [vco.START_CYCLES * PERIOD, (vco.START_CYCLES + vco.SEGMENT_CYCLES) * PERIOD,
            (vco.START_CYCLES + 2 * vco.SEGMENT_CYCLES) * PERIOD]
    time = np.arange(0, ends[-1] + PERIOD / 2, PERIOD / 60)
    segment = np.searchsorted(ends, time, side="left").clip(0, 2)
    rate = np.array(frequencies)[segment]
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time)))) - 0.4
    amplitudes = np.full((3, 6), 0.4) if amplitudes is None else np.asarray(amplitudes)
    wave = np.sin(phase)
    if stopped is not None:
        wave = np.where(segment == stopped, 0.0, wave)
    nodes = [1.6 + (1 - 2 * (node % 2)) * amplitudes[segment, node] / 2 * wave for node in range(6)]
    clock = vdd * (wave > 0)
    vctrl = np.full(time.size, 1.6)
    supply = np.full(time.size, current)
    return np.column_stack([time, *nodes, clock, vctrl, supply])


def test_vco_analyse_frequencies_in_order():
    frequencies, swing, running = vco.analyse(ring_data(), PERIOD, 1.8)
    assert frequencies == pytest.approx(SEGMENT_FREQUENCIES, rel=1e-3)
    assert swing == pytest.approx(0.4, rel=1e-3)
    assert running


@pytest.mark.parametrize("segment, node", [(0, 0), (2, 5), (1, 3)])
def test_vco_analyse_least_swing(segment, node):
    amplitudes = np.full((3, 6), 0.4)
    amplitudes[segment, node] = 0.25
    amplitudes[2 - segment, 5 - node] = 0.3
    _, swing, _ = vco.analyse(ring_data(amplitudes=amplitudes), PERIOD, 1.8)
    assert swing == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("segment", [0, 2])
def test_vco_analyse_stopped_segment(segment):
    frequencies, _, running = vco.analyse(ring_data(stopped=segment), PERIOD, 1.8)
    assert not running
    assert math.isnan(frequencies[segment])
    assert np.isfinite(frequencies[2 - segment])


def test_vco_analyse_clock_not_toggling():
    data = ring_data()
    data[:, 7] = 0.6 + 0.5 * (data[:, 7] > 0.9)
    _, _, running = vco.analyse(data, PERIOD, 1.8)
    assert not running


def test_vco_analyse_small_swing_not_running():
    amplitudes = np.full((3, 6), 0.04)
    _, _, running = vco.analyse(ring_data(amplitudes=amplitudes), PERIOD, 1.8)
    assert not running


def test_vco_analyse_duplicate_breakpoint():
    data = ring_data()
    # the V_ctrl step at the end of the first segment is a breakpoint, written twice
    end = vco.START_CYCLES * PERIOD
    row = [np.interp(end, data[:, 0], column) for column in data.T]
    index = int(np.searchsorted(data[:, 0], end))
    data = np.insert(data, index, [row, row], axis=0)
    frequencies, _, running = vco.analyse(data, PERIOD, 1.8)
    assert running
    assert frequencies == pytest.approx(SEGMENT_FREQUENCIES, rel=1e-3)


def test_vco_analyse_short_data():
    data = ring_data()
    data = data[data[:, 0] < 12 * PERIOD]
    with pytest.raises(ValueError):
        vco.analyse(data, PERIOD, 1.8)


def test_vco_analyse_nan():
    data = ring_data()
    data[400, 5] = math.nan
    with pytest.raises(ValueError):
        vco.analyse(data, PERIOD, 1.8)


# VCO BAND TABLE

WINDOW = {"v_high_rise": 1.665, "v_mid": 1.605, "v_low_fall": 1.555}


def fake_bands(monkeypatch, currents, periods=None, columns=10):
    periods = {code: PERIOD for code in range(vco.CODES)} if periods is None else periods

    def writer(corner, name):
        for code in range(vco.CODES):
            data = ring_data(current=currents[code])[:, :columns]
            np.savetxt(corner.directory / f"code{code}.data", data, fmt="%.15e")
    fake_run(monkeypatch, writer, {f"per_{code}": value for code, value in periods.items()})


def test_vco_band_table_rows(tmp_path, monkeypatch):
    currents = [-(1e-3 + 1e-5 * code) for code in range(vco.CODES)]
    fake_bands(monkeypatch, currents)
    table = vco.band_table(make_corner(tmp_path), WINDOW)
    assert [row["code"] for row in table] == list(range(vco.CODES))
    row = table[7]
    assert (row["f_high_v"], row["f_mid"], row["f_low_v"]) == pytest.approx(SEGMENT_FREQUENCIES, rel=1e-3)
    assert row["oscillates"]
    # supply current is the current out of vdd: positive
    assert row["supply_current"] == pytest.approx(1.07e-3, rel=1e-9)


def test_vco_band_table_missing_period(tmp_path, monkeypatch):
    periods = {code: PERIOD for code in range(vco.CODES) if code != 31}
    fake_bands(monkeypatch, [-1e-3] * vco.CODES, periods)
    with pytest.raises(ValueError, match="code 31"):
        vco.band_table(make_corner(tmp_path), WINDOW)


def test_vco_band_table_wrong_column_count(tmp_path, monkeypatch):
    fake_bands(monkeypatch, [-1e-3] * vco.CODES, columns=9)
    with pytest.raises(ValueError, match="columns"):
        vco.band_table(make_corner(tmp_path), WINDOW)


def test_vco_band_table_window_incomplete(tmp_path):
    with pytest.raises(KeyError):
        vco.band_table(make_corner(tmp_path), {"v_high_rise": 1.665, "v_mid": 1.605})


# VCO SUMMARY

def band_rows(ratio=1.05, spread=0.05, base=400e6):
    rows = []
    for code in range(vco.CODES):
        middle = base * ratio ** code
        rows.append({"code": code, "f_high_v": middle * (1 - spread), "f_mid": middle,
                     "f_low_v": middle * (1 + spread), "swing": 0.4, "oscillates": True,
                     "supply_current": 1e-3})
    return rows


def overlap(rows, code):
    step = rows[code + 1]["f_mid"] - rows[code]["f_mid"]
    return 100 * (rows[code]["f_low_v"] - rows[code + 1]["f_high_v"]) / step


def test_vco_summary_known_table():
    rows = band_rows()
    result = vco.summary(rows, WINDOW)
    assert result["span_low_mhz"] == pytest.approx(380.0, rel=1e-9)
    assert result["span_high_mhz"] == pytest.approx(400 * 1.05 ** 31 * 1.05, rel=1e-9)
    assert result["overlap_min_pct"] == pytest.approx(overlap(rows, 0), rel=1e-9)
    assert result["bands"] == 32
    # Kv/f = 10 % over 110 mV, positive when lower V_ctrl is faster
    assert result["kv"][0] == pytest.approx(0.1 / 0.11, rel=1e-9)
    assert result["kv"][31] == pytest.approx(0.1 / 0.11, rel=1e-9)
    assert result["swing_min_v"] == pytest.approx(0.4)


@pytest.mark.parametrize("code", [0, 30])
def test_vco_summary_least_overlap(code):
    rows = band_rows()
    rows[code]["f_low_v"] *= 0.99
    rows[30 - code]["f_low_v"] *= 0.995
    assert vco.summary(rows, WINDOW)["overlap_min_pct"] == pytest.approx(overlap(rows, code), rel=1e-9)


@pytest.mark.parametrize("code", [0, 31])
def test_vco_summary_least_swing(code):
    rows = band_rows()
    rows[code]["swing"] = 0.21
    rows[31 - code]["swing"] = 0.33
    assert vco.summary(rows, WINDOW)["swing_min_v"] == pytest.approx(0.21)


def test_vco_summary_stopped_code():
    rows = band_rows()
    rows[12].update(oscillates=False, swing=0.01, f_mid=math.nan, f_high_v=math.nan, f_low_v=math.nan)
    result = vco.summary(rows, WINDOW)
    assert result["bands"] == 31
    assert result["overlap_min_pct"] == -100.0
    assert 12 not in result["kv"]
    assert result["swing_min_v"] == pytest.approx(0.4)


def test_vco_summary_kv_sign():
    rows = band_rows()
    # lower V_ctrl slower: negative gain
    rows[5]["f_high_v"], rows[5]["f_low_v"] = rows[5]["f_low_v"], rows[5]["f_high_v"]
    assert vco.summary(rows, WINDOW)["kv"][5] == pytest.approx(-0.1 / 0.11, rel=1e-9)


def test_vco_summary_short_table():
    with pytest.raises(ValueError):
        vco.summary(band_rows()[:31], WINDOW)


def test_vco_summary_nan_in_running_code():
    rows = band_rows()
    rows[9]["f_mid"] = math.nan
    with pytest.raises(ValueError, match="code 9"):
        vco.summary(rows, WINDOW)


def test_vco_summary_one_running_code():
    rows = band_rows()
    for row in rows[1:]:
        row["oscillates"] = False
    with pytest.raises(ValueError):
        vco.summary(rows, WINDOW)


# WELL CURRENT

def well_waves(cycles=40.37, frequency=1e9, direct=-3.7e-9, ripple=40e-9, transient=80e-9, until=11.5e-9):
    time = np.arange(0, cycles / frequency, 1 / frequency / 200)
    differential = 0.3 * np.sin(2 * math.pi * frequency * time - 0.3)
    current = direct + ripple * np.sin(2 * math.pi * frequency * time + 0.7) + transient * (time < until)
    return time, differential, current


def test_well_mean_whole_periods():
    time, differential, current = well_waves()
    assert well.whole_periods_mean(time, differential, current, 12) == pytest.approx(-3.7e-9, rel=1e-4)


def test_well_mean_skips_start():
    time, differential, current = well_waves()
    # the start-up transient ends before rising crossing 12
    assert well.whole_periods_mean(time, differential, current, 0) > 0


def test_well_mean_positive_current():
    time, differential, current = well_waves(direct=5.2e-9)
    assert well.whole_periods_mean(time, differential, current, 12) == pytest.approx(5.2e-9, rel=1e-4)


def test_well_mean_too_few_periods():
    # 15 rising crossings: 3 left after 12
    time, differential, current = well_waves(cycles=14.5)
    with pytest.raises(ValueError):
        well.whole_periods_mean(time, differential, current, 12)


def test_well_mean_stopped_ring():
    time, _, current = well_waves()
    with pytest.raises(ValueError):
        well.whole_periods_mean(time, np.full(time.size, 0.2), current, 12)


def test_well_mean_nan_differential():
    time, differential, current = well_waves()
    differential[3000] = math.nan
    with pytest.raises(ValueError):
        well.whole_periods_mean(time, differential, current, 12)


def test_well_mean_nan_current():
    time, differential, current = well_waves()
    current[3000] = math.nan
    with pytest.raises(ValueError):
        well.whole_periods_mean(time, differential, current, 12)


def test_well_mean_length_mismatch():
    time, differential, current = well_waves()
    with pytest.raises(ValueError):
        well.whole_periods_mean(time, differential, current[:-5], 12)


def fake_well(monkeypatch, currents, columns=4, repeat=False):
    def writer(corner, name):
        for code in well.CODES:
            time, differential, current = well_waves(direct=currents[code])
            data = np.column_stack([time, 1.6 + differential / 2, 1.6 - differential / 2, current])
            if repeat:
                data = np.insert(data, np.arange(500, time.size, 733), data[np.arange(500, time.size, 733)], axis=0)
            np.savetxt(corner.directory / f"well{code}.data", data[:, :columns], fmt="%.15e")
    fake_run(monkeypatch, writer)


def test_well_measure_current(tmp_path, monkeypatch):
    fake_well(monkeypatch, {0: -2.5e-9, 31: -7.5e-9}, repeat=True)
    trips = {"v_low_fall": 1.548, "v_mid": 1.605}
    v_ctrl, currents = well.measure_current(make_corner(tmp_path), trips)
    assert v_ctrl == pytest.approx(1.528)
    assert currents[0] == pytest.approx(-2.5e-9, rel=1e-4)
    assert currents[31] == pytest.approx(-7.5e-9, rel=1e-4)


def test_well_measure_current_wrong_column_count(tmp_path, monkeypatch):
    fake_well(monkeypatch, {0: -2.5e-9, 31: -7.5e-9}, columns=3)
    with pytest.raises(ValueError, match="columns"):
        well.measure_current(make_corner(tmp_path), {"v_low_fall": 1.548, "v_mid": 1.605})


@pytest.mark.parametrize("currents, worst", [({0: -9e-9, 31: 4e-9}, 9.0), ({0: 4e-9, 31: -9e-9}, 9.0),
                                             ({0: 2e-9, 31: 3e-9}, 3.0)])
def test_well_run_worst(monkeypatch, capsys, currents, worst):
    monkeypatch.setattr(window, "measure_trips", lambda corner: {"v_low_fall": 1.548, "v_mid": 1.605})
    monkeypatch.setattr(well, "measure_current", lambda corner, trips: (1.528, currents))
    assert well.run(None) == pytest.approx(worst * 1e-9)
    assert f"current_na = {worst:.3f}" in capsys.readouterr().out


# PUMP MISMATCH

def test_pump_mismatch_known():
    # 1 uA apart about 19.5 uA
    assert pump.mismatch_pct([20e-6, 18e-6, 19e-6], [19e-6, 18e-6, 19e-6]) == pytest.approx(100 / 19.5)


@pytest.mark.parametrize("where", [0, 2])
def test_pump_mismatch_worst_point(where):
    up = [20e-6, 20e-6, 20e-6]
    dn = [20e-6, 20e-6, 20e-6]
    up[where] = 22e-6
    dn[2 - where] = 19e-6
    assert pump.mismatch_pct(up, dn) == pytest.approx(100 * 2 / 21)


def test_pump_mismatch_sign_free():
    assert pump.mismatch_pct([18e-6], [20e-6]) == pytest.approx(pump.mismatch_pct([20e-6], [18e-6]))


@pytest.mark.parametrize("up, dn", [([], []), ([20e-6], [20e-6, 21e-6]), ([20e-6], [-20e-6]),
                                    ([-1e-6], [-1e-6])])
def test_pump_mismatch_bad_input(up, dn):
    with pytest.raises(ValueError):
        pump.mismatch_pct(up, dn)


@pytest.mark.parametrize("where", [0, 1])
def test_pump_mismatch_nan(where):
    up = [20e-6, 20e-6]
    up[where] = math.nan
    with pytest.raises(ValueError):
        pump.mismatch_pct(up, [20e-6, 20e-6])


# PUMP RIPPLE AND SPUR

def ripple_wave(amplitude=120e-6, drift=2e3, period=20e-9, cycles=20, phase=0.0):
    time = np.arange(0, cycles * period + period / 1000, period / 500)
    value = 1.605 + drift * time + amplitude * np.sin(2 * math.pi * time / period + phase)
    # a harmonic and a sharp pump step that are not at the fundamental
    value += 0.5 * amplitude * np.sin(4 * math.pi * time / period)
    return time, value


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, 2.0])
def test_pump_fundamental_known(phase):
    time, value = ripple_wave(phase=phase)
    amplitude = pump.fundamental(time, value, 20e-9, 8 * 20e-9, 20 * 20e-9)
    assert amplitude == pytest.approx(120e-6, rel=1e-2)


def test_pump_fundamental_not_drift():
    time, value = ripple_wave(amplitude=0.0, drift=5e3)
    assert pump.fundamental(time, value, 20e-9, 8 * 20e-9, 20 * 20e-9) < 1e-9


def test_pump_fundamental_one_period():
    time, value = ripple_wave(drift=0.0)
    value = 1.605 + 120e-6 * np.sin(2 * math.pi * time / 20e-9)
    assert pump.fundamental(time, value, 20e-9, 0.0, 20e-9) == pytest.approx(120e-6, rel=2e-2)


def test_pump_fundamental_one_period_rounding():
    time, value = ripple_wave()
    assert pump.fundamental(time, value, 20e-9, 8 * 20e-9, 9 * 20e-9) > 0


@pytest.mark.parametrize("start, stop", [(8 * 20e-9, 19.5 * 20e-9), (8 * 20e-9, 8.5 * 20e-9),
                                         (-20e-9, 12 * 20e-9), (10 * 20e-9, 22 * 20e-9)])
def test_pump_fundamental_bad_window(start, stop):
    time, value = ripple_wave()
    with pytest.raises(ValueError):
        pump.fundamental(time, value, 20e-9, start, stop)


def test_pump_fundamental_nan():
    time, value = ripple_wave()
    value[5000] = math.nan
    with pytest.raises(ValueError):
        pump.fundamental(time, value, 20e-9, 8 * 20e-9, 20 * 20e-9)


def test_pump_spur_from_ripple():
    time, value = ripple_wave(amplitude=150e-6)
    amplitude = pump.fundamental(time, value, 20e-9, 8 * 20e-9, 20 * 20e-9)
    # 800 MHz/V x 150 uV / 100 MHz = 1.2e-3
    assert pump.spur_dbc(800e6, amplitude, 50e6) == pytest.approx(20 * math.log10(1.2e-3), abs=0.1)


def test_pump_spur_known():
    assert pump.spur_dbc(500e6, 40e-6, 50e6) == pytest.approx(20 * math.log10(2e-4), abs=1e-9)
    assert pump.spur_dbc(-500e6, 40e-6, 50e6) == pytest.approx(20 * math.log10(2e-4), abs=1e-9)


def test_pump_spur_no_ripple():
    with pytest.raises(ValueError):
        pump.spur_dbc(800e6, 0.0, 50e6)


def test_pump_spur_nan():
    with pytest.raises(ValueError):
        pump.spur_dbc(800e6, math.nan, 50e6)


def fake_ripple(monkeypatch, figures):
    def writer(corner, name):
        time, value = ripple_wave(amplitude=90e-6)
        write_vectors(corner.directory / "pump_ripple.data", time, value)
    fake_run(monkeypatch, writer, figures)


def test_pump_ripple_amplitude(tmp_path, monkeypatch):
    fake_ripple(monkeypatch, {"pump_current_a": 40e-6, "converter_current_a": 25e-6})
    amplitude, figures = pump.ripple(make_corner(tmp_path), 1.605)
    assert amplitude == pytest.approx(90e-6, rel=1e-2)
    assert figures["pump_current_a"] == 40e-6


def test_pump_ripple_missing_figure(tmp_path, monkeypatch):
    fake_ripple(monkeypatch, {"pump_current_a": 40e-6})
    with pytest.raises(ValueError, match="converter_current_a"):
        pump.ripple(make_corner(tmp_path), 1.605)


# PUMP CURRENTS

def pump_current(code, mode, voltage):
    """Up grows and dn shrinks as vctrl falls; dn 3 % above up at 1.6 V."""
    base = (10 + 4 * code) * 1e-6
    if mode == "up":
        return base * (1 + 0.2 * (voltage - 1.6))
    return 1.03 * base * (1 - 0.3 * (voltage - 1.6))


def fake_currents(monkeypatch):
    def writer(corner, name):
        sweep = np.arange(corner.vdd - 0.45, corner.vdd + 1e-9, 0.0025)
        vectors = [pump_current(code, mode, sweep) for code in pump.CODES for mode in ("up", "dn")]
        write_vectors(corner.directory / "pump_dc.data", sweep, *vectors)
    fake_run(monkeypatch, writer)


def test_pump_currents_mapping(tmp_path, monkeypatch):
    fake_currents(monkeypatch)
    voltages = [1.665, 1.6052, 1.555]
    table = pump.currents(make_corner(tmp_path), voltages, 1.605)
    assert len(table) == 16
    for code in (0, 3, 7):
        for mode in ("up", "dn"):
            assert table[(code, mode)] == pytest.approx([pump_current(code, mode, v) for v in voltages], rel=1e-9)


def test_pump_currents_outside_sweep(tmp_path, monkeypatch):
    fake_currents(monkeypatch)
    with pytest.raises(ValueError, match="outside"):
        pump.currents(make_corner(tmp_path), [1.665, 1.30], 1.605)


def pump_table(worst_code, other_code):
    table = {(code, mode): [20e-6, 20e-6, 20e-6] for code in pump.CODES for mode in ("up", "dn")}
    table[(pump.CODE, "up")] = [21e-6, 20e-6, 19e-6]
    table[(pump.CODE, "dn")] = [19e-6, 20.2e-6, 21e-6]
    table[(worst_code, "dn")] = [20e-6, 20e-6, 26e-6]
    table[(other_code, "up")] = [23e-6, 20e-6, 20e-6]
    return table


@pytest.mark.parametrize("worst_code, other_code", [(0, 7), (7, 0)])
def test_pump_run_figures(monkeypatch, capsys, tmp_path, worst_code, other_code):
    monkeypatch.setattr(pump, "window_voltages", lambda corner: (1.665, 1.605, 1.555))
    monkeypatch.setattr(pump, "currents", lambda corner, voltages, v_mid: pump_table(worst_code, other_code))
    monkeypatch.setattr(pump, "ripple", lambda corner, v_mid: (100e-6, {"pump_current_a": 40e-6,
                                                                       "converter_current_a": 25e-6}))
    monkeypatch.setattr(pump, "vco_gain", lambda corner: (800e6, 0))
    figures = pump.run(make_corner(tmp_path))
    assert figures["up_ua_high"] == pytest.approx(21.0)
    assert figures["dn_ua_low"] == pytest.approx(21.0)
    assert figures["mismatch_max_pct"] == pytest.approx(10.0)
    assert figures["icp_ua_code2"] == pytest.approx(20.1)
    assert figures["mismatch_all_codes_pct"] == pytest.approx(100 * 6 / 23)
    assert figures["ripple_uv"] == pytest.approx(100.0)
    assert figures["reference_spur_dbc"] == pytest.approx(20 * math.log10(800e6 * 100e-6 / 100e6))
    assert figures["pump_power_uw"] == pytest.approx(72.0)
    assert figures["converter_power_uw"] == pytest.approx(45.0)


# LOCK POINT

def lock_table(overrides=None):
    """Geometric bands, 5 % either side of f_mid; 800 MHz lies in codes 14 and 15."""
    rows = band_rows()
    for code, values in (overrides or {}).items():
        rows[code].update(values)
    return rows


def test_lock_point_known_band():
    # f_mid 792.0 MHz (code 14) against 831.6 MHz (code 15)
    assert loop.lock_point(lock_table()) == 14


def test_lock_point_nearest_below():
    table = lock_table({14: {"f_mid": 790e6}, 15: {"f_mid": 812e6}})
    assert loop.lock_point(table) == 14


def test_lock_point_nearest_above():
    table = lock_table({14: {"f_mid": 788e6}, 15: {"f_mid": 810e6}})
    assert loop.lock_point(table) == 15


def test_lock_point_target_outside_nearest_band():
    # code 16 is nearest by f_mid but does not reach 800 MHz
    table = lock_table({16: {"f_mid": 801e6, "f_high_v": 805e6, "f_low_v": 900e6}})
    assert loop.lock_point(table) == 14


def test_lock_point_stopped_band():
    table = lock_table({14: {"oscillates": False}})
    assert loop.lock_point(table) == 15


def test_lock_point_reversed_band():
    table = lock_table({15: {"f_mid": 801e6, "f_high_v": 850e6, "f_low_v": 760e6}})
    assert loop.lock_point(table) == 15


def test_lock_point_other_target():
    # 600 MHz: f_mid 594.0 MHz at code 8
    assert loop.lock_point(lock_table(), 600e6) == 8


def test_lock_point_no_band():
    with pytest.raises(ValueError, match="no band"):
        loop.lock_point(lock_table(), 3e9)


def test_lock_point_empty_table():
    with pytest.raises(ValueError):
        loop.lock_point([])


def test_lock_point_nan_mid():
    table = lock_table({14: {"f_mid": math.nan}})
    with pytest.raises(ValueError):
        loop.lock_point(table)


# CONTROL VOLTAGE

def quadratic_row(slope=-8e8, curve=2e9, middle=800e6):
    levels = [WINDOW["v_high_rise"], WINDOW["v_mid"], WINDOW["v_low_fall"]]
    values = [middle + slope * (level - WINDOW["v_mid"]) + curve * (level - WINDOW["v_mid"]) ** 2
              for level in levels]
    return {"code": 14, "f_high_v": values[0], "f_mid": values[1], "f_low_v": values[2]}


def quadratic_root(slope, curve, middle, target):
    """The root nearer V_mid."""
    constant = middle - target
    half = -0.5 * (slope + math.copysign(math.sqrt(slope ** 2 - 4 * curve * constant), slope))
    return WINDOW["v_mid"] + constant / half


@pytest.mark.parametrize("target", [820e6, 780e6, 800e6])
def test_control_voltage_known(target):
    # 759 MHz at V_H, 845 MHz at V_L
    expected = quadratic_root(-8e8, 2e9, 800e6, target)
    voltage = loop.control_voltage(quadratic_row(), WINDOW, target)
    assert voltage == pytest.approx(expected, abs=1e-6)
    step = voltage - WINDOW["v_mid"]
    assert 800e6 - 8e8 * step + 2e9 * step ** 2 == pytest.approx(target, rel=1e-9)


def test_control_voltage_direction():
    # lower V_ctrl is faster: a target above f_mid lies below V_mid
    assert loop.control_voltage(quadratic_row(), WINDOW, 820e6) < WINDOW["v_mid"]
    assert loop.control_voltage(quadratic_row(), WINDOW, 780e6) > WINDOW["v_mid"]


def test_control_voltage_outside_band():
    with pytest.raises(ValueError, match="0 control"):
        loop.control_voltage(quadratic_row(), WINDOW, 900e6)


def test_control_voltage_two_roots():
    # both roots, 30 mV either side of V_mid, lie in the window
    row = quadratic_row(slope=0.0, curve=1e12)
    with pytest.raises(ValueError, match="2 control"):
        loop.control_voltage(row, WINDOW, 800e6 + 1e12 * 0.03 ** 2)


def test_control_voltage_nan():
    row = quadratic_row()
    row["f_low_v"] = math.nan
    with pytest.raises(ValueError):
        loop.control_voltage(row, WINDOW)


# WELL FIT

def fake_well_current(monkeypatch, table):
    def measure_current(corner, trips):
        v_ctrl = trips["v_low_fall"] - well.BEYOND
        return v_ctrl, table[round(v_ctrl, 6)]
    monkeypatch.setattr(well, "measure_current", measure_current)


def diode(saturation, bias, temp):
    return saturation * (math.exp(bias / (loop.EMISSION * loop.BOLTZMANN_EV * (temp + 273.15))) - 1)


@pytest.mark.parametrize("temp", [27.0, 125.0])
@pytest.mark.parametrize("larger", ["mid", "beyond"])
def test_well_fit_largest_scale(tmp_path, monkeypatch, temp, larger):
    trips = {"v_high_rise": 1.665, "v_mid": 1.605, "v_low_fall": 1.548}
    mid, beyond = 1.605, 1.528
    factor = {"mid": (1.3, 1.0), "beyond": (1.0, 1.3)}[larger]
    current_mid = diode(2e-12, 1.8 - mid, temp) * factor[0]
    current_beyond = diode(2e-12, 1.8 - beyond, temp) * factor[1]
    # the larger code current counts, first or second code
    fake_well_current(monkeypatch, {mid: {0: 0.2 * current_mid, 31: current_mid},
                                    beyond: {0: current_beyond, 31: -0.5 * current_beyond}})
    saturation, ideality, points = loop.well_fit(make_corner(tmp_path, temp=temp), trips)
    assert saturation == pytest.approx(2.6e-12, rel=1e-6)
    assert ideality == loop.EMISSION
    assert points[0] == pytest.approx((1.8 - mid, current_mid))
    assert points[1] == pytest.approx((1.8 - beyond, current_beyond))


# CHARGE SLOPE

def charge_waves(slope=-18e-6, balance=12e-12, cycles=12):
    """Reference and feedback edges and the two filter nodes for a known charge per cycle."""
    period = loop.REFERENCE_PERIOD
    reference = 5e-9 + period * np.arange(cycles + 1)
    pattern = np.resize([300e-12, -300e-12, 150e-12, -150e-12, 40e-12, 0.0, -220e-12], cycles - 1)
    feedback = reference[1:-1] + pattern
    charge = slope * (pattern - balance)
    # 70 % of the charge on C1, the rest on C2, stepped at each feedback edge
    time = np.arange(0, reference[-1] + period, 50e-12)
    capacitor = 1.6 + np.array([np.sum(0.7 * charge[feedback <= t]) for t in time]) / loop.FILTER_C1
    control = 1.6 + np.array([np.sum(0.3 * charge[feedback <= t]) for t in time]) / loop.FILTER_C2
    return time, control, capacitor, reference, feedback, pattern, charge


def test_charge_slope_known():
    time, control, capacitor, reference, feedback, pattern, charge = charge_waves()
    slope, intercept, offsets, charges = loop.charge_slope(time, control, capacitor, reference, feedback)
    assert slope == pytest.approx(-18e-6, rel=1e-6)
    assert -intercept / slope == pytest.approx(12e-12, rel=1e-6)
    assert offsets == pytest.approx(pattern, abs=1e-15)
    assert charges == pytest.approx(charge, rel=1e-6)


def test_charge_slope_wrong_sense():
    time, control, capacitor, reference, feedback, *_ = charge_waves(slope=18e-6, balance=-30e-12)
    slope, intercept, _, _ = loop.charge_slope(time, control, capacitor, reference, feedback)
    assert slope == pytest.approx(18e-6, rel=1e-6)
    assert -intercept / slope == pytest.approx(-30e-12, rel=1e-6)


def test_charge_slope_capacitors_not_swapped():
    time, control, capacitor, reference, feedback, *_ = charge_waves()
    slope, _, _, _ = loop.charge_slope(time, capacitor, control, reference, feedback)
    assert slope != pytest.approx(-18e-6, rel=0.1)


def test_charge_slope_too_few_edges():
    time, control, capacitor, reference, feedback, *_ = charge_waves()
    with pytest.raises(ValueError):
        loop.charge_slope(time, control, capacitor, reference[:2], feedback)


def test_charge_slope_no_feedback():
    time, control, capacitor, reference, *_ = charge_waves()
    with pytest.raises(ValueError):
        loop.charge_slope(time, control, capacitor, reference, [])


def test_charge_slope_nan():
    time, control, capacitor, reference, feedback, *_ = charge_waves()
    # the mid-point between the second and third reference edges, 35 ns
    control[700] = math.nan
    with pytest.raises(ValueError):
        loop.charge_slope(time, control, capacitor, reference, feedback)


# SETTLING ANALYSIS

EDGE = 100e-12


def clock(edges, time, vdd):
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge, 0.0), (edge + EDGE, vdd), (edge + loop.REFERENCE_PERIOD / 2, vdd),
                    (edge + loop.REFERENCE_PERIOD / 2 + EDGE, 0.0)]
    corners.append((time[-1] + 1, 0.0))
    return pwl(corners, time), [point[0] for point in corners]


def settling_file(path, offsets, stop=3.0e-6, vdd=1.8, high=None, low=None, vectors=6):
    """Reference from 5 ns, feedback edges at the given offsets; comparator pulses (start, end)."""
    period = loop.REFERENCE_PERIOD
    reference = 5e-9 + period * np.arange(offsets.size)
    feedback = reference + offsets
    grid = np.arange(0, stop, 1e-9)
    _, corners_reference = clock(reference, grid, vdd)
    _, corners_feedback = clock(feedback, grid, vdd)
    time = np.union1d(grid, [value for value in corners_reference + corners_feedback if value <= stop])
    # whole femtoseconds, so that the written times stay distinct
    time = np.unique(np.round(time * 1e15)) / 1e15
    waves = [clock(reference, time, vdd)[0], clock(feedback, time, vdd)[0],
             pwl([(0, 1.64), (1.2e-6, 1.6), (stop, 1.6)], time), np.full(time.size, 3e-3)]
    for pulse in (high, low):
        waves.append(np.zeros(time.size) if pulse is None else vdd * ((time > pulse[0]) & (time < pulse[1])))
    write_vectors(path, time, *waves[:vectors])
    return reference + EDGE / 2


def decaying(count=150, error=15e-12):
    return error + 6e-9 * np.exp(-np.arange(count) / 8)


def test_settling_known(tmp_path):
    offsets = decaying()
    edges = settling_file(tmp_path / "settling.data", offsets)
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    kept = offsets[edges < 3.0e-6 - loop.REFERENCE_PERIOD / 2]
    last_outside = np.nonzero(np.abs(kept - 15e-12) > 50e-12)[0][-1]
    assert last_outside == 38
    assert result["locked"] == 1
    assert result["static_phase_error_ps"] == pytest.approx(15.0, abs=0.01)
    assert result["initial_phase_error_ps"] == pytest.approx(6015.0, abs=0.01)
    assert result["settle_us"] == pytest.approx(edges[39] * 1e6, abs=1e-9)
    assert result["v_ctrl"] == pytest.approx(1.6, abs=1e-9)


def test_settling_feedback_early(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(error=-22e-12))
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    assert result["static_phase_error_ps"] == pytest.approx(-22.0, abs=0.01)
    assert result["locked"] == 1


def test_settling_comparator_set_at_end(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), low=(2.9e-6, 2.92e-6))
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    assert result["locked"] == 0


def test_settling_comparator_set_at_start(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), high=(0.1e-6, 0.3e-6))
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    assert result["locked"] == 1


def test_settling_spread_not_locked(tmp_path):
    offsets = decaying()
    # one late edge among the last cycles
    offsets[140] += 80e-12
    settling_file(tmp_path / "settling.data", offsets)
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    assert result["locked"] == 0


def test_settling_drifting_not_locked(tmp_path):
    offsets = 15e-12 + 30e-12 * np.arange(150)
    settling_file(tmp_path / "settling.data", offsets)
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    assert result["locked"] == 0


def test_settling_duplicate_breakpoint(tmp_path):
    path = tmp_path / "settling.data"
    settling_file(path, decaying())
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:2000] + [lines[2000]] + lines[2000:]))
    result = loop.analyse_settling(make_corner(tmp_path), path, 3.0e-6)
    assert result["static_phase_error_ps"] == pytest.approx(15.0, abs=0.01)


def test_settling_wrong_column_count(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), vectors=5)
    with pytest.raises(ValueError):
        loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)


def test_settling_no_feedback(tmp_path):
    settling_file(tmp_path / "settling.data", np.full(150, 30e-6))
    with pytest.raises(ValueError):
        loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)


def test_settling_missing_file(tmp_path):
    with pytest.raises(ValueError):
        loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)


# OPEN LOOP EDGES

def fake_open(monkeypatch, edges):
    def writer(corner, name):
        time = np.arange(0, loop.OPEN_LOOP_CYCLES * loop.REFERENCE_PERIOD, 50e-12)
        feedback, _ = clock(edges, time, corner.vdd)
        others = [np.zeros(time.size)] * 6
        write_vectors(corner.directory / "open.data", time, np.zeros(time.size), feedback, *others)
    fake_run(monkeypatch, writer)


def test_open_loop_edges_feedback_column(tmp_path, monkeypatch):
    edges = 3e-9 + 19.5e-9 * np.arange(6)
    fake_open(monkeypatch, edges)
    found = loop.open_loop_edges(make_corner(tmp_path), 14, 1.6)
    assert found == pytest.approx(edges + EDGE / 2, abs=1e-15)


def test_open_loop_edges_too_few(tmp_path, monkeypatch):
    fake_open(monkeypatch, 3e-9 + 19.5e-9 * np.arange(3))
    with pytest.raises(ValueError, match="edges"):
        loop.open_loop_edges(make_corner(tmp_path), 14, 1.6)
