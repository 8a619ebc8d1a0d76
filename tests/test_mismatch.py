import numpy as np
import pytest

from punvo import spice
from punvo.benches import mismatch

WINDOW = {"v_high_rise": 1.665, "v_mid": 1.605, "v_low_fall": 1.545}


def make_corner(tmp_path, vdd=1.8):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=27.0, header=tmp_path / "header.spice",
                        netlist=netlist, directory=tmp_path)


# WINDOW RAMP

def waves(corner, offset_high, offset_low, tap_high=1.665, tap_low=1.545, vmid=1.605):
    """Window vectors along the bench ramp: comp_hi sets above tap_high + offset_high (clears 10 mV
    lower), comp_lo sets below tap_low + offset_low. The pin sits 0.5 mV above the filtered V_ctrl."""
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
            (time, corner.vdd * np.array(high, dtype=float)), (time, corner.vdd * np.array(low, dtype=float)),
            (time, vctrl + 0.5e-3), (time, vmid * ones)]


@pytest.mark.parametrize("high, low", [(3e-3, -2e-3), (-2e-3, 3e-3)])
def test_offsets_known(tmp_path, high, low):
    corner = make_corner(tmp_path)
    measured = mismatch.offsets(waves(corner, high, low), corner.vdd)
    assert measured == pytest.approx((high, low), abs=2e-5)


@pytest.mark.parametrize("high, low", [(3e-3, -2e-3), (-2e-3, 3e-3)])
def test_trips_known(tmp_path, high, low):
    corner = make_corner(tmp_path)
    levels = mismatch.window_levels(waves(corner, high, low, vmid=1.6), corner.vdd)
    assert levels["v_high_rise"] == pytest.approx(1.665 + high + 0.5e-3, abs=2e-5)
    assert levels["v_low_fall"] == pytest.approx(1.545 + low + 0.5e-3, abs=2e-5)
    assert levels["v_mid"] == pytest.approx(1.6, abs=1e-9)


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


def test_window_vector_missing(tmp_path):
    corner = make_corner(tmp_path)
    with pytest.raises(ValueError, match="6 window vectors"):
        mismatch.window_levels(waves(corner, 0.0, 0.0)[:6], corner.vdd)


def test_vmid_outside_window(tmp_path):
    corner = make_corner(tmp_path)
    with pytest.raises(ValueError, match="vmid is not inside"):
        mismatch.window_levels(waves(corner, 0.0, 0.0, vmid=1.7), corner.vdd)


def test_ramp_crosses_both_windows(tmp_path):
    points = np.array(mismatch.ramp(make_corner(tmp_path, vdd=1.71)))
    assert points[:, 1].max() == pytest.approx(1.71 - 0.135 * 1.71 / 1.8 + mismatch.SPAN)
    assert points[:, 1].min() == pytest.approx(1.71 - 0.255 * 1.71 / 1.8 - mismatch.SPAN)


# RING RUN

def ring_data(period, frequencies, window=WINDOW, vdd=1.8, duty=0.2, steps=60):
    """Ring vectors of one code in the bench's layout: three stage differentials 60 degrees apart with
    an unequal duty cycle, at f_low_v, f_mid and f_high_v in turn, V_ctrl at the matching level."""
    ends = np.cumsum([mismatch.START_CYCLES, mismatch.MID_CYCLES, mismatch.HIGH_CYCLES]) * period
    time = np.arange(0, ends[-1] + period / steps / 2, period / steps)
    names = ["f_low_v", "f_mid", "f_high_v"]
    levels = [window["v_low_fall"], window["v_mid"], window["v_high_rise"]]
    index = np.minimum(np.searchsorted(ends, time, side="left"), 2)
    frequency = np.array([frequencies[name] for name in names])[index]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    columns = [time]
    for stage in range(3):
        differential = 0.3 * (np.sin(phase - stage * np.pi / 3) + duty)
        columns += [1.5 + differential / 2, 1.5 - differential / 2]
    clock = vdd * (np.sin(phase) > 0)
    columns += [clock, np.array(levels)[index]]
    return np.column_stack(columns)


RING = {"f_low_v": 600e6, "f_mid": 550e6, "f_high_v": 500e6}


def test_cycle_frequency_known():
    # an unequal duty cycle biases half periods, whole cycles do not
    time = np.linspace(0, 2.5e-9, 2001)
    differentials = [np.sin(2 * np.pi * 600e6 * time - stage) + 0.4 for stage in range(3)]
    assert mismatch.cycle_frequency(time, differentials) == pytest.approx(600e6, rel=2e-4)


def test_cycle_frequency_short_window():
    # 1.2 cycles of three stages still hold a whole cycle of some sense
    time = np.linspace(0, 1.2 / 600e6, 601)
    differentials = [np.sin(2 * np.pi * 600e6 * time - stage * np.pi / 3 - 0.05) for stage in range(3)]
    assert mismatch.cycle_frequency(time, differentials) == pytest.approx(600e6, rel=2e-4)


def test_cycle_frequency_no_cycle():
    time = np.linspace(0, 0.4e-9, 201)
    assert np.isnan(mismatch.cycle_frequency(time, [np.sin(2 * np.pi * 600e6 * time)]))


def test_ring_levels_known():
    frequencies, running = mismatch.ring_levels(ring_data(1.7e-9, RING), 1.7e-9, WINDOW, 1.8)
    assert running
    for name, value in RING.items():
        assert frequencies[name] == pytest.approx(value, rel=1e-3)


def test_ring_levels_swapped_levels():
    # V_ctrl at V_H first and V_L last is not the bench's order
    swapped = {"v_low_fall": WINDOW["v_high_rise"], "v_mid": WINDOW["v_mid"], "v_high_rise": WINDOW["v_low_fall"]}
    with pytest.raises(ValueError, match="f_low_v: V_ctrl is not at"):
        mismatch.ring_levels(ring_data(1.7e-9, RING, window=swapped), 1.7e-9, WINDOW, 1.8)


def test_ring_levels_stopped():
    data = ring_data(1.7e-9, RING)
    end = mismatch.START_CYCLES * 1.7e-9
    data[data[:, 0] > end, 1:7] = 1.5
    frequencies, running = mismatch.ring_levels(data, 1.7e-9, WINDOW, 1.8)
    assert not running
    assert frequencies["f_low_v"] == pytest.approx(600e6, rel=1e-3)
    assert np.isnan(frequencies["f_high_v"])


def test_ring_levels_period_too_short():
    # a guess half the real period leaves no whole cycle at V_H
    slow = {"f_low_v": 300e6, "f_mid": 275e6, "f_high_v": 250e6}
    with pytest.raises(ValueError, match="no whole cycle"):
        mismatch.ring_levels(ring_data(1.7e-9, slow, steps=120), 1.7e-9, WINDOW, 1.8)


def test_ring_levels_ends_early():
    data = ring_data(1.7e-9, RING)
    with pytest.raises(ValueError, match="ends at"):
        mismatch.ring_levels(data[: len(data) - 30], 1.7e-9, WINDOW, 1.8)


def test_ring_levels_garbled():
    data = ring_data(1.7e-9, RING)
    with pytest.raises(ValueError, match="columns"):
        mismatch.ring_levels(data[:, :8], 1.7e-9, WINDOW, 1.8)
    data[40, 5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        mismatch.ring_levels(data, 1.7e-9, WINDOW, 1.8)


def test_ring_codes():
    assert mismatch.ring_codes() == [7, 8, 15, 16, 23, 24]
    with pytest.raises(ValueError, match="no segment boundary"):
        mismatch.ring_codes((8, 32))
    with pytest.raises(ValueError, match="must rise"):
        mismatch.ring_codes((16, 8))


RING_BLOCKS = ["punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco", "punvo_d2s_pd",
               "sky130_fd_sc_hd__buf_2"]


def test_ring_deck_values(tmp_path):
    corner = make_corner(tmp_path)
    corner.netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in RING_BLOCKS))
    text = mismatch.ring_deck(corner, WINDOW)
    for line in (".csparam first_boundary=8", ".csparam last_boundary=24", ".csparam boundary_step=8",
                 ".csparam v_high=1.665", ".csparam v_low=1.545", ".param v_mid=1.605", ".csparam steps=50"):
        assert line in text.splitlines()


def test_ring_deck_missing_block(tmp_path):
    corner = make_corner(tmp_path)
    corner.netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in RING_BLOCKS if name != "punvo_replica"))
    with pytest.raises(ValueError, match="lacks punvo_replica$"):
        mismatch.ring_deck(corner, WINDOW)


def test_ring_deck_uneven_boundaries(tmp_path):
    with pytest.raises(ValueError, match="evenly spaced"):
        mismatch.ring_deck(make_corner(tmp_path), WINDOW, boundaries=(8, 16, 20))


def operating_log(codes, nodes=None):
    """Ring deck log with one initial transient solution after each code's period line."""
    nodes = nodes or {}
    lines = []
    for code in codes:
        lines += [f"per_{code} = 1.7E-09", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                  "Initial Transient Solution", "--------------------------", "",
                  "Node                                   Voltage", "----                                   -------",
                  "vdd                                        1.8", f"band_code                 {code}",
                  f"load_1                    {nodes.get(code, {}).get('load_1', 1.8)}",
                  f"xdac.xload_2_off.t2       {nodes.get(code, {}).get('xdac.xload_2_off.t2', 1.79)}",
                  "vsupply#branch            -0.0123", "", "", "No. of Data Rows : 400"]
    return "\n".join(lines) + "\n"


def test_operating_points_known():
    points = mismatch.operating_points(operating_log([7, 8], {8: {"load_1": 0.81}}))
    assert sorted(points) == [7, 8]
    assert points[8]["load_1"] == 0.81
    assert points[7]["load_1"] == 1.8
    assert points[8]["band_code"] == 8.0


@pytest.mark.parametrize("code, value", [(7, -2345.2), (8, 1.95), (8, -0.15)])
def test_check_rails_off(code, value):
    points = mismatch.operating_points(operating_log([7, 8], {code: {"xdac.xload_2_off.t2": value}}))
    with pytest.raises(ValueError, match=f"code {code}: operating point puts xdac.xload_2_off.t2"):
        mismatch.check_rails(points, [7, 8], 1.8)


def test_check_rails_inside():
    # the code node carries the band code in volts, and a branch current is no node
    points = mismatch.operating_points(operating_log([23, 24], {24: {"xdac.xload_2_off.t2": 1.89}}))
    mismatch.check_rails(points, [23, 24], 1.8)


def test_check_rails_missing_code():
    points = mismatch.operating_points(operating_log([7]))
    with pytest.raises(ValueError, match="code 8: no operating point"):
        mismatch.check_rails(points, [7, 8], 1.8)


def test_operating_points_garbled():
    text = operating_log([7]).replace("load_1                    1.8", "load_1  1.8.1")
    with pytest.raises(ValueError, match="does not parse"):
        mismatch.operating_points(text)
    with pytest.raises(ValueError, match="without its code"):
        mismatch.operating_points(operating_log([7]).split("\n", 1)[1])


def row(code, high, middle, low, oscillates=True):
    return {"code": code, "f_high_v": high, "f_mid": middle, "f_low_v": low, "oscillates": oscillates}


def test_segment_steps_known():
    # overlap (600 - 520) / (570 - 550) = 400 %, step 20 / 550
    steps = mismatch.segment_steps([row(7, 500e6, 550e6, 600e6), row(8, 520e6, 570e6, 620e6)])
    assert list(steps) == [8]
    assert steps[8]["overlap_pct"] == pytest.approx(400.0)
    assert steps[8]["step_pct"] == pytest.approx(100 * 20 / 550)


def test_segment_steps_falling():
    steps = mismatch.segment_steps([row(7, 500e6, 550e6, 600e6), row(8, 490e6, 540e6, 610e6)])
    assert steps[8]["step_pct"] == pytest.approx(-100 * 10 / 550)
    assert steps[8]["overlap_pct"] == -100.0


def test_segment_steps_pairs_only():
    table = [row(7, 500e6, 550e6, 600e6), row(8, 520e6, 570e6, 620e6),
             row(15, 640e6, 700e6, 760e6), row(16, 650e6, 730e6, 800e6)]
    steps = mismatch.segment_steps(table)
    assert sorted(steps) == [8, 16]
    assert steps[16]["overlap_pct"] == pytest.approx(100 * 110 / 30)


def test_segment_steps_stopped_code():
    with pytest.raises(ValueError, match="code 8 does not oscillate"):
        mismatch.segment_steps([row(7, 500e6, 550e6, 600e6), row(8, np.nan, np.nan, np.nan, oscillates=False)])


def test_segment_steps_bad_table():
    with pytest.raises(ValueError, match="f_mid missing"):
        mismatch.segment_steps([row(7, 500e6, np.nan, 600e6), row(8, 520e6, 570e6, 620e6)])
    with pytest.raises(ValueError, match="appears twice"):
        mismatch.segment_steps([row(7, 500e6, 550e6, 600e6), row(7, 500e6, 550e6, 600e6)])
    with pytest.raises(ValueError, match="no pair"):
        mismatch.segment_steps([row(7, 500e6, 550e6, 600e6), row(15, 640e6, 700e6, 760e6)])


@pytest.mark.parametrize("first, second", [((3.0, 300.0), (1.0, 900.0)), ((1.0, 900.0), (3.0, 300.0))])
def test_boundary_figures_least(first, second):
    steps = {8: {"step_pct": first[0], "overlap_pct": first[1]},
             16: {"step_pct": second[0], "overlap_pct": second[1]}}
    figures = mismatch.boundary_figures(steps)
    assert figures["segment_step_min_pct"] == 1.0
    assert figures["segment_overlap_min_pct"] == 300.0
    assert figures["segment_rising"] == 1.0
    assert figures["segment_step_pct_16"] == second[0]


@pytest.mark.parametrize("falling", [8, 16])
def test_boundary_figures_falling(falling):
    steps = {code: {"step_pct": 2.0, "overlap_pct": 500.0} for code in (8, 16)}
    steps[falling] = {"step_pct": -0.5, "overlap_pct": -100.0}
    figures = mismatch.boundary_figures(steps)
    assert figures["segment_rising"] == 0.0
    assert figures["segment_overlap_min_pct"] == -100.0
    assert figures["segment_step_min_pct"] == -0.5


def test_boundary_figures_empty():
    with pytest.raises(ValueError, match="no segment boundary"):
        mismatch.boundary_figures({})


# OPERATING POINT HINTS

POINT = {"nbias": 0.776766, "xbias.pmirror": 1.06287, "xdac.pmirror": 0.5899, "vdd": 1.8, "vctrl": 1.545,
         "xleg16.drive": 1.8, "xdac.leg16_drain": 0.58184, "load_2": 0.76826, "xdac.segment2_off": 0.0,
         "m.xbias.xmref.msky130_fd_pr__nfet_01v8#body": 0.1}
RING_TEXT = "* ring\nvcode band_code 0 0\n.control\ntran 1n 10n\n.endc\n.end\n"


def write_points(path, points):
    """An ascii raw file of operating points, as ngspice writes an op."""
    names = sorted(points[0])
    lines = ["Title: * ring", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[names[0]]:.9g}")
        lines += [f"\t{point[name]:.9g}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_nodesets_known():
    lines = mismatch.nodesets(POINT).splitlines()
    assert lines == [".nodeset v(nbias)=0.776766", ".nodeset v(xbias.pmirror)=1.06287",
                     ".nodeset v(xdac.pmirror)=0.5899"]


def test_nodesets_not_finite():
    with pytest.raises(ValueError, match="xbias.pmirror is not finite"):
        mismatch.nodesets({**POINT, "xbias.pmirror": float("nan")})


def test_nodesets_nothing_to_seed():
    with pytest.raises(ValueError, match="no node to seed"):
        mismatch.nodesets({"vdd": 1.8, "load_1": 0.7})


def fake_hint_run(monkeypatch, points, runs):
    def run(corner, deck, name, timeout=None):
        runs[name] = deck
        write_points(corner.directory / f"{name}.op.raw", points)
        return {}
    monkeypatch.setattr(spice, "run", run)


def test_hinted_deck(tmp_path, monkeypatch):
    runs = {}
    fake_hint_run(monkeypatch, [POINT], runs)
    deck = mismatch.hinted(make_corner(tmp_path), RING_TEXT)
    assert "alter vcode dc = 15\nop\n" in runs["mismatch_ring_op"]
    assert "tran" not in runs["mismatch_ring_op"]
    head, control = deck.split(".control")
    assert ".nodeset v(nbias)=0.776766" in head and ".nodeset v(xdac.pmirror)=0.5899" in head
    assert "load_2" not in head and "leg16" not in head and "v(vdd)" not in head
    assert "tran 1n 10n" in control


def test_hinted_two_points(tmp_path, monkeypatch):
    fake_hint_run(monkeypatch, [POINT, POINT], {})
    with pytest.raises(ValueError, match="no single operating point"):
        mismatch.hinted(make_corner(tmp_path), RING_TEXT)


def test_hinted_no_control(tmp_path, monkeypatch):
    fake_hint_run(monkeypatch, [POINT], {})
    with pytest.raises(ValueError, match="no single control section"):
        mismatch.hinted(make_corner(tmp_path), "* ring\nvcode band_code 0 0\n.end\n")


# WHOLE SAMPLE

TABLE = {7: (500e6, 550e6, 600e6), 8: (520e6, 570e6, 620e6), 15: (640e6, 700e6, 760e6),
         16: (650e6, 730e6, 800e6), 23: (800e6, 880e6, 950e6), 24: (830e6, 920e6, 1010e6)}


def fake_spice(monkeypatch, corner, table, drop=None, nodes=None):
    """spice.run that writes the window and ring files of a sample with the given band table."""
    def run(corner, deck, name, timeout=None):
        if name == "mismatch_ring_op":
            write_points(corner.directory / f"{name}.op.raw", [POINT])
            return {}
        if name == "mismatch":
            data = waves(corner, 1e-3, -1e-3)
            np.savetxt(corner.directory / "mismatch.data",
                       np.column_stack([item for pair in data for item in pair]), fmt="%.12e")
            return {"up_current_a": 18e-6, "dn_current_a": 18.36e-6}
        window = {"v_high_rise": 1.6665, "v_mid": 1.605, "v_low_fall": 1.5445}
        printed = {}
        for code, (high, middle, low) in table.items():
            period = 0.95 / low
            data = ring_data(period, {"f_high_v": high, "f_mid": middle, "f_low_v": low}, window=window)
            np.savetxt(corner.directory / f"ring{code}", data, fmt="%.12e")
            if code != drop:
                printed[f"per_{code}"] = period
        (corner.directory / "mismatch_ring.log").write_text(operating_log(table, nodes))
        return printed
    monkeypatch.setattr(spice, "run", run)


def test_run_figures(tmp_path, monkeypatch, capsys):
    corner = make_corner(tmp_path)
    monkeypatch.setattr(mismatch, "ring_deck", lambda corner, window, boundaries=mismatch.BOUNDARIES: RING_TEXT)
    fake_spice(monkeypatch, corner, TABLE)
    figures = mismatch.run(corner)
    assert figures["offset_high_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["pump_mismatch_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["segment_overlap_pct_8"] == pytest.approx(400.0, rel=0.01)
    assert figures["segment_overlap_pct_24"] == pytest.approx(100 * 120 / 40, rel=0.01)
    assert figures["segment_overlap_min_pct"] == pytest.approx(300.0, rel=0.01)
    assert figures["segment_step_min_pct"] == pytest.approx(100 * 20 / 550, rel=0.01)
    assert figures["segment_rising"] == 1.0
    printed = dict(spice.FIGURE.match(line).groups() for line in capsys.readouterr().out.splitlines()
                   if spice.FIGURE.match(line))
    assert float(printed["segment_overlap_min_pct"]) == pytest.approx(300.0, rel=0.01)
    assert float(printed["segment_rising"]) == 1.0


def test_run_falling_step(tmp_path, monkeypatch):
    corner = make_corner(tmp_path)
    monkeypatch.setattr(mismatch, "ring_deck", lambda corner, window, boundaries=mismatch.BOUNDARIES: RING_TEXT)
    table = dict(TABLE)
    table[16] = (650e6, 690e6, 800e6)
    fake_spice(monkeypatch, corner, table)
    figures = mismatch.run(corner)
    assert figures["segment_step_pct_16"] == pytest.approx(-100 * 10 / 700, rel=0.01)
    assert figures["segment_overlap_min_pct"] == -100.0
    assert figures["segment_rising"] == 0.0


def test_run_period_missing(tmp_path, monkeypatch):
    corner = make_corner(tmp_path)
    monkeypatch.setattr(mismatch, "ring_deck", lambda corner, window, boundaries=mismatch.BOUNDARIES: RING_TEXT)
    fake_spice(monkeypatch, corner, TABLE, drop=15)
    with pytest.raises(ValueError, match="no period printed for code 15"):
        mismatch.run(corner)


def test_run_off_the_rails(tmp_path, monkeypatch):
    corner = make_corner(tmp_path)
    monkeypatch.setattr(mismatch, "ring_deck", lambda corner, window, boundaries=mismatch.BOUNDARIES: RING_TEXT)
    fake_spice(monkeypatch, corner, TABLE, nodes={7: {"load_1": -1.43}})
    with pytest.raises(ValueError, match="code 7: operating point puts load_1 at -1.43 V"):
        mismatch.run(corner)


def test_the_ring_deck_drives_its_code_on_a_control_node():
    import re
    text = (mismatch.spice.ROOT / "benches" / "mismatch_ring.sp").read_text()
    nodes = re.findall(r"^vcode (\S+) 0 ", text, re.M)
    assert nodes and set(nodes) <= mismatch.CONTROL_NODES
