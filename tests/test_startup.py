import math

import pytest

from punvo import blocks, spice
from punvo.benches import startup

NAMES = blocks.instantiated(startup.DECK.read_text())
VDD = 1.8
FINAL = {"final_nbias": 0.78, "final_ring": -400e-6, "final_swing": 0.7, "final_clock": 1.8,
         "nbias_end": 0.78, "ring_end": -400e-6, "swing_end": 0.7, "clock_end": 1.8}


def make_corner(tmp_path, cells=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in (NAMES if cells is None else cells)))
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return spice.Corner(name="ss", process="ss", vdd=1.71, temp=125.0, header=header, netlist=netlist,
                        directory=tmp_path)


def figures(**changes):
    values = dict(FINAL)
    values.update(changes)
    return values


# SETTLING ERRORS

def test_startup_settled():
    assert startup.settle_errors(figures(), VDD) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_startup_errors_known():
    # nbias 3.9 mV low, ring 8 uA short of 400 uA
    nbias, ring = startup.settle_errors(figures(nbias_end=0.7761, ring_end=-392e-6), VDD)
    assert nbias == pytest.approx(0.5)
    assert ring == pytest.approx(2.0)


@pytest.mark.parametrize("ring_end", [-392e-6, -408e-6])
def test_startup_ring_error_both_signs(ring_end):
    assert startup.settle_errors(figures(ring_end=ring_end), VDD)[1] == pytest.approx(2.0)


def test_startup_row_is_the_larger(monkeypatch, capsys, tmp_path):
    corner = make_corner(tmp_path)
    monkeypatch.setattr(startup, "deck", lambda corner: "")
    for nbias_end, ring_end, worst in ((0.7761, -399.2e-6, 0.5), (0.77961, -392e-6, 2.0)):
        monkeypatch.setattr(spice, "run", lambda corner, deck, name, timeout=None, a=nbias_end, b=ring_end:
                            figures(nbias_end=a, ring_end=b))
        assert startup.run(corner) == pytest.approx(worst)
        assert f"settle_error_pct = {worst:.4f}" in capsys.readouterr().out


@pytest.mark.parametrize("missing", startup.FIGURES)
def test_startup_missing_figure(missing):
    values = figures()
    del values[missing]
    with pytest.raises(ValueError, match=missing):
        startup.settle_errors(values, VDD)


def test_startup_not_finite():
    with pytest.raises(ValueError):
        startup.settle_errors(figures(ring_end=math.nan), VDD)


# DEAD BLOCKS

@pytest.mark.parametrize("changes", [{"final_nbias": 0.01, "nbias_end": 0.01}, {"nbias_end": 0.01}])
def test_startup_dead_reference(changes):
    with pytest.raises(ValueError, match="reference did not start"):
        startup.settle_errors(figures(**changes), VDD)


@pytest.mark.parametrize("changes", [{"final_ring": -1e-9}, {"ring_end": -1e-9}])
def test_startup_ring_draws_nothing(changes):
    with pytest.raises(ValueError, match="draws nothing"):
        startup.settle_errors(figures(**changes), VDD)


@pytest.mark.parametrize("changes", [{"swing_end": 0.002}, {"final_swing": 0.002}, {"clock_end": 0.3},
                                     {"final_clock": 0.3}])
def test_startup_ring_stopped(changes):
    # a ring resting on its balanced point still draws its tail current
    with pytest.raises(ValueError, match="ring did not start"):
        startup.settle_errors(figures(**changes), VDD)


def test_startup_clock_swing_scales_with_supply():
    assert startup.settle_errors(figures(clock_end=1.5), 1.71)[1] == pytest.approx(0.0)
    with pytest.raises(ValueError, match="ring did not start"):
        startup.settle_errors(figures(clock_end=1.5), 1.89 * 1.1)


# DECK

def test_startup_deck_timing(tmp_path):
    text = startup.deck(make_corner(tmp_path))
    assert ".param pd_fall=1e-07" in text and ".param bias_end=1.38e-06" in text
    assert ".csparam band=16" in text and ".csparam supply=1.71" in text
    assert ".csparam hold=0.0002" in text and ".csparam release_lead=6e-08" in text
    assert ".csparam settle_window=2e-08" in text and ".csparam swing_window=5e-09" in text


def test_startup_deck_kick_on_the_ring(tmp_path):
    text = startup.deck(make_corner(tmp_path))
    assert "ikick outp 0 pwl(0 {hold} 1 {hold})" in text
    assert text.count("alter @ikick[pwl]") == 2


def test_startup_deck_missing_dac(tmp_path):
    cells = [name for name in NAMES if name != "punvo_tail_dac"]
    with pytest.raises(ValueError, match="punvo_tail_dac"):
        startup.deck(make_corner(tmp_path, cells))


def test_startup_deck_missing_ring(tmp_path):
    cells = [name for name in NAMES if name != "punvo_vco"]
    with pytest.raises(ValueError, match="punvo_vco"):
        startup.deck(make_corner(tmp_path, cells))
