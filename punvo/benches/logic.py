"""Logic bench: lint, synthesis, the Icarus reset test and the self-checking bench."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from punvo import model, spice

ROOT = spice.ROOT
RTL_LIST = ROOT / "rtl" / "punvo_logic.f"
WAIVERS = ROOT / "rtl" / "punvo_logic.vlt"
RESET_TEST = ROOT / "tb" / "punvo_reset_test.sv"
BENCH = ROOT / "tb" / "punvo_logic_bench.sv"
MODEL = ROOT / "model"
MODEL_FILES = ["punvo_model_pkg.sv", "punvo_bias.sv", "punvo_pfd.sv", "punvo_pump.sv",
               "punvo_filter.sv", "punvo_window.sv", "punvo_vco.sv", "punvo_divider.sv",
               "punvo_analog.sv", "punvo.sv"]
TIMEOUT = 600

# bench groups: (group, codes from the table band to the model's lock point at N = 16,
# ratio of adjacent bands, share of 800 MHz at V_mid in that band). At 40 codes even band 31
# runs below 600 MHz at V_L. Steps of 15% leave 800 MHz in a gap between the table band
# (785 MHz at V_L) and the next (804 MHz at V_H).
GROUPS = [("nominal", 0, 1.04, 1.0), ("offset", 10, 1.04, 1.0), ("slow", 40, 1.04, 1.0),
          ("gap", 0, 1.15, 1 / 1.075)]
# every case each group must report
CASES = {
    "nominal": ["cold_start_n12", "cold_start_n14", "cold_start_n16",
                "reference_held_low", "reference_held_high", "pd_reference_stopped",
                "pd_held_100us", "pd_pulse_5ns", "override", "n_sel_3_ignored",
                "jitter_at_capture_edge", "jitter_at_locked_edge",
                "feedback_1pct_slow", "slip_after_lock", "feedback_half_and_quarter_rate"],
    "offset": ["n_12_to_16", "n_12_to_16_freeze", "pd_freeze_band_10_off"],
    "slow": ["calibration_failure"],
    "gap": ["band_gap_toggling"],
}


class BenchError(RuntimeError):
    pass


def kit_verilog():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = {name: folder / f"{name}.v" for name in ("primitives", "sky130_fd_sc_hd", "sky130_fd_sc_hd__blackbox")}
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"kit Verilog {path} missing")
    return paths


def rtl_files(root=ROOT):
    listing = pathlib.Path(root) / "rtl" / "punvo_logic.f"
    if not listing.is_file():
        raise BenchError(f"{listing} missing")
    files = [pathlib.Path(root) / line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} listed but missing")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def execute(command, directory, name, timeout=TIMEOUT):
    """Run a tool, keep its output in NAME.log and return it; a time-out is an error."""
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    (pathlib.Path(directory) / f"{name}.log").write_text(" ".join(map(str, command)) + "\n" + text)
    return result.returncode, text


# LINT AND SYNTHESIS

def lint_command(root=ROOT):
    kit = kit_verilog()
    return [tool("verilator"), "--lint-only", "-Wall", "--timescale", "1ns/1ps", "--top-module", "punvo_logic",
            str(pathlib.Path(root) / "rtl" / "punvo_logic.vlt")] + [str(path) for path in rtl_files(root)] \
        + [str(kit["sky130_fd_sc_hd__blackbox"])]


def lint_warnings(returncode, text):
    """Warnings and errors in a Verilator lint log; a failed run with none counted is one."""
    count = len(re.findall(r"(?m)^%(Warning|Error)(-[A-Z0-9_]+)?:", text))
    count -= len(re.findall(r"(?m)^%Error: Exiting due to", text))
    if returncode != 0 and count == 0:
        count = 1
    return count


def synthesis_script(root=ROOT):
    kit = kit_verilog()
    sources = " ".join(str(path) for path in rtl_files(root))
    return (f"read_verilog -lib {kit['sky130_fd_sc_hd__blackbox']}; "
            f"read_slang {sources} --top punvo_logic; synth -top punvo_logic; stat")


def synthesis_cells(returncode, text):
    """Cell count of the synthesised top from a Yosys log; a failed run raises."""
    errors = re.findall(r"(?m)^ERROR:.*$", text)
    if returncode != 0 or errors:
        raise BenchError("synthesis failed: " + (errors[0] if errors else f"exit {returncode}"))
    problems = re.findall(r"Found and reported (\d+) problems", text)
    if not problems:
        raise BenchError("synthesis log has no CHECK result")
    if int(problems[-1]) != 0:
        raise BenchError(f"synthesis CHECK reported {problems[-1]} problems")
    counts = re.findall(r"(?m)^\s+(\d+)\s+cells\s*$", text)
    if not counts:
        raise BenchError("synthesis log has no cell count")
    return int(counts[-1])


# RESET TEST

def reset_command(directory, root=ROOT):
    kit = kit_verilog()
    output = pathlib.Path(directory) / "reset_test.vvp"
    return [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "punvo_reset_test",
            "-o", str(output)] + [str(path) for path in rtl_files(root)] \
        + [str(pathlib.Path(root) / "tb" / "punvo_reset_test.sv"), str(kit["primitives"]), str(kit["sky130_fd_sc_hd"])]


def parse_figures(text, names):
    """{name: int} for lines 'name = N'; each name must appear exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (-?\d+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"'{name} = N' printed {len(found)} times")
        figures[name] = int(found[0])
    return figures


def reset_unknowns(text):
    figures = parse_figures(text, ["resets", "checks", "reset_unknown_outputs"])
    if figures["resets"] < 770 or figures["checks"] < 4 * figures["resets"]:
        raise BenchError(f"reset test ran {figures['resets']} resets and {figures['checks']} checks")
    return figures["reset_unknown_outputs"]


# MODEL PARAMETERS

def table_band(n_sel, root=ROOT):
    """The preset band of rtl/punvo_tables.sv for an n_sel."""
    path = pathlib.Path(root) / "rtl" / "punvo_tables.sv"
    if not path.is_file():
        raise BenchError(f"{path} missing")
    found = re.findall(rf"2'd{n_sel}:\s*preset_band\s*=\s*5'd(\d+);", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path}: no single preset band for n_sel = {n_sel}")
    return int(found[0])


TYPICAL_STEP_UP = (95.2e-9, 0.0256, 36.6e-9)
TYPICAL_STEP_DOWN = (159.3e-9, 0.0425, 22.0e-9)


def parameters(anchor, band_offset=0, step=1.04, scale=1.0):
    """A typical parameter set of the model: the loop of the plan at 1.8 V and 27 C, with
    bands in steps of step that put scale x 800 MHz at V_mid in band anchor + band_offset."""
    vdd = 1.8
    v_high, v_mid, v_low = 1.665, 1.605, 1.55
    values = {
        "vdd": vdd,
        "filter.resistor": 7.5e3, "filter.c1": 100e-12, "filter.c2": 3.3e-12, "filter.refresh": 50e-9,
        "well.saturation": 1e-14, "well.emission": 1.363, "well.temperature": 27.0,
        "window.v_high_rise": v_high, "window.v_high_fall": v_high - 0.01,
        "window.v_mid": v_mid,
        "window.v_low_fall": v_low, "window.v_low_rise": v_low + 0.01,
        "window.sample": 2e-9, "window.delay": 15e-9,
        "vco.clamp": 0.02, "vco.temperatures": 1, "vco.temperature.0": 27.0,
        "pump.clamp": 0.02, "pump.preset_conductance": 1e-3,
        "bias.tau_fast": 0.2e-6, "bias.tau_slow": 10e-6, "bias.tau_off": 1e-6,
        "pfd.reset_delay": 150e-12,
    }
    # band steps as the model bench fitted them at tt, 27 C (settle, dip, dip_time)
    values.update(model.step_values({27.0: {"up": TYPICAL_STEP_UP, "down": TYPICAL_STEP_DOWN}}))
    # Kv/f of 1 per volt across the window
    for code in range(32):
        middle = scale * 800e6 * step ** (code - anchor - band_offset)
        values[f"vco.{code}.0.high"] = middle * (1 - (v_high - v_mid))
        values[f"vco.{code}.0.mid"] = middle
        values[f"vco.{code}.0.low"] = middle * (1 + (v_mid - v_low))
    # 10 to 38 uA, 18.1 uA at code 2
    for code in range(8):
        current = 10e-6 + 4.05e-6 * code
        for direction in ("up", "dn"):
            for level in ("high", "mid", "low"):
                values[f"pump.{direction}.{code}.{level}"] = current
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{key} {value:.9g}\n" for key, value in sorted(values.items())))


# SELF-CHECKING BENCH

def bench_build_command(directory, root=ROOT):
    # The C++ compile takes most of the bench's CPU time, and unoptimised code still
    # runs every case in under 20 s
    kit = kit_verilog()
    model = [pathlib.Path(root) / "model" / name for name in MODEL_FILES]
    for path in model:
        if not path.is_file():
            raise BenchError(f"model file {path} missing")
    return [tool("verilator"), "--binary", "--timing", "-O1", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
            "--timescale", "1ns/1ps", "-DFUNCTIONAL", "-DUNIT_DELAY=", "--top-module", "punvo_logic_bench",
            "--Mdir", str(pathlib.Path(directory) / "obj"), "-o", "punvo_logic_bench", "-CFLAGS", "-O0",
            str(kit["primitives"]), str(kit["sky130_fd_sc_hd"])] \
        + [str(path) for path in rtl_files(root)] + [str(path) for path in model] \
        + [str(pathlib.Path(root) / "tb" / "punvo_logic_bench.sv")]


def bench_results(text, group):
    """(cases, failures, [(case, passed)]) of one group's run; a missing case counts as a failure."""
    figures = parse_figures(text, ["cases", "failures"])
    results = re.findall(r"(?m)^result (\w+) (pass|fail)\s*$", text)
    if not re.search(r"(?m)^- \S+: Verilog \$finish|\$finish", text):
        raise BenchError(f"group {group} did not finish")
    if len(results) != figures["cases"]:
        raise BenchError(f"group {group}: {len(results)} results for {figures['cases']} cases")
    expected = CASES[group]
    named = [name for name, _ in results]
    missing = [name for name in expected if name not in named]
    failures = figures["failures"] + len(missing)
    if sum(1 for _, verdict in results if verdict == "fail") > figures["failures"]:
        raise BenchError(f"group {group}: more failed cases than failures")
    return figures["cases"], failures, [(name, verdict == "pass") for name, verdict in results] \
        + [(name, False) for name in missing]


def run_bench(directory, root=ROOT):
    """Every group of the self-checking bench; returns (cases, failures, results)."""
    code, text = execute(bench_build_command(directory, root), directory, "bench_build", timeout=900)
    executable = pathlib.Path(directory) / "obj" / "punvo_logic_bench"
    if code != 0 or not executable.exists():
        raise BenchError(f"bench build failed (see {directory}/bench_build.log)")
    anchor = table_band(2, root)
    cases = failures = 0
    results = []
    for group, offset, step, scale in GROUPS:
        path = pathlib.Path(directory) / f"model_{group}.txt"
        write_parameters(path, parameters(anchor, offset, step, scale))
        code, text = execute([str(executable), f"+group={group}", f"+band_offset={offset}",
                              f"+model_parameters={path}"], directory, f"bench_{group}")
        if code != 0:
            raise BenchError(f"bench group {group} exited with {code}")
        for line in text.splitlines():
            if line.startswith(("case ", "result ", "  ")):
                print("# " + line.strip())
        group_cases, group_failures, group_results = bench_results(text, group)
        cases += group_cases
        failures += group_failures
        results += group_results
    return cases, failures, results


def run_directory(directory):
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    code, text = execute(lint_command(), directory, "lint")
    warnings = lint_warnings(code, text)
    print(f"lint_warnings = {warnings}")

    code, text = execute([tool("yosys"), "-p", synthesis_script()], directory, "synth")
    cells = synthesis_cells(code, text)
    print(f"synth_cells = {cells}")

    code, text = execute(reset_command(directory), directory, "reset_build")
    if code != 0:
        raise BenchError(f"reset test build failed (see {directory}/reset_build.log)")
    code, text = execute([tool("vvp"), "-n", str(directory / "reset_test.vvp")], directory, "reset_test")
    if code != 0:
        raise BenchError(f"reset test exited with {code}")
    print(f"reset_unknown_outputs = {reset_unknowns(text)}")

    cases, failures, results = run_bench(directory)
    for name, passed in results:
        if not passed:
            print(f"# miss: {name}")
    print(f"cases = {cases}")
    print(f"failures = {failures + warnings}")


def run(corner):
    """Entry for punvo.characterise: the logic has no corner, so only the folder is used."""
    try:
        run_directory(corner.directory)
    except BenchError as error:
        raise spice.SimulationError(str(error)) from error


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="punvo.benches.logic")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    options = parser.parse_args(arguments)
    try:
        run_directory(options.directory)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
