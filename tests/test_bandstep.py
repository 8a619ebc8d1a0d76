import math
import re

import numpy as np
import pytest

from punvo import crossings, spice
from punvo.benches import bandstep

SAMPLE = 5e-12


def make_corner(tmp_path, vdd=1.8):
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=27.0, header=tmp_path / "header.spice",
                        netlist=tmp_path / "cells.spice", directory=tmp_path)


def ring(frequency, stop):
    """Six wrdata columns of a ring whose frequency follows frequency(time)."""
    time = np.arange(0, stop + SAMPLE / 2, SAMPLE)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency(time[:-1]) * SAMPLE)))
    swing = 0.2 * np.sin(phase)
    running = np.ones_like(time)
    return np.column_stack([time, 1.2 + swing, 1.2 - swing, 0.9 * running, 0.6 * running, 0.78 * running])


def piecewise(*pieces):
    """frequency(time) from (start, Hz) pairs, each holding until the next start."""
    starts = np.array([start for start, _ in pieces])
    values = np.array([value for _, value in pieces])
    return lambda time: values[np.searchsorted(starts, time, side="right") - 1]


def run_of(before, after, overshoot=None, back_overshoot=None, width=5e-9):
    """k, k + 1, k with an optional plateau after each step."""
    _, (up, down), stop = bandstep.sequence(15, "both")
    pieces = [(0.0, before), (up, after), (down, before)]
    if overshoot:
        pieces.insert(2, (up, overshoot))
        pieces.insert(3, (up + width, after))
    if back_overshoot:
        pieces.append((down, back_overshoot))
        pieces.append((down + width, before))
    pieces.sort(key=lambda piece: piece[0])
    return ring(piecewise(*pieces), stop)


def static_of(frequency):
    """The static run: a ring at one frequency from the start."""
    return ring(lambda time: np.full_like(time, frequency), bandstep.FIRST)


# STEP SEQUENCE

def test_multi_bit_steps_are_the_odd_codes():
    steps = bandstep.multi_bit_steps()
    assert steps == list(range(1, 31, 2))
    assert all(boundary in steps for boundary in bandstep.BOUNDARIES)
    assert 15 in bandstep.BOUNDARIES


def test_bit_waves_follow_the_codes():
    codes, steps, _ = bandstep.sequence(15, "both")
    assert codes == [15, 16, 15]
    waves = bandstep.bit_waves(codes, steps, 1.8)
    for bit, points in enumerate(waves):
        levels = [value for time, value in points]
        expected = [1.8 * ((code >> bit) & 1) for code in codes]
        assert levels[0] == expected[0] and levels[2] == expected[1] and levels[4] == expected[2]
    assert waves[4][2] == (steps[0] + bandstep.EDGE, 1.8)
    with pytest.raises(ValueError):
        bandstep.sequence(31, "up")
    with pytest.raises(ValueError):
        bandstep.sequence(15, "sideways")


def test_steps_follow_the_band_machine():
    # up while comp_lo is set (V_ctrl at V_L), down while comp_hi is set (V_H)
    assert bandstep.DIRECTIONS == {"V_L": "up", "V_H": "down"}
    assert bandstep.sequence(15, "up")[0] == [15, 16]
    assert bandstep.sequence(15, "down")[0] == [16, 15]
    codes, steps, stop = bandstep.sequence(23, "up")
    assert steps == [bandstep.FIRST] and stop == pytest.approx(bandstep.FIRST + bandstep.SEGMENT)


def test_edge_voltages_from_the_ladder(tmp_path):
    voltages = bandstep.edge_voltages(make_corner(tmp_path))
    assert voltages["V_L"] == pytest.approx(1.545)
    assert voltages["V_H"] == pytest.approx(1.665)
    assert voltages["V_L"] < voltages["v_mid"] < voltages["V_H"]


def test_deck_is_filled(tmp_path):
    corner = make_corner(tmp_path, vdd=1.71)
    text = bandstep.deck(corner, bandstep.edge_voltages(corner), [7, 15])
    assert not re.search(r"@[A-Z_]+@", text)
    assert text.count("\ntran ") == 8
    assert "wrdata bandstep_v_l_15_static.data" in text
    assert "wrdata bandstep_v_h_15.data" in text and "wrdata bandstep_v_l_7.data" in text
    assert "alter vctrl dc = 1.467750" in text and "alter vctrl dc = 1.581750" in text
    for block in ("punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco", "punvo_d2s"):
        assert f" {block}\n" in text


TOP = """.subckt punvo_top ref_clk pd bias_fast band0 band1 band2 band3 band4
+ clk_out vctrl vdd vss
xbias pd nbias vdd vss punvo_bias
xnbias_filter pd bias_fast nbias nbias_filtered vdd vss punvo_nbias_filter
xdac band0 band1 band2 band3 band4 nbias_filtered vload tailbias
+ load_a load_b load_c vdd vss punvo_tail_dac
xreplica pd tailbias load_a load_b load_c nbias vmid vload vdd vss punvo_replica $ swing reference
xvco vctrl tailbias load_a load_b load_c vload ring_p ring_n vdd vss punvo_vco
xd2s ring_p ring_n clock vdd vss punvo_d2s
.ends punvo_top
"""


def test_blocks_follow_the_top_level():
    lines = bandstep.blocks(TOP).splitlines()
    assert lines == [
        "xbias pd nbias vdd 0 punvo_bias",
        "xnbias_filter pd bias_fast nbias nbias_filtered vdd 0 punvo_nbias_filter",
        "xdac band0 band1 band2 band3 band4 nbias_filtered vload tailbias load_a load_b load_c vdd 0 "
        "punvo_tail_dac",
        "xreplica pd tailbias load_a load_b load_c nbias vmid vload vdd 0 punvo_replica",
        "xvco vctrl tailbias load_a load_b load_c vload outp outn vdd 0 punvo_vco",
    ]


def test_a_missing_or_doubled_block_fails():
    with pytest.raises(ValueError, match="punvo_tail_dac"):
        bandstep.blocks(TOP.replace("punvo_tail_dac", "punvo_dac_stand_in"))
    with pytest.raises(ValueError, match="twice"):
        bandstep.blocks(TOP + "xbias2 pd nbias vdd vss punvo_bias\n")


# MEASUREMENTS

def test_known_step_and_overshoot():
    results = bandstep.analyse(run_of(700e6, 750e6, overshoot=900e6), static_of(750e6), 15, "both")
    (start, finish, up), (_, _, down) = results
    assert (start, finish) == (15, 16)
    assert up["before"] == pytest.approx(700e6, rel=1e-3)
    assert up["after"] == pytest.approx(750e6, rel=1e-3)
    assert up["peak"] == pytest.approx(900e6, rel=2e-3)
    assert up["excursion_pct"] == pytest.approx(18.75, abs=0.2)
    assert not up["stopped"]
    assert down["excursion_pct"] == pytest.approx(0.0, abs=0.05)
    assert not down["stopped"]
    assert up["least_pct"] == pytest.approx(100.0, abs=0.3)


def test_least_frequency_is_a_share_of_the_slower_static():
    # 560 MHz for 5 ns after the up step and 630 MHz after the down step, against 700 MHz
    data = run_of(700e6, 750e6, overshoot=560e6, back_overshoot=630e6)
    (_, _, up), (_, _, down) = bandstep.analyse(data, static_of(750e6), 15, "both")
    assert up["least_pct"] == pytest.approx(80.0, abs=0.5)
    assert down["least_pct"] == pytest.approx(90.0, abs=0.5)
    assert up["excursion_pct"] == pytest.approx(0.0, abs=0.05)
    assert not up["stopped"] and not down["stopped"]
    for steps in ([up, down], [down, up]):
        assert bandstep.summary(steps)["least_pct"] == pytest.approx(80.0, abs=0.5)


def test_excursion_is_judged_against_the_larger_static_frequency():
    # down step with an overshoot: 800 MHz over 750 MHz, not over the final 700 MHz
    results = bandstep.analyse(run_of(750e6, 700e6, overshoot=800e6), static_of(700e6), 15, "both")
    up = results[0][2]
    assert up["before"] == pytest.approx(750e6, rel=1e-3)
    assert up["after"] == pytest.approx(700e6, rel=1e-3)
    assert up["excursion_pct"] == pytest.approx(6.25, abs=0.2)


def test_clean_steps_give_zero():
    results = bandstep.analyse(run_of(700e6, 760e6), static_of(760e6), 15, "both")
    for _, _, result in results:
        assert result["excursion_pct"] == pytest.approx(0.0, abs=0.05)
        assert not result["stopped"]
    assert bandstep.summary([result for _, _, result in results])["ring_stops"] == 0


def test_stopped_ring_is_counted():
    _, (up, down), stop = bandstep.sequence(15, "both")
    data = run_of(700e6, 750e6)
    # differential held at zero for 8 ns after the first step, then the ring restarts
    held = (data[:, 0] > up) & (data[:, 0] < up + 8e-9)
    data[held, 1] = data[held, 2] = 1.2
    results = bandstep.analyse(data, static_of(750e6), 15, "both")
    assert results[0][2]["stopped"]
    assert results[0][2]["longest"] > 8e-9
    assert not results[1][2]["stopped"]
    assert bandstep.summary([result for _, _, result in results])["ring_stops"] == 1


def test_missed_cycle_is_counted():
    # one cycle at a third of the slower frequency, then back
    data = run_of(700e6, 750e6, back_overshoot=700e6 / 3, width=3 / 700e6)
    results = bandstep.analyse(data, static_of(750e6), 15, "both")
    assert not results[0][2]["stopped"]
    assert results[1][2]["stopped"]


def test_ring_that_never_restarts():
    _, (up, _), _ = bandstep.sequence(15, "both")
    data = run_of(700e6, 750e6)
    data[data[:, 0] > up + 1e-9, 1:3] = 1.2
    results = bandstep.analyse(data, static_of(750e6), 15, "both")
    assert math.isnan(results[0][2]["settle_pct"])
    assert results[0][2]["stopped"] and results[1][2]["stopped"]


def test_summary_picks_the_worst_in_either_order():
    small = {"excursion_pct": 3.0, "stopped": False, "settle_pct": 4.0, "from": 7, "to": 8}
    large = {"excursion_pct": 30.0, "stopped": True, "settle_pct": 0.5, "from": 15, "to": 16}
    for steps in ([small, large], [large, small]):
        result = bandstep.summary(steps)
        assert result["excursion_pct"] == 30.0
        assert (result["worst"]["from"], result["worst"]["to"]) == (15, 16)
        assert result["ring_stops"] == 1
        assert result["settle_max_pct"] == 4.0


def test_truncated_or_garbled_data_fails():
    data = run_of(700e6, 750e6)
    with pytest.raises(ValueError):
        bandstep.analyse(data[: len(data) // 2], static_of(750e6), 15, "both")
    with pytest.raises(ValueError):
        bandstep.analyse(data[:, :4], static_of(750e6), 15, "both")
    with pytest.raises(ValueError):
        bandstep.analyse(data, static_of(750e6)[:100], 15, "both")
    with pytest.raises(ValueError):
        bandstep.summary([])


def test_static_frequency_after_comes_from_its_own_run():
    # the step run is still 10 MHz short when it ends; the static run gives the true 750 MHz
    _, (up,), stop = bandstep.sequence(15, "up")
    data = ring(piecewise((0.0, 700e6), (up, 900e6), (up + 5e-9, 740e6)), stop)
    (start, finish, result), = bandstep.analyse(data, static_of(750e6), 15, "up")
    assert (start, finish) == (15, 16)
    assert result["before"] == pytest.approx(700e6, rel=1e-3)
    assert result["after"] == pytest.approx(750e6, rel=1e-3)
    assert result["excursion_pct"] == pytest.approx(18.75, abs=0.2)
    assert result["settle_pct"] == pytest.approx(1.25, abs=0.05)
    # a static run in which the ring never starts counts the step as a stop
    dead = static_of(750e6)
    dead[:, 1:3] = 1.2
    (_, _, result), = bandstep.analyse(data, dead, 15, "up")
    assert math.isnan(result["after"]) and result["stopped"]


# BENCH

def fake_run(monkeypatch, writer):
    def run(corner, deck, name, timeout=None):
        assert name == "bandstep"
        writer(corner)
        return {}
    monkeypatch.setattr(spice, "run", run)


def test_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    def writer(corner):
        for level in bandstep.LEVELS:
            for boundary in bandstep.BOUNDARIES:
                overshoot = 900e6 if (level, boundary) == ("V_L", 15) else None
                data = run_of(700e6, 750e6, overshoot=overshoot)
                np.savetxt(corner.directory / bandstep.data_name(level, boundary), data, fmt="%.12e")
                np.savetxt(corner.directory / bandstep.data_name(level, boundary, static=True),
                           static_of(750e6), fmt="%.12e")
    fake_run(monkeypatch, writer)
    bandstep.run(make_corner(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(lines["excursion_pct"]) == pytest.approx(18.75, abs=0.2)
    assert float(lines["ring_stops"]) == 0
    assert float(lines["settle_max_pct"]) == pytest.approx(0.0, abs=0.05)
    # the fake runs never fall below 700 MHz or rise past 750 MHz after a step
    assert 100.0 - 0.3 < float(lines["least_pct"]) < 100 * 750 / 700
    assert (lines["worst_from"], lines["worst_to"]) == ("15", "16")


@pytest.mark.parametrize("temp, expected", [(-40.0, [15, 23]), (27.0, [15, 23]), (99.0, [15, 23]),
                                            (100.0, [15]), (125.0, [15])])
def test_hot_conditions_step_the_band4_carry_alone(tmp_path, monkeypatch, temp, expected):
    corner = spice.Corner(name="tt", process="tt", vdd=1.8, temp=temp, header=tmp_path / "header.spice",
                          netlist=tmp_path / "cells.spice", directory=tmp_path)
    assert bandstep.bench_boundaries(corner) == expected
    asked = []
    monkeypatch.setattr(bandstep, "measure_steps",
                        lambda corner, boundaries, directions: asked.append(boundaries) or ({}, []))
    with pytest.raises(ValueError):
        bandstep.run(corner)
    assert asked == [expected]


@pytest.mark.parametrize("content", [None, "", "0 1 2\n0 1\n"])
def test_missing_or_empty_data_fails(tmp_path, monkeypatch, content):
    def writer(corner):
        if content is not None:
            for level in bandstep.LEVELS:
                for boundary in bandstep.BOUNDARIES:
                    (corner.directory / bandstep.data_name(level, boundary)).write_text(content)
                    np.savetxt(corner.directory / bandstep.data_name(level, boundary, static=True),
                               static_of(750e6), fmt="%.12e")
    fake_run(monkeypatch, writer)
    with pytest.raises(ValueError):
        bandstep.run(make_corner(tmp_path))


def test_old_data_is_removed_before_the_run(tmp_path, monkeypatch):
    good = run_of(700e6, 750e6)
    for level in bandstep.LEVELS:
        for boundary in bandstep.BOUNDARIES:
            np.savetxt(tmp_path / bandstep.data_name(level, boundary), good, fmt="%.12e")
            np.savetxt(tmp_path / bandstep.data_name(level, boundary, static=True), static_of(750e6), fmt="%.12e")
    fake_run(monkeypatch, lambda corner: None)
    with pytest.raises(ValueError):
        bandstep.run(make_corner(tmp_path))


# CROSSINGS

def crossing_trips(vdd=1.8, shift=0.0):
    scale = vdd / 1.8
    trips = {f"v_{name}": vdd - scale * below + shift for name, below in
             {"high_rise": 0.135, "high_fall": 0.145, "low_fall": 0.255, "low_rise": 0.245}.items()}
    trips["v_mid"] = vdd - scale * 0.195
    return trips


def test_crossing_window_judges_the_trip_offset(tmp_path):
    corner = make_corner(tmp_path, vdd=1.71)
    result, problems = crossings.window_trips(corner, crossing_trips(1.71, shift=0.004))
    assert result["offset_max_mv"] == pytest.approx(4.0, abs=1e-6) and not problems
    assert result["hysteresis_low_mv"] == pytest.approx(9.5, abs=1e-6)
    result, problems = crossings.window_trips(corner, crossing_trips(1.71, shift=-0.012))
    assert result["offset_max_mv"] == pytest.approx(12.0, abs=1e-6) and problems


@pytest.mark.parametrize("figures, fails", [
    ({"nbias_v": 0.78, "reference_ua": 9.8, "supply_ua": 30.0}, False),
    ({"nbias_v": 0.05, "reference_ua": 0.01, "supply_ua": 0.1}, True),
])
def test_crossing_bias_judges_the_start(tmp_path, monkeypatch, figures, fails):
    monkeypatch.setattr(spice, "run", lambda corner, deck, name, timeout=None: dict(figures))
    result, problems = crossings.bias(make_corner(tmp_path), None)
    assert result["reference_ua"] == figures["reference_ua"]
    assert result["bias_supply_ua"] == pytest.approx(figures["supply_ua"] - figures["reference_ua"])
    assert bool(problems) == fails


def test_crossing_bias_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda corner, deck, name, timeout=None: {"nbias_v": 0.78})
    with pytest.raises(ValueError):
        crossings.bias(make_corner(tmp_path), None)


def test_crossing_pump_judges_the_mismatch(tmp_path, monkeypatch):
    def currents(corner, voltages, v_mid, skew=1.0):
        return {(code, mode): [20e-6 * (skew if (code, mode) == (5, "dn") else 1)] * 3
                for code in range(8) for mode in ("up", "dn")}
    monkeypatch.setattr(crossings.pump, "currents", currents)
    result, problems = crossings.pump_currents(make_corner(tmp_path), crossing_trips())
    assert result["mismatch_all_codes_pct"] == pytest.approx(0.0) and not problems
    monkeypatch.setattr(crossings.pump, "currents", lambda *args: currents(*args, skew=1.25))
    result, problems = crossings.pump_currents(make_corner(tmp_path), crossing_trips())
    assert result["mismatch_all_codes_pct"] == pytest.approx(100 * 5 / 22.5) and problems


def test_crossing_table_names_failures():
    rows = [{"crossing": "ss_cold", "block": "vco", "corner": "ss -40 C 1.71 V", "passives": "res own, cap own",
             "result": {"overlap_min_pct": -3.0}, "problems": ["least overlap -3.0%"], "cpu": 300.0,
             "design": "2026-12-20 22:47 UTC"}]
    text = crossings.table(rows)
    assert "fails: least overlap -3.0%" in text and "overlap_min_pct -3" in text
    assert set(crossings.CROSSINGS) == {"ss_cold", "ff_hot_1v71", "ff_hot_1v89", "ss_rc_low", "ff_rc_high"}


def test_stopped_ring_resting_near_zero_gives_no_crossings():
    _, (up, _), _ = bandstep.sequence(15, "both")
    data = run_of(700e6, 750e6)
    after = data[:, 0] > up + 1e-9
    # a few millivolts of ringing at 25 GHz where the ring has stopped
    ripple = 0.003 * np.sin(2 * np.pi * 25e9 * data[after, 0])
    data[after, 1] = 1.2 + ripple
    data[after, 2] = 1.2 - ripple
    results = bandstep.analyse(data, static_of(750e6), 15, "both")
    assert math.isnan(results[0][2]["settle_pct"])
    assert results[0][2]["stopped"]
    # at most the 50 MHz of the ring's last nanosecond at the new code, never the ripple
    assert bandstep.summary([result for _, _, result in results])["excursion_pct"] < 6.25
    time = np.linspace(0, 10e-9, 2001)
    # the last rise, at 9.99 ns, never reaches the hysteresis
    found = bandstep.zero_crossings(time, 0.3 * np.sin(2 * np.pi * 500e6 * time) + 0.01)
    assert found.size == 9
    assert np.diff(found[::2]) == pytest.approx(np.full(4, 2e-9), abs=1e-12)


def test_crossing_band_table_names_a_backward_step(tmp_path, monkeypatch):
    def table(corner, trips):
        rows = []
        for code in range(32):
            middle = 500e6 * 1.04 ** code * (0.95 if code == 24 else 1.0)
            rows.append({"code": code, "f_high_v": 0.85 * middle, "f_mid": middle, "f_low_v": 1.15 * middle,
                         "swing": 0.3, "oscillates": True, "supply_current": 1e-3})
        return rows
    monkeypatch.setattr(crossings.vco, "band_table", table)
    result, problems = crossings.band_table(make_corner(tmp_path), crossing_trips())
    assert result["bands"] == 32 and result["overlap_min_pct"] == -100.0
    assert problems == ["least overlap -100.0% (V_mid frequency falls from 23 to 24)"]
