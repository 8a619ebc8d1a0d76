import pytest

from punvo import spice
from punvo.benches import pd


def make_corner(tmp_path, vdd=1.8):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner(name="tt", process="tt", vdd=vdd, temp=27.0, header=tmp_path / "header.spice",
                        netlist=netlist, directory=tmp_path)


def test_pd_figures_known():
    figures = pd.figures({"supply_current_a": 2.5e-6, "clk_out_max_v": 0.004}, 1.8)
    assert figures["supply_current_ua"] == pytest.approx(2.5)
    assert figures["clk_out_max_mv"] == pytest.approx(4.0)


def test_pd_figures_zero_leak():
    assert pd.figures({"supply_current_a": 0.0, "clk_out_max_v": 0.0}, 1.8)["supply_current_ua"] == 0.0


@pytest.mark.parametrize("missing", ["supply_current_a", "clk_out_max_v"])
def test_pd_figures_missing(missing):
    printed = {"supply_current_a": 2.5e-6, "clk_out_max_v": 0.004}
    del printed[missing]
    with pytest.raises(ValueError, match=missing):
        pd.figures(printed, 1.8)


def test_pd_figures_current_into_supply():
    with pytest.raises(ValueError, match="into the supply"):
        pd.figures({"supply_current_a": -3e-6, "clk_out_max_v": 0.0}, 1.8)


def test_pd_figures_clock_off_rails():
    with pytest.raises(ValueError, match="rails"):
        pd.figures({"supply_current_a": 1e-6, "clk_out_max_v": 2.5}, 1.8)


def test_pd_deck_levels(tmp_path):
    text = pd.deck(make_corner(tmp_path, vdd=1.71))
    assert text.startswith("* punvo analog top in power-down")
    assert "vpd_set pd_set 0 1.71" in text
    assert "vpfd_en_set pfd_en_set 0 0" in text
    assert "rref ref_source ref_clk 1k" in text
    assert "@" not in text
