import re
import shutil

import pytest

from punvo import model
from punvo.benches import logic

ROOT = logic.ROOT


def copy_rtl(tmp_path):
    """A copy of the project's rtl/ and tb/ to plant a fault in."""
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def replace(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new))


def reset_count(tmp_path, root=ROOT, plant=None):
    code, text = logic.execute(logic.reset_command(tmp_path, root), tmp_path, "reset_build")
    assert code == 0, text
    command = [logic.tool("vvp"), "-n", str(tmp_path / "reset_test.vvp")]
    if plant is not None:
        command.append(f"+plant={plant}")
    code, text = logic.execute(command, tmp_path, "reset_test")
    assert code == 0, text
    return logic.reset_unknowns(text)


# LINT

def test_lint_is_clean(tmp_path):
    code, text = logic.execute(logic.lint_command(), tmp_path, "lint")
    assert logic.lint_warnings(code, text) == 0, text


def test_lint_counts_a_planted_warning(tmp_path):
    root = copy_rtl(tmp_path)
    replace(root / "rtl" / "punvo_sync.sv", "  logic first;\n", "  logic first;\n  logic spare;\n")
    code, text = logic.execute(logic.lint_command(root), tmp_path, "lint")
    assert logic.lint_warnings(code, text) == 1


def test_lint_warning_parser():
    text = ("%Warning-UNUSEDSIGNAL: a.sv:3:9: Signal is not used: 'x'\n"
            "%Warning-WIDTHTRUNC: a.sv:4:9: Operator ASSIGN expects 2 bits\n"
            "%Error: Exiting due to 2 warning(s)\n")
    assert logic.lint_warnings(1, text) == 2
    assert logic.lint_warnings(0, "- V e r i l a t i o n   R e p o r t\n") == 0
    # a failed run with nothing counted still counts
    assert logic.lint_warnings(1, "verilator: cannot open file\n") == 1


# SYNTHESIS

STAT = """
Found and reported 0 problems.
=== punvo_logic ===
      572 wires
      580 cells
       60   $_DFFE_PN0P_
"""


def test_synthesis_cell_count():
    assert logic.synthesis_cells(0, STAT) == 580
    assert logic.synthesis_cells(0, STAT.replace("580 cells", "1160 cells")) == 1160


@pytest.mark.parametrize("code, text", [
    (1, STAT),
    (0, "ERROR: Design elaboration failed\n" + STAT),
    (0, STAT.replace("0 problems", "2 problems")),
    (0, STAT.replace("      580 cells\n", "")),
    (0, STAT.replace("Found and reported 0 problems.\n", "")),
])
def test_synthesis_failures_raise(code, text):
    with pytest.raises(logic.BenchError):
        logic.synthesis_cells(code, text)


def test_synthesis_runs(tmp_path):
    code, text = logic.execute([logic.tool("yosys"), "-p", logic.synthesis_script()], tmp_path, "synth")
    cells = logic.synthesis_cells(code, text)
    assert 100 < cells < 2000
    assert "sky130_fd_sc_hd__dlclkp_1" in text


def test_synthesis_error_raises(tmp_path):
    root = copy_rtl(tmp_path)
    replace(root / "rtl" / "punvo_sync.sv", "  logic first;\n", "  logic first\n")
    code, text = logic.execute([logic.tool("yosys"), "-p", logic.synthesis_script(root)], tmp_path, "synth")
    with pytest.raises(logic.BenchError):
        logic.synthesis_cells(code, text)


# RESET TEST

def test_reset_test_finds_no_unknown(tmp_path):
    assert reset_count(tmp_path) == 0


@pytest.mark.parametrize("plant", [1, 5])
def test_reset_test_counts_planted_unknowns(tmp_path, plant):
    assert reset_count(tmp_path, plant=plant) == plant


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    # n_sel loses its reset value, so n_sel and CTRL's read stay unknown from power-up
    root = copy_rtl(tmp_path)
    replace(root / "rtl" / "punvo_registers.sv", "      n_sel           <= 2'd2;\n", "")
    assert reset_count(tmp_path, root) >= 2


@pytest.mark.parametrize("text", [
    "resets = 770\nchecks = 9224\n",
    "resets = 770\nchecks = 9224\nreset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "resets = 12\nchecks = 48\nreset_unknown_outputs = 0\n",
    "resets = 770\nchecks = 9224\nreset_unknown_outputs = none\n",
])
def test_reset_output_missing_or_garbled_raises(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)


# SELF-CHECKING BENCH OUTPUT

def bench_text(group, failed=(), failures=None, drop=()):
    names = [name for name in logic.CASES[group] if name not in drop]
    lines = []
    for name in names:
        lines += [f"case {name}", f"result {name} {'fail' if name in failed else 'pass'}"]
    lines += [f"cases = {len(names)}", f"failures = {len(failed) if failures is None else failures}",
              "- tb/punvo_logic_bench.sv:600: Verilog $finish"]
    return "\n".join(lines) + "\n"


def test_bench_results_of_a_clean_run():
    cases, failures, results = logic.bench_results(bench_text("nominal"), "nominal")
    assert cases == len(logic.CASES["nominal"])
    assert failures == 0
    assert all(passed for _, passed in results)


def test_bench_results_count_failures():
    text = bench_text("nominal", failed=["override"], failures=3)
    cases, failures, results = logic.bench_results(text, "nominal")
    assert failures == 3
    assert ("override", False) in results


def test_bench_results_count_a_missing_case():
    text = bench_text("offset", drop=["n_12_to_16_freeze"])
    cases, failures, results = logic.bench_results(text, "offset")
    assert cases == 2
    assert failures == 1
    assert ("n_12_to_16_freeze", False) in results


@pytest.mark.parametrize("text", [
    bench_text("slow").replace("cases = 1", "cases = 2"),
    bench_text("slow").replace("failures = 0\n", ""),
    bench_text("slow").replace("- tb/punvo_logic_bench.sv:600: Verilog $finish\n", ""),
    bench_text("slow", failed=["calibration_failure"], failures=0),
    "",
])
def test_bench_results_garbled_raise(text):
    with pytest.raises(logic.BenchError):
        logic.bench_results(text, "slow")


def test_cases_cover_the_required_list():
    names = [name for group in logic.CASES.values() for name in group]
    assert len(names) == len(set(names)) >= 6
    for required in ("cold_start_n12", "cold_start_n14", "cold_start_n16", "calibration_failure",
                     "reference_held_low", "reference_held_high", "n_12_to_16", "n_12_to_16_freeze",
                     "pd_freeze_band_10_off", "pd_reference_stopped", "pd_pulse_5ns", "override",
                     "n_sel_3_ignored", "jitter_at_capture_edge"):
        assert required in names
    assert sorted(logic.CASES) == sorted(group for group, *_ in logic.GROUPS)


# MODEL PARAMETERS

def test_parameters_put_800_mhz_in_the_table_band():
    values = logic.parameters(17)
    assert values["vco.17.0.mid"] == pytest.approx(800e6)
    assert values["vco.18.0.mid"] == pytest.approx(832e6)
    assert values["vco.17.0.low"] > values["vco.17.0.mid"] > values["vco.17.0.high"]
    assert values["pump.up.2.mid"] == pytest.approx(18.1e-6)
    assert values["pump.dn.7.low"] == pytest.approx(38.35e-6)


def test_parameters_move_the_lock_point():
    assert logic.parameters(17, 10)["vco.27.0.mid"] == pytest.approx(800e6)
    # no band reaches 800 MHz
    slow = logic.parameters(17, 40)
    assert max(slow[f"vco.{code}.0.low"] for code in range(32)) < 600e6
    # a gap around 800 MHz between the table band and the next
    gap = logic.parameters(17, 0, 1.15, 1 / 1.075)
    assert gap["vco.17.0.low"] < 800e6 < gap["vco.18.0.high"]


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.txt"
    logic.write_parameters(path, {"vdd": 1.8, "vco.17.0.mid": 8e8})
    assert path.read_text() == "vco.17.0.mid 800000000\nvdd 1.8\n"


def test_table_band_reads_the_generated_table():
    text = (ROOT / "rtl" / "punvo_tables.sv").read_text()
    assert logic.table_band(2) == int(re.search(r"2'd2: preset_band = 5'd(\d+)", text).group(1))


def test_table_band_missing_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.table_band(2, tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "punvo_tables.sv").write_text("package punvo_tables;\nendpackage\n")
    with pytest.raises(logic.BenchError):
        logic.table_band(2, tmp_path)


def test_missing_rtl_list_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.rtl_files(tmp_path)


def test_typical_parameters_carry_a_band_step_law():
    values = logic.parameters(20)
    law = model.step_values({27.0: {"up": logic.TYPICAL_STEP_UP, "down": logic.TYPICAL_STEP_DOWN}})
    assert values["vco.step.temperatures"] == 1
    assert {key: values.get(key) for key in law} == law
    for direction in ("up", "down"):
        assert 0 < values[f"vco.step.{direction}.dip.0"] < 0.1
        assert 1e-9 < values[f"vco.step.{direction}.settle.0"] < 1e-6
