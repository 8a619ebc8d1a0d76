import pathlib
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


# OPERATING POINT CHECK

CASE = (pathlib.Path(__file__).parent / "cases" / "off_rails.sp").read_text()


def plain_corner(tmp_path):
    return spice.Corner("tt", "tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("analysis", ["tran 1n 5n", "op", "dc vdd 1.7 1.8 0.1"])
def test_node_off_the_rails_fails_with_its_name(tmp_path, analysis):
    deck = CASE.replace("tran 1n 5n", analysis)
    with pytest.raises(spice.SimulationError, match=r"xpulled\.tap at -3\.[23]"):
        spice.run(plain_corner(tmp_path), deck, "off_rails")


@pytest.mark.parametrize("current", ["0.5m", "-0.2m"])
def test_nodes_inside_the_rails_pass(tmp_path, current):
    deck = CASE.replace("ipull tap 0 5m", f"ipull tap 0 {current}").replace(
        "tran 1n 5n", "op\nlet tap = v(xpulled.tap)\necho \"tap_v = $&tap\"\ntran 1n 5n")
    figures = spice.run(plain_corner(tmp_path), deck, "in_rails")
    assert figures["tap_v"] == pytest.approx(1.8 - 1e3 * float(current[:-1]) * 1e-3)


def test_margin_is_a_few_hundred_millivolts(tmp_path):
    near = CASE.replace("ipull tap 0 5m", "ipull tap 0 2.05m")      # 0.25 V below ground
    spice.run(plain_corner(tmp_path), near, "near")
    beyond = CASE.replace("ipull tap 0 5m", "ipull tap 0 -0.35m")   # 0.35 V above vdd
    with pytest.raises(spice.SimulationError, match="xpulled.tap at 2.15"):
        spice.run(plain_corner(tmp_path), beyond, "beyond")


def test_band_code_and_named_numbers_are_not_voltages(tmp_path):
    deck = CASE.replace("ipull tap 0 5m", "ipull tap 0 0.5m").replace("vcode band_code 0 17", "vcode band_code 0 31\nvf f_mid 0 800")
    with pytest.raises(spice.SimulationError, match="f_mid at 800"):
        spice.run(plain_corner(tmp_path), deck, "numbers")
    spice.run(plain_corner(tmp_path), "* numbers, not voltages: f_*\n" + deck, "numbers")


TABLE = ("Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
         "----                                   -------\nvdd                                        1.8\n"
         "xtop.xdac.xload_3_off.rb                 {value}\nvdd#branch                        -0.00138\n\n")
MARKER = "rails check: tran done\n"


def test_recorded_log_off_the_rails_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, TABLE.format(value="-2343") + "No. of Data Rows : 9\n" + MARKER + "locked = 1\n")
    with pytest.raises(spice.SimulationError, match=r"xload_3_off\.rb at -2343"):
        spice.run(corner(tmp_path), "* deck\n.control\ntran 1n 5n\n.endc\n", "deck")


def test_recorded_log_inside_the_rails_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, TABLE.format(value="0.7454") + MARKER + TABLE.format(value="1.81") + MARKER + "locked = 1\n")
    assert spice.run(corner(tmp_path), "* deck\n.control\ntran 1n 5n\n.endc\n", "deck") == {"locked": 1.0}


@pytest.mark.parametrize("output", [
    MARKER + "locked = 1\n",                                                   # table missing
    TABLE.format(value="0.7454") + TABLE.format(value="0.7454") + MARKER,     # two tables for one tran
    TABLE.format(value="0.74.54") + MARKER,                                    # garbled figure
    TABLE.format(value="") + MARKER,                                           # figure missing
    TABLE.format(value="nan") + MARKER,
    TABLE.replace("Node  ", "Nodes ").format(value="0.7") + MARKER,            # header garbled
    TABLE.format(value="0.7454") + "locked = 1\n",                            # no tran closed it
])
def test_recorded_log_missing_or_garbled_fails(monkeypatch, tmp_path, output):
    fake_ngspice(monkeypatch, output)
    with pytest.raises(spice.SimulationError):
        spice.run(corner(tmp_path), "* deck\n.control\ntran 1n 5n\n.endc\n", "deck")


def test_op_without_its_points_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "rails check: op done\nlocked = 1\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.run(corner(tmp_path), "* deck\n.control\nop\n.endc\n", "deck")


def test_tran_with_uic_fails_before_the_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "locked = 1\n")
    with pytest.raises(spice.SimulationError, match="uic"):
        spice.run(corner(tmp_path), "* deck\n.control\ntran 1n 5n uic\n.endc\n", "deck")


def test_dot_analysis_fails_before_the_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "locked = 1\n")
    with pytest.raises(spice.SimulationError, match="outside the control section"):
        spice.run(corner(tmp_path), "* deck\n.tran 1n 5n\n.end\n", "deck")


@pytest.mark.parametrize("control, operating_points", [
    ("ac lin 1 1k 1k", 1),
    ("op\nac lin 1 1k 1k\nac lin 1 1g 1g", 1),
    ("op\nalter vdd dc = 1.7\nnoise v(a) vdd dec 1 1k 10k", 2),
    ("op\nalter vdd dc = 1.7\nop\nnoise v(a) vdd dec 1 1k 10k", 2),
])
def test_ac_and_noise_get_an_op_of_their_own_circuit(control, operating_points):
    deck = spice.with_operating_points(f"* deck\n.control\n{control}\n.endc\n", "deck.op.raw")
    lines = deck.splitlines()
    assert lines.count("op") == operating_points
    for index, line in enumerate(lines):
        if line.split()[:1] in (["ac"], ["noise"]) and index and lines[index - 1].startswith("ac") is False:
            assert spice.MARKER.format("op") in lines[index - 1]


def test_off_the_rails_before_an_ac_fails(tmp_path):
    deck = CASE.replace("tran 1n 5n", "ac lin 1 1k 1k")
    with pytest.raises(spice.SimulationError, match=r"xpulled\.tap at -3\.2"):
        spice.run(plain_corner(tmp_path), deck, "off_rails")


def test_ac_after_an_op_of_the_same_circuit_runs(monkeypatch, tmp_path):
    deck = "* deck\nvdd vdd 0 1.8\nr1 vdd a 1k\nr2 a 0 1k\n.control\nop\nac lin 1 1k 1k\nac lin 1 1g 1g\n.endc\n.end\n"
    assert spice.run(plain_corner(tmp_path), deck, "ac") == {}
    assert "write ac.op.raw" in (tmp_path / "ac.sp").read_text()


PAUSE = "1 : condition met: stop  when time gt 1e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"


def test_pause_of_the_decks_own_stop_passes(tmp_path):
    deck = CASE.replace("ipull tap 0 5m", "ipull tap 0 0.5m").replace(
        "tran 1n 5n", "stop when time gt 2n\ntran 0.1n 5n\nlet early = time[length(time)-1]\n"
        "echo \"paused_s = $&early\"\ndelete all\nresume\nlet late = time[length(time)-1]\necho \"ended_s = $&late\"")
    figures = spice.run(plain_corner(tmp_path), deck, "paused")
    assert figures["paused_s"] == pytest.approx(2e-9, abs=0.2e-9)
    assert figures["ended_s"] == pytest.approx(5e-9)


def test_pause_without_a_stop_command_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "locked = 1\n" + PAUSE)
    with pytest.raises(spice.SimulationError, match="pause"):
        spice.run(corner(tmp_path), "* deck\n", "deck")


@pytest.mark.parametrize("report, passes", [
    (PAUSE.replace("pause requested", "Too many iterations without convergence"), True),
    ("doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n", False),
    (PAUSE + "doAnalyses: Too many iterations without convergence\n", False),
])
def test_pause_reported_as_too_many_iterations(monkeypatch, tmp_path, report, passes):
    fake_ngspice(monkeypatch, "locked = 1\n" + report)
    deck = "* deck\n.control\nstop when time gt 1e-08\n.endc\n"
    if passes:
        assert spice.run(corner(tmp_path), deck, "deck") == {"locked": 1.0}
    else:
        with pytest.raises(spice.SimulationError, match="iterations"):
            spice.run(corner(tmp_path), deck, "deck")
