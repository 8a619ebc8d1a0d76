import math

import pytest

from punvo import spice
from punvo.benches import startup, vco

NAMES = vco.instantiated(startup.DECK.read_text())
FINAL = {"final_nbias": 0.78, "final_ring": -400e-6, "nbias_end": 0.78, "ring_end": -400e-6}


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
    assert startup.settle_errors(figures()) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_startup_errors_known():
    # nbias 3.9 mV low, ring 8 uA short of 400 uA
    nbias, ring = startup.settle_errors(figures(nbias_end=0.7761, ring_end=-392e-6))
    assert nbias == pytest.approx(0.5)
    assert ring == pytest.approx(2.0)


@pytest.mark.parametrize("ring_end", [-392e-6, -408e-6])
def test_startup_ring_error_both_signs(ring_end):
    assert startup.settle_errors(figures(ring_end=ring_end))[1] == pytest.approx(2.0)


def test_startup_row_is_the_larger(monkeypatch, capsys):
    for nbias_end, ring_end, worst in ((0.7761, -399.2e-6, 0.5), (0.77961, -392e-6, 2.0)):
        monkeypatch.setattr(spice, "run", lambda corner, deck, name, timeout=None, a=nbias_end, b=ring_end:
                            figures(nbias_end=a, ring_end=b))
        monkeypatch.setattr(startup, "deck", lambda corner: "")
        assert startup.run(None) == pytest.approx(worst)
        assert f"settle_error_pct = {worst:.4f}" in capsys.readouterr().out


@pytest.mark.parametrize("missing", startup.FIGURES)
def test_startup_missing_figure(missing):
    values = figures()
    del values[missing]
    with pytest.raises(ValueError, match=missing):
        startup.settle_errors(values)


def test_startup_not_finite():
    with pytest.raises(ValueError):
        startup.settle_errors(figures(ring_end=math.nan))


def test_startup_dead_reference():
    with pytest.raises(ValueError, match="did not start"):
        startup.settle_errors(figures(final_nbias=0.01, nbias_end=0.01))


def test_startup_ring_draws_nothing():
    with pytest.raises(ValueError, match="draws nothing"):
        startup.settle_errors(figures(final_ring=-1e-9, ring_end=-1e-9))


# DECK

def test_startup_deck_timing(tmp_path):
    text = startup.deck(make_corner(tmp_path))
    assert ".param pd_fall=1e-07" in text and ".param bias_end=1.38e-06" in text
    assert ".csparam band=16" in text and ".csparam supply=1.71" in text


def test_startup_deck_missing_dac(tmp_path):
    cells = [name for name in NAMES if name != "punvo_tail_dac"]
    with pytest.raises(ValueError, match="punvo_tail_dac"):
        startup.deck(make_corner(tmp_path, cells))
