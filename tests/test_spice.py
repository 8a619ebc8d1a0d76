import subprocess

import pytest

from punvo import spice


def fake_ngspice(monkeypatch, output, code=0):
    def runner(command, cwd, capture_output, text, timeout, env=None):
        return subprocess.CompletedProcess(command, code, stdout=output, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", runner)


def corner(tmp_path):
    return spice.Corner("tt", "tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_figures_are_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Note: start\nspan_low_mhz = 512.5\nbands = 32\n")
    assert spice.run(corner(tmp_path), "* deck\n", "deck") == {"span_low_mhz": 512.5, "bands": 32.0}


def test_gmin_stepping_rescued_by_a_later_stepping(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                              "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nlocked = 1\n")
    assert spice.run(corner(tmp_path), "* deck\n", "deck") == {"locked": 1.0}


def test_transient_operating_point_fails_even_with_a_later_stepping(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                              "Note: Transient op started\nNote: Transient op finished successfully\n"
                              "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nlocked = 1\n")
    with pytest.raises(spice.SimulationError, match="Transient op"):
        spice.run(corner(tmp_path), "* deck\n", "deck")


def test_gmin_stepping_that_never_completes_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                              "Note: Starting source stepping\nWarning: source stepping failed\nlocked = 1\n")
    with pytest.raises(spice.SimulationError):
        spice.run(corner(tmp_path), "* deck\n", "deck")


RANGE_ERROR = "Error: 4.48179e+226, 2 out of range for ^\n    in line b.xtop.xdac.xfilter_r2.brbody\n"


def test_range_error_of_a_trial_solution_rescued_by_a_stepping(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, RANGE_ERROR + "Note: Starting dynamic gmin stepping\n" + RANGE_ERROR
                 + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                 "Note: True gmin stepping completed\nsupply = 2\n")
    assert spice.run(corner(tmp_path), "* deck\n", "deck") == {"supply": 2.0}


@pytest.mark.parametrize("output", [
    RANGE_ERROR + "supply = 2\n",
    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + RANGE_ERROR + "supply = 2\n",
    RANGE_ERROR + "Note: Starting source stepping\nWarning: source stepping failed\nsupply = 2\n",
])
def test_range_error_without_a_later_completed_stepping_fails(monkeypatch, tmp_path, output):
    fake_ngspice(monkeypatch, output)
    with pytest.raises(spice.SimulationError, match="out of range"):
        spice.run(corner(tmp_path), "* deck\n", "deck")


@pytest.mark.parametrize("output", ["Error: unknown subckt: x1\n", "doAnalyses: TRAN:  Timestep too small\n",
                                    "Warning: Transient solution failed\n"])
def test_errors_fail(monkeypatch, tmp_path, output):
    fake_ngspice(monkeypatch, output + "locked = 1\n")
    with pytest.raises(spice.SimulationError):
        spice.run(corner(tmp_path), "* deck\n", "deck")


def test_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "locked = 1\n", code=1)
    with pytest.raises(spice.SimulationError):
        spice.run(corner(tmp_path), "* deck\n", "deck")


def test_development_corner_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corner = spice.development("tt", "build/characterise/probe/tt")
    assert corner.directory.is_absolute() and corner.header.is_absolute()
    deck = "\n".join([
        "* development corner probe",
        corner.includes().rstrip(),
        "vsupply vdd 0 {vdd}",
        "rload vdd 0 1k",
        ".control",
        "op",
        "echo \"startup_numdgt = $numdgt\"",
        "echo \"startup_behaviour $ngbehavior\"",
        "print -i(vsupply)*1e3",
        ".endc",
        ".end",
    ]) + "\n"
    figures = spice.run(corner, deck, "probe")
    assert figures["startup_numdgt"] == 10
    assert "startup_behaviour hsa" in (corner.directory / "probe.log").read_text()


def test_development_startup_matches_signoff():
    assert "set ngbehavior=hsa" in spice.STARTUP and "set numdgt=10" in spice.STARTUP


def test_development_passives_against_the_transistors(tmp_path):
    corner = spice.development("ss", tmp_path / "ss_rc_low", res="low", cap="low")
    header = corner.header.read_text()
    assert "parameters_fet_ss.spice" in header and "parameters_res_low.spice" in header
    assert "parameters_cap_low.spice" in header and "rescap/res_low__cap_low.spice" in header
    assert "res_high" not in header and "cap_high" not in header
    assert "parameters_res_high.spice" in spice.development("ss", tmp_path / "ss").header.read_text()
    for res, cap in (("nokit", "low"), ("high", "typical")):
        with pytest.raises(spice.SimulationError):
            spice.development("ff", tmp_path / "bad", res=res, cap=cap)
