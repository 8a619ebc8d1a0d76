import math
import pathlib
import re

import numpy as np
import pytest

from punvo import blocks, spice
from punvo.benches import vco
from benchtools import deck_corner, fake_run, stub_cells

BLOCKS = stub_cells(blocks.VCO_DECK)


def make_corner(tmp_path, vdd=1.8, temp=27.0, cells=BLOCKS):
    return deck_corner(tmp_path, cells, "tt", vdd, temp)


WINDOW = {"v_high_rise": 1.665, "v_mid": 1.605, "v_low_fall": 1.555}


# BLOCKS AND DECK

def test_vco_deck_blocks():
    assert {"punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco"} <= set(blocks.instantiated(blocks.VCO_DECK.read_text()))


def test_vco_instantiated_joins_continuation_lines():
    assert blocks.instantiated("xa 1 2\n+ 3 4 punvo_a\nxb 1\n+ 2 w=1\n") == ["punvo_a"]


def test_vco_instantiated_ignores_comments():
    assert blocks.instantiated("xa 1 2 punvo_a w=1 $ then punvo_b\n* xc 1 punvo_c\nxd 1 2 sky130_fd_pr__nfet_01v8 w=1\n") == ["punvo_a"]


@pytest.mark.parametrize("missing", ["punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco"])
def test_vco_missing_block_fails(tmp_path, missing):
    cells = BLOCKS.replace(f".subckt {missing} a b\n.ends\n", "")
    corner = make_corner(tmp_path, cells=cells)
    with pytest.raises(ValueError, match=missing):
        blocks.band_deck(corner, WINDOW)


def test_vco_block_name_prefix_is_not_the_block(tmp_path):
    # punvo_bias_stand_in must not count as punvo_bias
    cells = BLOCKS.replace(".subckt punvo_bias a b", ".subckt punvo_bias_stand_in a b")
    with pytest.raises(ValueError, match="punvo_bias"):
        blocks.band_deck(make_corner(tmp_path, cells=cells), WINDOW)


def test_vco_deck_filled(tmp_path):
    corner = make_corner(tmp_path)
    text = blocks.band_deck(corner, WINDOW, range(8, 12))
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    assert ".csparam first_code=8" in text and ".csparam last_code=11" in text
    assert ".param v_high=1.665" in text and ".csparam v_low=1.555" in text
    assert ".csparam steps=50" in text
    # no stand-in bias in the deck
    assert "xbias pd nbias vdd 0 punvo_bias" in text and "ibias" not in text.lower()


@pytest.mark.parametrize("codes", [[], [3, 5], [30, 31, 32], [-1, 0]])
def test_vco_deck_bad_codes(tmp_path, codes):
    with pytest.raises(ValueError):
        blocks.band_deck(make_corner(tmp_path), WINDOW, codes)


def test_vco_fill_unused_value(tmp_path):
    with pytest.raises(ValueError, match="no place"):
        blocks.fill_deck(blocks.VCO_DECK, make_corner(tmp_path), {"nonsense": 1.0})


def test_vco_fill_not_finite(tmp_path):
    with pytest.raises(ValueError, match="vco.sp: v_mid is not finite"):
        blocks.fill_deck(blocks.VCO_DECK, make_corner(tmp_path), {"v_mid": math.nan})


# VCO SEGMENTS

PERIOD = 1e-9
SEGMENT_FREQUENCIES = (0.95e9, 1.0e9, 1.08e9)   # at V_H, V_mid, V_L


def ring_data(frequencies=SEGMENT_FREQUENCIES, amplitudes=None, vdd=1.8, stopped=None, current=-2e-3):
    """Columns of a code file: time, six ring nodes, clock, vctrl, supply current."""
    ends = [blocks.BAND_START_CYCLES * PERIOD, (blocks.BAND_START_CYCLES + blocks.BAND_SEGMENT_CYCLES) * PERIOD,
            (blocks.BAND_START_CYCLES + 2 * blocks.BAND_SEGMENT_CYCLES) * PERIOD]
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
    frequencies, swing, running = blocks.analyse_ring(ring_data(), PERIOD, 1.8)
    assert frequencies == pytest.approx(SEGMENT_FREQUENCIES, rel=1e-3)
    assert swing == pytest.approx(0.4, rel=1e-3)
    assert running


@pytest.mark.parametrize("segment, node", [(0, 0), (2, 5), (1, 3)])
def test_vco_analyse_least_swing(segment, node):
    amplitudes = np.full((3, 6), 0.4)
    amplitudes[segment, node] = 0.25
    amplitudes[2 - segment, 5 - node] = 0.3
    _, swing, _ = blocks.analyse_ring(ring_data(amplitudes=amplitudes), PERIOD, 1.8)
    assert swing == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("segment", [0, 2])
def test_vco_analyse_stopped_segment(segment):
    frequencies, _, running = blocks.analyse_ring(ring_data(stopped=segment), PERIOD, 1.8)
    assert not running
    assert math.isnan(frequencies[segment])
    assert np.isfinite(frequencies[2 - segment])


def test_vco_analyse_clock_not_toggling():
    data = ring_data()
    data[:, 7] = 0.6 + 0.5 * (data[:, 7] > 0.9)
    _, _, running = blocks.analyse_ring(data, PERIOD, 1.8)
    assert not running


def test_vco_analyse_small_swing_not_running():
    amplitudes = np.full((3, 6), 0.04)
    _, _, running = blocks.analyse_ring(ring_data(amplitudes=amplitudes), PERIOD, 1.8)
    assert not running


def test_vco_analyse_duplicate_breakpoint():
    data = ring_data()
    # the V_ctrl step at the end of the first segment is a breakpoint, written twice
    end = blocks.BAND_START_CYCLES * PERIOD
    row = [np.interp(end, data[:, 0], column) for column in data.T]
    index = int(np.searchsorted(data[:, 0], end))
    data = np.insert(data, index, [row, row], axis=0)
    frequencies, _, running = blocks.analyse_ring(data, PERIOD, 1.8)
    assert running
    assert frequencies == pytest.approx(SEGMENT_FREQUENCIES, rel=1e-3)


def test_vco_analyse_short_data():
    data = ring_data()
    # the V_L segment is missing
    data = data[data[:, 0] < (blocks.BAND_START_CYCLES + blocks.BAND_SEGMENT_CYCLES + 0.5) * PERIOD]
    with pytest.raises(ValueError):
        blocks.analyse_ring(data, PERIOD, 1.8)


def test_vco_analyse_nan():
    data = ring_data()
    data[400, 5] = math.nan
    with pytest.raises(ValueError):
        blocks.analyse_ring(data, PERIOD, 1.8)


@pytest.mark.parametrize("frequency", [0.5e9, 1.3e9])
def test_vco_half_period_frequency_known(frequency):
    time = np.linspace(0, 2.2 / frequency, 500)
    assert blocks.half_period_frequency(time, np.sin(2 * math.pi * frequency * time + 0.3)) == pytest.approx(
        frequency, rel=1e-3)


def test_vco_half_period_frequency_too_few_crossings():
    time = np.linspace(0, 0.9e-9, 100)
    assert math.isnan(blocks.half_period_frequency(time, np.sin(2 * math.pi * 1e9 * time + 0.3)))


# VCO BAND TABLE

def fake_bands(monkeypatch, currents, periods=None, columns=10):
    periods = {code: PERIOD for code in range(blocks.BANDS)} if periods is None else periods

    def writer(corner, name):
        for code in range(blocks.BANDS):
            data = ring_data(current=currents[code])[:, :columns]
            np.savetxt(corner.directory / f"code{code}", data, fmt="%.15e")
    fake_run(monkeypatch, writer, {f"per_{code}": value for code, value in periods.items()})


def test_vco_band_table_rows(tmp_path, monkeypatch):
    currents = [-(1e-3 + 1e-5 * code) for code in range(blocks.BANDS)]
    fake_bands(monkeypatch, currents)
    table = blocks.band_table(make_corner(tmp_path), WINDOW)
    assert [row["code"] for row in table] == list(range(blocks.BANDS))
    row = table[7]
    assert (row["f_high_v"], row["f_mid"], row["f_low_v"]) == pytest.approx(SEGMENT_FREQUENCIES, rel=1e-3)
    assert row["oscillates"]
    # supply current is the current out of vdd: positive
    assert row["supply_current"] == pytest.approx(1.07e-3, rel=1e-9)


def test_vco_band_table_missing_period(tmp_path, monkeypatch):
    periods = {code: PERIOD for code in range(blocks.BANDS) if code != 31}
    fake_bands(monkeypatch, [-1e-3] * blocks.BANDS, periods)
    with pytest.raises(ValueError, match="code 31"):
        blocks.band_table(make_corner(tmp_path), WINDOW)


def test_vco_band_table_wrong_column_count(tmp_path, monkeypatch):
    fake_bands(monkeypatch, [-1e-3] * blocks.BANDS, columns=9)
    with pytest.raises(ValueError, match="columns"):
        blocks.band_table(make_corner(tmp_path), WINDOW)


def test_vco_band_table_window_incomplete(tmp_path):
    with pytest.raises(KeyError):
        blocks.band_table(make_corner(tmp_path), {"v_high_rise": 1.665, "v_mid": 1.605})


# VCO SUMMARY

def band_rows(ratio=1.05, spread=0.05, base=400e6):
    rows = []
    for code in range(blocks.BANDS):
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


# PRINTED OVERLAP

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case_table(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        code, f_high, f_mid, f_low = line.split()
        rows.append({"code": int(code), "f_high_v": float(f_high) * 1e6, "f_mid": float(f_mid) * 1e6,
                     "f_low_v": float(f_low) * 1e6, "swing": 0.4, "oscillates": True, "supply_current": 1e-3})
    return rows


def printed(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


# Bands 20 MHz apart at V_mid, 15 MHz either side, so every pair overlaps by 10 MHz (50 %)
# except where a case file moves one band:
#   first_worst: codes 5 and 6 overlap 612 - 605 = 7 MHz over a step of 624 - 600 = 24 MHz (29.17 %),
#                codes 6 and 7 10 MHz over 16 MHz (62.5 %), codes 25 and 26 1015 - 1007 = 8 MHz (40 %)
#   last_worst:  codes 25 and 26 1015 - 1008 = 7 MHz over 1024 - 1000 = 24 MHz (29.17 %),
#                codes 26 and 27 10 MHz over 16 MHz (62.5 %), codes 5 and 6 613 - 605 = 8 MHz (40 %)
#   falling_step: code 13 at 735 MHz is below code 12 at 740 MHz (-100)
@pytest.mark.parametrize("case, overlap", [
    ("vco_bands_first_worst.txt", 700 / 24),
    ("vco_bands_last_worst.txt", 700 / 24),
    ("vco_bands_falling_step.txt", -100.0),
])
def test_vco_bench_prints_the_least_overlap(monkeypatch, capsys, case, overlap):
    rows = case_table(case)
    monkeypatch.setattr(blocks, "measure_trips", lambda corner: dict(WINDOW))
    monkeypatch.setattr(blocks, "band_table", lambda corner, window, codes=None: [dict(row) for row in rows])
    result = vco.run(None)
    text = capsys.readouterr().out
    assert result["overlap_min_pct"] == pytest.approx(overlap, rel=1e-9)
    assert printed(text, "overlap_min_pct") == pytest.approx(overlap, abs=0.006)
    assert printed(text, "span_low_mhz") == pytest.approx(485.0, abs=0.006)
    assert printed(text, "span_high_mhz") == pytest.approx(1135.0, abs=0.006)
    assert printed(text, "bands") == 32


def test_case_tables_are_whole():
    for name in ("vco_bands_first_worst.txt", "vco_bands_last_worst.txt", "vco_bands_falling_step.txt"):
        assert [row["code"] for row in case_table(name)] == list(range(blocks.BANDS))
