import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

from punvo import blocks, measure, model, spice

# LOOP
TARGET = 800e6
DIVIDE = 16
N_SELECT = 2                   # n_sel for N = 16
REFERENCE_PERIOD = 20e-9
REFERENCE_EDGE = 200e-12
REFERENCE_DELAY = 10e-9        # first reference edge of the settling run
SETTLED_CYCLES = 20            # judged at the end of a run
TOLERANCE = 20e-12             # spread of the settled edge offsets
SETTLE_BAND = 50e-12           # settled once every later offset stays this close to the final one
SLOPE_RANGE = (0.5, 2.0)       # measured over expected slope, pump and ring

# SETTLING RUN
EARLY_CYCLES = 160             # burst edges that leave the sequencer a few cycles before RELEASE
RELEASE_EDGE = 5               # reference edge, from 0, that the RTL releases the PFD on after that burst
PHASE_ERROR = -0.3             # feedback edge at release, in reference cycles; negative is early
SETTLING_STOP = 3.5e-6
SETTLING_STEP = 500e-12        # largest step; the edges set the step near them

# TRANSISTOR RUN
TRANSISTOR_CYCLES = 10
TRANSISTOR_LOOKS = (30e-9, 50e-9)   # PFD in reset; two feedback edges, as the counter's first cycle is short
TRANSISTOR_LEAD = 300e-12      # reference early at the first compared edge
TRANSISTOR_STEP = 25e-12
SEGMENT_CODES = 8              # the tail DAC switches a load segment every eight codes
SET_BY_IC = ("xtop.vctrl_wells", "xtop.xvco.stage1_p", "xtop.xvco.stage1_n", "xtop.xfilter.zero")

# HOT AND FAST CROSSING
HOT_FAST_INSIDE = 5e-3         # lock point above the lower comparator's rising trip, so it starts clear
HOT_FAST_STOP = 2e-6
HOT_FAST_EARLY = 170           # past RELEASE before the first reference edge
HOT_FAST_BURST = 4e-12         # burst period, so PRESET holds for 0.4 ns and barely moves V_ctrl
BURST_PERIOD = 30e-12

# BANDS AND WELLS
BEYOND = 0.020                 # last band segment below the lower falling trip
SEGMENTS = (10e-9, 16e-9, 22e-9, 28e-9)   # ends of V_H, V_mid, V_L and beyond
MEASURED = 4e-9                # tail of each segment that is measured
EMISSION = 1.3632              # kit junction emission coefficient of the p+ to n-well diode
BOLTZMANN_EV = 8.617e-5
EMISSION_LIMIT = 1000.0        # a current nearly linear in bias

DECKS = spice.ROOT / "benches"
BEHAVIOURAL = DECKS / "behavioural.sp"
WRAPPER = spice.ROOT / "tb" / "cosim" / "punvo_logic_cosim.sv"
TABLES_DUMP = spice.ROOT / "tb" / "cosim" / "punvo_tables_dump.sv"
RTL_LIST = spice.ROOT / "rtl" / "punvo_logic.f"


# DECKS

def _instances(lines):
    """(first line, last line, subcircuit) of each x instance, continuation lines included."""
    found = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
        words = " ".join(lines[index:last + 1]).replace("+", " ").split()
        cell = [word for word in words[1:] if "=" not in word][-1]
        found.append((index, last, cell.lower()))
    return found


def derive_top(text, name, keep, required, extra=()):
    """punvo_top renamed to name, with only the x instances of the cells in keep (wire loads
    stay), and the extra lines added. Every cell in required must be there."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+punvo_top\s", line, re.I)]
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1:
        raise ValueError("top netlist: expected one punvo_top subcircuit")
    dropped = set()
    cells = set()
    nodes = set()
    for first, last, cell in _instances(lines):
        cells.add(cell)
        if cell not in keep:
            dropped.update(range(first, last + 1))
        else:
            words = " ".join(lines[first:last + 1]).replace("+", " ").split()
            nodes.update(word.lower() for word in words[1:-1] if "=" not in word)
    # a wire load on a net that no kept block touches would float
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower().startswith("c") and \
                not {tokens[1].lower(), tokens[2].lower()} & (nodes - {"vss", "vdd", "0"}):
            dropped.add(index)
    missing = set(required) - cells
    if missing:
        raise ValueError("top netlist: no " + ", ".join(sorted(missing)))
    result = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index == header[0]:
            line = re.sub(r"punvo_top", name, line, count=1)
        if index == ends[0]:
            result += list(extra)
            line = f".ends {name}"
        result.append(line)
    return "\n".join(result) + "\n"


SETTLING_BLOCKS = ("punvo_bias", "punvo_vtoi", "punvo_window", "punvo_pfd", "punvo_pump", "punvo_filter")
BAND_LEFT_OUT = ("punvo_pfd", "punvo_pump", "punvo_filter", "punvo_counter", "punvo_vtoi")
OSCILLATOR = (
    "",
    "* FITTED OSCILLATOR AND DIVIDERS",
    "xoscillator vctrl band0 band1 band2 band3 band4 nsel0 nsel1 fb_clk vdd vss punvo_oscillator_fitted",
    "+ band={fit_band} f_below={fit_f_below} f_lock={fit_f_lock} f_above={fit_f_above}",
    "+ k_below={fit_k_below} k_lock={fit_k_lock} k_above={fit_k_above} vfb_mid={fit_vfb_mid}",
    f"+ i_sat={{fit_i_sat}} n_well={{fit_n_well}} f_base={TARGET:g} phase0={{fit_phase0}}",
)


def settling_top(text):
    """punvo_top_settling: the bias, V-to-I, window, PFD, pump and filter of the top with its wire
    loads, and the fitted oscillator in place of everything else. The oscillator reads the band
    code, so the tail DAC's legs give way to the five band bits in the port list."""
    derived = derive_top(text, "punvo_top_settling", SETTLING_BLOCKS, SETTLING_BLOCKS, OSCILLATOR)
    header = re.match(r"\.subckt punvo_top_settling\b.*?\n(?!\+)", derived, re.S | re.I)
    legs = " ".join(f"leg{leg}" for leg in range(1, 32))
    if not header or re.sub(r"\s*\n\+\s*", " ", header.group(0)).count(legs) != 1:
        raise ValueError("top netlist: the port list has no leg1 to leg31 in order")
    ports = re.sub(r"\s*\n\+\s*", " ", header.group(0).rstrip("\n"))
    ports = ports.replace(legs, "band0 band1 band2 band3 band4")
    return ports + "\n" + derived[header.end():]


def bands_top(text):
    """punvo_top_bands: the top without PFD, pump, filter, V-to-I and counter, so the ring,
    its bias and replica see their own loads and V_ctrl is driven by the bench. The ring's
    V_ctrl pin goes through vwells, so that the window's input filter current is left out
    of the wells' current."""
    cells = {cell for _, _, cell in _instances(text.splitlines())}
    lines = derive_top(text, "punvo_top_bands", cells - set(BAND_LEFT_OUT), ("punvo_vco", "punvo_bias")).splitlines()
    rings = [(first, last) for first, last, cell in _instances(lines) if cell == "punvo_vco"]
    if len(rings) != 1:
        raise ValueError(f"top netlist: {len(rings)} rings")
    first, last = rings[0]
    for index in range(first, last + 1):
        lines[index] = re.sub(r"(?<=\s)vctrl(?=\s)", "vctrl_wells", lines[index])
    if "vctrl_wells" not in "\n".join(lines[first:last + 1]):
        raise ValueError("top netlist: the ring has no vctrl pin")
    lines.insert(len(lines) - 1, "vwells vctrl vctrl_wells 0")
    return "\n".join(lines) + "\n"


# LOGIC

def _tool(command, directory):
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise spice.SimulationError(f"{command[0]} not found") from error
    if result.returncode != 0:
        raise spice.SimulationError(f"{command[0]} exit {result.returncode}: {result.stderr.strip()[:400]}")
    return result.stdout


def rtl_sources():
    if not RTL_LIST.is_file():
        raise spice.SimulationError(f"{RTL_LIST} missing: no RTL for the settling run")
    sources = [spice.ROOT / line.strip() for line in RTL_LIST.read_text().splitlines()
               if line.strip() and not line.strip().startswith(("#", "//"))]
    for source in sources:
        if not source.is_file():
            raise spice.SimulationError(f"{source} missing")
    return sources


def kit_verilog():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise spice.SimulationError(f"{path} missing")
    return files


def compile_logic(corner, override=-1):
    """logic.vvp in the corner's folder: the RTL behind the d_cosim wrapper."""
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "punvo_logic_cosim",
               f"-Ppunvo_logic_cosim.OVERRIDE_BAND={int(override)}",
               "-o", "logic.vvp", *map(str, rtl_sources()), str(WRAPPER), *map(str, kit_verilog())]
    _tool(command, corner.directory)
    return corner.directory / "logic.vvp"


def parse_tables(text):
    """(preset band for N = 16, {band: pump code}) from the tables dump."""
    preset = None
    codes = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(preset_band|pump_code_(\d+))\s*=\s*(\d+)\s*", line)
        if not match:
            raise ValueError(f"tables dump: does not parse: {line!r}")
        if match.group(2) is None:
            preset = int(match.group(3))
        else:
            codes[int(match.group(2))] = int(match.group(3))
    if preset is None or sorted(codes) != list(range(32)):
        raise ValueError("tables dump: preset band or a pump code missing")
    if not 0 <= preset <= 31 or any(not 0 <= code <= 7 for code in codes.values()):
        raise ValueError("tables dump: value out of range")
    return preset, codes


def tables(corner):
    sources = [spice.ROOT / "rtl" / "punvo_tables.sv", TABLES_DUMP]
    for source in sources:
        if not source.is_file():
            raise spice.SimulationError(f"{source} missing")
    _tool(["iverilog", "-g2012", "-s", "punvo_tables_dump", "-o", "tables.vvp", *map(str, sources)],
          corner.directory)
    return parse_tables(_tool(["vvp", "-n", "tables.vvp"], corner.directory))


# BANDS

def analyse_band(data, vdd):
    """Ring frequency at V_H, V_mid, V_L and beyond, and the mean current from V_ctrl at the
    last three, over whole ring periods of each segment's tail."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError("band data: expected time, clock, V_ctrl and current")
    time, clock, _, current = measure.unique_times(*data.T)
    if time[-1] < SEGMENTS[-1] - 1e-12:
        raise ValueError(f"band data ends at {time[-1] * 1e9:.2f} ns")
    frequencies, currents = [], []
    running = True
    for end in SEGMENTS:
        inside = (time >= end - MEASURED) & (time <= end)
        edges = measure.crossings(time[inside], clock[inside], vdd / 2, "rise")
        if edges.size < 2:
            running = False
            frequencies.append(float("nan"))
            currents.append(float("nan"))
            continue
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        window_time = np.concatenate(([edges[0]], time[(time > edges[0]) & (time < edges[-1])], [edges[-1]]))
        values = np.interp(window_time, time, current)
        area = np.sum(np.diff(window_time) * (values[:-1] + values[1:]) / 2)
        currents.append(float(area / (edges[-1] - edges[0])))
    return {"f_high_v": frequencies[0], "f_mid": frequencies[1], "f_low_v": frequencies[2],
            "f_beyond": frequencies[3], "current_mid": currents[1], "current_beyond": currents[3],
            "oscillates": running}


def operating_point(log_path):
    """Node voltages of the first initial transient solution in a run's log."""
    solutions = spice.initial_solutions(log_path.read_text())
    if not solutions:
        raise ValueError(f"{log_path.name}: no operating point")
    return solutions[0]


def write_hints(path, solution=None, skip=()):
    """A .nodeset of every node inside the IP from a converged operating point, or no hint."""
    lines = ["* no operating point hint"]
    if solution:
        nodes = [f"v({node})={value:.6g}" for node, value in sorted(solution.items())
                 if node.startswith("xtop.") and "#" not in node and node not in skip]
        lines = [("+ " if index else ".nodeset ") + " ".join(nodes[index:index + 6])
                 for index in range(0, len(nodes), 6)]
    path.write_text("\n".join(lines) + "\n")
    return path


def band_log(corner, code):
    return corner.directory / f"loop_bands_{code}.log"


def band_rows(corner, trips, first, count):
    """Each code in a run of its own. A code starts from the operating point of the nearest code
    already solved in its own load segment, and from nothing when there is none. A code that fails
    that way runs again the other way, from nothing or from the nearest solved code, because the
    solver finds some codes at ff only from a neighbour's operating point. A neighbour across a
    segment boundary once stalled it for minutes, so that is the last resort."""
    first = max(0, min(31, first))
    count = max(1, min(count, 32 - first))
    codes = list(range(first, first + count))
    for code in codes:
        for path in (corner.directory / f"band_{code}", band_log(corner, code)):
            if path.exists():
                path.unlink()
    (corner.directory / "bands_top.sp").write_text(bands_top(spice.TOP.read_text()))
    solved = {int(match.group(1)) for match in (re.fullmatch(r"loop_bands_(\d+)\.log", path.name)
                                                for path in corner.directory.glob("loop_bands_*.log")) if match}

    def nearest(code, candidates):
        return min(sorted(candidates), key=lambda other: abs(code - other), default=None)

    failed = []
    for code in codes:
        hint = nearest(code, [other for other in solved if other // SEGMENT_CODES == code // SEGMENT_CODES])
        try:
            band_run(corner, trips, code, hint)
            solved.add(code)
        except spice.SimulationError:
            failed.append((code, hint))
    for code, hint in failed:
        if hint is None and not solved:
            raise spice.SimulationError(f"no band run found its operating point among codes {codes}")
        band_run(corner, trips, code, nearest(code, solved) if hint is None else None)
        solved.add(code)
    rows = {}
    for code in range(first, first + count):
        row = analyse_band(measure.read_wrdata(corner.directory / f"band_{code}"), corner.vdd)
        row["code"] = code
        rows[code] = row
    return rows


def band_run(corner, trips, code, hint=None):
    """One code's band run, from the operating point of code hint when given. A failed run's log
    is kept beside, so that no later run takes its hint from it."""
    solution = operating_point(band_log(corner, hint)) if hint is not None else None
    hints = write_hints(corner.directory / f"loop_bands_{code}_hints.sp", solution, SET_BY_IC)
    values = {"v_high": trips["v_high_rise"], "v_mid": trips["v_mid"], "v_low": trips["v_low_fall"],
              "v_beyond": trips["v_low_fall"] - BEYOND, "first": code, "count": 1}
    files = {"bands_top.sp": corner.directory / "bands_top.sp", "hints.sp": hints}
    try:
        spice.run(corner, blocks.fill_deck(DECKS / "loop_bands.sp", corner, values, files), f"loop_bands_{code}")
    except spice.SimulationError:
        if band_log(corner, code).exists():
            band_log(corner, code).replace(corner.directory / f"loop_bands_{code}_failed.log")
        raise


def neighbours(band):
    return [code for code in (band - 1, band, band + 1) if 0 <= code <= 31]


def predicted_band(running):
    """Code whose V_mid frequency is nearest the target, from the band step of the measured rows;
    one code past them when their step is not known."""
    codes = sorted(row["code"] for row in running)
    middle = {row["code"]: row["f_mid"] for row in running}
    below = middle[codes[-1]] < TARGET
    if len(codes) > 1 and middle[codes[-1]] > middle[codes[0]] > 0:
        ratio = (middle[codes[-1]] / middle[codes[0]]) ** (1 / (codes[-1] - codes[0]))
        near = codes[-1] if below else codes[0]
        return near + round(math.log(TARGET / middle[near]) / math.log(ratio))
    return codes[-1] + 1 if below else codes[0] - 1


def find_lock_band(corner, trips, start, measure_rows=band_rows, tries=6):
    """The band that holds the target nearest its V_mid, with its neighbours measured, searched
    outward from start."""
    rows = {}
    first, count = start - 1, 3
    for _ in range(tries):
        rows.update(measure_rows(corner, trips, first, count))
        running = [row for row in rows.values() if row["oscillates"]]
        try:
            band = lock_point(running)
        except ValueError:
            band = None
        if band is not None:
            missing = [code for code in neighbours(band) if code not in rows]
            if not missing:
                return band, rows
            # a band at the edge of a wide window may hold the target far from the nearest one
            predicted = predicted_band(running)
            if 0 <= predicted <= 31 and predicted not in rows:
                missing = [code for code in neighbours(predicted) if code not in rows]
            first, count = min(missing), max(missing) - min(missing) + 1
            continue
        if running and all(max(row["f_high_v"], row["f_low_v"]) < TARGET for row in running):
            first, count = max(max(rows) + 1, predicted_band(running) - 1), 3
        elif running and all(min(row["f_high_v"], row["f_low_v"]) > TARGET for row in running):
            first, count = min(min(rows) - 1, predicted_band(running) + 1) - 2, 3
        else:
            break
        if first > 31 or first + count <= 0:
            break
    raise ValueError(f"no band holds {TARGET / 1e6:g} MHz among codes {sorted(rows)}")


# LOCK POINT

def lock_point(table, target=TARGET):
    """Band whose V_mid frequency is nearest the target, among the bands that hold it."""
    candidates = []
    for row in table:
        if not row["oscillates"]:
            continue
        if not all(math.isfinite(row[name]) and row[name] > 0 for name in ("f_high_v", "f_mid", "f_low_v")):
            raise ValueError(f"code {row['code']}: frequency missing")
        low = min(row["f_high_v"], row["f_low_v"])
        high = max(row["f_high_v"], row["f_low_v"])
        if low <= target <= high:
            candidates.append((abs(math.log(target / row["f_mid"])), row["code"]))
    if not candidates:
        raise ValueError(f"no band holds {target / 1e6:g} MHz inside the window")
    return min(candidates)[1]


def _quadratic(row, trips):
    levels = [trips["v_high_rise"], trips["v_mid"], trips["v_low_fall"]]
    frequencies = [row["f_high_v"], row["f_mid"], row["f_low_v"]]
    return np.polyfit(levels, frequencies, 2), levels


def control_voltage(row, trips, target=TARGET):
    fit, levels = _quadratic(row, trips)
    fit[-1] -= target
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9
             and levels[2] - 1e-3 <= root.real <= levels[0] + 1e-3]
    if len(roots) != 1:
        raise ValueError(f"code {row['code']}: {len(roots)} control voltages give the target")
    return float(roots[0])


def local_gain(row, trips, v_ctrl):
    """Hz per volt of forward bias (positive when lower V_ctrl is faster) at v_ctrl."""
    fit, _ = _quadratic(row, trips)
    return float(-(2 * fit[0] * v_ctrl + fit[1]))


def chord_gain(row, trips):
    return (row["f_low_v"] - row["f_high_v"]) / (trips["v_high_rise"] - trips["v_low_fall"])


def well_fit(temp, points):
    """(saturation current, emission coefficient) of the wells' diode law from (forward bias,
    current) pairs. Two currents that rise with bias no faster than a junction are met exactly.
    Otherwise the kit's emission coefficient is kept and the law is scaled to the larger
    current, because at low temperature the measured current is mostly leakage that does not
    follow the law."""
    thermal = BOLTZMANN_EV * (temp + 273.15)
    if not points:
        raise ValueError("no well current")
    for bias, current in points:
        if not (math.isfinite(bias) and math.isfinite(current)) or bias <= 0:
            raise ValueError("well current or bias missing")
    if len(points) == 2:
        (low_bias, low), (high_bias, high) = sorted((bias, abs(current)) for bias, current in points)

        def excess(emission):
            return math.expm1(high_bias / (emission * thermal)) / math.expm1(low_bias / (emission * thermal)) \
                - high / low

        if 0 < low < high and high_bias > low_bias and excess(EMISSION) >= 0 > excess(EMISSION_LIMIT):
            small, large = EMISSION, EMISSION_LIMIT
            for _ in range(200):
                middle = math.sqrt(small * large)
                small, large = (middle, large) if excess(middle) > 0 else (small, middle)
            emission = math.sqrt(small * large)
            return low / math.expm1(low_bias / (emission * thermal)), emission
    scales = [abs(current) / math.expm1(bias / (EMISSION * thermal)) for bias, current in points]
    return max(scales), EMISSION


def oscillator_fit(rows, band, trips, vdd, temp, v_lock=None):
    """Deck values of the fitted oscillator: the lock band's law passes through the target at
    the lock point with the measured local gain, its neighbours keep their own."""
    row = rows[band]
    if v_lock is None:
        v_lock = control_voltage(row, trips)
    gain = local_gain(row, trips, v_lock)
    if not gain > 0:
        raise ValueError(f"code {band}: the ring does not speed up as V_ctrl falls")
    f_lock = TARGET + gain * (v_lock - trips["v_mid"])
    values = {"fit_band": band, "fit_f_lock": f_lock, "fit_k_lock": gain,
              "fit_vfb_mid": vdd - trips["v_mid"]}
    for side, code in (("below", band - 1), ("above", band + 1)):
        other = rows.get(code)
        if other is None or not other["oscillates"]:
            values[f"fit_f_{side}"], values[f"fit_k_{side}"] = f_lock, gain
        else:
            values[f"fit_f_{side}"], values[f"fit_k_{side}"] = other["f_mid"], chord_gain(other, trips)
    points = [(vdd - trips["v_mid"], row["current_mid"]),
              (vdd - trips["v_low_fall"] + BEYOND, row["current_beyond"])]
    saturation, values["fit_n_well"] = well_fit(temp, points)
    # vwells reads current into the wells; a forward-biased well drives current out into V_ctrl
    larger = max((current for _, current in points), key=abs)
    values["fit_i_sat"] = saturation if larger <= 0 else -saturation
    return values, v_lock, gain


def initial_phase(frequency, edge_time):
    """phase0 in oscillator cycles that puts a feedback edge at edge_time."""
    return float(-(frequency * edge_time) % DIVIDE)


# SETTLING RUN

def read_vectors(data_path, count):
    """Time and the written vectors, with repeated time points dropped."""
    pairs = measure.columns(data_path, count)
    return measure.unique_times(pairs[0][0], *[value for _, value in pairs])


def settle_time(reference_edges, offsets, final):
    outside = np.nonzero(np.abs(offsets - final) > SETTLE_BAND)[0]
    if outside.size == 0:
        return float(reference_edges[0])
    if outside[-1] + 1 < reference_edges.size:
        return float(reference_edges[outside[-1] + 1])
    return float("nan")


def analyse_settling(corner, data_path, stop):
    time, reference, feedback, control, _, high, low, enable, _, zero = read_vectors(data_path, 9)
    half = corner.vdd / 2
    released = measure.crossings(time, enable, half, "rise")
    if released.size != 1:
        raise ValueError(f"pfd_en rose {released.size} times, expected once")
    release = float(released[0])
    reference_edges = measure.crossings(time, reference, half, "rise")
    feedback_edges = measure.crossings(time, feedback, half, "rise")
    # compared edges only: after release, and with their feedback edge inside the run
    reference_edges = reference_edges[(reference_edges > release) & (reference_edges < stop - REFERENCE_PERIOD / 2)]
    if reference_edges.size < SETTLED_CYCLES:
        raise ValueError(f"{reference_edges.size} reference edges after release, need {SETTLED_CYCLES}")
    is_locked = measure.locked(reference_edges, feedback_edges, SETTLED_CYCLES, REFERENCE_PERIOD, TOLERANCE)
    settled = time > reference_edges[-SETTLED_CYCLES]
    active = time > release
    comparators_clear = bool(np.all(high[settled] < half) and np.all(low[settled] < half))
    error = measure.static_phase_error(reference_edges, feedback_edges, SETTLED_CYCLES)
    offsets = measure.edge_offsets(reference_edges, feedback_edges)
    settle = settle_time(reference_edges, offsets, error)
    return {
        "locked": int(is_locked and comparators_clear),
        "static_phase_error_ps": error * 1e12,
        "initial_phase_error_ps": offsets[0] * 1e12,
        "settle_us": (settle - release) * 1e6,
        "v_ctrl": float(np.mean(control[settled])),
        "v_ctrl_max": float(np.max(control[active])),
        "v_ctrl_min": float(np.min(control[active])),
        "release_us": release * 1e6,
        "release_v_ctrl": float(np.interp(release, time, control)),
        "release_zero": float(np.interp(release, time, zero)),
        "edges": reference_edges,
        "offsets": offsets,
    }


def settling_run(corner, trips, values, v_start, phase_error, early, override, stop, name="settling",
                 burst_period=BURST_PERIOD):
    """The settling run under the RTL; values are the fitted oscillator's."""
    compile_logic(corner, override)
    (corner.directory / "settling_top.sp").write_text(settling_top(spice.TOP.read_text()))
    reference_edge = REFERENCE_DELAY + REFERENCE_EDGE / 2 + (RELEASE_EDGE + 1) * REFERENCE_PERIOD
    if early >= HOT_FAST_EARLY:
        reference_edge = REFERENCE_DELAY + REFERENCE_EDGE / 2
    start = values["fit_f_lock"] + values["fit_k_lock"] * (corner.vdd - v_start - values["fit_vfb_mid"])
    values = dict(values, ref_delay=REFERENCE_DELAY, early=early, burst_period=burst_period, v_start=v_start,
                  stop=stop, step=SETTLING_STEP,
                  fit_phase0=initial_phase(start, reference_edge + phase_error * REFERENCE_PERIOD))
    files = {"behavioural.sp": BEHAVIOURAL, "settling_top.sp": corner.directory / "settling_top.sp"}
    deck = blocks.fill_deck(DECKS / "loop_settling.sp", corner, values, files).replace("settling.data", f"{name}.data")
    spice.run(corner, deck, name)
    return analyse_settling(corner, corner.directory / f"{name}.data", stop)


# PUMP AND FILTER

def pump_and_filter(corner, trips, v_ctrl, code):
    """Pump current of the code at v_ctrl and at V_H, V_mid and V_L, the filter capacitors, and
    R, C1 and C2 fitted to the filter's impedance."""
    data_path = corner.directory / "loop_filter.data"
    if data_path.exists():
        data_path.unlink()
    values = {"v_ctrl": v_ctrl, "v_mid": trips["v_mid"], "level_high": trips["v_high_rise"],
              "level_mid": trips["v_mid"], "level_low": trips["v_low_fall"]}
    values.update({f"icp{index}": bit for index, bit in enumerate(blocks.bits(code, 3))})
    figures = spice.run(corner, blocks.fill_deck(DECKS / "loop_pump.sp", corner, values), "loop_pump")
    levels = ("high", "mid", "low")
    names = ["pump_up_a", "pump_dn_a", "filter_total_f", "filter_c2_f"]
    names += [f"pump_{mode}_{level}_a" for mode in ("up", "dn") for level in levels]
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise ValueError(f"pump and filter run: {name} missing")
    up, down = figures["pump_up_a"], figures["pump_dn_a"]
    window_levels = {mode: [figures[f"pump_{mode}_{level}_a"] for level in levels] for mode in ("up", "dn")}
    if min(up, down, *window_levels["up"], *window_levels["dn"]) <= 0:
        raise ValueError("pump current is not positive")
    c2 = figures["filter_c2_f"]
    c1 = figures["filter_total_f"] - c2
    if not (c1 > 0 and c2 > 0):
        raise ValueError("filter capacitance is not positive")
    (frequency, real), (_, imaginary) = measure.columns(data_path, 2)
    resistor, fit_c1, fit_c2 = model.filter_fit(frequency, real + 1j * imaginary)
    return {"up": up, "down": down, "current": (up + down) / 2, "c1": c1, "c2": c2,
            "window": {(code, mode): window_levels[mode] for mode in ("up", "dn")},
            "filter": (resistor, fit_c1, fit_c2)}


# TRANSISTOR RUN

def charge_slope(time, control, capacitor, reference, feedback, c1, c2):
    """Charge into the filter per reference cycle against that cycle's edge offset.

    The charge of cycle k is read between the mid-points of the reference periods on either
    side of its edges, from both capacitors. The slope is minus the pump current when the
    pump corrects in the right sense: a late feedback edge gives UP, which takes charge off.
    """
    middles = reference[:-1] + REFERENCE_PERIOD / 2
    first = np.interp(middles, time, capacitor)
    second = np.interp(middles, time, control)
    charge = c1 * np.diff(first) + c2 * np.diff(second)
    offsets = measure.edge_offsets(reference[1:-1], feedback)
    if not np.all(np.isfinite(charge)):
        raise ValueError("filter voltage missing at a reference mid-point")
    if offsets.size < 3:
        raise ValueError(f"{offsets.size} compared cycles, need 3")
    slope, intercept = np.polyfit(offsets, charge, 1)
    return slope, intercept, offsets, charge


def ring_slope(time, control, feedback):
    """Feedback period against the mean V_ctrl over that period, seconds per volt. It is
    positive when the ring slows as V_ctrl rises."""
    feedback = np.sort(np.asarray(feedback, dtype=float))
    if feedback.size < 4:
        raise ValueError(f"{feedback.size} feedback edges, need 4")
    periods = np.diff(feedback)
    levels = []
    for start, end in zip(feedback[:-1], feedback[1:]):
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        values = np.interp(grid, time, control)
        levels.append(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2) / (end - start))
    levels = np.array(levels)
    if np.ptp(levels) < 1e-6:
        raise ValueError("V_ctrl did not move: no ring slope")
    slope, _ = np.polyfit(levels, periods, 1)
    return float(slope), periods, levels


def transistor_values(band, pump_code, v_start, first_edge, enable, stop, step=TRANSISTOR_STEP):
    values = {"band": band}
    values.update({f"icp{index}": bit for index, bit in enumerate(blocks.bits(pump_code, 3))})
    values.update({"nsel0": N_SELECT & 1, "nsel1": N_SELECT >> 1, "v_start": v_start,
                   "first_edge": first_edge, "enable": enable, "stop": stop, "step": step})
    return values


def analyse_transistor(corner, data_path, first, filter_values):
    time, reference, feedback, control, supply, clock, capacitor, high, low = read_vectors(data_path, 8)
    half = corner.vdd / 2
    reference = measure.crossings(time, reference, half, "rise")
    reference = reference[reference > first - REFERENCE_PERIOD / 2]
    if reference.size < TRANSISTOR_CYCLES:
        raise ValueError(f"{reference.size} reference edges, need {TRANSISTOR_CYCLES}")
    feedback = measure.crossings(time, feedback, half, "rise")
    clock = measure.crossings(time, clock, half, "rise")
    inside = feedback[feedback > reference[0] - REFERENCE_PERIOD / 2]
    counts = [int(np.count_nonzero((clock >= start) & (clock < end))) for start, end in zip(inside[:-1], inside[1:])]
    enabled = time > reference[0] - 5e-9
    clear = bool(np.all(high[enabled] < half) and np.all(low[enabled] < half))
    slope, intercept, offsets, charge = charge_slope(time, control, capacitor, reference, inside,
                                                     filter_values["c1"], filter_values["c2"])
    ring, periods, levels = ring_slope(time, control, inside)
    power = measure.mean_power(time, supply, corner.vdd, reference[0], reference[-1])
    return {
        "counts": counts,
        "comparators_clear": clear,
        "offsets_ps": offsets * 1e12,
        "charges_fc": charge * 1e15,
        "slope_ua": slope * 1e6,
        "balance_ps": -intercept / slope * 1e12 if slope else float("nan"),
        "ring_slope": ring,
        "periods_ns": periods * 1e9,
        "levels_v": levels,
        "power_mw": power * 1e3,
    }


def decide(settling_locked, transistor, pump_current, ring_expected, cycles=TRANSISTOR_CYCLES):
    """The lock decision from the two runs: each part and the whole, 1 or 0."""
    counts = transistor["counts"]
    count_right = len(counts) >= cycles and all(count == DIVIDE for count in counts)
    low, high = SLOPE_RANGE
    pump_right = low <= -transistor["slope_ua"] * 1e-6 / pump_current <= high
    ring_right = low <= transistor["ring_slope"] / ring_expected <= high
    correction_right = pump_right and ring_right
    clear = bool(transistor["comparators_clear"])
    locked = bool(settling_locked) and count_right and correction_right and clear
    return {"count_right": int(count_right), "pump_right": int(pump_right), "ring_right": int(ring_right),
            "correction_right": int(correction_right), "comparators_clear": int(clear), "locked": int(locked)}


def transistor_run(corner, band, pump_code, v_start, filter_values, top=None, name="transistor",
                   cycles=TRANSISTOR_CYCLES, lead=TRANSISTOR_LEAD, step=TRANSISTOR_STEP):
    """The whole IP from v_start with a true reference placed lead early on a feedback edge. The
    run pauses with the PFD in reset to find that edge, places the reference and goes on."""
    # the lock band's run gives every node inside the IP a start; the ring's kick and V_ctrl come from .ic
    solution = operating_point(band_log(corner, band)) if band_log(corner, band).is_file() else None
    hints = write_hints(corner.directory / f"{name}_hints.sp", solution, SET_BY_IC)
    files = {"punvo_top.sp": top or spice.TOP, "hints.sp": hints}
    look, longer = TRANSISTOR_LOOKS
    values = transistor_values(band, pump_code, v_start, 1.0, 1.0, longer + (cycles + 1.5) * REFERENCE_PERIOD, step)
    values.update(look=look, look_longer=longer, lead=lead, cycles=cycles)
    deck = blocks.fill_deck(DECKS / "loop_transistor.sp", corner, values, files).replace("transistor.data", f"{name}.data")
    figures = spice.run(corner, deck, name)
    if figures.get("look_edges", 0) < 2 or "first_edge_s" not in figures:
        raise ValueError(f"{name}: fewer than two feedback edges in {longer * 1e9:g} ns with the PFD in reset")
    return analyse_transistor(corner, corner.directory / f"{name}.data", figures["first_edge_s"], filter_values)


# MODEL AGREEMENT

def model_error_pct(errors, model_errors, step, least=20):
    """Largest difference between two phase-error responses, edge by edge from the first
    compared edge, as a percentage of the step (all in seconds)."""
    errors = np.asarray(errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    count = min(errors.size, model_errors.size)
    if count < least:
        raise ValueError(f"{count} edges in common, need {least}")
    if not (np.all(np.isfinite(errors[:count])) and np.all(np.isfinite(model_errors[:count]))):
        raise ValueError("phase error missing")
    if not (math.isfinite(step) and step != 0):
        raise ValueError("no step")
    return float(100 * np.max(np.abs(errors[:count] - model_errors[:count])) / abs(step))


def model_parameters(corner, trips, rows, band, values, pump):
    """The model's parameters from this bench's own block runs at the corner: window trips,
    the lock band's rows with its neighbours, the pump code at V_H, V_mid and V_L, the filter
    fit and the wells' law of the fitted oscillator."""
    rings = {code: rows[code] for code in neighbours(band) if code in rows and rows[code]["oscillates"]}
    return model.measured_parameters(corner.vdd, corner.temp, trips, rings, pump["window"], pump["filter"],
                                     (values["fit_i_sat"], values["fit_n_well"]))


def model_step(corner, parameters, band, pump_code, settling):
    """The model's phase-error response to the settling run's own step: the same band, pump code
    and N, V_ctrl and integrating capacitor at release, and the same first compared edge."""
    offsets = settling["offsets"]
    start = {"v_ctrl": settling["release_v_ctrl"], "zero": settling["release_zero"], "error": float(offsets[0])}
    _, errors = model.phase_step(corner, divide=DIVIDE, band=band, pump_code=pump_code,
                                 stop=(offsets.size - 0.5) * REFERENCE_PERIOD, parameters=parameters,
                                 start=start, optimise=False)
    return errors


# BENCH

def print_bands(rows, band, trips):
    for code in sorted(rows):
        row = rows[code]
        print(f"# code {code:2d} f_high_v {row['f_high_v'] / 1e6:8.2f} f_mid {row['f_mid'] / 1e6:8.2f} "
              f"f_low_v {row['f_low_v'] / 1e6:8.2f} MHz, well current {row['current_mid'] * 1e9:.3f} nA "
              f"at V_mid, {row['current_beyond'] * 1e9:.3f} nA beyond V_L")
    print(f"# lock band {band}, window {trips['v_high_rise']:.4f} {trips['v_mid']:.4f} {trips['v_low_fall']:.4f} V")


def hot_fast(corner):
    """Static phase error at ff, 125 C with the lock point just inside V_L."""
    start = cpu_minutes()
    trips = blocks.measure_trips(corner)
    preset, codes = tables(corner)
    band, rows = find_lock_band(corner, trips, preset)
    print_bands(rows, band, trips)
    # inside the hysteresis band the operating point may leave comp_lo set, which blocks UP
    v_lock = trips["v_low_rise"] + HOT_FAST_INSIDE
    values, v_lock, gain = oscillator_fit(rows, band, trips, corner.vdd, corner.temp, v_lock)
    for side in ("below", "above"):
        values[f"fit_f_{side}"], values[f"fit_k_{side}"] = values["fit_f_lock"], values["fit_k_lock"]
    override = band if band != preset else -1
    result = settling_run(corner, trips, values, v_lock, 0.0, HOT_FAST_EARLY, override, HOT_FAST_STOP,
                          name="hot_fast", burst_period=HOT_FAST_BURST)
    print(f"# CPU minutes, window, bands and settling run: {cpu_minutes() - start:.2f}")
    print("# hot and fast: settling run started at the lock point just inside V_L, coded pump current")
    print(f"hot_fast_band = {band}")
    print(f"hot_fast_pump_code = {codes[band]}")
    print(f"hot_fast_v_ctrl_start_v = {v_lock:.4f}")
    print(f"hot_fast_v_ctrl_v = {result['v_ctrl']:.4f}")
    print(f"hot_fast_v_low_fall_v = {trips['v_low_fall']:.4f}")
    print(f"hot_fast_v_low_rise_v = {trips['v_low_rise']:.4f}")
    print(f"hot_fast_well_saturation_a = {values['fit_i_sat']:.4e}")
    print(f"hot_fast_locked = {result['locked']}")
    print(f"static_phase_error_hot_fast_signed_ps = {result['static_phase_error_ps']:.3f}")
    print(f"static_phase_error_hot_fast_ps = {abs(result['static_phase_error_ps']):.3f}")
    return result


def cpu_minutes():
    """CPU minutes of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def is_hot_fast(corner):
    return corner.process == "ff" and corner.temp >= 100


def run(corner):
    if is_hot_fast(corner):
        return hot_fast(corner)

    start = cpu_minutes()
    trips = blocks.measure_trips(corner)
    preset, codes = tables(corner)
    band, rows = find_lock_band(corner, trips, preset)
    print_bands(rows, band, trips)
    values, v_lock, gain = oscillator_fit(rows, band, trips, corner.vdd, corner.temp)
    override = band if band != preset else -1
    print(f"# CPU minutes, window and bands: {cpu_minutes() - start:.2f}")
    print(f"band = {band}")
    print(f"preset_band = {preset}")
    print(f"band_override = {int(override >= 0)}")
    print(f"pump_code = {codes[band]}")
    print(f"v_ctrl_lock_v = {v_lock:.4f}")
    print(f"gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"well_saturation_a = {values['fit_i_sat']:.4e}")
    print(f"well_emission = {values['fit_n_well']:.4f}")

    # settling run: RTL, transistor bias, window, PFD, pump and filter, fitted oscillator
    settling = settling_run(corner, trips, values, trips["v_mid"], PHASE_ERROR, EARLY_CYCLES, override,
                            SETTLING_STOP)
    print("# settling run: RTL through d_cosim, transistor bias, V-to-I, window, PFD, pump and filter, "
          "fitted oscillator and dividers")
    print(f"settling_locked = {settling['locked']}")
    print(f"settling_release_us = {settling['release_us']:.4f}")
    print(f"settling_initial_phase_error_ps = {settling['initial_phase_error_ps']:.2f}")
    print(f"settling_time_us = {settling['settle_us']:.4f}")
    print(f"settling_v_ctrl_v = {settling['v_ctrl']:.4f}")
    print(f"settling_v_ctrl_max_v = {settling['v_ctrl_max']:.4f}")
    print(f"settling_v_ctrl_min_v = {settling['v_ctrl_min']:.4f}")
    print(f"settling_static_phase_error_ps = {settling['static_phase_error_ps']:.3f}")

    print(f"# CPU minutes, settling run: {cpu_minutes() - start:.2f} in all")

    # pump current and filter capacitors at this corner
    pump = pump_and_filter(corner, trips, settling["v_ctrl"], codes[band])
    print(f"pump_up_ua = {pump['up'] * 1e6:.3f}")
    print(f"pump_down_ua = {pump['down'] * 1e6:.3f}")
    print(f"filter_c1_pf = {pump['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {pump['c2'] * 1e12:.4f}")
    print(f"filter_r_kohm = {pump['filter'][0] / 1e3:.4f}")
    print("# pump uA at V_H, V_mid, V_L: up " + " ".join(f"{value * 1e6:.3f}" for value in pump["window"][(codes[band], "up")])
          + ", down " + " ".join(f"{value * 1e6:.3f}" for value in pump["window"][(codes[band], "dn")]))

    # model: the settling run's step, with this bench's block runs
    parameters = model_parameters(corner, trips, rows, band, values, pump)
    model_errors = model_step(corner, parameters, band, codes[band], settling)
    error_pct = model_error_pct(settling["offsets"], model_errors, settling["offsets"][0])
    print(f"# CPU minutes, pump, filter and model: {cpu_minutes() - start:.2f} in all")
    print("# phase error ps, settling run: " + " ".join(f"{value * 1e12:.1f}" for value in settling["offsets"]))
    print("# phase error ps, model: " + " ".join(f"{value * 1e12:.1f}" for value in model_errors))
    print(f"model_static_phase_error_ps = {np.mean(model_errors[-SETTLED_CYCLES:]) * 1e12:.3f}")
    print(f"model_error_pct = {error_pct:.3f}")

    # transistor run: the whole IP from the settled V_ctrl
    transistor = transistor_run(corner, band, codes[band], settling["v_ctrl"], pump)
    ring_expected = DIVIDE * gain / TARGET ** 2
    decision = decide(settling["locked"], transistor, pump["current"], ring_expected)
    print(f"# CPU minutes, transistor run: {cpu_minutes() - start:.2f} in all")
    print("# transistor run: the whole IP on transistors from the settled V_ctrl, true reference")
    print(f"# ring cycles per feedback cycle: {transistor['counts']}")
    print("# edge offsets ps: " + " ".join(f"{value:.1f}" for value in transistor["offsets_ps"]))
    print("# filter charge fC: " + " ".join(f"{value:.2f}" for value in transistor["charges_fc"]))
    print("# feedback periods ns: " + " ".join(f"{value:.4f}" for value in transistor["periods_ns"]))
    print("# mean V_ctrl V: " + " ".join(f"{value:.5f}" for value in transistor["levels_v"]))
    print(f"transistor_count_right = {decision['count_right']}")
    print(f"transistor_comparators_clear = {decision['comparators_clear']}")
    print(f"transistor_charge_slope_ua = {transistor['slope_ua']:.3f}")
    print(f"transistor_pump_right = {decision['pump_right']}")
    print(f"transistor_ring_slope_ps_per_mv = {transistor['ring_slope'] * 1e9:.4f}")
    print(f"transistor_ring_expected_ps_per_mv = {ring_expected * 1e9:.4f}")
    print(f"transistor_ring_right = {decision['ring_right']}")
    print(f"transistor_correction_right = {decision['correction_right']}")
    print(f"transistor_balance_offset_ps = {transistor['balance_ps']:.1f}")
    print(f"power_mw = {transistor['power_mw']:.4f}")

    error = max(abs(settling["static_phase_error_ps"]), abs(transistor["balance_ps"]))
    print(f"static_phase_error_ps = {error:.3f}")
    print(f"locked = {decision['locked']}")
    return settling, transistor, decision


# LONGER RUNS OUTSIDE CI

FULL_STOP = 3e-6
FULL_LEAD = 2e-9


def full_run(corner, stop=FULL_STOP, lead=FULL_LEAD):
    """The whole transistor loop from the lock band at V_mid, reference early by lead (make target)."""
    trips = blocks.measure_trips(corner)
    preset, codes = tables(corner)
    band, rows = find_lock_band(corner, trips, preset)
    print_bands(rows, band, trips)
    pump = pump_and_filter(corner, trips, trips["v_mid"], codes[band])
    cycles = int(stop / REFERENCE_PERIOD)
    transistor_run(corner, band, codes[band], trips["v_mid"], pump, name="full", cycles=cycles, lead=lead,
                   step=20e-12)
    time, reference, feedback, *_ = read_vectors(corner.directory / "full.data", 8)
    half = corner.vdd / 2
    reference = measure.crossings(time, reference, half, "rise")
    reference = reference[reference < time[-1] - REFERENCE_PERIOD / 2]
    feedback = measure.crossings(time, feedback, half, "rise")
    offsets = measure.edge_offsets(reference, feedback)
    error = measure.static_phase_error(reference, feedback, SETTLED_CYCLES)
    print(f"band = {band}")
    print(f"full_pump_current_ua = {pump['current'] * 1e6:.3f}")
    print(f"full_locked = {int(measure.locked(reference, feedback, SETTLED_CYCLES, REFERENCE_PERIOD, TOLERANCE))}")
    print(f"full_initial_phase_error_ps = {offsets[0] * 1e12:.2f}")
    print(f"full_settle_us = {(settle_time(reference, offsets, error) - reference[0]) * 1e6:.4f}")
    print(f"full_static_phase_error_ps = {error * 1e12:.3f}")


def pilot(corner, stop=1e-6):
    """Timed run of the whole transistor loop (1 us), for the run-time notes."""
    trips = blocks.measure_trips(corner)
    preset, codes = tables(corner)
    values = transistor_values(preset, codes[preset], trips["v_mid"], 10e-9, 5e-9, stop, 20e-12)
    files = {"punvo_top.sp": spice.TOP, "hints.sp": write_hints(corner.directory / "pilot_hints.sp")}
    spice.run(corner, blocks.fill_deck(DECKS / "loop_transistor.sp", corner, values, files)
              .replace("transistor.data", "pilot.data"), "pilot")
    for line in (corner.directory / "pilot.log").read_text().splitlines():
        if line.strip().startswith(("Total analysis time", "Transient time", "Transient iterations",
                                    "Transient timepoints", "Circuit Equations", "Total iterations",
                                    "Total CPU time")):
            print("# " + line.strip())
