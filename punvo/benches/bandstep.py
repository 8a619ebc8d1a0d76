"""Band steps of the ring at the window edges, driven as the logic drives them: dips, overshoot and stops."""

import math
import re

import numpy as np

from punvo import measure, spice
from punvo.blocks import NOMINAL_VDD, TRIP_BELOW_VDD

DECK = spice.ROOT / "benches" / "bandstep.sp"
LOGIC = spice.ROOT / "rtl" / "punvo_logic.sv"
TARGET = 800e6
CODES = 32
REFERENCE_PERIOD = 20e-9
FIRST = 10e-9                   # start-up and static reading at the first code
AFTER = 60e-9                   # after bias_fast falls, while the ring filters take over
STATIC = 5e-9                   # tail of a stretch that gives its static frequency
MAX_STEP = 40e-12               # 25 points a cycle at 1 GHz, figures within 0.02 points of a 20 ps run
EDGE = 100e-12                  # leg and bias_fast edges into the kit buffers
START_FAST = (100e-12, 300e-12)  # bias_fast high for the operating point, then low as in lock
STOP_RATIO = 1.5                # a period this much longer than the slower static one is a stop
COLUMNS = 6                     # time, outp, outn, vload, ring_vload, ring_tailbias
HYSTERESIS = 0.05               # volts of differential output either side of zero
LEVELS = {"V_L": "low_fall", "V_H": "high_rise"}
BLOCKS = ["punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco"]
NODES = {"vss": "0", "ring_p": "outp", "ring_n": "outn"}   # top level net to bench net
# The band machine steps up only while comp_lo is set and down only while comp_hi is set.
DIRECTIONS = {"V_L": "up", "V_H": "down"}

# Every segment boundary and one step inside a segment, up at V_L and down at V_H, outside CI.
SEGMENT_BOUNDARIES = [7, 15, 23]
INSIDE = 11
# CI takes the steps that came closest to a limit in the development runs of make bandstep-segments:
# one at each condition, and both directions of the 15 to 16 boundary at ss, -40 C and ff, 125 C,
# which holds the bench near 20 CPU-minutes a sign-off run.
CI_STEPS = {
    ("tt", "cold"): [("V_H", 23)],
    ("tt", "hot"): [("V_L", 7)],
    ("ss", "cold"): [("V_L", 15), ("V_H", 15)],
    ("ss", "hot"): [("V_H", 15)],
    ("ff", "cold"): [("V_L", 23)],
    ("ff", "hot"): [("V_L", 15), ("V_H", 15)],
}
HOT = 50.0                      # degrees C


# STEP SEQUENCE

def fast_cycles(path=None):
    """Reference cycles that the logic holds bias_fast high after a band change, from the RTL."""
    path = LOGIC if path is None else path
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"no logic source at {path}") from error
    found = re.findall(r"localparam\s+int\s+FAST_CYCLES\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{path.name} gives FAST_CYCLES {len(found)} times")
    cycles = int(found[0])
    if cycles < 1:
        raise ValueError(f"FAST_CYCLES of {cycles} leaves the ring filters in during a band step")
    return cycles


def sequence(boundary, direction, cycles):
    """Codes, step time, fall of bias_fast and stop time of one step across the boundary
    between k and k + 1."""
    if not 0 <= boundary < CODES - 1:
        raise ValueError(f"no band step from code {boundary}")
    codes = {"up": [boundary, boundary + 1], "down": [boundary + 1, boundary]}.get(direction)
    if codes is None:
        raise ValueError(f"direction {direction!r} is not up or down")
    release = FIRST + cycles * REFERENCE_PERIOD
    return codes, FIRST, release, release + AFTER


def leg_waves(codes, step, vdd):
    """PWL points (time, volts) of each leg: leg j is high while the code is j or more."""
    waves = {}
    for leg in range(1, CODES):
        before, after = (vdd * (code >= leg) for code in codes)
        points = [(0.0, before), (step, before)]
        if after != before:
            points.append((step + EDGE, after))
        waves[leg] = points
    return waves


def fast_wave(vdd, step=None, release=None):
    """bias_fast: high for the operating point, low in lock, and high from the step to the release."""
    points = [(0.0, vdd), (START_FAST[0], vdd), (START_FAST[1], 0.0)]
    if step is not None:
        if release is None or release <= step + EDGE:
            raise ValueError("bias_fast must fall after it rises")
        points += [(step, 0.0), (step + EDGE, vdd), (release, vdd), (release + EDGE, 0.0)]
    return points


def edge_voltages(corner):
    """V_L, V_H and V_mid from the ladder ratios of VDD."""
    scale = corner.vdd / NOMINAL_VDD
    return {
        "V_L": corner.vdd - scale * TRIP_BELOW_VDD[LEVELS["V_L"]],
        "V_H": corner.vdd - scale * TRIP_BELOW_VDD[LEVELS["V_H"]],
        "v_mid": corner.vdd - scale * 0.195,
    }


def data_name(level, boundary, static=False):
    return f"bandstep_{level.lower()}_{boundary}{'_static' if static else ''}.data"


def blocks(top_text):
    """Instance lines of the bias, tail DAC, replica and ring as the top level wires them,
    and the top level's wire loads on their nets."""
    text = re.sub(r"\n\+", " ", top_text)
    found, wires, nets = {}, [], set()
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] in BLOCKS:
            if tokens[-1] in found:
                raise ValueError(f"{tokens[-1]} is placed twice in the top level")
            found[tokens[-1]] = " ".join(NODES.get(token, token) for token in tokens)
            nets.update(tokens[1:-1])
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise ValueError("the top level has no " + ", ".join(missing))
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if len(tokens) == 4 and tokens[0].lower().startswith("c") and tokens[1] in nets - {"vdd", "vss"}:
            wires.append(" ".join(NODES.get(token, token) for token in tokens))
    return "\n".join([found[name] for name in BLOCKS] + wires)


def _pwl(points):
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def _drive(steps):
    """Leg sources: a kit buffer on every leg that some run of the deck steps, a plain source on the rest."""
    stepped = {boundary + 1 for _, boundary in steps}
    lines = []
    for leg in range(1, CODES):
        if leg in stepped:
            lines += [f"vleg{leg} leg{leg}_in 0 pwl(0 0 1n 0)",
                      f"xbuffer_leg{leg} leg{leg}_in 0 0 vdd vdd leg{leg} sky130_fd_sc_hd__buf_2"]
        else:
            lines.append(f"vleg{leg} leg{leg} 0 pwl(0 0 1n 0)")
    return "\n".join(lines)


def _alters(codes, step, release, vdd):
    lines = [f"alter @vleg{leg}[pwl] = [ {_pwl(points)} ]" for leg, points in leg_waves(codes, step, vdd).items()]
    fast = fast_wave(vdd) if release is None else fast_wave(vdd, step, release)
    lines.append(f"alter @vbias_fast[pwl] = [ {_pwl(fast)} ]")
    return lines


def deck(corner, voltages, steps, cycles):
    """The bench deck filled for this corner. Each step (level, boundary) gets a step run and a
    static run that starts at the code the step ends on."""
    runs = []
    vectors = "v(outp) v(outn) v(vload) v(ring_vload) v(ring_tailbias)"
    for level, boundary in steps:
        codes, step, release, stop = sequence(boundary, DIRECTIONS[level], cycles)
        runs.append(f"alter vctrl dc = {voltages[level]:.6f}")
        runs += _alters(codes, step, release, corner.vdd)
        runs += [f"tran {MAX_STEP:.3g} {stop:.4e} 0 {MAX_STEP:.3g}",
                 f"wrdata {data_name(level, boundary)} {vectors}"]
        runs += _alters([codes[1], codes[1]], step, None, corner.vdd)
        runs += [f"tran {MAX_STEP:.3g} {FIRST:.4e} 0 {MAX_STEP:.3g}",
                 f"wrdata {data_name(level, boundary, static=True)} {vectors}"]
    text = DECK.read_text()
    values = {
        "@INCLUDES@": corner.includes().rstrip(),
        "@V_MID@": f"{voltages['v_mid']:.6f}",
        "@V_CTRL@": f"{voltages['V_L']:.6f}",
        "@LEGS@": _drive(steps),
        "@BLOCKS@": blocks(spice.TOP.read_text()),
        "@RUNS@": "\n".join(runs),
    }
    for key, value in values.items():
        if key not in text:
            raise ValueError(f"{DECK.name} has no {key}")
        text = text.replace(key, value)
    return text


# MEASUREMENTS

def zero_crossings(time, differential, hysteresis=HYSTERESIS):
    """Times where the differential output crosses zero either way, in order. A crossing counts
    only when the output then reaches the hysteresis on the new side, so that a stopped ring
    resting near zero gives none."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    rising = measure.crossings(time, differential, 0.0, "rise")
    falling = measure.crossings(time, differential, 0.0, "fall")
    side = np.where(differential > hysteresis, 1, np.where(differential < -hysteresis, -1, 0))
    decided = np.nonzero(side)[0]
    if decided.size < 2:
        return np.empty(0)
    # the side that each decided sample confirms, and where it changes
    sides = side[decided]
    changes = decided[1:][sides[1:] != sides[:-1]]
    crossings = []
    for index in changes:
        candidates = rising if side[index] > 0 else falling
        earlier = candidates[candidates <= time[index]]
        if earlier.size:
            crossings.append(earlier[-1])
    return np.array(crossings)


def instantaneous(crossings):
    """(time, Hz) at each crossing from the period back to the last crossing in the same direction."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 3:
        return np.empty(0), np.empty(0)
    periods = crossings[2:] - crossings[:-2]
    return crossings[2:], 1.0 / periods


def static_frequency(times, frequencies, start, stop):
    """Mean frequency over the crossings from start to stop; NaN with fewer than two."""
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        return math.nan
    return float(np.mean(frequencies[inside]))


def judge_step(times, frequencies, step, end, before, after):
    """Excursion beyond the larger static frequency (share of TARGET, %), whether the ring
    stopped or missed cycles, the peak, the least frequency (share of the smaller static
    frequency, %), the longest period after the step, and how far the end of the run still
    lies from the static frequency after the step (share of TARGET, %)."""
    statics = [value for value in (before, after) if math.isfinite(value)]
    inside = (times > step) & (times <= end)
    if not statics or not np.any(inside):
        return {"excursion_pct": math.nan, "stopped": True, "peak": math.nan, "least_pct": math.nan,
                "longest": math.inf, "settle_pct": math.nan}
    peak = float(np.max(frequencies[inside]))
    least = 100 * float(np.min(frequencies[inside])) / min(statics)
    slower = STOP_RATIO / min(statics)
    # the last crossing must also be recent at the end of the run
    periods = 1.0 / frequencies[inside]
    longest = max(float(np.max(periods)), end - float(times[inside][-1]))
    stopped = longest > slower or not math.isfinite(after) or not math.isfinite(before)
    # a step that stays below the larger static frequency has no excursion
    excursion = max(0.0, 100 * (peak - max(statics)) / TARGET)
    final = static_frequency(times, frequencies, end - STATIC, end)
    settle = 100 * abs(final - after) / TARGET if math.isfinite(after) else math.nan
    return {"excursion_pct": excursion, "stopped": stopped, "peak": peak, "least_pct": least,
            "longest": longest, "settle_pct": settle}


def _frequencies(data, stop):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != COLUMNS:
        raise ValueError(f"expected {COLUMNS} columns of ring data")
    data = np.column_stack(measure.unique_times(data[:, 0], *data[:, 1:].T))
    time = data[:, 0]
    if time[-1] < stop - MAX_STEP:
        raise ValueError(f"ring data end at {time[-1]:g} s, before {stop:g} s")
    return instantaneous(zero_crossings(time, data[:, 1] - data[:, 2]))


def analyse(data, static_data, boundary, direction, cycles):
    """(from, to, result) of one step run. The static frequency before comes from the start of
    the step run, the one after from the start of a run that begins at the new code, and the
    step is judged up to the end of the run, past the fall of bias_fast."""
    codes, step, release, stop = sequence(boundary, direction, cycles)
    times, frequencies = _frequencies(data, stop)
    static_times, static_frequencies = _frequencies(static_data, FIRST)
    before = static_frequency(times, frequencies, FIRST - STATIC, FIRST)
    after = static_frequency(static_times, static_frequencies, FIRST - STATIC, FIRST)
    result = judge_step(times, frequencies, step, stop, before, after)
    # the share of the window after bias_fast falls, where the filters take over
    released = (times > release) & (times <= stop)
    result["released_least_pct"] = (100 * float(np.min(frequencies[released])) / min(before, after)
                                     if np.any(released) and math.isfinite(min(before, after)) else math.nan)
    result.update({"before": before, "after": after})
    return codes[0], codes[1], result


def summary(steps):
    """Worst excursion, its step, the count of steps that stopped the ring, the least frequency
    after any step, and the worst distance from the static frequency at the end of a run."""
    if not steps:
        raise ValueError("no band steps")
    judged = [item for item in steps if math.isfinite(item["excursion_pct"])]
    if not judged:
        raise ValueError("no band step has an excursion")
    worst = max(judged, key=lambda item: item["excursion_pct"])
    settles = [item["settle_pct"] for item in steps if math.isfinite(item["settle_pct"])]
    leasts = [item for item in steps if math.isfinite(item.get("least_pct", math.nan))]
    lowest = min(leasts, key=lambda item: item["least_pct"]) if leasts else None
    return {"excursion_pct": worst["excursion_pct"], "worst": worst,
            "ring_stops": sum(1 for item in steps if item["stopped"]),
            "least_pct": lowest["least_pct"] if lowest else math.nan, "lowest": lowest,
            "settle_max_pct": max(settles) if settles else math.nan}


# BENCH

def measure_steps(corner, steps, cycles):
    voltages = edge_voltages(corner)
    for level, boundary in steps:
        for static in (False, True):
            path = corner.directory / data_name(level, boundary, static)
            if path.exists():
                path.unlink()
    spice.run(corner, deck(corner, voltages, steps, cycles), "bandstep")
    results = []
    for level, boundary in steps:
        data = measure.read_wrdata(corner.directory / data_name(level, boundary))
        static = measure.read_wrdata(corner.directory / data_name(level, boundary, static=True))
        start, finish, result = analyse(data, static, boundary, DIRECTIONS[level], cycles)
        result.update({"level": level, "from": start, "to": finish})
        results.append(result)
    return voltages, results


def bench_steps(corner):
    """The steps that CI takes at this condition."""
    key = (corner.process, "hot" if corner.temp >= HOT else "cold")
    if key not in CI_STEPS:
        raise ValueError(f"no band step is chosen for {corner.process} at {corner.temp:g} C")
    return list(CI_STEPS[key])


def segment_steps():
    return [(level, boundary) for boundary in SEGMENT_BOUNDARIES + [INSIDE] for level in LEVELS]


def run(corner, steps=None):
    cycles = fast_cycles()
    if steps is None:
        steps = bench_steps(corner)
    voltages, results = measure_steps(corner, steps, cycles)
    print(f"# bias_fast high for {cycles} reference cycles from each step, judged to {AFTER * 1e9:g} ns after it falls")
    for item in results:
        print(f"# {item['level']} {item['from']:2d} to {item['to']:2d}: static {item['before'] / 1e6:7.1f} "
              f"to {item['after'] / 1e6:7.1f} MHz, peak {item['peak'] / 1e6:7.1f} MHz, "
              f"excursion {item['excursion_pct']:6.2f} %, least {item['least_pct']:5.1f} % of the slower static "
              f"({item['released_least_pct']:5.1f} % after bias_fast falls), "
              f"longest period {item['longest'] * 1e9:.3f} ns, "
              f"stopped {int(item['stopped'])}, end of run {item['settle_pct']:.2f} % from static")
    result = summary(results)
    worst, lowest = result["worst"], result["lowest"]
    print(f"# worst step {worst['from']} to {worst['to']} at {worst['level']} "
          f"({voltages[worst['level']]:.4f} V, ladder ratio of VDD)")
    if lowest is not None:
        print(f"# least after step {lowest['from']} to {lowest['to']} at {lowest['level']}")
    print(f"excursion_pct = {result['excursion_pct']:.3f}")
    print(f"ring_stops = {result['ring_stops']}")
    if math.isfinite(result["least_pct"]):
        print(f"least_pct = {result['least_pct']:.2f}")
    if math.isfinite(result["settle_max_pct"]):
        print(f"settle_max_pct = {result['settle_max_pct']:.3f}")
    print(f"worst_from = {worst['from']}")
    print(f"worst_to = {worst['to']}")
    return result


def segment_run(corner):
    """Every load segment boundary and one step inside a segment, at both window edges."""
    return run(corner, segment_steps())
