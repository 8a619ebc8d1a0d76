import math

import numpy as np
import pytest

from punvo import blocks, spice
from punvo.benches import well
from benchtools import deck_corner, fake_run, stub_cells

BLOCKS = stub_cells(blocks.WELL_DECK)


def make_corner(tmp_path, vdd=1.8, temp=27.0, cells=BLOCKS):
    return deck_corner(tmp_path, cells, "ff", vdd, temp)


# DECK

def test_well_deck_filled(tmp_path):
    text = blocks.well_deck(make_corner(tmp_path, vdd=1.89), 1.5825)
    assert ".param v_ctrl=1.5825" in text and "v_mid" not in text
    assert "punvo_window" in text
    assert "xwindow window_ctrl " in text and "vctrl_window window_ctrl 0" in text
    assert ".csparam first_code=0" in text and ".csparam second_code=31" in text
    assert ".csparam supply=1.89" in text


def test_well_deck_missing_ring(tmp_path):
    cells = BLOCKS.replace(".subckt punvo_vco a b", "")
    with pytest.raises(ValueError, match="punvo_vco"):
        blocks.well_deck(make_corner(tmp_path, cells=cells), 1.5825)


# WELL CURRENT

def well_waves(cycles=40.37, frequency=1e9, direct=-3.7e-9, ripple=40e-9, transient=80e-9, until=11.5e-9):
    time = np.arange(0, cycles / frequency, 1 / frequency / 200)
    differential = 0.3 * np.sin(2 * math.pi * frequency * time - 0.3)
    current = direct + ripple * np.sin(2 * math.pi * frequency * time + 0.7) + transient * (time < until)
    return time, differential, current


def test_well_mean_whole_periods():
    time, differential, current = well_waves()
    assert blocks.whole_periods_mean(time, differential, current, 12) == pytest.approx(-3.7e-9, rel=1e-4)


def test_well_mean_skips_start():
    time, differential, current = well_waves()
    # the start-up transient ends before rising crossing 12
    assert blocks.whole_periods_mean(time, differential, current, 0) > 0


def test_well_mean_positive_current():
    time, differential, current = well_waves(direct=5.2e-9)
    assert blocks.whole_periods_mean(time, differential, current, 12) == pytest.approx(5.2e-9, rel=1e-4)


def test_well_mean_too_few_periods():
    # 15 rising crossings: 3 left after 12
    time, differential, current = well_waves(cycles=14.5)
    with pytest.raises(ValueError):
        blocks.whole_periods_mean(time, differential, current, 12)


def test_well_mean_stopped_ring():
    time, _, current = well_waves()
    with pytest.raises(ValueError):
        blocks.whole_periods_mean(time, np.full(time.size, 0.2), current, 12)


def test_well_mean_nan_differential():
    time, differential, current = well_waves()
    differential[3000] = math.nan
    with pytest.raises(ValueError):
        blocks.whole_periods_mean(time, differential, current, 12)


def test_well_mean_nan_current():
    time, differential, current = well_waves()
    current[3000] = math.nan
    with pytest.raises(ValueError):
        blocks.whole_periods_mean(time, differential, current, 12)


def test_well_mean_length_mismatch():
    time, differential, current = well_waves()
    with pytest.raises(ValueError):
        blocks.whole_periods_mean(time, differential, current[:-5], 12)


def fake_well(monkeypatch, currents, columns=4, repeat=False):
    def writer(corner, name):
        for code in blocks.WELL_CODES:
            time, differential, current = well_waves(direct=currents[code])
            data = np.column_stack([time, 1.6 + differential / 2, 1.6 - differential / 2, current])
            if repeat:
                data = np.insert(data, np.arange(500, time.size, 733), data[np.arange(500, time.size, 733)], axis=0)
            np.savetxt(corner.directory / f"well{code}", data[:, :columns], fmt="%.15e")
    fake_run(monkeypatch, writer)


def test_well_measure_current(tmp_path, monkeypatch):
    fake_well(monkeypatch, {0: -2.5e-9, 31: -7.5e-9}, repeat=True)
    trips = {"v_low_fall": 1.548, "v_mid": 1.605}
    v_ctrl, currents = blocks.well_current(make_corner(tmp_path), trips)
    assert v_ctrl == pytest.approx(1.528)
    assert currents[0] == pytest.approx(-2.5e-9, rel=1e-4)
    assert currents[31] == pytest.approx(-7.5e-9, rel=1e-4)


def test_well_measure_current_wrong_column_count(tmp_path, monkeypatch):
    fake_well(monkeypatch, {0: -2.5e-9, 31: -7.5e-9}, columns=3)
    with pytest.raises(ValueError, match="columns"):
        blocks.well_current(make_corner(tmp_path), {"v_low_fall": 1.548, "v_mid": 1.605})


@pytest.mark.parametrize("currents, worst", [({0: -9e-9, 31: 4e-9}, 9.0), ({0: 4e-9, 31: -9e-9}, 9.0),
                                             ({0: 2e-9, 31: 3e-9}, 3.0)])
def test_well_run_worst(monkeypatch, capsys, currents, worst):
    monkeypatch.setattr(blocks, "measure_trips", lambda corner: {"v_low_fall": 1.548, "v_mid": 1.605})
    monkeypatch.setattr(blocks, "well_current", lambda corner, trips: (1.528, currents))
    assert well.run(None) == pytest.approx(worst * 1e-9)
    assert f"current_na = {worst:.3f}" in capsys.readouterr().out
