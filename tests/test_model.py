import math
import os
import pathlib
import stat

import numpy as np
import pytest

from punvo import blocks, loop_linear, model, spice
from punvo.benches import model as model_bench

LEVELS = {"window.v_high_rise": 1.665, "window.v_mid": 1.605, "window.v_low_fall": 1.545}


def make_corner(tmp_path, temp=27.0):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=1.8, temp=temp, header=header, netlist=netlist,
                        directory=tmp_path)


# FILTER

def impedance(frequency, resistor, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * series))


def test_filter_fit_known_answer():
    frequency = np.logspace(3, 8, 60)
    resistor, c1, c2 = model.filter_fit(frequency, impedance(frequency, 7.5e3, 100e-12, 3.3e-12))
    assert resistor == pytest.approx(7.5e3, rel=1e-3)
    assert c1 == pytest.approx(100e-12, rel=1e-3)
    assert c2 == pytest.approx(3.3e-12, rel=1e-3)


def test_filter_fit_catches_double_resistor():
    frequency = np.logspace(3, 8, 60)
    resistor, _, _ = model.filter_fit(frequency, impedance(frequency, 15e3, 100e-12, 3.3e-12))
    assert resistor == pytest.approx(15e3, rel=1e-3)


def test_filter_fit_garbled_fails():
    frequency = np.logspace(3, 8, 60)
    values = impedance(frequency, 7.5e3, 100e-12, 3.3e-12)
    values[10] = np.nan
    with pytest.raises(ValueError):
        model.filter_fit(frequency, values)
    # a resistor alone is no second-order filter
    with pytest.raises(ValueError):
        model.filter_fit(frequency, np.full(frequency.size, 7.5e3 + 0j))


# BIAS SETTLING

def test_settling_time_constant_known_answer():
    time = np.linspace(0, 3e-6, 3001)
    value = np.where(time < 0.2e-6, 0.0, 0.6 * (1 - np.exp(-(time - 0.2e-6) / 0.15e-6)))
    assert model.settling_time_constant(time, value, 0.2e-6) == pytest.approx(0.15e-6, rel=0.02)
    value = np.where(time < 0.2e-6, 0.0, 0.6 * (1 - np.exp(-(time - 0.2e-6) / 0.3e-6)))
    assert model.settling_time_constant(time, value, 0.2e-6) == pytest.approx(0.3e-6, rel=0.02)


def test_settling_not_settled_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ValueError):
        model.settling_time_constant(time, 0.6 * (1 - np.exp(-time / 2e-6)), 0.0)
    with pytest.raises(ValueError):
        model.settling_time_constant(time, np.zeros(time.size), 0.0)


# BAND TABLE

def rows(codes, step=1.04):
    return {code: {"f_high_v": 0.95 * 800e6 * step ** (code - 17), "f_mid": 800e6 * step ** (code - 17),
                   "f_low_v": 1.05 * 800e6 * step ** (code - 17)} for code in codes}


def test_fill_codes_steps_geometrically():
    full = model.fill_codes(rows(range(14, 21)))
    assert sorted(full) == list(range(32))
    assert full[0]["f_mid"] == pytest.approx(800e6 * 1.04 ** -17, rel=1e-9)
    assert full[31]["f_low_v"] == pytest.approx(1.05 * 800e6 * 1.04 ** 14, rel=1e-9)


def test_fill_codes_gap_fails():
    with pytest.raises(ValueError):
        model.fill_codes(rows([14, 15, 17]))
    with pytest.raises(ValueError):
        model.fill_codes(rows([14]))


def test_measured_codes_cover_presets():
    assert model.measured_codes({12: 10, 14: 13, 16: 17}) == list(range(7, 21))
    assert model.measured_codes({12: 1, 14: 13, 16: 30}) == list(range(0, 32))


def values_with_band(frequencies, celsius=27.0):
    values = dict(LEVELS, **{"vco.temperatures": 1, "vco.temperature.0": celsius})
    for name, frequency in zip(("high", "mid", "low"), frequencies):
        values[f"vco.17.0.{name}"] = frequency
    return values


def test_lock_voltage_and_gain_known_answer():
    # linear: 780 MHz at V_H, 800 at V_mid (1.605), 820 at V_L; 333.3 MHz per volt of forward bias
    values = values_with_band([780e6, 800e6, 820e6])
    frequencies = model.band_row(values, 17, 0)
    assert model.lock_voltage(values, frequencies, 800e6) == pytest.approx(1.605, abs=1e-9)
    assert model.lock_voltage(values, frequencies, 810e6) == pytest.approx(1.575, abs=1e-9)
    assert model.gain_at(values, frequencies, 1.6) == pytest.approx(20e6 / 0.06, rel=1e-9)
    assert model.lock_voltage(values, frequencies, 830e6) is None


def test_pump_at_mean_of_up_and_down():
    values = dict(LEVELS)
    for mode, current in (("up", 18e-6), ("dn", 20e-6)):
        for name in ("high", "mid", "low"):
            values[f"pump.{mode}.2.{name}"] = current
    assert model.pump_at(values, 2, 1.6) == pytest.approx(19e-6)


def pump_over_two_temperatures(cold, hot, temperatures=(-40.0, 125.0)):
    values = dict(LEVELS, **{"pump.temperatures": 2, "pump.temperature.0": temperatures[0],
                             "pump.temperature.1": temperatures[1]})
    for index, current in enumerate((cold, hot)):
        for mode in ("up", "dn"):
            for name in ("high", "mid", "low"):
                values[f"pump.{mode}.2.{name}.{index}"] = current
    return values


def test_pump_at_follows_temperature():
    values = pump_over_two_temperatures(10e-6, 20e-6)
    assert model.pump_at(values, 2, 1.6, -40.0) == pytest.approx(10e-6)
    assert model.pump_at(values, 2, 1.6, 42.5) == pytest.approx(15e-6)
    assert model.pump_at(values, 2, 1.6, 125.0) == pytest.approx(20e-6)
    # held beyond the measured ends, as in the model
    assert model.pump_at(values, 2, 1.6, 150.0) == pytest.approx(20e-6)
    reverse = pump_over_two_temperatures(20e-6, 10e-6)
    assert model.pump_at(reverse, 2, 1.6, 125.0) == pytest.approx(10e-6)


def test_pump_at_needs_the_temperature():
    with pytest.raises(ValueError):
        model.pump_at(pump_over_two_temperatures(10e-6, 20e-6), 2, 1.6)


def test_pump_at_temperatures_out_of_order_fail():
    with pytest.raises(ValueError):
        model.pump_at(pump_over_two_temperatures(10e-6, 20e-6, (125.0, -40.0)), 2, 1.6, 27.0)


def pump_table(scale):
    return {(code, mode): [scale * 1e-6 * (10 + code) * factor for factor in (0.98, 1.0, 1.01)]
            for code in range(8) for mode in ("up", "dn")}


def test_pump_over_temperature_orders_and_keeps_the_corner(tmp_path, monkeypatch):
    corner = make_corner(tmp_path, temp=125.0)
    asked = []

    def currents(corner_, window, temperatures):
        asked.extend(temperatures)
        assert window["v_mid"] == pytest.approx(1.605)
        return {float(celsius): pump_table(0.7) for celsius in temperatures}

    monkeypatch.setattr(blocks, "pump_table", currents)
    values = dict(LEVELS)
    for (code, mode), levels in pump_table(1.0).items():
        for name, current in zip(("high", "mid", "low"), levels):
            values[f"pump.{mode}.{code}.{name}"] = current
    model_bench.pump_over_temperature(corner, values, log=lambda text: None)
    assert asked == [-40.0]
    assert values["pump.temperatures"] == 2
    assert (values["pump.temperature.0"], values["pump.temperature.1"]) == (-40.0, 125.0)
    assert values["pump.up.3.mid.0"] == pytest.approx(0.7 * 13e-6)
    assert values["pump.up.3.mid.1"] == pytest.approx(13e-6)
    assert model.pump_at(values, 3, 1.605, 125.0) == pytest.approx(13e-6)


def test_pump_currents_at_temperatures_need_one(tmp_path):
    with pytest.raises(ValueError):
        blocks.pump_table(make_corner(tmp_path), LEVELS, [])


def test_lock_points_find_every_band():
    values = values_with_band([780e6, 800e6, 820e6])
    for name, frequency in zip(("high", "mid", "low"), [790e6, 815e6, 840e6]):
        values[f"vco.18.0.{name}"] = frequency
    for mode in ("up", "dn"):
        for name in ("high", "mid", "low"):
            values[f"pump.{mode}.2.{name}"] = 18e-6
    codes = [2] * 32
    values.update({f"vco.{code}.0.{name}": 1e9 for code in (12, 13, 14, 15, 16) for name in ("high", "mid", "low")})
    # bands 17 and 18 hold 800 MHz; 600 and 700 MHz are held by no measured band
    points, missing = model.lock_points(values, {27.0: [17, 18]}, codes)
    assert [(point["divide"], point["band"]) for point in points] == [(16, 17), (16, 18)]
    assert missing == [(27.0, 12), (27.0, 14)]
    assert points[0]["vctrl"] == pytest.approx(1.605)
    with pytest.raises(ValueError):
        model.lock_points(values, {27.0: [12, 13]}, codes)


# LINEAR LOOP

def test_loop_known_crossover_and_margin():
    # with a negligible C2 and sampling delay the loop is K (1 + s R C1)/(s^2 C1) with K = Icp Kv / N
    icp, resistor, c1, n, kv = 20e-6, 7.5e3, 100e-12, 16, 800e6
    gain = icp * kv / n
    omega = np.sqrt((gain * resistor) ** 2 / 2 + np.sqrt((gain * resistor) ** 4 / 4 + (gain / c1) ** 2))
    result = loop_linear.figures(icp, resistor, c1, 1e-18, n, kv, 1e13)
    assert result["crossover"] == pytest.approx(omega / (2 * np.pi), rel=1e-3)
    assert result["phase_margin"] == pytest.approx(np.degrees(np.arctan(omega * resistor * c1)), abs=0.05)


def test_loop_figures_catch_half_and_double_current():
    values = {"filter.resistor": 7.5e3, "filter.c1": 100e-12, "filter.c2": 3.3e-12}
    point = {"icp": 20e-6, "divide": 16, "kv": 800e6}
    base = model_bench.loop_figures(values, [point])[0]["bandwidth"]
    half = model_bench.loop_figures(values, [dict(point, icp=10e-6)])[0]["bandwidth"]
    double = model_bench.loop_figures(values, [dict(point, icp=40e-6)])[0]["bandwidth"]
    assert half < 0.75 * base and double > 1.3 * base
    assert 1e6 < base < 3e6


def test_loop_figures_need_a_point():
    with pytest.raises(ValueError):
        model_bench.loop_figures({"filter.resistor": 7.5e3, "filter.c1": 1e-10, "filter.c2": 3.3e-12}, [])


# DRIFT START

def two_temperatures(cold, hot):
    values = dict(LEVELS, **{"vco.temperatures": 2, "vco.temperature.0": -40.0, "vco.temperature.1": 125.0,
                             "window.v_high_fall": 1.655, "window.v_low_rise": 1.555})
    for index, frequencies in enumerate((cold, hot)):
        for name, frequency in zip(("high", "mid", "low"), frequencies):
            values[f"vco.17.{index}.{name}"] = frequency
    return values


def test_drift_start_picks_a_band_that_steps():
    # at 125 C band 17 no longer reaches 800 MHz, so the ramp must step it in lock
    values = two_temperatures([780e6, 800e6, 820e6], [700e6, 720e6, 740e6])
    assert model_bench.drift_start(values, {-40.0: [17], 125.0: [17]}) == (16, -40.0, 17)


def test_drift_start_prefers_the_band_nearest_an_edge():
    # bands 17 and 18 both hold 800 MHz at both ends; band 18's lock point lies 9 mV below the
    # upper comparator's release point, band 19's inside the hysteresis
    values = two_temperatures([780e6, 800e6, 820e6], [780e6, 800e6, 820e6])
    for index in (0, 1):
        for name, frequency in zip(("high", "mid", "low"), [797e6, 817e6, 837e6]):
            values[f"vco.19.{index}.{name}"] = frequency
        for name, frequency in zip(("high", "mid", "low"), [792e6, 812e6, 832e6]):
            values[f"vco.18.{index}.{name}"] = frequency
    assert model_bench.drift_start(values, {-40.0: [17, 18, 19], 125.0: [17, 18, 19]}) == (16, -40.0, 18)


def test_drift_start_without_a_lock_point_fails():
    values = two_temperatures([900e6, 920e6, 940e6], [900e6, 920e6, 940e6])
    with pytest.raises(ValueError):
        model_bench.drift_start(values, {-40.0: [17], 125.0: [17]})


def test_check_bands_at_every_temperature():
    measured = {-40.0: [12, 13, 14, 15, 16, 17], 125.0: [14, 15, 16, 17, 18, 19]}
    model_bench.check_bands({"band_low": 14, "band_high": 17}, measured, "test")
    # band 13 is measured at -40 C alone, so a visit reads the hot end's extrapolated table
    with pytest.raises(ValueError, match="125"):
        model_bench.check_bands({"band_low": 13, "band_high": 17}, measured, "test")
    with pytest.raises(ValueError, match="-40"):
        model_bench.check_bands({"band_low": 14, "band_high": 18}, measured, "test")


def test_check_bands_outside_measured_fails():
    model_bench.check_bands({"band_low": 15, "band_high": 18}, {27.0: [14, 15, 16, 17, 18]}, "test")
    with pytest.raises(ValueError):
        model_bench.check_bands({"band_low": 13, "band_high": 18}, {27.0: [14, 15, 16, 17, 18]}, "test")
    with pytest.raises(ValueError):
        model_bench.check_bands({"band_low": 15}, {27.0: [14, 15, 16, 17, 18]}, "test")


# BAND STEP LAW

STEP_TIMES = np.linspace(0, 120e-9, 300)


@pytest.mark.parametrize("ratio,settle,dip,dip_time", [(1.025, 60e-9, 0.034, 20e-9), (0.94, 8e-9, 0.068, 23e-9),
                                                        (0.94, 90e-9, 0.026, 37e-9), (1.03, 5e-9, -0.01, 40e-9)])
def test_step_fit_known_answer(ratio, settle, dip, dip_time):
    fitted = model.step_fit(STEP_TIMES, model.step_law(STEP_TIMES, ratio, settle, dip, dip_time), ratio)
    assert fitted[0] == pytest.approx(settle, rel=0.01)
    assert fitted[1] == pytest.approx(dip, rel=0.01, abs=1e-4)
    assert fitted[2] == pytest.approx(dip_time, rel=0.01)
    assert fitted[3] < 1e-4


def test_step_law_known_points():
    # at the step the ring is on the old band's law; the dip is largest at dip_time
    assert model.step_law([0.0], 0.95, 10e-9, 0.04, 20e-9)[0] == pytest.approx(0.95)
    law = model.step_law([20e-9, 1e-6], 1.0 + 1e-9, 1e-12, 0.04, 20e-9)
    assert law[0] == pytest.approx(0.96)
    assert law[1] == pytest.approx(1.0, abs=1e-9)


def ring_wave(before, after, step, stop, law=None):
    """time, outp, outn of a ring at before Hz until step and then at after Hz times law(t - step)."""
    time = np.arange(0, stop, 5e-12)
    since = np.clip(time - step, 0, None)
    frequency = np.where(time < step, before, after * (law(since) if law else 1.0))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return np.column_stack([time, 0.3 * np.sin(phase), -0.3 * np.sin(phase)])


@pytest.mark.parametrize("direction,before,after", [("up", 757e6, 805e6), ("down", 655e6, 640e6)])
def test_analyse_step_recovers_a_known_law(direction, before, after):
    cycles = 16
    codes, step, _, _ = model_bench.bandstep.sequence(model_bench.STEP_BOUNDARY, direction, cycles)
    stop = step + model_bench.STEP_SPAN

    def law(since):
        return model.step_law(since, before / after, 30e-9, 0.03, 20e-9)

    data = ring_wave(before, after, step, stop, law)
    static = ring_wave(after, after, 1.0, model_bench.bandstep.FIRST)
    result = model_bench.analyse_step(data, static, direction, cycles)
    assert (result["from"], result["to"]) == tuple(codes)
    assert result["before"] == pytest.approx(before, rel=2e-3)
    assert result["after"] == pytest.approx(after, rel=2e-3)
    assert result["settle"] == pytest.approx(30e-9, rel=0.1)
    assert result["dip"] == pytest.approx(0.03, rel=0.1)
    assert result["dip_time"] == pytest.approx(20e-9, rel=0.1)
    # a doubled dip reads doubled
    double = model_bench.analyse_step(ring_wave(before, after, step, stop,
                                                lambda since: model.step_law(since, before / after, 30e-9, 0.06, 20e-9)),
                                      static, direction, cycles)
    assert double["dip"] == pytest.approx(0.06, rel=0.1)


def test_analyse_step_of_the_wrong_direction_fails():
    cycles = 16
    _, step, _, _ = model_bench.bandstep.sequence(model_bench.STEP_BOUNDARY, "up", cycles)
    data = ring_wave(805e6, 757e6, step, step + model_bench.STEP_SPAN)
    static = ring_wave(757e6, 757e6, 1.0, model_bench.bandstep.FIRST)
    with pytest.raises(ValueError, match="wrong way"):
        model_bench.analyse_step(data, static, "up", cycles)


def test_analyse_step_of_a_stopped_or_short_ring_fails():
    cycles = 16
    _, step, _, _ = model_bench.bandstep.sequence(model_bench.STEP_BOUNDARY, "up", cycles)
    data = ring_wave(757e6, 805e6, step, step + model_bench.STEP_SPAN)
    with pytest.raises(ValueError, match="does not run"):
        model_bench.analyse_step(data, np.column_stack([data[:2000, 0], np.zeros((2000, 2))]), "up", cycles)
    with pytest.raises(ValueError, match="end"):
        model_bench.analyse_step(data[:len(data) // 2], ring_wave(805e6, 805e6, 1.0, 10e-9), "up", cycles)


def test_step_fit_garbled_fails():
    ratios = model.step_law(STEP_TIMES, 1.025, 60e-9, 0.034, 20e-9)
    broken = ratios.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="missing"):
        model.step_fit(STEP_TIMES, broken, 1.025)
    with pytest.raises(ValueError, match="points"):
        model.step_fit(STEP_TIMES[:10], ratios[:10], 1.025)
    with pytest.raises(ValueError, match="cover"):
        model.step_fit(STEP_TIMES[STEP_TIMES < 30e-9], ratios[STEP_TIMES < 30e-9], 1.025)
    with pytest.raises(ValueError, match="no band step"):
        model.step_fit(STEP_TIMES, ratios, 1.0)


def test_step_values_keys_and_a_missing_direction():
    values = model.step_values({125.0: {"up": (1e-8, 0.02, 3e-8), "down": (2e-8, 0.03, 4e-8)},
                                -40.0: {"up": (1e-8, 0.01, 3e-8), "down": (2e-8, 0.05, 4e-8)}})
    assert values["vco.step.temperatures"] == 2
    assert values["vco.step.temperature.0"] == -40.0
    assert values["vco.step.down.dip.0"] == 0.05
    assert values["vco.step.up.dip_time.1"] == 3e-8
    with pytest.raises(ValueError, match="down"):
        model.step_values({27.0: {"up": (1e-8, 0.02, 3e-8)}})
    with pytest.raises(ValueError):
        model.step_values({})


# FILES AND RUNS

def test_at_temperature_rewrites_the_header(tmp_path):
    corner = make_corner(tmp_path)
    hot = blocks.at_temperature(corner, 125)
    assert hot.temp == 125
    assert ".temp 125" in hot.header.read_text()
    assert ".temp 27" not in hot.header.read_text()
    corner.header.write_text("* no temperature\n")
    with pytest.raises(spice.SimulationError):
        blocks.at_temperature(corner, 125)


def test_write_parameters_rejects_nan(tmp_path):
    model.write_parameters({"vdd": 1.8}, tmp_path / "good.txt", {"bench.divide": 16})
    assert (tmp_path / "good.txt").read_text() == "bench.divide 16\nvdd 1.8\n"
    with pytest.raises(ValueError):
        model.write_parameters({"vdd": math.nan}, tmp_path / "bad.txt")


def test_read_edges_garbled_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("reference 2e-8\nfeedback 2.6e-8\nreference 4e-8\nfeedback 4.6e-8\n")
    reference, feedback = model.read_edges(path)
    assert list(reference) == [2e-8, 4e-8] and list(feedback) == [2.6e-8, 4.6e-8]
    path.write_text("reference 2e-8\nfeedback\n")
    with pytest.raises(ValueError):
        model.read_edges(path)


def fake_executable(tmp_path, text, code=0):
    path = tmp_path / "fake_model"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_run_case_reads_figures(tmp_path):
    executable = fake_executable(tmp_path, "# comment\ncold_start_us = 12.5\nlocked = 1\nfailures = 0")
    figures = model.run_case(executable, tmp_path / "run", {"vdd": 1.8}, "cold", {})
    assert figures == {"cold_start_us": 12.5, "locked": 1.0, "failures": 0.0}


def test_run_case_failure_raises(tmp_path):
    executable = fake_executable(tmp_path, "%Error: model: parameter vdd missing", code=1)
    with pytest.raises(spice.SimulationError):
        model.run_case(executable, tmp_path / "run", {"vdd": 1.8}, "cold", {})


# MODEL IN VERILATOR
# One unoptimised build serves these cases; it takes about a minute.

def typical_values():
    v_high, v_mid, v_low = 1.665, 1.605, 1.545
    values = {"vdd": 1.8, "filter.resistor": 7.5e3, "filter.c1": 100e-12, "filter.c2": 3.3e-12,
              "filter.refresh": 100e-9, "well.saturation": 1e-15, "well.emission": 1.3632,
              "well.temperature": 27.0, "window.v_high_rise": v_high, "window.v_high_fall": v_high - 0.01,
              "window.v_mid": v_mid, "window.v_low_fall": v_low, "window.v_low_rise": v_low + 0.01,
              "window.sample": 5e-9, "window.delay": 80e-9, "vco.clamp": 0.03, "vco.temperatures": 1,
              "vco.temperature.0": 27.0, "pump.clamp": 0.03, "pump.preset_conductance": 1e-3,
              "bias.tau_fast": 0.2e-6, "bias.tau_slow": 10e-6, "bias.tau_off": 50e-9,
              "pfd.reset_delay": 300e-12}
    # 4 % bands, 800 MHz at V_mid in band 17, Kv/f of 1 per volt
    for code in range(32):
        middle = 800e6 * 1.04 ** (code - 17)
        values[f"vco.{code}.0.high"] = middle * (1 - (v_high - v_mid))
        values[f"vco.{code}.0.mid"] = middle
        values[f"vco.{code}.0.low"] = middle * (1 + (v_mid - v_low))
    for code in range(8):
        for mode in ("up", "dn"):
            for name in ("high", "mid", "low"):
                values[f"pump.{mode}.{code}.{name}"] = 10e-6 * (7 + 3 * code) / 7
    values.update(model.step_values({27.0: {"up": (1e-12, 0.0, 1e-9), "down": (1e-12, 0.0, 1e-9)}}))
    return values


COLD = {"bench.divide": 16, "bench.jitter": 20e-12, "bench.temperature": 27.0, "bench.lock_limit": 100e-6,
        "bench.hold": 10e-6, "bench.low_temperature": -40.0, "bench.high_temperature": 125.0,
        "bench.ramp_rate": 20e3, "bench.start_temperature": 27.0}


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"), optimise=False)


def test_step_starts_at_the_step_and_settles(executable, tmp_path):
    values = typical_values()
    extra = model.step_start(values, 27.0, 16, 17, 0.3)
    extra.update({"bench.divide": 16, "bench.jitter": 0.0, "bench.temperature": 27.0, "bench.band": 17,
                  "bench.icp": 2, "bench.stop": 6e-6})
    figures = model.run_case(executable, tmp_path, values, "step", extra)
    assert figures["step_done"] == 1
    reference, feedback = model.read_edges(tmp_path / "step_edges.txt")
    errors = model.measure.edge_offsets(reference, feedback)
    # the UP pulse from the first reference edge already speeds the ring before the first feedback edge
    assert 5.8e-9 < errors[0] < 6e-9
    # the loop pulls the feedback in, overshoots and settles within 50 ps
    assert errors.min() < 0
    assert np.all(np.abs(errors[-20:]) < 50e-12)


def test_clean_cold_start_counts_no_slip(executable, tmp_path):
    figures = model.run_case(executable, tmp_path, typical_values(), "cold", COLD)
    assert figures["locked"] == 1
    assert 5 < figures["cold_start_us"] < 100
    assert figures["slips"] == 0
    assert figures["lock_drops"] == 0
    assert figures["failures"] == 0


def test_planted_slip_counts(executable, tmp_path):
    planted = dict(COLD, **{"bench.skip_after": 2e-6, "bench.skip_edges": 50})
    figures = model.run_case(executable, tmp_path, typical_values(), "cold", planted)
    assert figures["locked"] == 1
    assert figures["slips"] >= 1
    assert figures["failures"] >= 1


def test_missing_parameter_fails(executable, tmp_path):
    values = typical_values()
    del values["filter.c1"]
    with pytest.raises(spice.SimulationError):
        model.run_case(executable, tmp_path, values, "cold", COLD)


def test_drift_with_a_known_step(executable, tmp_path):
    # the ring slows 12 % from 0 to 30 C, so V_ctrl reaches V_L and the band steps up in lock; the
    # step moves the ring by the 4 % band ratio
    values = typical_values()
    values.update({"vco.temperatures": 2, "vco.temperature.0": 0.0, "vco.temperature.1": 30.0})
    for code in range(32):
        for name in ("high", "mid", "low"):
            values[f"vco.{code}.1.{name}"] = 0.88 * values[f"vco.{code}.0.{name}"]
    drift = dict(COLD, **{"bench.temperature": 0.0, "bench.start_temperature": 0.0,
                          "bench.low_temperature": 0.0, "bench.high_temperature": 30.0})
    figures = model.run_case(executable, tmp_path, values, "drift", drift)
    assert figures["locked"] == 1
    assert figures["locked_band_steps"] >= 2
    assert figures["step_error_pct"] == pytest.approx(4.0, abs=0.4)
    assert figures["slips"] == 0
    assert figures["lock_drops"] == 0


def test_drift_reads_the_band_step_dip(executable, tmp_path):
    # the ramp from 0 to 30 C and back steps down at V_H on the way back, where the new band runs
    # 4 % below target; a dip of 3 % of the new band's law adds most of it to the step error
    values = typical_values()
    values.update({"vco.temperatures": 2, "vco.temperature.0": 0.0, "vco.temperature.1": 30.0})
    for code in range(32):
        for name in ("high", "mid", "low"):
            values[f"vco.{code}.1.{name}"] = 0.88 * values[f"vco.{code}.0.{name}"]
    values.update(model.step_values({27.0: {"up": (1e-12, 0.0, 1e-9), "down": (1e-12, 0.03, 20e-9)}}))
    drift = dict(COLD, **{"bench.temperature": 0.0, "bench.start_temperature": 0.0,
                          "bench.low_temperature": 0.0, "bench.high_temperature": 30.0})
    figures = model.run_case(executable, tmp_path, values, "drift", drift)
    assert figures["locked"] == 1
    assert figures["locked_band_steps"] >= 2
    assert 5.5 < figures["step_error_pct"] < 7.3
    assert figures["slips"] == 0


def test_band_step_without_a_fitted_law_fails(executable, tmp_path):
    values = typical_values()
    values["vco.step.temperatures"] = 0
    with pytest.raises(spice.SimulationError):
        model.run_case(executable, tmp_path, values, "cold", dict(COLD, **{"bench.temperature": 125.0}))


def pump_temperature_values(cold_scale, hot_scale):
    values = typical_values()
    values.update({"pump.temperatures": 2, "pump.temperature.0": -40.0, "pump.temperature.1": 125.0})
    for code in range(8):
        for mode in ("up", "dn"):
            for name in ("high", "mid", "low"):
                current = values[f"pump.{mode}.{code}.{name}"]
                values[f"pump.{mode}.{code}.{name}.0"] = cold_scale * current
                values[f"pump.{mode}.{code}.{name}.1"] = hot_scale * current
    return values


def test_pump_follows_the_die_temperature(executable, tmp_path):
    # the pump is all but off at the hot end, so a cold start there cannot lock, while the same
    # table read the other way round locks
    hot = dict(COLD, **{"bench.temperature": 125.0, "bench.start_temperature": 125.0})
    dead = model.run_case(executable, tmp_path / "dead", pump_temperature_values(1.0, 1e-4), "cold", hot)
    live = model.run_case(executable, tmp_path / "live", pump_temperature_values(1e-4, 1.0), "cold", hot)
    assert dead["locked"] == 0
    assert live["locked"] == 1


def test_pump_temperature_point_missing_fails(executable, tmp_path):
    values = pump_temperature_values(1.0, 1.0)
    del values["pump.dn.5.low.1"]
    with pytest.raises(spice.SimulationError):
        model.run_case(executable, tmp_path, values, "cold", COLD)


def test_missing_codes_extend_to_the_targets():
    # 4 % bands, 800 MHz at V_mid in band 17, each band 5 % either side: 800 MHz is held nearest by
    # band 17, whose neighbours are there; 600 MHz needs codes down to 9
    table = rows(range(15, 19))
    assert model.missing_codes(table, LEVELS) == list(range(9, 15))
    full = rows(range(8, 20))
    assert model.missing_codes(full, LEVELS) == []
    # the same shifted up six codes needs codes above
    shifted = {code + 6: row for code, row in rows(range(2, 8)).items()}
    assert max(model.missing_codes(shifted, LEVELS)) >= 16


def test_missing_codes_falling_table_fails():
    table = {code: {"f_high_v": 1e9 / code, "f_mid": 1.05e9 / code, "f_low_v": 1.1e9 / code}
             for code in range(10, 14)}
    with pytest.raises(ValueError):
        model.missing_codes(table, LEVELS)


def test_missing_codes_stop_at_a_gap():
    # 800 MHz falls between band 17 (top 790 MHz) and band 18 (bottom 810 MHz): no code closes it
    table = rows(range(8, 20))
    table[17] = {"f_high_v": 740e6, "f_mid": 765e6, "f_low_v": 790e6}
    table[18] = {"f_high_v": 810e6, "f_mid": 840e6, "f_low_v": 870e6}
    table[16] = {"f_high_v": 700e6, "f_mid": 730e6, "f_low_v": 760e6}
    table[19] = {"f_high_v": 850e6, "f_mid": 880e6, "f_low_v": 910e6}
    assert model.missing_codes(table, LEVELS, [800e6]) == []


# RELEASED PHASE STEP

def test_loop_comparison_starts_the_model_from_the_release_state(monkeypatch):
    from punvo.benches import loop

    asked = {}

    def phase_step(corner, **keywords):
        asked.update(keywords)
        return None, np.zeros(5)

    monkeypatch.setattr(model, "phase_step", phase_step)
    settling = {"v_ctrl": 1.6012, "release_v_ctrl": 1.6050, "release_zero": 1.6043,
                "offsets": np.array([5.9e-9, 3e-9, 1e-9, 0.2e-9])}
    loop.model_step(None, {"values": {}}, 17, 1, settling)
    assert asked["start"]["v_ctrl"] == pytest.approx(1.6050)
    assert asked["start"]["zero"] == pytest.approx(1.6043)
    assert asked["start"]["error"] == pytest.approx(5.9e-9)


def test_released_step_runs_from_the_given_v_ctrl(executable, tmp_path, monkeypatch):
    # 30 mV above the lock point the ring runs about 3 % slow, so the second feedback edge comes
    # later than from the lock point, by some 0.6 ns over one reference period
    monkeypatch.setattr(model, "build", lambda directory, optimise=True: executable)
    values = typical_values()
    parameters = {"values": values, "measured": {27.0: list(range(32))}}
    lock = model.lock_voltage(values, model.band_row(values, 17, 0), 800e6)
    second = {}
    for name, v_ctrl in (("lock", lock), ("slow", lock + 0.03)):
        folder = tmp_path / name
        folder.mkdir()
        _, errors = model.phase_step(make_corner(folder), divide=16, band=17, pump_code=2, stop=0.2e-6, parameters=parameters,
                                     start={"v_ctrl": v_ctrl, "zero": v_ctrl, "error": 2e-9}, optimise=False)
        assert errors[0] == pytest.approx(2e-9, abs=2e-12)
        second[name] = errors[1]
    assert 0.3e-9 < second["slow"] - second["lock"] < 1.2e-9
