"""Corner set-up and ngspice runs for the characterisation benches."""

import fnmatch
import math
import os
import pathlib
import re
import struct
import subprocess
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TOP = ROOT / "netlist" / "punvo_top.sp"

# kit cells that the benches and the top level use
KIT_CELLS = [
    "sky130_fd_sc_hd__buf_2",
    "sky130_fd_sc_hd__clkbuf_16",
    "sky130_fd_sc_hd__dfrtp_1",
    "sky130_fd_sc_hd__inv_1",
]

# signoff's ngspice start-up settings; development runs use the same so that they give the same figures
STARTUP = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

# name: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27.0, "typical", "typical"),
    "ss": ("ss", 1.71, 125.0, "high", "high"),
    "ff": ("ff", 1.89, -40.0, "low", "low"),
}


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    directory: pathlib.Path
    seed: str = ""
    startup: pathlib.Path = None   # folder of the .spiceinit for development runs


    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def from_environment():
    """The corner that signoff hands a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    environment = os.environ
    return Corner(
        name=environment["SIGNOFF_CORNER"],
        process=environment["SIGNOFF_PROCESS"],
        vdd=float(environment["SIGNOFF_VDD"]),
        temp=float(environment["SIGNOFF_TEMP"]),
        header=pathlib.Path(environment["SIGNOFF_HEADER"]),
        netlist=pathlib.Path(environment["SIGNOFF_NETLIST"]),
        directory=pathlib.Path(environment["SIGNOFF_DIR"]),
        seed=environment.get("SIGNOFF_SEED", ""),
    )


def _kit_subcircuits(names):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def development(name, directory, temp=None, vdd=None, res=None, cap=None):
    """A corner for runs outside signoff: models as signoff loads them, and every cell file.
    res and cap (low, typical or high) replace the corner's own passive corner."""
    process, supply, temperature, corner_res, corner_cap = CORNERS[name]
    temp = temperature if temp is None else temp
    vdd = supply if vdd is None else vdd
    res = corner_res if res is None else res
    cap = corner_cap if cap is None else cap
    for value in (res, cap):
        if value not in ("low", "typical", "high"):
            raise SimulationError(f"passive corner {value!r} is not low, typical or high")
    # absolute, because ngspice runs inside the folder and includes the header by its path
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    startup = directory / "startup"
    startup.mkdir(exist_ok=True)
    (startup / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = f"res_{res}__cap_{cap}"
    if not (kit / "rescap" / f"{rescap}.spice").is_file():
        raise SimulationError(f"the kit has no {rescap} corner")
    resistor = {"typical": "nom"}.get(res, res)
    capacitor = {"typical": "nom"}.get(cap, cap)
    lines = [
        f"* {name} temp={temp:g} res={res} cap={cap} (development run)",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{resistor}.spice",
        f".include {kit}/continuous/parameters_cap_{capacitor}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    header = directory / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = directory / "cells.spice"
    parts = [path.read_text() for path in sorted(CELLS.glob("*.sp"))]
    netlist.write_text("* cells (development run)\n" + "\n".join(parts) + "\n" + _kit_subcircuits(KIT_CELLS))
    return Corner(name, process, vdd, temp, header, netlist, directory, startup=startup)


# OPERATING POINT CHECK
# A converged operating point can still be non-physical: a kit resistor's body expression once
# settled with an internal node at -2343 V. No node of a DC solution of kit devices lies beyond a
# rail by more than leakage offsets, and a junction clamps near 0.5 V of forward bias, so 0.3 V
# beyond a rail marks a solution that no device holds there.
RAIL_MARGIN = 0.3
BENCH_NUMBERS = ("band_code", "code")     # bench nodes that carry a band or pump code in volts
NUMBERS = re.compile(r"^\*\s*numbers, not voltages:(.*)$", re.M | re.I)
MARKER = "rails check: {} done"
CHANGES = ("alter", "altermod", "alterparam", "reset", "option", "options", "source", "mc_source")
OWN_POINT = ("ac", "noise", "pz", "tf", "sens", "disto", "sp")
ANALYSES = ("op", "dc", "tran") + OWN_POINT


def with_operating_points(deck, points_name):
    """The deck with every op and dc result appended to points_name and a marker after every
    tran, whose initial solution ngspice prints. An analysis that solves its own operating point
    without keeping it (ac, noise) gets an op of its own circuit before it, unless the deck
    already ran one since the circuit last changed."""
    lines = []
    inside = False
    checked = False
    for line in deck.splitlines():
        words = line.split()
        if inside and words and words[0].lower() in OWN_POINT and not checked:
            lines += ["op", *written(points_name, "op")]
            checked = True
        lines.append(line)
        word = words[0].lower() if words else ""
        if word == ".control":
            inside = True
            continue
        if word == ".endc":
            inside = False
            continue
        if not inside:
            if word.lstrip(".") in ANALYSES and word.startswith("."):
                raise SimulationError(f"{word} outside the control section: its operating point is not checked")
            continue
        if word in ("op", "dc"):
            lines += written(points_name, word)
            checked = checked or word == "op"
        elif word == "tran":
            if "uic" in (value.lower() for value in words[1:]):
                raise SimulationError("tran with uic prints no initial solution to check")
            lines.append(f"echo \"{MARKER.format('tran')}\"")
        elif word in CHANGES:
            checked = False
    return "\n".join(lines) + "\n"


def written(points_name, analysis):
    return ["set appendwrite", f"write {points_name}", "unset appendwrite", f"echo \"{MARKER.format(analysis)}\""]


def numbers(deck):
    """Node patterns that carry numbers rather than voltages: the bench's own and those that the
    deck names in a comment line '* numbers, not voltages: NODE ...'."""
    patterns = list(BENCH_NUMBERS)
    for match in NUMBERS.finditer(deck):
        patterns += match.group(1).lower().split()
    return patterns


def initial_solutions(text):
    """Node voltages of each tran's initial solution, in the order the markers close them."""
    solutions = []
    table = None
    pending = []
    lines = iter(text.splitlines())
    for line in lines:
        stripped = line.strip()
        if stripped == "Initial Transient Solution":
            header = [next(lines, "").strip() for _ in range(4)]
            if not (set(header[0]) == {"-"} and header[1] == "" and header[2].split() == ["Node", "Voltage"]):
                raise ValueError("initial transient solution has no node table")
            table = {}
            pending.append(table)
        elif table is not None:
            if not stripped:
                if not table:
                    raise ValueError("initial transient solution is empty")
                table = None
                continue
            tokens = stripped.split()
            try:
                value = float(tokens[1]) if len(tokens) == 2 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"initial transient solution does not parse: {stripped!r}")
            table[tokens[0].lower()] = value
        elif stripped == MARKER.format("tran"):
            if len(pending) != 1:
                raise ValueError(f"a tran printed {len(pending)} initial solutions, expected one")
            solutions.append(pending.pop())
    if table is not None or pending:
        raise ValueError("an initial transient solution without its tran")
    return solutions


def raw_points(path):
    """Node voltages of each point of each plot in an ngspice raw file, binary or ascii."""
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        names, count, variables, kinds = [], None, None, []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise ValueError(f"{path.name}: header ends early")
            line = data[position:end].decode("latin-1").strip()
            position = end + 1
            if line.startswith("Flags:") and "complex" in line:
                raise ValueError(f"{path.name}: complex plot")
            elif line.startswith("No. Variables:"):
                variables = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                count = int(line.split(":")[1])
            elif line == "Variables:":
                for _ in range(variables or 0):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise ValueError(f"{path.name}: variable line does not parse")
                    names.append(fields[1].lower())
                    kinds.append(fields[2].lower())
            elif line in ("Binary:", "Values:"):
                break
        if not variables or count is None or len(names) != variables:
            raise ValueError(f"{path.name}: plot header incomplete")
        if line == "Binary:":
            size = 8 * variables * count
            if position + size > len(data):
                raise ValueError(f"{path.name}: data ends early")
            values = struct.unpack(f"<{variables * count}d", data[position:position + size])
            position += size
        else:
            values = []
            while len(values) < variables * count:
                end = data.find(b"\n", position)
                if end < 0:
                    raise ValueError(f"{path.name}: data ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if fields:
                    values.append(float(fields[-1]))
            while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
                position += 1
        plot = []
        for index in range(count):
            row = values[index * variables:(index + 1) * variables]
            plot.append({name[2:-1] if name.startswith("v(") else name: value
                         for name, kind, value in zip(names, kinds, row) if kind == "voltage"})
        plots.append(plot)
    return plots


def check_rails(text, points_path, vdd, patterns=BENCH_NUMBERS):
    """Raise ValueError for an operating point with a node beyond a rail by more than RAIL_MARGIN,
    or for one that is missing or does not parse."""
    solutions = [("tran", index + 1, table) for index, table in enumerate(initial_solutions(text))]
    expected = sum(text.count(MARKER.format(word)) for word in ("op", "dc"))
    if expected:
        if not points_path.is_file():
            raise ValueError(f"{points_path.name} missing")
        plots = raw_points(points_path)
        if len(plots) != expected:
            raise ValueError(f"{points_path.name} holds {len(plots)} op and dc results, expected {expected}")
        solutions += [("op or dc", index + 1, table) for index, plot in enumerate(plots) for table in plot]
    for analysis, index, table in solutions:
        if not table:
            raise ValueError(f"{analysis} {index}: no node voltages")
        for node, value in table.items():
            if "#" in node or any(fnmatch.fnmatchcase(node, pattern) for pattern in patterns):
                continue
            if not math.isfinite(value) or not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
                raise ValueError(f"{analysis} {index}: operating point puts {node} at {value:g} V, off the rails")


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(corner, deck, name, timeout=None):
    """Run one deck in the corner's folder; return the 'name = value' lines it printed."""
    path = corner.directory / f"{name}.sp"
    points = corner.directory / f"{name}.op.raw"
    if points.exists():
        points.unlink()
    path.write_text(with_operating_points(deck, points.name))
    log = corner.directory / f"{name}.log"
    environment = None
    if corner.startup is not None:
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(corner.startup))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.directory, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    # a failed gmin or source stepping that a later stepping completes is no failure
    checked = re.sub(r"^Warning: (Dynamic gmin|True gmin|gmin|source) stepping failed\n"
                     r"(?=(?:.*\n)*?Note: .*stepping completed)", "", text, flags=re.M)
    # so is the pause of a deck's own stop command, which the deck resumes. ngspice sometimes reports
    # the pause as too many iterations, and the resumed run goes on from the last accepted point.
    if re.search(r"^\s*stop\s+(when|after)\b", deck, re.M | re.I):
        checked = re.sub(r"^\d+ : condition met: stop .*\ndoAnalyses: (pause requested|Too many iterations without "
                         r"convergence)\n\n?(tran )?simulation interrupted\n", "", checked, flags=re.M)
    # so is an expression driven out of range by a trial solution of that search
    checked = re.sub(r"^Error: .* out of range for .*\n\s+in line .*\n"
                     r"(?=(?:.*\n)*?Note: .*stepping completed)", "", checked, flags=re.M)
    # When every stepping fails, ngspice falls back to a transient operating point and drops the .ic
    # values without an error, and a stepping of a later analysis can still complete.
    for pattern in (r"^Error", r"[Ee]rror:", r"failed", r"Simulation interrupted", r"doAnalyses:",
                    r"(?i)transient op"):
        hit = re.search(pattern, checked, re.M)
        if hit:
            line = checked[checked.rfind("\n", 0, hit.start()) + 1:checked.find("\n", hit.start())]
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    try:
        check_rails(result.stdout, points, corner.vdd, numbers(deck))
    except ValueError as error:
        raise SimulationError(f"{name}: {error} (see {log})") from error
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
