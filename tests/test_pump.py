import math
import pathlib

import numpy as np
import pytest

from punvo import blocks, spice
from punvo.benches import pump
from benchtools import fake_run, write_vectors


def make_corner(tmp_path, vdd=1.8, temp=27.0):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=temp, header=tmp_path / "header.spice",
                        netlist=netlist, directory=tmp_path)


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


def nested_rows(sweep, codes=range(8), read=None):
    """Rows of the nested sweep's wrdata: vctrl, up, vctrl, dn, vctrl, code read back."""
    rows = []
    for code in codes:
        for voltage in sweep:
            rows.append([voltage, pump_current(code, "up", voltage), voltage, pump_current(code, "dn", voltage),
                         voltage, code if read is None else read(code)])
    return np.array(rows)


def fake_currents(monkeypatch, rows=None):
    def writer(corner, name):
        start, stop, step = blocks.sweep_levels(corner)
        sweep = np.arange(start, stop + step / 10, step)
        np.savetxt(corner.directory / "pump_dc.data", nested_rows(sweep) if rows is None else rows, fmt="%.15e")
    fake_run(monkeypatch, writer)


def test_pump_sweep_levels_hit_the_window(tmp_path):
    start, stop, step = blocks.sweep_levels(make_corner(tmp_path))
    sweep = start + step * np.arange(5)
    assert sweep == pytest.approx([1.485, 1.545, 1.605, 1.665, 1.725])
    assert stop == pytest.approx(1.725)


def test_pump_currents_mapping(tmp_path, monkeypatch):
    fake_currents(monkeypatch)
    voltages = [1.665, 1.6052, 1.555]
    table = blocks.pump_currents(make_corner(tmp_path), voltages, 1.605)
    assert len(table) == 16
    for code in (0, 3, 7):
        for mode in ("up", "dn"):
            assert table[(code, mode)] == pytest.approx([pump_current(code, mode, v) for v in voltages], rel=1e-9)


def test_pump_currents_outside_sweep(tmp_path, monkeypatch):
    fake_currents(monkeypatch)
    with pytest.raises(ValueError, match="outside"):
        blocks.pump_currents(make_corner(tmp_path), [1.665, 1.30], 1.605)


def test_pump_sweep_wrong_code_read_back(tmp_path, monkeypatch):
    # bit 1 stuck low
    rows = nested_rows([1.5, 1.6, 1.7], read=lambda code: code & 5)
    with pytest.raises(ValueError, match="code 2"):
        blocks.sweep_table(rows)


@pytest.mark.parametrize("count", [39, 41])
def test_pump_sweep_garbled_rows(count):
    rows = nested_rows([1.5, 1.55, 1.6, 1.65, 1.7])
    rows = np.resize(rows, (count, 6))
    with pytest.raises(ValueError):
        blocks.sweep_table(rows)


def test_pump_sweep_missing_column():
    rows = nested_rows([1.5, 1.6, 1.7])[:, :4]
    with pytest.raises(ValueError):
        blocks.sweep_table(rows)


def test_pump_sweep_nan():
    rows = nested_rows([1.5, 1.6, 1.7])
    rows[7, 3] = math.nan
    with pytest.raises(ValueError, match="missing"):
        blocks.sweep_table(rows)


def test_pump_sweep_no_data(tmp_path, monkeypatch):
    fake_run(monkeypatch, lambda corner, name: None)
    with pytest.raises(ValueError):
        blocks.pump_currents(make_corner(tmp_path), [1.6], 1.605)


# REPLICA AMPLIFIER

def follow_error(sweep, knee, slope=0.2):
    """dump - vctrl: 1 mV below the knee, falling by slope volts per volt above it."""
    return np.where(sweep < knee, 1e-3, 1e-3 - slope * (sweep - knee))


def test_follow_limit_known():
    sweep = np.linspace(1.6, 1.8, 201)
    # 1 mV - 0.2 x 30 mV = -5 mV, 30 mV past the knee
    assert pump.follow_limit(sweep, [follow_error(sweep, 1.75)]) == pytest.approx(1.78, abs=2e-4)


@pytest.mark.parametrize("first, second", [(1.70, 1.75), (1.75, 1.70)])
def test_follow_limit_worst_of_two(first, second):
    sweep = np.linspace(1.6, 1.8, 201)
    errors = [follow_error(sweep, first), follow_error(sweep, second)]
    assert pump.follow_limit(sweep, errors) == pytest.approx(1.73, abs=2e-4)


def test_follow_limit_either_sign():
    sweep = np.linspace(1.6, 1.8, 201)
    assert pump.follow_limit(sweep, [-follow_error(sweep, 1.75)]) == pytest.approx(1.78, abs=2e-4)


def test_follow_limit_top_of_sweep():
    sweep = np.linspace(1.6, 1.8, 201)
    assert pump.follow_limit(sweep, [np.full(sweep.size, 1e-3)]) == pytest.approx(1.8)


@pytest.mark.parametrize("error", [np.full(5, 6e-3), np.array([1e-3, 1e-3, math.nan, 1e-3, 1e-3])])
def test_follow_limit_bad_input(error):
    with pytest.raises(ValueError):
        pump.follow_limit(np.linspace(1.6, 1.7, 5), [error])


def test_follow_limit_falling_sweep():
    sweep = np.linspace(1.8, 1.6, 201)
    with pytest.raises(ValueError, match="rise"):
        pump.follow_limit(sweep, [follow_error(sweep, 1.75)])


# CODE STEPS

def step_wave(dips, sequence=pump.STEP_SEQUENCE, hold=pump.STEP_HOLD):
    """Current of each code (10 + 4 code uA), with a dip to the given share of the smaller
    neighbour for 100 ns after each listed step."""
    time = np.arange(0, len(sequence) * hold + 1e-12, 5e-9)
    index = np.minimum(np.floor(time / hold + 1e-9).astype(int), len(sequence) - 1)
    current = (10 + 4 * np.array(sequence)[index]) * 1e-6
    for step, share in dips.items():
        smaller = (10 + 4 * min(sequence[step - 1], sequence[step])) * 1e-6
        inside = (time > step * hold + 10e-9) & (time < step * hold + 110e-9)
        current[inside] = share * smaller
    return time, current


def test_step_ratio_no_dip():
    assert pump.step_ratio(*step_wave({})) == pytest.approx(1.0)


@pytest.mark.parametrize("dips, expected", [({3: 0.3, 10: 0.6}, 0.3), ({3: 0.6, 10: 0.3}, 0.3),
                                            ({1: 0.05}, 0.05)])
def test_step_ratio_worst_dip(dips, expected):
    assert pump.step_ratio(*step_wave(dips)) == pytest.approx(expected)


def test_step_ratio_ends_early():
    time, current = step_wave({})
    with pytest.raises(ValueError, match="early"):
        pump.step_ratio(time[: time.size // 2], current[: time.size // 2])


def test_step_ratio_zero_current():
    time, current = step_wave({})
    with pytest.raises(ValueError, match="positive"):
        pump.step_ratio(time, 0 * current)


def test_step_pwl_bits():
    points = [float(token) for token in pump.step_pwl(1.8, 2, sequence=[3, 4, 3], hold=1e-6).split()]
    assert points[1::2] == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert points[4] == pytest.approx(1e-6 + pump.STEP_EDGE)


# VCO GAIN

def clock_wave(f_high, f_low, vdd=1.8):
    step_at = pump.GAIN_SETTLE + pump.GAIN_MEASURE
    time = np.arange(0, 2 * step_at, 5e-12)
    frequency = np.where(time < step_at, f_high, f_low)
    phase = np.cumsum(frequency) * 5e-12
    return time, vdd * (np.sin(2 * math.pi * phase) > 0)


def test_gain_per_volt_known():
    time, clock = clock_wave(735e6, 870e6)
    kv, f_high, f_low = pump.gain_per_volt(time, clock, 1.8, 1.665, 1.545)
    assert f_high == pytest.approx(735e6, rel=2e-3)
    assert f_low == pytest.approx(870e6, rel=2e-3)
    assert kv == pytest.approx(135e6 / 0.12 / 802.5e6, rel=2e-2)


def test_gain_per_volt_wrong_sign():
    time, clock = clock_wave(870e6, 735e6)
    with pytest.raises(ValueError, match="faster"):
        pump.gain_per_volt(time, clock, 1.8, 1.665, 1.545)


def test_gain_per_volt_stopped_ring():
    time, clock = clock_wave(735e6, 870e6)
    with pytest.raises(ValueError):
        pump.gain_per_volt(time, 0 * clock, 1.8, 1.665, 1.545)


# TABLES AND DECKS

CASES = pathlib.Path(__file__).parent / "cases"


def test_table_entries_known():
    assert pump.table_entries(CASES / "punvo_tables_band20.sv") == (20, 5)
    assert pump.table_entries(CASES / "punvo_tables_band20.sv", n_sel=0) == (11, 3)


def test_table_entries_missing(tmp_path):
    text = (CASES / "punvo_tables_band20.sv").read_text().replace("5'd20: pump_code = 3'd5;", "")
    (tmp_path / "tables.sv").write_text(text)
    with pytest.raises(ValueError, match="band 20"):
        pump.table_entries(tmp_path / "tables.sv")
    with pytest.raises(ValueError):
        pump.table_entries(tmp_path / "none.sv")


TOP = """.subckt punvo_top a b vdd vss
* BLOCKS
xvco vctrl nbias ring_p ring_n
+ vdd vss punvo_vco
xd2s ring_p ring_n pd clock vdd vss punvo_d2s_pd
xpump up dn vctrl vdd vss punvo_pump
cwire_clock clock vss 8f  $ wire
cwire_up up vss 3f
.ends punvo_top
"""


def test_top_instances_kept_and_loads():
    lines = pump.top_instances(exclude={"xpump"}, text=TOP).splitlines()
    assert lines[0] == "xvco vctrl nbias ring_p ring_n vdd vss punvo_vco"
    assert "cwire_clock clock vss 8f" in lines
    assert not any(line.startswith(("xpump", "cwire_up")) for line in lines)


def test_top_instances_missing_block():
    with pytest.raises(ValueError, match="xvco"):
        pump.top_instances(exclude={"xvco"}, text=TOP)


def test_fill_unfilled(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    (tmp_path / "deck.sp").write_text("* title @A@\nv1 a 0 @B@\n")
    assert blocks.fill_template("deck.sp", {"A": "x", "B": 1}) == "* title x\nv1 a 0 1\n"
    with pytest.raises(ValueError, match="@B@"):
        blocks.fill_template("deck.sp", {"A": "x"})


def test_decks_fill(tmp_path):
    corner = make_corner(tmp_path)
    for text in (blocks.sweep_deck(corner, 1.605, "a.data"), pump.step_deck(corner, 1.605, "b.data"),
                 pump.ripple_deck(corner, 1.605, "c.data"), pump.gain_deck(corner, 17, "d.data")):
        assert text.startswith("* punvo ")
        assert ".control" in text and "@" not in text


# WHOLE BENCH

@pytest.mark.parametrize("source, sink", [(0.4, 0.9), (0.9, 0.4)])
def test_pump_run_figures(monkeypatch, tmp_path, source, sink):
    table = {(code, mode): [20e-6, 20e-6, 20e-6] for code in blocks.PUMP_CODES for mode in ("up", "dn")}
    table[(pump.CODE, "up")] = [21e-6, 20e-6, 19e-6]
    table[(pump.CODE, "dn")] = [19e-6, 20.2e-6, 21e-6]
    table[(7, "dn")] = [20e-6, 20e-6, 26e-6]
    monkeypatch.setattr(blocks, "pump_currents", lambda corner, voltages, v_mid: table)
    monkeypatch.setattr(pump, "code_steps", lambda corner, v_mid: (source, sink, 1.78))
    monkeypatch.setattr(pump, "table_entries", lambda: (17, 3))
    monkeypatch.setattr(pump, "ripple", lambda corner, v_mid, code: (100e-6, {"pump_current_a": 40e-6,
                                                                             "converter_current_a": 25e-6}))
    monkeypatch.setattr(pump, "vco_gain", lambda corner, band: (1.0, 700e6, 900e6))
    figures = pump.run(make_corner(tmp_path))
    assert figures["up_ua_high"] == pytest.approx(21.0)
    assert figures["dn_ua_low"] == pytest.approx(21.0)
    assert figures["mismatch_max_pct"] == pytest.approx(10.0)
    assert figures["icp_ua_code2"] == pytest.approx(20.1)
    assert figures["mismatch_all_codes_pct"] == pytest.approx(100 * 6 / 23)
    assert figures["code_step_min_ratio"] == pytest.approx(0.4)
    assert figures["amplifier_margin_mv"] == pytest.approx(15.0)
    assert figures["ripple_uv"] == pytest.approx(100.0)
    # 1 per volt at 800 MHz: 800 MHz/V x 100 uV / 100 MHz
    assert figures["reference_spur_dbc"] == pytest.approx(20 * math.log10(800e6 * 100e-6 / 100e6))
    assert figures["pump_power_uw"] == pytest.approx(72.0)
    assert figures["converter_power_uw"] == pytest.approx(45.0)
