"""Corner set-up and ngspice runs for the characterisation benches."""

import os
import pathlib
import re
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


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(corner, deck, name, timeout=None):
    """Run one deck in the corner's folder; return the 'name = value' lines it printed."""
    path = corner.directory / f"{name}.sp"
    path.write_text(deck)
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
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
