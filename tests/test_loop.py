import math
import pathlib
import re

import numpy as np
import pytest

from punvo import blocks, measure, model, spice
from punvo.benches import loop
from benchtools import write_vectors

WINDOW = {"v_high_rise": 1.665, "v_high_fall": 1.655, "v_mid": 1.605, "v_low_fall": 1.555, "v_low_rise": 1.565}
LOOP_DECKS = ["loop_bands", "loop_pump", "loop_settling", "loop_transistor"]
BIAS_NODES = {"nbias", "iref_pump", "iref_up", "iref_dn", "vload", "tailbias"}


def make_corner(tmp_path, vdd=1.8, temp=27.0, process="tt"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    header = tmp_path / "header.spice"
    header.write_text(f".temp {temp:g}\n")
    return spice.Corner(name=process, process=process, vdd=vdd, temp=temp, header=header,
                        netlist=netlist, directory=tmp_path)


def pwl(corners, time):
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1])


EDGE = 100e-12


def clock(edges, time, vdd, high=None):
    high = loop.REFERENCE_PERIOD / 2 if high is None else high
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge, 0.0), (edge + EDGE, vdd), (edge + high, vdd), (edge + high + EDGE, 0.0)]
    corners.append((time[-1] + 1, 0.0))
    return pwl(corners, time), [point[0] for point in corners]


def deck_values(name):
    values = {}
    for line in (loop.DECKS / f"{name}.sp").read_text().splitlines():
        match = re.match(r"\.(param|csparam)\s+(\w+)\s*=\s*(\S+)", line)
        if match and not match.group(3).startswith("{"):
            values[match.group(2)] = 1
    return values


def deck_files(tmp_path):
    return {"behavioural.sp": loop.BEHAVIOURAL, "settling_top.sp": tmp_path / "settling_top.sp",
            "bands_top.sp": tmp_path / "bands_top.sp", "punvo_top.sp": spice.TOP,
            "hints.sp": loop.write_hints(tmp_path / "hints.sp")}


def filled(name, corner, tmp_path):
    text = (loop.DECKS / f"{name}.sp").read_text()
    files = {key: value for key, value in deck_files(tmp_path).items() if f".include {key}" in text}
    return blocks.fill_deck(loop.DECKS / f"{name}.sp", corner, deck_values(name), files)


# DECK FILLING

def test_fill_sets_values_and_includes(tmp_path):
    corner = make_corner(tmp_path)
    text = blocks.fill_deck(loop.DECKS / "loop_pump.sp", corner, {"v_ctrl": 1.6123, "icp1": 0, "icp2": 1})
    assert ".param v_ctrl=1.6123" in text.splitlines()
    assert ".param icp1=0" in text.splitlines()
    assert ".param icp2=1" in text.splitlines()
    assert f".include {corner.header}" in text.splitlines()
    assert f".include {corner.netlist}" in text.splitlines()
    assert ".include header.spice" not in text


def test_fill_value_without_place(tmp_path):
    with pytest.raises(ValueError, match="no place"):
        blocks.fill_deck(loop.DECKS / "loop_pump.sp", make_corner(tmp_path), {"v_nowhere": 1.0})


def test_fill_include_without_file(tmp_path):
    with pytest.raises(ValueError, match="no file"):
        blocks.fill_deck(loop.DECKS / "loop_settling.sp", make_corner(tmp_path), {})


def test_fill_file_without_include(tmp_path):
    with pytest.raises(ValueError, match="no place"):
        blocks.fill_deck(loop.DECKS / "loop_pump.sp", make_corner(tmp_path), {}, {"punvo_top.sp": spice.TOP})


def test_fill_nan_value(tmp_path):
    with pytest.raises(ValueError):
        blocks.fill_deck(loop.DECKS / "loop_pump.sp", make_corner(tmp_path), {"v_ctrl": math.nan})


@pytest.mark.parametrize("name", LOOP_DECKS)
def test_decks_take_the_corner(tmp_path, name):
    corner = make_corner(tmp_path, vdd=1.71, temp=125.0, process="ss")
    text = filled(name, corner, tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("* punvo loop")
    assert f".include {corner.header}" in lines
    assert f".include {corner.netlist}" in lines
    # temperature and supply come from the corner's header alone
    assert not re.search(r"^\s*\.temp|\btemp\s*=|\btnom\b", text, re.I | re.M)
    assert not re.search(r"^\s*\.param\s+vdd\s*=", text, re.I | re.M)
    assert "{vdd}" in text


def ideal_drives(text, nodes):
    """Independent or behavioural sources with a terminal on one of nodes."""
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0].lower() in "vibegfh" and len(tokens) > 2:
            if {tokens[1].lower(), tokens[2].lower()} & nodes:
                found.append(line)
    return found


@pytest.mark.parametrize("name", LOOP_DECKS)
def test_decks_use_the_real_bias(tmp_path, name):
    corner = make_corner(tmp_path)
    (tmp_path / "settling_top.sp").write_text(loop.settling_top(spice.TOP.read_text()))
    (tmp_path / "bands_top.sp").write_text(loop.bands_top(spice.TOP.read_text()))
    text = filled(name, corner, tmp_path)
    assert not ideal_drives(text, BIAS_NODES)
    assert "stand_in" not in text.lower()
    for key in ("settling_top.sp", "bands_top.sp"):
        if f".include {tmp_path / key}" in text:
            top = (tmp_path / key).read_text()
            assert re.search(r"^xbias\s.*\spunvo_bias\s*$", top, re.M)
            assert not ideal_drives(top, BIAS_NODES)
    if name == "loop_pump":
        assert text.count("punvo_vtoi") == 2


def test_every_deck_has_its_includes():
    for name in LOOP_DECKS:
        text = (loop.DECKS / f"{name}.sp").read_text()
        assert ".include header.spice" in text.splitlines()
        assert ".include cells.spice" in text.splitlines()


# DERIVED TOPS

LEGS = " ".join(f"leg{leg}" for leg in range(1, 32))
TOP = """.subckt punvo_top ref_clk pd
+ LEGS_HERE
+ vctrl vdd vss
xbias pd nbias vdd vss punvo_bias
xvtoi pd iref_pump vdd vss punvo_vtoi
xwindow vctrl pd nbias vmid comp_hi comp_lo vdd vss punvo_window
xpfd ref_clk fb_clk comp_lo comp_hi pfd_en up upb dn dnb vdd vss punvo_pfd
xpump up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref_pump
+ vdd vss punvo_pump
xfilter vctrl vdd punvo_filter
xvco vctrl tailbias vload ring_p ring_n vdd vss punvo_vco
xd2s ring_p ring_n clock vdd vss punvo_d2s
xcounter half nsel0 nsel1 fb_clk vdd vss punvo_counter
cwire_vctrl vctrl vss 30f $ wire
.ends punvo_top
""".replace("LEGS_HERE", LEGS)


def test_settling_top_keeps_the_loop_blocks():
    text = loop.settling_top(TOP)
    assert text.splitlines()[0] == ".subckt punvo_top_settling ref_clk pd band0 band1 band2 band3 band4 vctrl vdd vss"
    assert "leg1" not in text
    for block in ("xbias", "xvtoi", "xwindow", "xpfd", "xpump", "xfilter", "cwire_vctrl"):
        assert re.search(rf"^{block}\s", text, re.M)
    assert "+ vdd vss punvo_pump" in text
    for block in ("xvco", "xd2s", "xcounter"):
        assert not re.search(rf"^{block}\s", text, re.M)
    assert "punvo_oscillator_fitted" in text
    assert text.rstrip().endswith(".ends punvo_top_settling")


def test_settling_top_needs_the_legs_in_order():
    with pytest.raises(ValueError, match="leg1 to leg31"):
        loop.settling_top(TOP.replace("leg7 leg8", "leg8 leg7"))
    with pytest.raises(ValueError, match="leg1 to leg31"):
        loop.settling_top(TOP.replace(" leg31", ""))


def test_bands_top_keeps_the_legs():
    assert LEGS in " ".join(loop.bands_top(TOP).replace("\n+", " ").split("\n")[0].split())


def test_settling_top_missing_block():
    with pytest.raises(ValueError, match="punvo_pump"):
        loop.settling_top(TOP.replace("xpump", "* xpump").replace("+ vdd vss punvo_pump", ""))


def test_bands_top_keeps_the_ring():
    text = loop.bands_top(TOP)
    for block in ("xbias", "xwindow", "xvco", "xd2s", "cwire_vctrl"):
        assert re.search(rf"^{block}\s", text, re.M)
    for block in ("xvtoi", "xpfd", "xpump", "xfilter", "xcounter"):
        assert not re.search(rf"^{block}\s", text, re.M)
    assert "punvo_pump" not in text


def test_derived_tops_of_the_real_top():
    text = spice.TOP.read_text()
    assert "punvo_pfd" in loop.settling_top(text)
    assert "punvo_vco" in loop.bands_top(text)


def test_derive_top_without_subcircuit():
    with pytest.raises(ValueError):
        loop.settling_top(TOP.replace(".subckt punvo_top", ".subckt other"))


# TABLES

def tables_text(preset=17, codes=None):
    codes = codes or {band: 2 for band in range(32)}
    return "\n".join([f"preset_band = {preset}"] + [f"pump_code_{band} = {code}" for band, code in codes.items()])


def test_parse_tables_known():
    codes = {band: band % 8 for band in range(32)}
    preset, parsed = loop.parse_tables(tables_text(13, codes))
    assert preset == 13
    assert parsed == codes


def test_parse_tables_missing_code():
    codes = {band: 2 for band in range(31)}
    with pytest.raises(ValueError):
        loop.parse_tables(tables_text(17, codes))


def test_parse_tables_garbled():
    with pytest.raises(ValueError):
        loop.parse_tables(tables_text() + "\nVCD warning: x")


def test_parse_tables_out_of_range():
    with pytest.raises(ValueError):
        loop.parse_tables(tables_text(32))


# BAND MEASUREMENT

def band_data(frequencies=(780e6, 800e6, 820e6, 825e6), currents=(5e-9, 9e-9), vdd=1.8, stopped=None):
    time = np.arange(0, loop.SEGMENTS[-1] + 1e-12, 5e-12)
    phase = np.zeros(time.size)
    frequency = np.select([time <= end for end in loop.SEGMENTS], frequencies)
    if stopped is not None:
        frequency[(time > loop.SEGMENTS[stopped] - 5e-9) & (time <= loop.SEGMENTS[stopped])] = 0.0
    phase[1:] = np.cumsum(frequency[1:] * np.diff(time))
    wave = vdd / 2 * (1 + np.sin(2 * math.pi * phase + 0.3))
    control = np.full(time.size, 1.6)
    # ripple at the ring frequency averages out over whole periods
    current = np.select([time <= loop.SEGMENTS[1], time <= loop.SEGMENTS[2], time <= loop.SEGMENTS[3]],
                        [currents[0], 7e-9, currents[1]]) + 20e-9 * np.sin(2 * math.pi * phase)
    return np.column_stack([time, wave, control, current])



# OPERATING POINT HINTS

SOLUTION = {"xtop.nbias": 0.79, "xtop.xnbias_filter.filter_mid": 0.789, "xtop.xvco.stage1_p": 1.8,
            "xtop.vctrl_wells": 1.66, "vctrl": 1.66, "band_code": 19.0, "xtop.x1#branch": 1e-6}


def test_hints_keep_the_nodes_inside_the_ip(tmp_path):
    text = loop.write_hints(tmp_path / "hints.sp", SOLUTION, loop.SET_BY_IC).read_text()
    assert text.startswith(".nodeset ")
    assert "v(xtop.nbias)=0.79" in text and "v(xtop.xnbias_filter.filter_mid)=0.789" in text
    for node in ("stage1_p", "vctrl_wells", "v(vctrl)", "band_code", "#branch"):
        assert node not in text


def test_no_hint_is_a_comment(tmp_path):
    assert loop.write_hints(tmp_path / "hints.sp").read_text().strip().startswith("*")


def band_log_text(code):
    return ("Initial Transient Solution\n--------------------------\n\nNode    Voltage\n----    -------\n"
            f"band_code    {code}\nxtop.nbias    {0.01 * code + 0.001:.3f}\n\nNo. of Data Rows : 9\n"
            f"{spice.MARKER.format('tran')}\n")


def fake_band_runs(monkeypatch, refused, refused_with_hint=()):
    """Band runs that fail from nothing for the refused codes and from a hint for those refused with
    one; each run is listed as (code, hint)."""
    runs = []

    def run(corner, deck, name):
        code = int(re.search(r"^\.csparam first=(\d+)", deck, re.M).group(1))
        hints = pathlib.Path(re.search(r"^\.include (\S+hints\.sp)", deck, re.M).group(1)).read_text()
        hint = re.search(r"v\(xtop\.nbias\)=(\S+)", hints)
        hint = round((float(hint.group(1)) - 0.001) / 0.01) if hint else None
        runs.append((code, hint))
        (corner.directory / f"{name}.log").write_text(band_log_text(code))
        if code in (refused if hint is None else refused_with_hint):
            raise spice.SimulationError(f"{name}: Warning: source stepping failed")
        np.savetxt(corner.directory / f"band_{code}", band_data(), fmt="%.12e")

    monkeypatch.setattr(spice, "run", run)
    return runs


@pytest.mark.parametrize("first, refused, with_hint, expected", [
    (19, set(), (), [(19, None), (20, 19), (21, 20)]),
    # the first code fails alone and comes back from the nearest solved code
    (19, {19}, (), [(19, None), (20, None), (21, 20), (19, 20)]),
    # a code that fails from its neighbour runs again from nothing
    (19, set(), {20}, [(19, None), (20, 19), (21, 19), (20, None)]),
    # no hint across the segment boundary between 15 and 16 until a code fails
    (14, {16}, (), [(14, None), (15, 14), (16, None), (16, 15)]),
])
def test_band_runs_start_from_a_neighbour_in_the_same_segment(tmp_path, monkeypatch, first, refused, with_hint,
                                                               expected):
    runs = fake_band_runs(monkeypatch, refused, with_hint)
    rows = loop.band_rows(make_corner(tmp_path), WINDOW, first, 3)
    assert sorted(rows) == [first, first + 1, first + 2]
    assert runs == expected
    assert (tmp_path / f"loop_bands_{expected[-1][0]}_failed.log").exists() == bool(refused or with_hint)


def test_band_runs_take_hints_from_an_earlier_search(tmp_path, monkeypatch):
    runs = fake_band_runs(monkeypatch, set())
    corner = make_corner(tmp_path)
    loop.band_rows(corner, WINDOW, 19, 3)
    loop.band_rows(corner, WINDOW, 22, 3)
    assert runs[3:] == [(22, 21), (23, 22), (24, None)]


@pytest.mark.parametrize("refused, with_hint", [({19, 20, 21}, {19, 20, 21}), ({20}, {20})])
def test_band_run_that_fails_from_a_hint_too_fails(tmp_path, monkeypatch, refused, with_hint):
    fake_band_runs(monkeypatch, refused, with_hint)
    with pytest.raises(spice.SimulationError):
        loop.band_rows(make_corner(tmp_path), WINDOW, 19, 3)


def test_analyse_band_known():
    row = loop.analyse_band(band_data(), 1.8)
    assert row["f_high_v"] == pytest.approx(780e6, rel=1e-4)
    assert row["f_mid"] == pytest.approx(800e6, rel=1e-4)
    assert row["f_low_v"] == pytest.approx(820e6, rel=1e-4)
    assert row["f_beyond"] == pytest.approx(825e6, rel=1e-4)
    assert row["current_mid"] == pytest.approx(5e-9, rel=0.02)
    assert row["current_beyond"] == pytest.approx(9e-9, rel=0.02)
    assert row["oscillates"]


@pytest.mark.parametrize("segment", [0, 1, 2, 3])
def test_analyse_band_stopped(segment):
    assert not loop.analyse_band(band_data(stopped=segment), 1.8)["oscillates"]


def test_analyse_band_short():
    data = band_data()
    with pytest.raises(ValueError):
        loop.analyse_band(data[data[:, 0] < 20e-9], 1.8)


def test_analyse_band_wrong_columns():
    with pytest.raises(ValueError):
        loop.analyse_band(band_data()[:, :3], 1.8)


def test_analyse_band_nan():
    data = band_data()
    data[100, 3] = math.nan
    with pytest.raises(ValueError):
        loop.analyse_band(data, 1.8)


def geometric_row(code, ratio=1.04, spread=0.05, base=400e6):
    middle = base * ratio ** code
    return {"code": code, "f_high_v": middle * (1 - spread), "f_mid": middle, "f_low_v": middle * (1 + spread),
            "f_beyond": middle * (1 + spread), "current_mid": 1e-12, "current_beyond": 1e-9, "oscillates": True}


def table_rows(overrides=None):
    rows = [geometric_row(code, ratio=1.05) for code in range(32)]
    for code, values in (overrides or {}).items():
        rows[code].update(values)
    return rows


def fake_measure(requests, ratio=1.04):
    def measure_rows(corner, trips, first, count):
        first = max(0, min(31, first))
        count = max(1, min(count, 32 - first))
        requests.append((first, count))
        return {code: geometric_row(code, ratio) for code in range(first, first + count)}
    return measure_rows


def test_find_lock_band_at_start():
    # 800 MHz at V_mid lies between codes 17 (779 MHz) and 18 (810 MHz)
    requests = []
    band, rows = loop.find_lock_band(None, WINDOW, 18, fake_measure(requests))
    assert band == 18
    assert sorted(rows) == [17, 18, 19]
    assert requests == [(17, 3)]


def test_find_lock_band_upward():
    requests = []
    band, rows = loop.find_lock_band(None, WINDOW, 10, fake_measure(requests))
    assert band == 18
    assert {17, 18, 19} <= set(rows)
    assert requests[0] == (9, 3)
    # 615.8 MHz at code 11 is 6.7 steps of 4 % below the target
    assert requests[1] == (17, 3)
    assert len(requests) == 2


def test_find_lock_band_downward():
    requests = []
    band, rows = loop.find_lock_band(None, WINDOW, 24, fake_measure(requests))
    assert band == 18
    assert {17, 18, 19} <= set(rows)
    assert requests[1] == (17, 3)
    assert len(requests) == 2


def test_find_lock_band_missing_neighbour():
    requests = []
    band, rows = loop.find_lock_band(None, WINDOW, 20, fake_measure(requests), tries=6)
    assert band == 18
    assert 17 in rows and 19 in rows


def test_find_lock_band_jumps_to_the_nearest():
    # code 15 holds 800 MHz at its slow end, but code 12 is nearest at V_mid
    requests = []

    def measure_rows(corner, trips, first, count):
        requests.append((first, count))
        return {code: geometric_row(code, ratio=1.03, spread=0.09, base=803e6 / 1.03 ** 12)
                for code in range(first, first + count)}

    band, rows = loop.find_lock_band(None, WINDOW, 16, measure_rows)
    assert band == 12
    assert {11, 12, 13} <= set(rows)
    assert requests == [(15, 3), (11, 3)]


def test_find_lock_band_out_of_reach():
    with pytest.raises(ValueError, match="no band"):
        loop.find_lock_band(None, WINDOW, 2, fake_measure([], ratio=1.001), tries=3)


# LOCK POINT

def test_lock_point_known_band():
    # f_mid 792.0 MHz (code 14) against 831.6 MHz (code 15)
    assert loop.lock_point(table_rows()) == 14


def test_lock_point_nearest_below():
    assert loop.lock_point(table_rows({14: {"f_mid": 790e6}, 15: {"f_mid": 812e6}})) == 14


def test_lock_point_nearest_above():
    assert loop.lock_point(table_rows({14: {"f_mid": 788e6}, 15: {"f_mid": 810e6}})) == 15


def test_lock_point_target_outside_nearest_band():
    # code 16 is nearest by f_mid but does not reach 800 MHz
    table = table_rows({16: {"f_mid": 801e6, "f_high_v": 805e6, "f_low_v": 900e6}})
    assert loop.lock_point(table) == 14


def test_lock_point_stopped_band():
    assert loop.lock_point(table_rows({14: {"oscillates": False}})) == 15


def test_lock_point_no_band():
    with pytest.raises(ValueError, match="no band"):
        loop.lock_point(table_rows(), 3e9)


def test_lock_point_nan_mid():
    with pytest.raises(ValueError):
        loop.lock_point(table_rows({14: {"f_mid": math.nan}}))


# CONTROL VOLTAGE AND GAIN

def quadratic_row(slope=-8e8, curve=2e9, middle=800e6):
    levels = [WINDOW["v_high_rise"], WINDOW["v_mid"], WINDOW["v_low_fall"]]
    values = [middle + slope * (level - WINDOW["v_mid"]) + curve * (level - WINDOW["v_mid"]) ** 2
              for level in levels]
    return {"code": 14, "f_high_v": values[0], "f_mid": values[1], "f_low_v": values[2], "oscillates": True,
            "current_mid": 1e-12, "current_beyond": 2e-9}


@pytest.mark.parametrize("target", [820e6, 780e6, 800e6])
def test_control_voltage_known(target):
    voltage = loop.control_voltage(quadratic_row(), WINDOW, target)
    step = voltage - WINDOW["v_mid"]
    assert 800e6 - 8e8 * step + 2e9 * step ** 2 == pytest.approx(target, rel=1e-9)
    assert (voltage < WINDOW["v_mid"]) == (target > 800e6)


def test_control_voltage_outside_band():
    with pytest.raises(ValueError, match="0 control"):
        loop.control_voltage(quadratic_row(), WINDOW, 900e6)


@pytest.mark.parametrize("offset", [-0.03, 0.0, 0.02])
def test_local_gain_known(offset):
    # d f / d V_ctrl = -8e8 + 4e9 * offset; the gain is its negative
    gain = loop.local_gain(quadratic_row(), WINDOW, WINDOW["v_mid"] + offset)
    assert gain == pytest.approx(8e8 - 4e9 * offset, rel=1e-6)


def test_chord_gain_known():
    row = quadratic_row(curve=0.0)
    assert loop.chord_gain(row, WINDOW) == pytest.approx(8e8, rel=1e-9)


# WELL FIT

def diode(saturation, bias, temp):
    return saturation * (math.exp(bias / (loop.EMISSION * loop.BOLTZMANN_EV * (temp + 273.15))) - 1)


@pytest.mark.parametrize("temp", [27.0, 125.0])
@pytest.mark.parametrize("order", [1, -1])
def test_well_fit_junction(temp, order):
    points = [(bias, diode(2e-12, bias, temp)) for bias in (0.195, 0.272)][::order]
    saturation, emission = loop.well_fit(temp, points)
    assert saturation == pytest.approx(2e-12, rel=1e-6)
    assert emission == pytest.approx(loop.EMISSION, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_well_fit_slower_than_a_junction(order):
    # 0.83 uA at 0.195 V and 1.34 uA at 0.275 V: both met, with a larger emission coefficient
    points = [(0.195, 0.83e-6), (0.275, 1.34e-6)][::order]
    saturation, emission = loop.well_fit(27.0, points)
    thermal = loop.BOLTZMANN_EV * 300.15
    assert 3 * loop.EMISSION < emission < loop.EMISSION_LIMIT
    for bias, current in points:
        assert saturation * math.expm1(bias / (emission * thermal)) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("larger", [0, 1])
def test_well_fit_leakage_keeps_the_kit_law(larger):
    # the current falls with bias, as leakage does at 27 C: the kit law through the larger scale
    biases = [0.195, 0.272]
    currents = [3e-10, 1e-10] if larger == 0 else [1e-10, 3e-10]
    if larger == 1:
        biases = biases[::-1]
    points = list(zip(biases, currents))
    saturation, emission = loop.well_fit(27.0, points)
    assert emission == loop.EMISSION
    scales = [current / math.expm1(bias / (loop.EMISSION * loop.BOLTZMANN_EV * 300.15)) for bias, current in points]
    assert saturation == pytest.approx(max(scales), rel=1e-9)
    assert max(scales) > 2 * min(scales)


def test_well_fit_current_sign_free():
    points = [(0.25, -diode(3e-12, 0.25, 125.0))]
    assert loop.well_fit(125.0, points) == pytest.approx((3e-12, loop.EMISSION), rel=1e-6)


@pytest.mark.parametrize("points", [[], [(0.2, math.nan)], [(0.0, 1e-9)]])
def test_well_fit_bad_input(points):
    with pytest.raises(ValueError):
        loop.well_fit(27.0, points)


# OSCILLATOR FIT AND PHASE

def fit_rows():
    rows = {code: dict(quadratic_row(middle=800e6 * 1.04 ** (code - 14)), code=code) for code in (13, 14, 15)}
    return rows


def test_oscillator_fit_passes_the_target():
    rows = fit_rows()
    values, v_lock, gain = loop.oscillator_fit(rows, 14, WINDOW, 1.8, 27.0)
    assert v_lock == pytest.approx(WINDOW["v_mid"], abs=1e-9)
    assert gain == pytest.approx(8e8, rel=1e-6)
    law = values["fit_f_lock"] + values["fit_k_lock"] * (1.8 - v_lock - values["fit_vfb_mid"])
    assert law == pytest.approx(loop.TARGET, rel=1e-9)
    assert values["fit_f_below"] == pytest.approx(800e6 / 1.04)
    assert values["fit_f_above"] == pytest.approx(800e6 * 1.04)
    assert values["fit_vfb_mid"] == pytest.approx(1.8 - WINDOW["v_mid"])
    # 2 nA into the wells past V_L: the behavioural wells sink current from V_ctrl
    assert values["fit_i_sat"] < 0


@pytest.mark.parametrize("sign", [1, -1])
def test_oscillator_fit_well_direction(sign):
    rows = fit_rows()
    rows[14].update(current_mid=sign * 1e-10, current_beyond=sign * 50e-9)
    values, _, _ = loop.oscillator_fit(rows, 14, WINDOW, 1.89, 125.0)
    thermal = loop.BOLTZMANN_EV * 398.15
    beyond = values["fit_i_sat"] * math.expm1((1.89 - WINDOW["v_low_fall"] + loop.BEYOND)
                                              / (values["fit_n_well"] * thermal))
    # the law drives current into V_ctrl (positive) when the wells source it (negative reading)
    assert beyond == pytest.approx(-sign * 50e-9, rel=1e-6)


def test_oscillator_fit_at_a_given_point():
    values, v_lock, gain = loop.oscillator_fit(fit_rows(), 14, WINDOW, 1.8, 125.0, v_lock=1.56)
    assert v_lock == 1.56
    law = values["fit_f_lock"] + values["fit_k_lock"] * (1.8 - 1.56 - values["fit_vfb_mid"])
    assert law == pytest.approx(loop.TARGET, rel=1e-9)


def test_oscillator_fit_reversed_ring():
    rows = fit_rows()
    rows[14] = dict(quadratic_row(slope=8e8), code=14)
    with pytest.raises(ValueError, match="does not speed up"):
        loop.oscillator_fit(rows, 14, WINDOW, 1.8, 27.0)


@pytest.mark.parametrize("edge", [0.0, 113.7e-9, 4.1e-6])
def test_initial_phase_puts_an_edge(edge):
    frequency = 803.1e6
    phase0 = loop.initial_phase(frequency, edge)
    assert 0 <= phase0 < loop.DIVIDE
    cycles = (frequency * edge + phase0) / loop.DIVIDE
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


# SETTLING ANALYSIS

def settling_file(path, offsets, release=103e-9, stop=3.0e-6, vdd=1.8, high=None, low=None, vectors=9,
                  enable=True):
    """Reference from 5 ns, feedback edges at the given offsets; pfd_en rises at release;
    comparator pulses (start, end)."""
    period = loop.REFERENCE_PERIOD
    reference = 5e-9 + period * np.arange(offsets.size)
    feedback = reference + offsets
    grid = np.arange(0, stop, 1e-9)
    _, corners_reference = clock(reference, grid, vdd)
    _, corners_feedback = clock(feedback, grid, vdd)
    time = np.union1d(grid, [value for value in corners_reference + corners_feedback if value <= stop])
    time = np.unique(np.round(time * 1e15)) / 1e15
    waves = [clock(reference, time, vdd)[0], clock(feedback, time, vdd)[0],
             pwl([(0, 1.605), (1.2e-6, 1.6), (stop, 1.6)], time), np.full(time.size, 3e-3)]
    for pulse in (high, low):
        waves.append(np.zeros(time.size) if pulse is None else vdd * ((time > pulse[0]) & (time < pulse[1])))
    waves.append(vdd * (time > release) if enable else np.zeros(time.size))
    waves.append(np.zeros(time.size))
    waves.append(pwl([(0, 1.607), (1.2e-6, 1.601), (stop, 1.601)], time))
    write_vectors(path, time, *waves[:vectors])
    return reference + EDGE / 2


def decaying(count=150, error=15e-12, start=-6e-9):
    return error + start * np.exp(-np.arange(count) / 8)


def test_settling_known(tmp_path):
    offsets = decaying()
    edges = settling_file(tmp_path / "settling.data", offsets)
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    # pfd_en crosses half way between the 1 ns samples at 103 and 104 ns, after edge 4 and
    # before edge 5, and the last edge's feedback may fall after the end
    release = 103.5e-9
    kept = offsets[(edges > release) & (edges < 3.0e-6 - loop.REFERENCE_PERIOD / 2)]
    assert result["locked"] == 1
    assert result["static_phase_error_ps"] == pytest.approx(15.0, abs=0.01)
    assert result["initial_phase_error_ps"] == pytest.approx(kept[0] * 1e12, abs=0.01)
    assert result["initial_phase_error_ps"] == pytest.approx((15e-12 - 6e-9 * math.exp(-5 / 8)) * 1e12, abs=0.01)
    last_outside = np.nonzero(np.abs(kept - 15e-12) > 50e-12)[0][-1]
    settled = edges[(edges > release)][last_outside + 1]
    assert result["settle_us"] == pytest.approx((settled - release) * 1e6, abs=1e-6)
    assert result["release_us"] == pytest.approx(0.1035, abs=1e-6)
    assert result["v_ctrl"] == pytest.approx(1.6, abs=1e-9)
    # V_ctrl and the integrating capacitor at release, each from its own column
    assert result["release_v_ctrl"] == pytest.approx(1.605 - 0.005 * 103.5 / 1200, abs=1e-9)
    assert result["release_zero"] == pytest.approx(1.607 - 0.006 * 103.5 / 1200, abs=1e-9)


def test_settling_feedback_late(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(error=22e-12, start=6e-9))
    result = loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)
    assert result["static_phase_error_ps"] == pytest.approx(22.0, abs=0.01)
    assert result["locked"] == 1


def test_settling_comparator_set_at_end(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), low=(2.9e-6, 2.92e-6))
    assert loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)["locked"] == 0


def test_settling_comparator_set_at_start(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), high=(0.1e-6, 0.3e-6))
    assert loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)["locked"] == 1


def test_settling_spread_not_locked(tmp_path):
    offsets = decaying()
    offsets[140] += 80e-12
    settling_file(tmp_path / "settling.data", offsets)
    assert loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)["locked"] == 0


def test_settling_drifting_not_locked(tmp_path):
    settling_file(tmp_path / "settling.data", 15e-12 + 30e-12 * np.arange(150))
    assert loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)["locked"] == 0


def test_settling_never_released(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), enable=False)
    with pytest.raises(ValueError, match="pfd_en"):
        loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)


def test_settling_wrong_column_count(tmp_path):
    settling_file(tmp_path / "settling.data", decaying(), vectors=8)
    with pytest.raises(ValueError):
        loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)


def test_settling_missing_file(tmp_path):
    with pytest.raises(ValueError):
        loop.analyse_settling(make_corner(tmp_path), tmp_path / "settling.data", 3.0e-6)


def test_settling_duplicate_breakpoint(tmp_path):
    path = tmp_path / "settling.data"
    settling_file(path, decaying())
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:2000] + [lines[2000]] + lines[2000:]))
    assert loop.analyse_settling(make_corner(tmp_path), path, 3.0e-6)["static_phase_error_ps"] == \
        pytest.approx(15.0, abs=0.01)


# CHARGE AND RING SLOPES

def charge_waves(slope=-18e-6, balance=12e-12, cycles=12, c1=100e-12, c2=3.3e-12):
    """Reference and feedback edges and the two filter nodes for a known charge per cycle."""
    period = loop.REFERENCE_PERIOD
    reference = 5e-9 + period * np.arange(cycles + 1)
    pattern = np.resize([300e-12, -300e-12, 150e-12, -150e-12, 40e-12, 0.0, -220e-12], cycles - 1)
    feedback = reference[1:-1] + pattern
    charge = slope * (pattern - balance)
    # 70 % of the charge on C1, the rest on C2, stepped at each feedback edge
    time = np.arange(0, reference[-1] + period, 50e-12)
    capacitor = 1.6 + np.array([np.sum(0.7 * charge[feedback <= t]) for t in time]) / c1
    control = 1.6 + np.array([np.sum(0.3 * charge[feedback <= t]) for t in time]) / c2
    return time, control, capacitor, reference, feedback, pattern, charge


def test_charge_slope_known():
    time, control, capacitor, reference, feedback, pattern, charge = charge_waves()
    slope, intercept, offsets, charges = loop.charge_slope(time, control, capacitor, reference, feedback,
                                                           100e-12, 3.3e-12)
    assert slope == pytest.approx(-18e-6, rel=1e-6)
    assert -intercept / slope == pytest.approx(12e-12, rel=1e-6)
    assert offsets == pytest.approx(pattern, abs=1e-15)
    assert charges == pytest.approx(charge, rel=1e-6)


def test_charge_slope_corner_capacitors():
    time, control, capacitor, reference, feedback, *_ = charge_waves(c1=108e-12, c2=3.6e-12)
    slope, *_ = loop.charge_slope(time, control, capacitor, reference, feedback, 108e-12, 3.6e-12)
    assert slope == pytest.approx(-18e-6, rel=1e-6)


def test_charge_slope_wrong_sense():
    time, control, capacitor, reference, feedback, *_ = charge_waves(slope=18e-6, balance=-30e-12)
    slope, intercept, _, _ = loop.charge_slope(time, control, capacitor, reference, feedback, 100e-12, 3.3e-12)
    assert slope == pytest.approx(18e-6, rel=1e-6)
    assert -intercept / slope == pytest.approx(-30e-12, rel=1e-6)


def test_charge_slope_capacitors_not_swapped():
    time, control, capacitor, reference, feedback, *_ = charge_waves()
    slope, *_ = loop.charge_slope(time, capacitor, control, reference, feedback, 100e-12, 3.3e-12)
    assert slope != pytest.approx(-18e-6, rel=0.1)


def test_charge_slope_too_few_edges():
    time, control, capacitor, reference, feedback, *_ = charge_waves()
    with pytest.raises(ValueError):
        loop.charge_slope(time, control, capacitor, reference[:3], feedback, 100e-12, 3.3e-12)


def test_charge_slope_nan():
    time, control, capacitor, reference, feedback, *_ = charge_waves()
    control[700] = math.nan
    with pytest.raises(ValueError):
        loop.charge_slope(time, control, capacitor, reference, feedback, 100e-12, 3.3e-12)


def ring_waves(slope=20e-12 / 1e-3, count=11):
    """Feedback edges whose period follows the mean V_ctrl of each period."""
    levels = 1.6 + 1e-3 * np.array([0.0, 2.0, -1.5, 3.0, 1.0, -2.5, 0.5, 2.5, -1.0, 1.5])[:count - 1]
    periods = 20e-9 + slope * (levels - 1.6)
    feedback = 7e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.linspace(0, feedback[-1] + 5e-9, 20001)
    control = np.full(time.size, 1.6)
    for start, end, level in zip(feedback[:-1], feedback[1:], levels):
        control[(time >= start) & (time < end)] = level
    return time, control, feedback, levels


@pytest.mark.parametrize("slope", [20e-9, -20e-9, 5e-9])
def test_ring_slope_known(slope):
    time, control, feedback, levels = ring_waves(slope)
    measured, periods, found = loop.ring_slope(time, control, feedback)
    assert measured == pytest.approx(slope, rel=0.01)
    assert found == pytest.approx(levels, abs=2e-5)


def test_ring_slope_ignores_v_ctrl():
    time, control, feedback, _ = ring_waves(0.0)
    measured, _, _ = loop.ring_slope(time, control, feedback)
    assert abs(measured) < 1e-11


def test_ring_slope_flat_v_ctrl():
    time, control, feedback, _ = ring_waves()
    with pytest.raises(ValueError):
        loop.ring_slope(time, np.full(time.size, 1.6), feedback)


def test_ring_slope_too_few_edges():
    time, control, feedback, _ = ring_waves()
    with pytest.raises(ValueError):
        loop.ring_slope(time, control, feedback[:3])


# LOCK DECISION

PUMP = 18.6e-6
RING = 2e-8


def transistor(**changes):
    result = {"counts": [16] * 11, "comparators_clear": True, "slope_ua": -18.0, "ring_slope": 2.1e-8}
    result.update(changes)
    return result


def test_decide_locked():
    decision = loop.decide(1, transistor(), PUMP, RING)
    assert decision == {"count_right": 1, "pump_right": 1, "ring_right": 1, "correction_right": 1,
                        "comparators_clear": 1, "locked": 1}


@pytest.mark.parametrize("changes, part", [
    ({"counts": [8] * 11}, "count_right"),
    ({"counts": [16] * 10 + [17]}, "count_right"),
    ({"counts": [16] * 9}, "count_right"),
    ({"slope_ua": 18.0}, "pump_right"),
    ({"slope_ua": -8.0}, "pump_right"),
    ({"slope_ua": -40.0}, "pump_right"),
    ({"ring_slope": 0.0}, "ring_right"),
    ({"ring_slope": -2e-8}, "ring_right"),
    ({"ring_slope": 0.8e-8}, "ring_right"),
    ({"comparators_clear": False}, "comparators_clear"),
])
def test_decide_one_part_wrong(changes, part):
    decision = loop.decide(1, transistor(**changes), PUMP, RING)
    assert decision[part] == 0
    assert decision["locked"] == 0
    others = {"count_right", "pump_right", "ring_right", "comparators_clear"} - {part}
    assert all(decision[name] == 1 for name in others)


def test_decide_settling_not_locked():
    assert loop.decide(0, transistor(), PUMP, RING)["locked"] == 0


def test_decide_judges_the_measured_pump():
    # a pump of 8 uA at this corner makes -18 uA a slope of the wrong size
    assert loop.decide(1, transistor(), 8e-6, RING)["pump_right"] == 0
    assert loop.decide(1, transistor(slope_ua=-8.5), 8e-6, RING)["pump_right"] == 1


# TRANSISTOR ANALYSIS

def transistor_file(path, vdd=1.8, comparator=None, ring_cycles=16):
    period = loop.REFERENCE_PERIOD
    first = 50e-9
    reference = first + period * np.arange(12)
    offsets = np.array([300, 250, 180, 120, 90, 60, 40, 30, 20, 15, 10, 8]) * 1e-12
    feedback = np.concatenate(([first - period + 400e-12, first - 2 * period + 500e-12], reference + offsets))
    feedback = np.sort(feedback)
    time = np.unique(np.round(np.arange(0, reference[-1] + 15e-9, 10e-12) * 1e14)) / 1e14
    ring = []
    for start, end in zip(feedback[:-1], feedback[1:]):
        ring += list(start + (end - start) * np.arange(ring_cycles) / ring_cycles)
    ring += list(feedback[-1] + (20e-9 / 16) * np.arange(16))
    waves = [clock(reference, time, vdd)[0], clock(feedback, time, vdd)[0],
             pwl([(0, 1.6), (time[-1], 1.59)], time), np.full(time.size, 1.5e-3),
             clock(np.array(ring), time, vdd, high=0.5e-9)[0], pwl([(0, 1.6), (time[-1], 1.595)], time),
             np.zeros(time.size), np.zeros(time.size)]
    if comparator is not None:
        waves[6] = vdd * ((time > comparator[0]) & (time < comparator[1]))
    write_vectors(path, time, *waves)
    return first


@pytest.mark.parametrize("ring_cycles", [16, 8])
def test_analyse_transistor_counts(tmp_path, ring_cycles):
    first = transistor_file(tmp_path / "transistor.data", ring_cycles=ring_cycles)
    result = loop.analyse_transistor(make_corner(tmp_path), tmp_path / "transistor.data", first,
                                     {"c1": 100e-12, "c2": 3.3e-12})
    assert len(result["counts"]) >= loop.TRANSISTOR_CYCLES
    assert set(result["counts"]) == {ring_cycles}
    assert result["power_mw"] == pytest.approx(1.8 * 1.5, rel=1e-6)
    assert result["comparators_clear"]


def test_analyse_transistor_comparator(tmp_path):
    first = transistor_file(tmp_path / "transistor.data", comparator=(120e-9, 125e-9))
    result = loop.analyse_transistor(make_corner(tmp_path), tmp_path / "transistor.data", first,
                                     {"c1": 100e-12, "c2": 3.3e-12})
    assert not result["comparators_clear"]


def test_analyse_transistor_comparator_before_enable(tmp_path):
    first = transistor_file(tmp_path / "transistor.data", comparator=(10e-9, 20e-9))
    result = loop.analyse_transistor(make_corner(tmp_path), tmp_path / "transistor.data", first,
                                     {"c1": 100e-12, "c2": 3.3e-12})
    assert result["comparators_clear"]


def test_analyse_transistor_short(tmp_path):
    first = transistor_file(tmp_path / "transistor.data")
    with pytest.raises(ValueError):
        loop.analyse_transistor(make_corner(tmp_path), tmp_path / "transistor.data", first + 200e-9,
                                {"c1": 100e-12, "c2": 3.3e-12})


# BENCH FIGURES

def fake_bench(monkeypatch, settling_error, balance, locked=1, ring_slope=2.0e-8, override=False, model_miss=0.6e-9):
    rows = {code: dict(quadratic_row(middle=800e6 * 1.04 ** (code - 17)), code=code) for code in (16, 17, 18)}
    monkeypatch.setattr(blocks, "measure_trips", lambda corner: dict(WINDOW))
    codes = {band: 2 for band in range(32)}
    codes[17] = 3
    monkeypatch.setattr(loop, "tables", lambda corner: (16 if override else 17, codes))
    monkeypatch.setattr(loop, "find_lock_band", lambda corner, trips, start: (17, rows))
    calls = {}

    def settling_run(corner, trips, values, v_start, phase_error, early, override_band, stop, name="settling",
                     burst_period=loop.BURST_PERIOD):
        calls["settling"] = (v_start, phase_error, early, override_band, stop)
        calls["burst"] = burst_period
        return {"locked": locked, "static_phase_error_ps": settling_error, "initial_phase_error_ps": -6000.0,
                "settle_us": 2.5, "v_ctrl": 1.6011, "v_ctrl_max": 1.61, "v_ctrl_min": 1.59, "release_us": 0.11,
                "release_v_ctrl": 1.6052, "release_zero": 1.6049, "offsets": step_response()}

    def pump_and_filter(corner, trips, v_ctrl, code):
        calls["pump"] = (v_ctrl, code)
        return {"up": 18.0e-6, "down": 19.0e-6, "current": 18.5e-6, "c1": 98e-12, "c2": 3.2e-12,
                "window": {(code, "up"): [17e-6, 18e-6, 18.5e-6], (code, "dn"): [19.5e-6, 19e-6, 18e-6]},
                "filter": (7.4e3, 99e-12, 3.25e-12)}

    def model_step(corner, parameters, band, code, settling):
        calls["model"] = (parameters, band, code, settling["release_v_ctrl"])
        errors = step_response()
        errors[40] += model_miss
        return errors

    def transistor_run(corner, band, code, v_start, filter_values):
        calls["transistor"] = (band, code, v_start, filter_values["c1"])
        return {"counts": [16] * 11, "comparators_clear": True, "offsets_ps": np.zeros(3),
                "charges_fc": np.zeros(3), "slope_ua": -18.2, "balance_ps": balance, "ring_slope": ring_slope,
                "periods_ns": np.zeros(3), "levels_v": np.zeros(3), "power_mw": 3.125}

    monkeypatch.setattr(loop, "settling_run", settling_run)
    monkeypatch.setattr(loop, "pump_and_filter", pump_and_filter)
    monkeypatch.setattr(loop, "transistor_run", transistor_run)
    monkeypatch.setattr(loop, "model_step", model_step)
    return calls


def figures(text):
    values = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            assert match.group(1) not in values, f"{match.group(1)} printed twice"
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.mark.parametrize("settling_error, balance, largest", [
    (-61.0, 42.0, 61.0), (30.0, -88.5, 88.5), (55.0, 55.0, 55.0)])
def test_run_static_phase_error_is_the_larger(tmp_path, monkeypatch, capsys, settling_error, balance, largest):
    fake_bench(monkeypatch, settling_error, balance)
    loop.run(make_corner(tmp_path))
    printed = figures(capsys.readouterr().out)
    assert printed["static_phase_error_ps"] == pytest.approx(largest, abs=1e-3)
    assert printed["settling_static_phase_error_ps"] == pytest.approx(settling_error, abs=1e-3)
    assert printed["transistor_balance_offset_ps"] == pytest.approx(balance, abs=0.05)


def test_run_figures(tmp_path, monkeypatch, capsys):
    calls = fake_bench(monkeypatch, -61.0, 42.0)
    loop.run(make_corner(tmp_path))
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == 1
    assert printed["power_mw"] == pytest.approx(3.125)
    assert printed["band"] == 17
    assert printed["pump_code"] == 3
    assert printed["band_override"] == 0
    assert printed["settling_time_us"] == pytest.approx(2.5)
    assert printed["pump_up_ua"] == pytest.approx(18.0)
    assert printed["pump_down_ua"] == pytest.approx(19.0)
    assert printed["filter_c1_pf"] == pytest.approx(98.0)
    assert printed["transistor_charge_slope_ua"] == pytest.approx(-18.2)
    assert printed["transistor_ring_slope_ps_per_mv"] == pytest.approx(20.0)
    # the transistor run starts at the settled V_ctrl with the coded pump and this corner's capacitors
    assert calls["transistor"] == (17, 3, 1.6011, 98e-12)
    assert calls["pump"] == (1.6011, 3)
    # the settling run starts at V_mid under the RTL with its own table band
    assert calls["settling"][0] == WINDOW["v_mid"]
    assert calls["settling"][3] == -1


def test_run_overrides_a_table_band_that_misses(tmp_path, monkeypatch, capsys):
    calls = fake_bench(monkeypatch, 10.0, 10.0, override=True)
    loop.run(make_corner(tmp_path))
    assert figures(capsys.readouterr().out)["band_override"] == 1
    assert calls["settling"][3] == 17


@pytest.mark.parametrize("settling_locked, ring_slope", [(0, 2.0e-8), (1, 0.0)])
def test_run_not_locked(tmp_path, monkeypatch, capsys, settling_locked, ring_slope):
    fake_bench(monkeypatch, 10.0, 10.0, locked=settling_locked, ring_slope=ring_slope)
    loop.run(make_corner(tmp_path))
    assert figures(capsys.readouterr().out)["locked"] == 0


@pytest.mark.parametrize("process, temp, hot", [("ff", 125.0, True), ("ff", -40.0, False), ("tt", 125.0, False),
                                                ("ss", 125.0, False)])
def test_hot_fast_only_where_it_belongs(tmp_path, monkeypatch, process, temp, hot):
    ran = []
    monkeypatch.setattr(loop, "hot_fast", lambda corner: ran.append("hot"))
    monkeypatch.setattr(blocks, "measure_trips", lambda corner: ran.append("loop") or (_ for _ in ()).throw(
        spice.SimulationError("stop")))
    corner = make_corner(tmp_path, temp=temp, process=process)
    if hot:
        loop.run(corner)
        assert ran == ["hot"]
    else:
        with pytest.raises(spice.SimulationError):
            loop.run(corner)
        assert ran == ["loop"]


def test_hot_fast_figures(tmp_path, monkeypatch, capsys):
    calls = fake_bench(monkeypatch, -123.4, 0.0)
    trips = dict(WINDOW)
    loop.hot_fast(make_corner(tmp_path, vdd=1.89, temp=125.0, process="ff"))
    printed = figures(capsys.readouterr().out)
    assert printed["static_phase_error_hot_fast_ps"] == pytest.approx(123.4)
    assert printed["static_phase_error_hot_fast_signed_ps"] == pytest.approx(-123.4)
    assert printed["hot_fast_pump_code"] == 3
    # started at the lock point just inside the lower comparator, in lock
    v_start, phase_error, early, _, stop = calls["settling"]
    assert v_start == pytest.approx(trips["v_low_rise"] + loop.HOT_FAST_INSIDE)
    assert phase_error == 0.0
    assert early >= loop.HOT_FAST_EARLY
    assert stop == loop.HOT_FAST_STOP
    assert calls["burst"] * early < 1e-9
    assert "static_phase_error_ps" not in printed


@pytest.mark.parametrize("offsets, low, locked", [
    (np.full(100, 35e-12), None, 1),
    (35e-12 + np.linspace(-300e-12, 300e-12, 100), None, 0),   # still drifting
    (np.full(100, 35e-12), (1.9e-6, 1.92e-6), 0),              # comp_lo set near the end
])
def test_hot_fast_run_that_does_not_lock_prints_unlocked(tmp_path, monkeypatch, capsys, offsets, low, locked):
    fake_bench(monkeypatch, 0.0, 0.0)

    def settling_run(corner, trips, values, v_start, phase_error, early, override_band, stop, name="settling",
                     burst_period=loop.BURST_PERIOD):
        settling_file(tmp_path / "hot_fast.data", offsets, stop=stop, vdd=corner.vdd, low=low)
        return loop.analyse_settling(corner, tmp_path / "hot_fast.data", stop)

    monkeypatch.setattr(loop, "settling_run", settling_run)
    loop.run(make_corner(tmp_path, vdd=1.89, temp=125.0, process="ff"))
    printed = figures(capsys.readouterr().out)
    assert printed["hot_fast_locked"] == locked
    assert "static_phase_error_hot_fast_ps" in printed
    if locked:
        assert printed["static_phase_error_hot_fast_ps"] == pytest.approx(35.0, abs=0.1)


# MODEL AGREEMENT

def step_response(step=-6e-9, count=150, tau=8.0, error=15e-12):
    return error + step * np.exp(-np.arange(count) / tau)


def test_model_error_same_response():
    assert loop.model_error_pct(step_response(), step_response(), -6e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_model_error_largest_difference(order):
    transistor, model = step_response(), step_response(tau=10.0)
    pair = (transistor, model)[::order]
    expected = 100 * np.max(np.abs(transistor - model)) / 6e-9
    assert loop.model_error_pct(*pair, -6e-9) == pytest.approx(expected, rel=1e-9)
    assert 5 < expected < 15


def test_model_error_share_of_the_step():
    transistor = step_response()
    model = transistor.copy()
    model[40] += 0.6e-9
    assert loop.model_error_pct(transistor, model, -6e-9) == pytest.approx(10.0, rel=1e-9)
    assert loop.model_error_pct(transistor, model, 3e-9) == pytest.approx(20.0, rel=1e-9)


def test_model_error_short_response():
    with pytest.raises(ValueError):
        loop.model_error_pct(step_response(count=10), step_response(), -6e-9)


@pytest.mark.parametrize("step", [0.0, math.nan])
def test_model_error_no_step(step):
    with pytest.raises(ValueError):
        loop.model_error_pct(step_response(), step_response(), step)


def test_model_error_nan():
    model = step_response()
    model[3] = math.nan
    with pytest.raises(ValueError):
        loop.model_error_pct(step_response(), model, -6e-9)


def test_analyse_transistor_uses_the_corner_capacitors(tmp_path):
    time, control, capacitor, reference, feedback, pattern, charge = charge_waves(c1=108e-12, c2=3.6e-12)
    ring = np.concatenate([start + (end - start) * np.arange(16) / 16
                           for start, end in zip(feedback[:-1], feedback[1:])])
    waves = [clock(reference, time, 1.8)[0], clock(feedback, time, 1.8)[0], control, np.full(time.size, 1e-3),
             clock(ring, time, 1.8, high=0.5e-9)[0], capacitor, np.zeros(time.size), np.zeros(time.size)]
    write_vectors(tmp_path / "transistor.data", time, *waves)
    result = loop.analyse_transistor(make_corner(tmp_path), tmp_path / "transistor.data", reference[0] + EDGE / 2,
                                     {"c1": 108e-12, "c2": 3.6e-12})
    assert result["slope_ua"] == pytest.approx(-18.0, rel=1e-3)
    assert result["balance_ps"] == pytest.approx(12.0, abs=0.05)
    assert result["charges_fc"] == pytest.approx(charge * 1e15, rel=1e-3)


# MODEL FROM THIS BENCH'S BLOCK RUNS

@pytest.mark.parametrize("miss, expected", [(0.6e-9, 10.0), (1.2e-9, 20.0), (-0.3e-9, 5.0)])
def test_run_model_agreement(tmp_path, monkeypatch, capsys, miss, expected):
    calls = fake_bench(monkeypatch, 10.0, 10.0, model_miss=miss)
    loop.run(make_corner(tmp_path))
    printed = figures(capsys.readouterr().out)
    step = abs(step_response()[0])
    assert printed["model_error_pct"] == pytest.approx(expected * 6e-9 / step, rel=1e-3)
    parameters, band, code, v_ctrl = calls["model"]
    assert (band, code, v_ctrl) == (17, 3, 1.6052)
    values = parameters["values"]
    assert values["filter.resistor"] == 7.4e3
    assert values["filter.c1"] == 99e-12
    assert values["pump.up.3.low"] == 18.5e-6
    assert values["pump.dn.3.high"] == 19.5e-6
    assert values["vco.17.0.mid"] == pytest.approx(800e6 * 1.04 ** 0)
    assert values["vco.18.0.mid"] == pytest.approx(800e6 * 1.04)
    assert values["window.v_low_fall"] == WINDOW["v_low_fall"]
    assert values["well.temperature"] == 27.0


def test_run_model_curves_in_the_log(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, 10.0, 10.0)
    loop.run(make_corner(tmp_path))
    out = capsys.readouterr().out
    settled = [line for line in out.splitlines() if line.startswith("# phase error ps, settling run:")]
    modelled = [line for line in out.splitlines() if line.startswith("# phase error ps, model:")]
    assert len(settled) == 1 and len(modelled) == 1
    assert len(settled[0].split(":")[1].split()) == 150
    assert float(modelled[0].split(":")[1].split()[40]) == pytest.approx((step_response()[40] + 0.6e-9) * 1e12, abs=0.06)


def test_model_error_factor_of_two():
    transistor = step_response()
    assert loop.model_error_pct(transistor, 2 * transistor, transistor[0]) == pytest.approx(100.0, rel=1e-9)
    assert loop.model_error_pct(transistor, transistor / 2, transistor[0]) == pytest.approx(50.0, rel=1e-9)


def test_model_error_garbled_curve():
    with pytest.raises(ValueError):
        loop.model_error_pct(step_response(), np.array([]), -6e-9)
    with pytest.raises(ValueError):
        loop.model_error_pct(step_response(), np.full(150, math.inf), -6e-9)


def measured(currents=None, rings=None):
    rings = rings or {code: {"f_high_v": 760e6 * 1.04 ** (code - 17), "f_mid": 800e6 * 1.04 ** (code - 17),
                             "f_low_v": 845e6 * 1.04 ** (code - 17)} for code in (16, 17, 18)}
    currents = currents or {(2, "up"): [9e-6, 10e-6, 10.5e-6], (2, "dn"): [11e-6, 10e-6, 9.5e-6]}
    return model.measured_parameters(1.8, 27.0, WINDOW, rings, currents, (7.5e3, 100e-12, 3.3e-12),
                                     (1e-15, 1.3632))


def test_measured_parameters_known():
    parameters = measured()
    values = parameters["values"]
    assert parameters["measured"] == {27.0: [16, 17, 18]}
    assert values["vco.17.0.high"] == pytest.approx(760e6)
    # outside the measured codes the band step goes on
    assert values["vco.20.0.mid"] == pytest.approx(800e6 * 1.04 ** 3)
    assert values["vco.temperatures"] == 1
    assert values["pump.up.2.high"] == 9e-6
    assert values["pump.dn.2.low"] == 9.5e-6
    # every code is written, from the nearest measured one
    assert values["pump.up.7.mid"] == 10e-6
    assert values["well.saturation"] == 1e-15
    assert values["well.temperature"] == 27.0
    assert values["window.v_high_fall"] == WINDOW["v_high_fall"]


def test_measured_parameters_nearest_code():
    currents = {(1, "up"): [1e-6] * 3, (1, "dn"): [1e-6] * 3, (5, "up"): [5e-6] * 3, (5, "dn"): [5e-6] * 3}
    values = measured(currents)["values"]
    assert values["pump.up.0.mid"] == 1e-6
    assert values["pump.up.2.mid"] == 1e-6
    assert values["pump.up.4.mid"] == 5e-6
    assert values["pump.dn.7.mid"] == 5e-6


@pytest.mark.parametrize("currents", [
    {(2, "up"): [9e-6, 10e-6, 10.5e-6]},
    {(2, "up"): [9e-6, 10e-6], (2, "dn"): [11e-6, 10e-6, 9.5e-6]},
    {(2, "up"): [9e-6, math.nan, 10.5e-6], (2, "dn"): [11e-6, 10e-6, 9.5e-6]},
    {(2, "up"): [9e-6, -10e-6, 10.5e-6], (2, "dn"): [11e-6, 10e-6, 9.5e-6]}])
def test_measured_parameters_bad_pump(currents):
    with pytest.raises(ValueError):
        measured(currents)


def test_measured_parameters_single_ring_code():
    with pytest.raises(ValueError):
        measured(rings={17: {"f_high_v": 760e6, "f_mid": 800e6, "f_low_v": 845e6}})


def test_model_frequency_at_known():
    values = measured()["values"]
    assert model.frequency_at(values, 27.0, 17, WINDOW["v_mid"]) == pytest.approx(800e6)
    assert model.frequency_at(values, 27.0, 17, WINDOW["v_low_fall"]) == pytest.approx(845e6)
    assert model.frequency_at(values, 27.0, 18, WINDOW["v_high_rise"]) == pytest.approx(760e6 * 1.04)
    with pytest.raises(ValueError):
        model.frequency_at(values, 125.0, 17, WINDOW["v_mid"])


@pytest.mark.parametrize("edge", [194.1e-9, 205.9e-9, 0.0])
def test_released_phase_puts_an_edge(edge):
    frequency = 801.3e6
    phase = model.released_phase(frequency, edge, 16)
    assert 0 <= phase < 16
    # the model's divided edge falls where the phase reaches a multiple of N
    assert (phase + frequency * edge) / 16 == pytest.approx(round((phase + frequency * edge) / 16), abs=1e-9)
    assert model.released_phase(frequency, edge + 1 / frequency, 16) == pytest.approx((phase - 1) % 16, abs=1e-6)


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan])
def test_released_phase_without_frequency(frequency):
    with pytest.raises(ValueError):
        model.released_phase(frequency, 194e-9, 16)


# TRANSISTOR RUN PLACEMENT

STAND_IN = """* stand-in for the IP around the transistor deck's own control block
.param vdd=1.8
.csparam stop={stop}
.csparam step=50p
.csparam look=30n
.csparam look_longer=50n
.csparam lead=300p
.csparam cycles=10
.csparam supply={{vdd}}
vdd vdd 0 1.8
rsupply vdd 0 10k
vreference ref_clk 0 pulse(0 1.8 1 200p 200p 9.8n 20n)
vpfd_en_set pfd_en 0 pulse(0 1.8 1 100p 100p 1 2)
vfeedback fb_clk 0 pwl({feedback})
rvctrl vctrl 0 1k
rcomp_hi comp_hi 0 1k
rcomp_lo comp_lo 0 1k
.subckt stand_in_filter
rzero zero 0 1k
.ends
.subckt stand_in
rclock clock 0 1k
xfilter stand_in_filter
.ends
xtop stand_in
"""


def transistor_control(feedback_edges, stop=280e-9):
    """The transistor deck's control block around sources that stand in for the IP."""
    points = ["0 0"]
    for edge in feedback_edges:
        points += [f"{edge - 50e-12:.6g} 0", f"{edge + 50e-12:.6g} 1.8", f"{edge + 10e-9:.6g} 1.8",
                   f"{edge + 10.1e-9:.6g} 0"]
    text = (loop.DECKS / "loop_transistor.sp").read_text()
    control = text[text.index(".control"):]
    return STAND_IN.format(stop=stop, feedback=" ".join(points)) + control


@pytest.mark.parametrize("feedback_edges, placed, count", [
    ([4e-9, 19e-9, 39e-9], 19e-9, 2),            # two edges in the first look
    ([2e-9, 9e-9, 29e-9, 49e-9], 29e-9, 3),      # a short first cycle
    ([12e-9, 32e-9, 52e-9], 32e-9, 2),           # one edge, so it looks on to 50 ns
    ([31e-9, 48e-9, 68e-9], 48e-9, 2),           # none at first
])
def test_transistor_deck_places_the_reference_on_the_last_edge_it_saw(tmp_path, feedback_edges, placed, count):
    corner = make_corner(tmp_path)
    figures = spice.run(corner, transistor_control(feedback_edges), "transistor")
    first = placed + 20e-9 - 300e-12
    assert figures["look_edges"] == count
    assert figures["first_edge_s"] == pytest.approx(first, abs=2e-12)
    time, reference, *_ = loop.read_vectors(tmp_path / "transistor.data", 8)
    edges = measure.crossings(time, reference, 0.9, "rise")
    assert edges[0] == pytest.approx(first, abs=2e-12)
    assert edges.size == 11
    # the run ends half a period after its tenth compared cycle
    assert time[-1] == pytest.approx(first + 10.5 * 20e-9, abs=0.2e-9)


def test_transistor_deck_with_one_edge_stops_unplaced(tmp_path):
    figures = spice.run(make_corner(tmp_path), transistor_control([45e-9]), "transistor")
    assert figures["look_edges"] == 1
    assert "first_edge_s" not in figures


def test_transistor_run_needs_two_edges(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda corner, deck, name: {"look_edges": 1.0})
    with pytest.raises(ValueError, match="feedback edges"):
        loop.transistor_run(make_corner(tmp_path), 16, 0, 1.61, {"c1": 1e-10, "c2": 3.3e-12})


@pytest.mark.parametrize("count", [2.0, 3.0])
def test_transistor_run_reads_its_placement(tmp_path, monkeypatch, count):
    decks = []
    monkeypatch.setattr(spice, "run", lambda corner, deck, name: decks.append(deck) or
                        {"look_edges": count, "first_edge_s": 41.7e-9})
    monkeypatch.setattr(loop, "analyse_transistor", lambda corner, path, first, filter_values: first)
    assert loop.transistor_run(make_corner(tmp_path), 16, 0, 1.61, {"c1": 1e-10, "c2": 3.3e-12}) == 41.7e-9
    assert re.search(r"^\.csparam look=3e-08$", decks[0], re.M)
    assert re.search(r"^\.csparam stop=2.8e-07$", decks[0], re.M)


# PUMP AND FILTER

PUMP_FIGURES = {"pump_up_a": 9.7e-6, "pump_dn_a": 9.8e-6, "filter_total_f": 103.3e-12, "filter_c2_f": 3.3e-12,
                "pump_up_high_a": 9.6e-6, "pump_up_mid_a": 9.75e-6, "pump_up_low_a": 9.8e-6,
                "pump_dn_high_a": 9.9e-6, "pump_dn_mid_a": 9.8e-6, "pump_dn_low_a": 9.5e-6}


def fake_pump_deck(monkeypatch, figures, resistor=7.5e3, c1=100e-12, c2=3.3e-12):
    decks = []

    def run(corner, deck, name, timeout=None):
        decks.append(deck)
        frequency = np.logspace(3, 8, 101)
        s = 2j * np.pi * frequency
        impedance = (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * c1 * c2 / (c1 + c2)))
        write_vectors(corner.directory / "loop_filter.data", frequency, impedance.real, impedance.imag)
        return dict(figures)

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_pump_and_filter_known(tmp_path, monkeypatch):
    decks = fake_pump_deck(monkeypatch, PUMP_FIGURES, resistor=9.0e3, c1=112e-12)
    result = loop.pump_and_filter(make_corner(tmp_path), WINDOW, 1.6011, 5)
    assert result["current"] == pytest.approx(9.75e-6)
    assert result["c1"] == pytest.approx(100e-12)
    assert result["window"] == {(5, "up"): [9.6e-6, 9.75e-6, 9.8e-6], (5, "dn"): [9.9e-6, 9.8e-6, 9.5e-6]}
    assert result["filter"] == pytest.approx((9.0e3, 112e-12, 3.3e-12), rel=1e-3)
    lines = decks[0].splitlines()
    assert f".csparam level_high={WINDOW['v_high_rise']:.10g}" in lines
    assert f".csparam level_low={WINDOW['v_low_fall']:.10g}" in lines
    assert ".param icp0=1" in lines and ".param icp2=1" in lines


@pytest.mark.parametrize("name", ["pump_dn_low_a", "pump_up_high_a", "filter_c2_f"])
def test_pump_and_filter_missing_figure(tmp_path, monkeypatch, name):
    figures = dict(PUMP_FIGURES)
    del figures[name]
    fake_pump_deck(monkeypatch, figures)
    with pytest.raises(ValueError, match=name):
        loop.pump_and_filter(make_corner(tmp_path), WINDOW, 1.6011, 5)


def test_pump_and_filter_reversed_current(tmp_path, monkeypatch):
    fake_pump_deck(monkeypatch, dict(PUMP_FIGURES, pump_up_low_a=-9.8e-6))
    with pytest.raises(ValueError, match="not positive"):
        loop.pump_and_filter(make_corner(tmp_path), WINDOW, 1.6011, 5)


def test_pump_and_filter_double_resistor_is_seen(tmp_path, monkeypatch):
    fake_pump_deck(monkeypatch, PUMP_FIGURES, resistor=15e3)
    assert loop.pump_and_filter(make_corner(tmp_path), WINDOW, 1.6011, 5)["filter"][0] == pytest.approx(15e3, rel=1e-3)
