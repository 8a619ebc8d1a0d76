import math
import re

import numpy as np
import pytest

from punvo import crossings, spice
from punvo.benches import bandstep

SAMPLE = 5e-12
CYCLES = 16


def make_corner(tmp_path, vdd=1.8, process="tt", temp=27.0):
    return spice.Corner(name=process, process=process, vdd=vdd, temp=temp, header=tmp_path / "header.spice",
                        netlist=tmp_path / "cells.spice", directory=tmp_path)


def ring(frequency, stop):
    """Six wrdata columns of a ring whose frequency follows frequency(time)."""
    time = np.arange(0, stop + SAMPLE / 2, SAMPLE)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency(time[:-1]) * SAMPLE)))
    swing = 0.2 * np.sin(phase)
    running = np.ones_like(time)
    return np.column_stack([time, 1.2 + swing, 1.2 - swing, 0.6 * running, 0.6 * running, 0.9 * running])


def piecewise(*pieces):
    """frequency(time) from (start, Hz) pairs, each holding until the next start."""
    starts = np.array([start for start, _ in pieces])
    values = np.array([value for _, value in pieces])
    return lambda time: values[np.searchsorted(starts, time, side="right") - 1]


def run_of(before, after, boundary=15, direction="up", extra=()):
    """One step run: before, then after from the step, with (start, Hz) pieces laid over it."""
    _, step, _, stop = bandstep.sequence(boundary, direction, CYCLES)
    pieces = sorted([(0.0, before), (step, after)] + list(extra), key=lambda piece: piece[0])
    return ring(piecewise(*pieces), stop)


def static_of(frequency):
    """The static run: a ring at one frequency from the start."""
    return ring(lambda time: np.full_like(time, frequency), bandstep.FIRST)


# FAST CYCLES FROM THE LOGIC

@pytest.mark.parametrize("text, cycles", [
    ("  localparam int FAST_CYCLES = 16;  // after a band change\n", 16),
    ("localparam int BIAS_CYCLES = 64;\nlocalparam  int  FAST_CYCLES=24 ;\n", 24),
])
def test_fast_cycles_come_from_the_logic(tmp_path, text, cycles):
    path = tmp_path / "logic.sv"
    path.write_text("module punvo_logic;\n" + text + "endmodule\n")
    assert bandstep.fast_cycles(path) == cycles


@pytest.mark.parametrize("text", [
    "localparam int BIAS_CYCLES = 64;\n",
    "localparam int FAST_CYCLES = ;\n",
    "localparam int FAST_CYCLES = 16;\nlocalparam int FAST_CYCLES = 8;\n",
    "localparam int FAST_CYCLES = 0;\n",
])
def test_missing_or_garbled_fast_cycles_fail(tmp_path, text):
    path = tmp_path / "logic.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        bandstep.fast_cycles(path)
    with pytest.raises(ValueError):
        bandstep.fast_cycles(tmp_path / "none.sv")


# STEP SEQUENCE

def test_sequence_holds_bias_fast_for_the_cycles():
    codes, step, release, stop = bandstep.sequence(15, "up", 16)
    assert codes == [15, 16]
    assert step == bandstep.FIRST
    assert release == pytest.approx(bandstep.FIRST + 320e-9)
    assert stop == pytest.approx(release + bandstep.AFTER)
    assert bandstep.sequence(15, "down", 8)[0] == [16, 15]
    assert bandstep.sequence(15, "down", 8)[2] == pytest.approx(bandstep.FIRST + 160e-9)
    with pytest.raises(ValueError):
        bandstep.sequence(31, "up", 16)
    with pytest.raises(ValueError):
        bandstep.sequence(15, "both", 16)


@pytest.mark.parametrize("codes, moved, level", [([15, 16], 16, 1.8), ([16, 15], 16, 0.0), ([7, 8], 8, 1.8)])
def test_one_leg_moves_on_a_step(codes, moved, level):
    waves = bandstep.leg_waves(codes, 10e-9, 1.8)
    assert sorted(waves) == list(range(1, 32))
    for leg, points in waves.items():
        first = points[0][1]
        assert first == (1.8 if leg <= codes[0] else 0.0)
        if leg == moved:
            assert points[-1] == (10e-9 + bandstep.EDGE, level)
            assert points[-2] == (10e-9, first) and first != level
        else:
            assert all(value == first for _, value in points)


def test_bias_fast_rises_with_the_leg_and_falls_at_release():
    points = bandstep.fast_wave(1.8, 10e-9, 330e-9)
    assert points[:3] == [(0.0, 1.8), (bandstep.START_FAST[0], 1.8), (bandstep.START_FAST[1], 0.0)]
    assert (10e-9 + bandstep.EDGE, 1.8) in points and (330e-9 + bandstep.EDGE, 0.0) in points
    assert (10e-9, 0.0) in points
    assert bandstep.fast_wave(1.8)[-1] == (bandstep.START_FAST[1], 0.0)
    with pytest.raises(ValueError):
        bandstep.fast_wave(1.8, 10e-9, 5e-9)


def test_steps_follow_the_band_machine():
    # up while comp_lo is set (V_ctrl at V_L), down while comp_hi is set (V_H)
    assert bandstep.DIRECTIONS == {"V_L": "up", "V_H": "down"}
    assert set(bandstep.segment_steps()) == {(level, boundary) for level in ("V_L", "V_H")
                                             for boundary in (7, 15, 23, bandstep.INSIDE)}
    assert bandstep.INSIDE % 8 != 7


def test_edge_voltages_from_the_ladder(tmp_path):
    voltages = bandstep.edge_voltages(make_corner(tmp_path))
    assert voltages["V_L"] == pytest.approx(1.545)
    assert voltages["V_H"] == pytest.approx(1.665)
    assert voltages["V_L"] < voltages["v_mid"] < voltages["V_H"]


TOP = """.subckt punvo_top ref_clk pd bias_fast leg1 leg2 leg3
+ clk_out vctrl vdd vss
xbias pd nbias vdd vss punvo_bias
xnbias_filter pd bias_fast nbias nbias_filtered vdd vss punvo_nbias_filter
xdac leg1 leg2 leg3 bias_fast nbias_filtered vload ring_vload tailbias
+ ring_tailbias load_a load_b load_c vdd vss punvo_tail_dac
xreplica pd tailbias load_a load_b load_c nbias vmid vload vdd vss punvo_replica $ swing reference
xvco vctrl ring_tailbias load_a load_b load_c ring_vload ring_p ring_n vdd vss punvo_vco
xd2s ring_p ring_n clock vdd vss punvo_d2s
cwire_ring_vload ring_vload vss 5f $ to the ring
cwire_clock clock vss 8f
.ends punvo_top
"""


def test_blocks_follow_the_top_level():
    lines = bandstep.blocks(TOP).splitlines()
    assert lines == [
        "xbias pd nbias vdd 0 punvo_bias",
        "xnbias_filter pd bias_fast nbias nbias_filtered vdd 0 punvo_nbias_filter",
        "xdac leg1 leg2 leg3 bias_fast nbias_filtered vload ring_vload tailbias ring_tailbias load_a load_b "
        "load_c vdd 0 punvo_tail_dac",
        "xreplica pd tailbias load_a load_b load_c nbias vmid vload vdd 0 punvo_replica",
        "xvco vctrl ring_tailbias load_a load_b load_c ring_vload outp outn vdd 0 punvo_vco",
        "cwire_ring_vload ring_vload 0 5f",
    ]


def test_a_missing_or_doubled_block_fails():
    with pytest.raises(ValueError, match="punvo_tail_dac"):
        bandstep.blocks(TOP.replace("punvo_tail_dac", "punvo_dac_stand_in"))
    with pytest.raises(ValueError, match="twice"):
        bandstep.blocks(TOP + "xbias2 pd nbias vdd vss punvo_bias\n")


def test_deck_is_filled(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(TOP)
    monkeypatch.setattr(spice, "TOP", top)
    corner = make_corner(tmp_path, vdd=1.71)
    text = bandstep.deck(corner, bandstep.edge_voltages(corner), [("V_L", 7), ("V_H", 15)], CYCLES)
    assert not re.search(r"@[A-Z_]+@", text)
    assert text.count("\ntran ") == 4
    assert "wrdata bandstep_v_l_7_static.data" in text
    assert "wrdata bandstep_v_h_15.data" in text and "wrdata bandstep_v_l_7.data" in text
    assert "alter vctrl dc = 1.467750" in text and "alter vctrl dc = 1.581750" in text
    # kit buffers on the two stepped legs only
    assert re.findall(r"^xbuffer_leg(\d+) ", text, re.M) == ["8", "16"]
    assert "vleg9 leg9 0 " in text and "vleg8 leg8_in 0 " in text
    # each step run holds bias_fast high from the step to 16 reference cycles later
    assert "3.3000e-07 1.71 3.3010e-07 0" in text
    for block in ("punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco", "punvo_d2s"):
        assert f" {block}\n" in text


def test_ci_takes_a_step_at_each_condition(tmp_path):
    seen, count = set(), 0
    for process in ("tt", "ss", "ff"):
        for temp in (-40.0, 125.0):
            steps = bandstep.bench_steps(make_corner(tmp_path, process=process, temp=temp))
            assert 1 <= len(steps) <= 2 and all(level in bandstep.LEVELS for level, _ in steps)
            seen.update(boundary for _, boundary in steps)
            count += len(steps)
    assert seen <= {7, 15, 23, bandstep.INSIDE}
    assert count == 8
    # both directions at the two conditions where the earlier DAC dipped deepest
    for process, temp in (("ss", -40.0), ("ff", 125.0)):
        assert {level for level, _ in bandstep.bench_steps(make_corner(tmp_path, process=process, temp=temp))} == \
            {"V_L", "V_H"}
    with pytest.raises(ValueError):
        bandstep.bench_steps(make_corner(tmp_path, process="sf", temp=27.0))


# MEASUREMENTS

def test_known_overshoot_and_statics():
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)
    data = run_of(700e6, 750e6, extra=[(step, 900e6), (step + 5e-9, 750e6)])
    start, finish, result = bandstep.analyse(data, static_of(750e6), 15, "up", CYCLES)
    assert (start, finish) == (15, 16)
    assert result["before"] == pytest.approx(700e6, rel=1e-3)
    assert result["after"] == pytest.approx(750e6, rel=1e-3)
    assert result["excursion_pct"] == pytest.approx(18.75, abs=0.2)
    assert result["least_pct"] == pytest.approx(100.0, abs=0.3)
    assert not result["stopped"]


def test_known_dip_before_and_after_release():
    _, step, release, _ = bandstep.sequence(15, "down", CYCLES)
    # 16 to 15: 750 to 700 MHz, a 5 ns dip to 595 MHz after the step and one to 665 MHz after release
    extra = [(step + 10e-9, 595e6), (step + 15e-9, 700e6), (release + 10e-9, 665e6), (release + 15e-9, 700e6)]
    data = run_of(750e6, 700e6, direction="down", extra=extra)
    start, finish, result = bandstep.analyse(data, static_of(700e6), 15, "down", CYCLES)
    assert (start, finish) == (16, 15)
    assert result["least_pct"] == pytest.approx(85.0, abs=0.3)
    assert result["released_least_pct"] == pytest.approx(95.0, abs=0.3)
    assert result["excursion_pct"] == pytest.approx(0.0, abs=0.05)


def test_clean_step_gives_zero():
    start, finish, result = bandstep.analyse(run_of(700e6, 760e6), static_of(760e6), 15, "up", CYCLES)
    assert result["excursion_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["least_pct"] == pytest.approx(100.0, abs=0.3)
    assert result["settle_pct"] == pytest.approx(0.0, abs=0.05)
    assert not result["stopped"]


def test_stopped_ring_is_counted():
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)
    data = run_of(700e6, 750e6)
    # differential held at zero for 8 ns after the step, then the ring restarts
    held = (data[:, 0] > step) & (data[:, 0] < step + 8e-9)
    data[held, 1] = data[held, 2] = 1.2
    _, _, result = bandstep.analyse(data, static_of(750e6), 15, "up", CYCLES)
    assert result["stopped"]
    assert result["longest"] > 8e-9


def test_missed_cycle_is_counted():
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)
    # one cycle at a third of the slower frequency, then back
    data = run_of(700e6, 750e6, extra=[(step + 20e-9, 700e6 / 3), (step + 20e-9 + 3 / 700e6, 750e6)])
    _, _, result = bandstep.analyse(data, static_of(750e6), 15, "up", CYCLES)
    assert result["stopped"]


def test_ring_that_never_restarts():
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)
    data = run_of(700e6, 750e6)
    data[data[:, 0] > step + 1e-9, 1:3] = 1.2
    _, _, result = bandstep.analyse(data, static_of(750e6), 15, "up", CYCLES)
    assert math.isnan(result["settle_pct"])
    assert result["stopped"]


def test_summary_picks_the_worst_in_either_order():
    small = {"excursion_pct": 0.3, "stopped": False, "settle_pct": 0.4, "least_pct": 91.0, "from": 7, "to": 8}
    large = {"excursion_pct": 3.0, "stopped": True, "settle_pct": 0.1, "least_pct": 99.0, "from": 16, "to": 15}
    for steps in ([small, large], [large, small]):
        result = bandstep.summary(steps)
        assert result["excursion_pct"] == 3.0
        assert (result["worst"]["from"], result["worst"]["to"]) == (16, 15)
        assert result["least_pct"] == 91.0
        assert (result["lowest"]["from"], result["lowest"]["to"]) == (7, 8)
        assert result["ring_stops"] == 1
        assert result["settle_max_pct"] == 0.4


def test_truncated_or_garbled_data_fails():
    data = run_of(700e6, 750e6)
    with pytest.raises(ValueError):
        bandstep.analyse(data[: len(data) // 2], static_of(750e6), 15, "up", CYCLES)
    with pytest.raises(ValueError):
        bandstep.analyse(data[:, :4], static_of(750e6), 15, "up", CYCLES)
    with pytest.raises(ValueError):
        bandstep.analyse(data, static_of(750e6)[:100], 15, "up", CYCLES)
    with pytest.raises(ValueError):
        bandstep.summary([])


def test_static_frequency_after_comes_from_its_own_run():
    # the step run is still 10 MHz short when it ends; the static run gives the true 750 MHz
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)
    data = run_of(700e6, 740e6, extra=[(step, 900e6), (step + 5e-9, 740e6)])
    _, _, result = bandstep.analyse(data, static_of(750e6), 15, "up", CYCLES)
    assert result["after"] == pytest.approx(750e6, rel=1e-3)
    assert result["excursion_pct"] == pytest.approx(18.75, abs=0.2)
    assert result["settle_pct"] == pytest.approx(1.25, abs=0.05)
    # a static run in which the ring never starts counts the step as a stop
    dead = static_of(750e6)
    dead[:, 1:3] = 1.2
    _, _, result = bandstep.analyse(data, dead, 15, "up", CYCLES)
    assert math.isnan(result["after"]) and result["stopped"]


def test_stopped_ring_resting_near_zero_gives_no_crossings():
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)
    data = run_of(700e6, 750e6)
    after = data[:, 0] > step + 1e-9
    # a few millivolts of ringing at 25 GHz where the ring has stopped
    ripple = 0.003 * np.sin(2 * np.pi * 25e9 * data[after, 0])
    data[after, 1] = 1.2 + ripple
    data[after, 2] = 1.2 - ripple
    _, _, result = bandstep.analyse(data, static_of(750e6), 15, "up", CYCLES)
    assert math.isnan(result["settle_pct"])
    assert result["stopped"]
    # at most the 50 MHz of the ring's last nanosecond at the new code, never the ripple
    assert result["excursion_pct"] < 6.25
    time = np.linspace(0, 10e-9, 2001)
    # the last rise, at 9.99 ns, never reaches the hysteresis
    found = bandstep.zero_crossings(time, 0.3 * np.sin(2 * np.pi * 500e6 * time) + 0.01)
    assert found.size == 9
    assert np.diff(found[::2]) == pytest.approx(np.full(4, 2e-9), abs=1e-12)


# BENCH

def fake_run(monkeypatch, writer, cycles=CYCLES):
    def run(corner, deck, name, timeout=None):
        assert name == "bandstep"
        writer(corner)
        return {}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(bandstep, "deck", lambda corner, voltages, steps, cycles: "")
    monkeypatch.setattr(bandstep, "fast_cycles", lambda: cycles)


def write_step(corner, level, boundary, data, static):
    np.savetxt(corner.directory / bandstep.data_name(level, boundary), data, fmt="%.12e")
    np.savetxt(corner.directory / bandstep.data_name(level, boundary, static=True), static, fmt="%.12e")


def test_run_prints_the_figures(tmp_path, monkeypatch, capsys):
    _, step, _, _ = bandstep.sequence(15, "up", CYCLES)

    def writer(corner):
        write_step(corner, "V_L", 15, run_of(700e6, 750e6, extra=[(step, 900e6), (step + 5e-9, 750e6)]),
                   static_of(750e6))
        write_step(corner, "V_H", 7, run_of(750e6, 700e6, 7, "down", [(step + 20e-9, 630e6), (step + 25e-9, 700e6)]),
                   static_of(700e6))
    fake_run(monkeypatch, writer)
    bandstep.run(make_corner(tmp_path), [("V_L", 15), ("V_H", 7)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(lines["excursion_pct"]) == pytest.approx(18.75, abs=0.2)
    assert float(lines["ring_stops"]) == 0
    assert float(lines["least_pct"]) == pytest.approx(90.0, abs=0.3)
    assert float(lines["settle_max_pct"]) == pytest.approx(0.0, abs=0.05)
    assert (lines["worst_from"], lines["worst_to"]) == ("15", "16")


def test_run_takes_the_chosen_step_and_the_logic_cycles(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(bandstep, "fast_cycles", lambda: 24)
    monkeypatch.setattr(bandstep, "measure_steps",
                        lambda corner, steps, cycles: asked.append((steps, cycles)) or ({}, []))
    corner = make_corner(tmp_path, process="ss", temp=-40.0)
    with pytest.raises(ValueError):
        bandstep.run(corner)
    assert asked == [(bandstep.bench_steps(corner), 24)]


def test_missing_fast_cycles_stop_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(bandstep, "LOGIC", tmp_path / "punvo_logic.sv")
    (tmp_path / "punvo_logic.sv").write_text("module punvo_logic;\nendmodule\n")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("ran without FAST_CYCLES"))
    with pytest.raises(ValueError, match="FAST_CYCLES"):
        bandstep.run(make_corner(tmp_path))


@pytest.mark.parametrize("content", [None, "", "0 1 2\n0 1\n"])
def test_missing_or_empty_data_fails(tmp_path, monkeypatch, content):
    def writer(corner):
        if content is not None:
            (corner.directory / bandstep.data_name("V_L", 15)).write_text(content)
            np.savetxt(corner.directory / bandstep.data_name("V_L", 15, static=True), static_of(750e6), fmt="%.12e")
    fake_run(monkeypatch, writer)
    with pytest.raises(ValueError):
        bandstep.run(make_corner(tmp_path), [("V_L", 15)])


def test_old_data_is_removed_before_the_run(tmp_path, monkeypatch):
    write_step(make_corner(tmp_path), "V_L", 15, run_of(700e6, 750e6), static_of(750e6))
    fake_run(monkeypatch, lambda corner: None)
    with pytest.raises(ValueError):
        bandstep.run(make_corner(tmp_path), [("V_L", 15)])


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
    monkeypatch.setattr(crossings.blocks, "pump_currents", currents)
    result, problems = crossings.pump_currents(make_corner(tmp_path), crossing_trips())
    assert result["mismatch_all_codes_pct"] == pytest.approx(0.0) and not problems
    monkeypatch.setattr(crossings.blocks, "pump_currents", lambda *args: currents(*args, skew=1.25))
    result, problems = crossings.pump_currents(make_corner(tmp_path), crossing_trips())
    assert result["mismatch_all_codes_pct"] == pytest.approx(100 * 5 / 22.5) and problems


def test_crossing_table_names_failures():
    rows = [{"crossing": "ss_cold", "block": "vco", "corner": "ss -40 C 1.71 V", "passives": "res own, cap own",
             "result": {"overlap_min_pct": -3.0}, "problems": ["least overlap -3.0%"], "cpu": 300.0,
             "design": "2026-12-20 22:47 UTC"}]
    text = crossings.table(rows)
    assert "fails: least overlap -3.0%" in text and "overlap_min_pct -3" in text
    assert set(crossings.CROSSINGS) == {"ss_cold", "ff_hot_1v71", "ff_hot_1v89", "ss_rc_low", "ff_rc_high"}


def test_crossing_band_table_names_a_backward_step(tmp_path, monkeypatch):
    def table(corner, trips):
        rows = []
        for code in range(32):
            middle = 500e6 * 1.04 ** code * (0.95 if code == 24 else 1.0)
            rows.append({"code": code, "f_high_v": 0.85 * middle, "f_mid": middle, "f_low_v": 1.15 * middle,
                         "swing": 0.3, "oscillates": True, "supply_current": 1e-3})
        return rows
    monkeypatch.setattr(crossings.blocks, "band_table", table)
    result, problems = crossings.band_table(make_corner(tmp_path), crossing_trips())
    assert result["bands"] == 32 and result["overlap_min_pct"] == -100.0
    assert problems == ["least overlap -100.0% (V_mid frequency falls from 23 to 24)"]
