"""Mismatch sample: window comparator offsets, pump up/down matching, and the ring at its load segment boundaries."""

import fnmatch
import re

import numpy as np

from punvo import blocks, measure, spice
from punvo.benches import pump

RATE = 2e3                     # V/s through each trip: 0.16 mV of lag for an 80 ns comparator
FAST_RATE = 100e3              # V/s between trips
SPAN = 0.02                    # slow ramp this far either side of each nominal trip, volts
MAX_STEP = 20e-9
WINDOW_BLOCKS = {"xbias", "xwindow"}
WINDOW_COLUMNS = 7             # vctrl_filtered, both taps, comp_hi, comp_lo, vctrl, vmid

# RING RUNS
# Each code's run is timed in cycles of a period guess, the period at V_L of the code before less the
# expected rise, so every level gets at least 50 points a cycle. The ring starts at V_L, where its
# cycles are shortest. It is steady about one cycle after the kick and within half a cycle of a V_ctrl
# step, and each level's frequency comes from the part of its segment after that.
RING_DECK = spice.ROOT / "benches" / "mismatch_ring.sp"
BOUNDARIES = (8, 16, 24)       # first code of each load segment
FIRST_PERIOD = 1.85e-9         # code 7 at V_L, 1.67 ns at tt, with room for a slow sample
FIRST_STEPS = 65               # points of that guess, for a sample 10 % fast
PAIR_RATIO = 1.08              # rise of f at V_L across a boundary, for the guess
SEGMENT_RATIO = 1.21           # rise from the first code of a segment to its last
START_CYCLES = 2.6             # kick, start-up and V_L
START_SETTLE = 1.2
MID_CYCLES = 2.1
HIGH_CYCLES = 2.3
SEGMENT_SETTLE = 0.6
STEPS_PER_CYCLE = 50
RING_COLUMNS = 9               # time, stage1_p, stage1_n, stage2_p, stage2_n, outp, outn, clock, vctrl
RAIL_MARGIN = 0.1              # volts beyond a rail that no node of an operating point may reach
CONTROL_NODES = {"band_code"}  # bench node that carries the band code in volts
HINT_CODE = 15                 # code whose operating point seeds every code's solve
# Nodes left to the solver: those that the bench's sources drive, and those that move with the band
# code (leg drains and load segment lines), because a hint there from another code sent the solve
# back to gmin stepping.
UNHINTED = ("vdd", "pd", "vmid", "vctrl", "band_code", "bias_fast_in", "leg*", "xleg*", "load_*",
            "xdac.leg*", "xdac.load_*", "xdac.segment*")

# WINDOW AND PUMP

def ramp(corner):
    """PWL corners (time, volts) from V_mid up through V_H and down through V_L."""
    v_high, v_mid, v_low = blocks.nominal_window(corner)
    legs = [(v_high - SPAN, FAST_RATE), (v_high + SPAN, RATE), (v_low + SPAN, FAST_RATE), (v_low - SPAN, RATE)]
    points = [(0.0, v_mid), (0.1e-6, v_mid)]
    for target, rate in legs:
        time, value = points[-1]
        points.append((time + abs(target - value) / rate, target))
    return points


def deck(corner, data_path):
    _, v_mid, _ = blocks.nominal_window(corner)
    steering = {"up": 1, "upb": 0, "dn": 0, "dnb": 1, "preset": 0, "pd": 0}
    steering.update({f"icp{index}": bit for index, bit in enumerate(blocks.bits(pump.CODE, 3))})
    points = ramp(corner)
    return blocks.fill_template("mismatch.sp", dict(
        CORNER=corner.name, VDD=f"{corner.vdd:g}", TEMP=f"{corner.temp:g}",
        INCLUDES=corner.includes().rstrip(), WINDOW=pump.top_instances(keep=WINDOW_BLOCKS),
        RAMP=" ".join(f"{time:.6e} {value:.6f}" for time, value in points),
        V_MID=f"{v_mid:g}", LEVELS="\n".join(blocks.levels(corner, "pump_", steering)),
        STOP=f"{points[-1][0] + 0.2e-6:.6e}", MAX_STEP=f"{MAX_STEP:g}", DATA=data_path))


def window_levels(data, vdd):
    """Comparator offsets and trips from the window ramp, in volts.
    offset_high and offset_low are V_ctrl at the comparator's input less its ladder tap, at the one
    rising edge of comp_hi and of comp_lo. v_high_rise and v_low_fall are V_ctrl at the window's pin at
    those edges, and v_mid is the median of the window's vmid output."""
    if len(data) != WINDOW_COLUMNS:
        raise ValueError(f"{len(data)} window vectors, expected {WINDOW_COLUMNS}")
    (time, filtered), (_, tap_high), (_, tap_low), (_, high), (_, low), (_, vctrl), (_, vmid) = data
    time, filtered, tap_high, tap_low, high, low, vctrl, vmid = measure.unique_times(
        time, filtered, tap_high, tap_low, high, low, vctrl, vmid)
    result = {}
    for name, output, tap, offset, trip in (("comp_hi", high, tap_high, "offset_high", "v_high_rise"),
                                            ("comp_lo", low, tap_low, "offset_low", "v_low_fall")):
        if output[0] > vdd / 2:
            raise ValueError(f"{name} is set at V_mid")
        edges = measure.crossings(time, output, vdd / 2, "rise")
        if edges.size != 1:
            raise ValueError(f"{name}: {edges.size} rising edges, expected 1")
        result[offset] = float(np.interp(edges[0], time, filtered) - np.interp(edges[0], time, tap))
        result[trip] = float(np.interp(edges[0], time, vctrl))
    result["v_mid"] = float(np.median(vmid))
    if not result["v_low_fall"] < result["v_mid"] < result["v_high_rise"]:
        raise ValueError("vmid is not inside the comparator window")
    return result


def offsets(data, vdd):
    """(upper, lower) comparator offsets in volts."""
    levels = window_levels(data, vdd)
    return levels["offset_high"], levels["offset_low"]


# RING AT THE SEGMENT BOUNDARIES

def ring_codes(boundaries=BOUNDARIES):
    """Codes in the order the ring deck runs them: the last code of a segment, then the first of the next."""
    codes = []
    for boundary in boundaries:
        if not 0 < boundary < blocks.BANDS:
            raise ValueError(f"no segment boundary at code {boundary}")
        codes += [boundary - 1, boundary]
    if codes != sorted(set(codes)):
        raise ValueError("boundaries must rise and be at least 2 codes apart")
    return codes


def ring_deck(corner, window, boundaries=BOUNDARIES):
    """Ring, tail DAC, replica and bias deck that runs both codes of every boundary in one session,
    so that every code sees the same mismatch sample."""
    steps = set(np.diff(boundaries))
    if len(boundaries) > 1 and len(steps) != 1:
        raise ValueError("boundaries must be evenly spaced")
    ring_codes(boundaries)
    values = {"v_high": window["v_high_rise"], "v_mid": window["v_mid"],
              "v_low": window["v_low_fall"], "first_boundary": boundaries[0], "last_boundary": boundaries[-1],
              "boundary_step": steps.pop() if steps else 1, "first_period": FIRST_PERIOD, "first_steps": FIRST_STEPS,
              "pair_ratio": PAIR_RATIO, "segment_ratio": SEGMENT_RATIO, "start_cycles": START_CYCLES,
              "start_settle": START_SETTLE, "mid_cycles": MID_CYCLES, "high_cycles": HIGH_CYCLES,
              "steps": STEPS_PER_CYCLE}
    text = blocks.fill_deck(RING_DECK, corner, values)
    blocks.check_blocks(corner, text)
    return text


def cycle_frequency(time, differentials):
    """Hz from whole cycles: each stage's differential from one zero crossing to the next of the same
    sense, over every stage and both senses; NaN when no sense crosses twice. Six senses a cycle make
    a window of 1.2 cycles enough, and an unequal duty cycle stays out of the figure."""
    cycles, duration = 0, 0.0
    for differential in differentials:
        for sense in ("rise", "fall"):
            edges = measure.crossings(time, differential, 0.0, sense)
            if edges.size >= 2:
                cycles += edges.size - 1
                duration += edges[-1] - edges[0]
    if cycles == 0:
        return float("nan")
    return float(cycles / duration)


def ring_levels(data, period, window, vdd):
    """f_low_v, f_mid and f_high_v in Hz, and whether the ring runs at all three levels. V_ctrl must sit
    within 1 mV of its window level in each span."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != RING_COLUMNS:
        raise ValueError(f"ring data of shape {data.shape}, expected {RING_COLUMNS} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("ring data not finite")
    if not period > 0:
        raise ValueError(f"period guess {period} is not positive")
    data = np.column_stack(measure.unique_times(data[:, 0], *data[:, 1:].T))
    middle = START_CYCLES + MID_CYCLES
    spans = {"f_low_v": (START_SETTLE, START_CYCLES), "f_mid": (START_CYCLES + SEGMENT_SETTLE, middle),
             "f_high_v": (middle + SEGMENT_SETTLE, middle + HIGH_CYCLES)}
    # the deck hands ngspice its stop time to six digits
    stop = spans["f_high_v"][1] * period
    if data[-1, 0] < stop * (1 - 1e-5):
        raise ValueError(f"ring data ends at {data[-1, 0]:g} s, before {stop:g} s")
    frequencies, running = {}, True
    for name, (start, end) in spans.items():
        inside = (data[:, 0] >= start * period) & (data[:, 0] <= end * period)
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"fewer than 10 points from {start * period:g} to {end * period:g} s")
        part = data[inside]
        level = window[{"f_low_v": "v_low_fall", "f_mid": "v_mid", "f_high_v": "v_high_rise"}[name]]
        if np.max(np.abs(part[:, 8] - level)) > 1e-3:
            raise ValueError(f"{name}: V_ctrl is not at {level:g} V from {start * period:g} to {end * period:g} s")
        differentials = [part[:, 1] - part[:, 2], part[:, 3] - part[:, 4], part[:, 5] - part[:, 6]]
        if not (min(np.ptp(item) for item in differentials) > blocks.MIN_SWING and np.ptp(part[:, 7]) > 0.8 * vdd):
            running = False
            frequencies[name] = float("nan")
            continue
        frequencies[name] = cycle_frequency(part[:, 0], differentials)
        if not np.isfinite(frequencies[name]):
            raise ValueError(f"{name}: no whole cycle from {start * period:g} to {end * period:g} s")
    return frequencies, running


def operating_points(log):
    """Node voltages of each code's operating point, from the initial transient solutions that
    ngspice prints after each 'per_CODE' line of the ring deck."""
    points, code, block = {}, None, None
    for line in log.splitlines():
        stripped = line.strip()
        period = re.match(r"per_(\d+)\s*=", stripped)
        if period:
            code, block = int(period.group(1)), None
        elif stripped == "Initial Transient Solution":
            if code is None or code in points:
                raise ValueError("an operating point without its code")
            block = points[code] = {}
        elif block is not None:
            if not stripped or set(stripped) <= {"-", " "} or stripped.startswith("Node"):
                continue
            if stripped.startswith("No. of Data Rows"):
                block = None
                continue
            tokens = stripped.split()
            try:
                value = float(tokens[1]) if len(tokens) == 2 else None
            except ValueError:
                value = None
            if value is None or not np.isfinite(value):
                raise ValueError(f"code {code}: operating point line does not parse: {stripped!r}")
            block[tokens[0]] = value
    return points


def check_rails(points, codes, vdd):
    """Raise ValueError for a code without an operating point or with a node beyond a rail by more
    than RAIL_MARGIN. A kit resistor's body expression can converge far off the rails (some -2345 V
    on a segment line) and leave the ring stopped, so such a sample is a failed simulation."""
    for code in codes:
        if not points.get(code):
            raise ValueError(f"code {code}: no operating point in the log")
        for node, value in points[code].items():
            if "#" in node or node in CONTROL_NODES:
                continue
            if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
                raise ValueError(f"code {code}: operating point puts {node} at {value:g} V, off the rails")


def nodesets(point):
    """.nodeset lines for the nodes of an operating point that a hint can serve at every code."""
    lines = []
    for node, value in sorted(point.items()):
        if "#" in node or any(fnmatch.fnmatchcase(node, pattern) for pattern in UNHINTED):
            continue
        if not np.isfinite(value):
            raise ValueError(f"operating point of {node} is not finite")
        lines.append(f".nodeset v({node})={value:.6g}")
    if not lines:
        raise ValueError("operating point has no node to seed")
    return "\n".join(lines)


def hinted(corner, text, code=HINT_CODE):
    """The ring deck with .nodeset lines from its own operating point at one code, solved in a run of
    the same circuit so that it carries the same mismatch draw. Without them every code's solve fell
    back to gmin stepping from zero, about 3 s a code."""
    if text.count("\n.control\n") != 1:
        raise ValueError("ring deck has no single control section")
    head, control = text.split("\n.control\n")
    deck = f"{head}\n.control\nset num_threads=1\nalter vcode dc = {code}\nop\n.endc\n.end\n"
    points_path = corner.directory / "mismatch_ring_op.op.raw"
    spice.run(corner, deck, "mismatch_ring_op")
    plots = spice.raw_points(points_path)
    if len(plots) != 1 or len(plots[0]) != 1:
        raise ValueError(f"{points_path.name} holds no single operating point")
    return f"{head}\n{nodesets(plots[0][0])}\n.control\n{control}"


def ring_table(corner, window, boundaries=BOUNDARIES):
    """Per code: f_high_v (V_H), f_mid, f_low_v (V_L) in Hz and oscillates."""
    for name in blocks.BAND_LEVELS:
        if name not in window:
            raise KeyError(f"window has no {name}")
    codes = ring_codes(boundaries)
    paths = [blocks.fresh_data(corner, f"ring{code}") for code in codes]
    printed = spice.run(corner, hinted(corner, ring_deck(corner, window, boundaries)), "mismatch_ring")
    check_rails(operating_points((corner.directory / "mismatch_ring.log").read_text()), codes, corner.vdd)
    missing = [code for code in codes if f"per_{code}" not in printed]
    if missing:
        raise ValueError(f"no period printed for code {', '.join(map(str, missing))}")
    table = []
    for code, path in zip(codes, paths):
        frequencies, running = ring_levels(measure.read_wrdata(path), printed[f"per_{code}"], window, corner.vdd)
        table.append({"code": code, **frequencies, "oscillates": running})
    return table


def segment_steps(table):
    """Per boundary code k: the rise of f_mid from k - 1 to k as a share of f_mid at k - 1, and the
    overlap of the two codes as a share of that rise, as the vco bench defines it (-100 when the rise
    is not positive). Both in percent. A code that stops fails the sample."""
    rows = {row["code"]: row for row in table}
    if len(rows) != len(table):
        raise ValueError("a code appears twice in the ring table")
    result = {}
    for code in sorted(rows):
        if code - 1 not in rows:
            continue
        pair = (rows[code - 1], rows[code])
        for row in pair:
            if not row["oscillates"]:
                raise ValueError(f"code {row['code']} does not oscillate")
            for name in ("f_high_v", "f_mid", "f_low_v"):
                if not (np.isfinite(row[name]) and row[name] > 0):
                    raise ValueError(f"code {row['code']}: {name} missing")
        result[code] = {
            "step_pct": 100 * (pair[1]["f_mid"] - pair[0]["f_mid"]) / pair[0]["f_mid"],
            "overlap_pct": measure.overlap_min_pct([row["f_high_v"] for row in pair], [row["f_mid"] for row in pair],
                                                   [row["f_low_v"] for row in pair]),
        }
    if not result:
        raise ValueError("no pair of adjacent codes in the ring table")
    return result


def boundary_figures(steps):
    """Printed figures of the segment boundaries: each one's step and overlap, the least of each, and
    whether f_mid rises across every boundary (1 or 0)."""
    if not steps:
        raise ValueError("no segment boundary measured")
    figures = {}
    for code, step in sorted(steps.items()):
        figures[f"segment_step_pct_{code}"] = step["step_pct"]
        figures[f"segment_overlap_pct_{code}"] = step["overlap_pct"]
    figures["segment_step_min_pct"] = min(step["step_pct"] for step in steps.values())
    figures["segment_overlap_min_pct"] = min(step["overlap_pct"] for step in steps.values())
    figures["segment_rising"] = float(all(step["step_pct"] > 0 for step in steps.values()))
    return figures


# SAMPLE

def run(corner):
    data_path = corner.directory / "mismatch.data"
    if data_path.exists():
        data_path.unlink()
    printed = spice.run(corner, deck(corner, data_path.name), "mismatch")
    for name in ("up_current_a", "dn_current_a"):
        if name not in printed:
            raise ValueError(f"mismatch: {name} not measured")
    window = window_levels(measure.columns(data_path, WINDOW_COLUMNS), corner.vdd)

    table = ring_table(corner, window)
    for row in table:
        print(f"# code {row['code']:2d} f_high_v {row['f_high_v'] / 1e6:8.2f} f_mid {row['f_mid'] / 1e6:8.2f} "
              f"f_low_v {row['f_low_v'] / 1e6:8.2f} MHz oscillates {int(row['oscillates'])}")

    figures = {
        "offset_high_mv": 1e3 * window["offset_high"],
        "offset_low_mv": 1e3 * window["offset_low"],
        "pump_mismatch_pct": pump.mismatch_pct([printed["up_current_a"]], [printed["dn_current_a"]]),
        "up_ua": 1e6 * printed["up_current_a"],
        "dn_ua": 1e6 * printed["dn_current_a"],
        "v_high_rise": window["v_high_rise"],
        "v_mid": window["v_mid"],
        "v_low_fall": window["v_low_fall"],
    }
    figures.update(boundary_figures(segment_steps(table)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
