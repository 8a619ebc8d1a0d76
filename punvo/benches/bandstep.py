"""Band steps of the ring at the window edges: overshoot and stops from the ring's zero crossings."""

import math
import re

import numpy as np

from punvo import measure, spice
from punvo.benches import window

DECK = spice.ROOT / "benches" / "bandstep.sp"
TARGET = 800e6
CODES = 32
# Each step gets 160 ns. The band4 carry and the band3 carry at the top of the range, each with a
# load segment, keep the bench within its CPU budget. At 125 C, where the band3 carry moved the ring
# least in development runs, the band4 carry runs alone. segment_run() takes every segment boundary
# and full_run() every multi-bit step.
BOUNDARIES = [15, 23]           # code k and k + 1
HOT_BOUNDARIES = [15]
HOT = 100.0                     # degrees C
SEGMENT_BOUNDARIES = [7, 15, 23]
FIRST = 10e-9                   # start-up and static reading at the first code
SEGMENT = 160e-9                # after each step
STATIC = 5e-9                   # tail of each segment that gives its static frequency
MAX_STEP = 20e-12               # 50 points a cycle at 1 GHz
EDGE = 100e-12                  # band bit edges into the kit buffers
STOP_RATIO = 1.5                # a period this much longer than the slower static one is a stop
COLUMNS = 6                     # time, outp, outn, clock, vload, nbias
HYSTERESIS = 0.05               # volts of differential output either side of zero
LEVELS = {"V_L": "low_fall", "V_H": "high_rise"}
BLOCKS = ["punvo_bias", "punvo_nbias_filter", "punvo_tail_dac", "punvo_replica", "punvo_vco"]
NODES = {"vss": "0", "ring_p": "outp", "ring_n": "outn"}   # top level net to bench net
# The band machine steps up only while comp_lo is set and down only while comp_hi is set.
DIRECTIONS = {"V_L": "up", "V_H": "down"}


# STEP SEQUENCE

def multi_bit_steps():
    """Codes k whose step to k + 1 flips more than one band bit."""
    return [code for code in range(CODES - 1) if bin(code ^ (code + 1)).count("1") > 1]


def sequence(boundary, direction):
    """Codes, step times and stop time of one run across the boundary between k and k + 1:
    up, down, or both (k, k + 1 and back to k)."""
    if not 0 <= boundary < CODES - 1:
        raise ValueError(f"no band step from code {boundary}")
    codes = {"up": [boundary, boundary + 1], "down": [boundary + 1, boundary],
             "both": [boundary, boundary + 1, boundary]}.get(direction)
    if codes is None:
        raise ValueError(f"direction {direction!r} is not up, down or both")
    steps = [FIRST + index * SEGMENT for index in range(len(codes) - 1)]
    return codes, steps, FIRST + len(steps) * SEGMENT


def bit_waves(codes, steps, vdd):
    """PWL points (time, volts) of each of the five band bits."""
    if len(steps) != len(codes) - 1:
        raise ValueError("one step time is needed between each pair of codes")
    waves = []
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for time, before, after in zip(steps, levels, levels[1:]):
            points += [(time, before), (time + EDGE, after)]
        waves.append(points)
    return waves


def edge_voltages(corner):
    """V_L, V_H and V_mid from the ladder ratios of VDD."""
    scale = corner.vdd / window.NOMINAL_VDD
    return {
        "V_L": corner.vdd - scale * window.BELOW_VDD[LEVELS["V_L"]],
        "V_H": corner.vdd - scale * window.BELOW_VDD[LEVELS["V_H"]],
        "v_mid": corner.vdd - scale * 0.195,
    }


def data_name(level, boundary, static=False):
    return f"bandstep_{level.lower()}_{boundary}{'_static' if static else ''}.data"


def blocks(top_text):
    """Instance lines of the bias, tail DAC, replica and ring as the top level wires them."""
    text = re.sub(r"\n\+", " ", top_text)
    found = {}
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] in BLOCKS:
            if tokens[-1] in found:
                raise ValueError(f"{tokens[-1]} is placed twice in the top level")
            found[tokens[-1]] = " ".join(NODES.get(token, token) for token in tokens)
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise ValueError("the top level has no " + ", ".join(missing))
    return "\n".join(found[name] for name in BLOCKS)


def _bits(codes, steps, vdd):
    lines = []
    for bit, points in enumerate(bit_waves(codes, steps, vdd)):
        pairs = " ".join(f"{time:.4e} {value:g}" for time, value in points)
        lines.append(f"alter @vband{bit}[pwl] = [ {pairs} ]")
    return lines


def deck(corner, voltages, boundaries, directions=DIRECTIONS):
    """The bench deck filled for this corner. Each boundary at each window edge gets a step run
    and a static run that starts at the code the step ends on."""
    runs = []
    vectors = "v(outp) v(outn) v(clock) v(vload) v(nbias)"
    for level in LEVELS:
        runs.append(f"alter vctrl dc = {voltages[level]:.6f}")
        for boundary in boundaries:
            codes, steps, stop = sequence(boundary, directions[level])
            runs += _bits(codes, steps, corner.vdd)
            runs += [f"tran {MAX_STEP:.3g} {stop:.4e} 0 {MAX_STEP:.3g}",
                     f"wrdata {data_name(level, boundary)} {vectors}"]
            runs += _bits([codes[1], codes[1]], [FIRST], corner.vdd)
            runs += [f"tran {MAX_STEP:.3g} {FIRST:.4e} 0 {MAX_STEP:.3g}",
                     f"wrdata {data_name(level, boundary, static=True)} {vectors}"]
    text = DECK.read_text()
    values = {
        "@INCLUDES@": corner.includes().rstrip(),
        "@V_MID@": f"{voltages['v_mid']:.6f}",
        "@V_CTRL@": f"{voltages['V_L']:.6f}",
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


def analyse(data, static_data, boundary, direction):
    """The steps of one run: list of (from, to, result). Each code's static frequency comes
    from the start of a run that begins at that code."""
    codes, steps, stop = sequence(boundary, direction)
    times, frequencies = _frequencies(data, stop)
    static_times, static_frequencies = _frequencies(static_data, FIRST)
    statics = {codes[0]: static_frequency(times, frequencies, FIRST - STATIC, FIRST),
               codes[1]: static_frequency(static_times, static_frequencies, FIRST - STATIC, FIRST)}
    ends = steps[1:] + [stop]
    results = []
    for index, step in enumerate(steps):
        before, after = statics[codes[index]], statics[codes[index + 1]]
        result = judge_step(times, frequencies, step, ends[index], before, after)
        result.update({"before": before, "after": after})
        results.append((codes[index], codes[index + 1], result))
    return results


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
    leasts = [item["least_pct"] for item in steps if math.isfinite(item.get("least_pct", math.nan))]
    return {"excursion_pct": worst["excursion_pct"], "worst": worst,
            "ring_stops": sum(1 for item in steps if item["stopped"]),
            "least_pct": min(leasts) if leasts else math.nan,
            "settle_max_pct": max(settles) if settles else math.nan}


# BENCH

def measure_steps(corner, boundaries=BOUNDARIES, directions=DIRECTIONS):
    voltages = edge_voltages(corner)
    for level in LEVELS:
        for boundary in boundaries:
            for static in (False, True):
                path = corner.directory / data_name(level, boundary, static)
                if path.exists():
                    path.unlink()
    spice.run(corner, deck(corner, voltages, boundaries, directions), "bandstep")
    steps = []
    for level in LEVELS:
        for boundary in boundaries:
            data = measure.read_wrdata(corner.directory / data_name(level, boundary))
            static = measure.read_wrdata(corner.directory / data_name(level, boundary, static=True))
            for start, finish, result in analyse(data, static, boundary, directions[level]):
                result.update({"level": level, "from": start, "to": finish})
                steps.append(result)
    return voltages, steps


def bench_boundaries(corner):
    return HOT_BOUNDARIES if corner.temp >= HOT else BOUNDARIES


def run(corner, boundaries=None, directions=DIRECTIONS):
    if boundaries is None:
        boundaries = bench_boundaries(corner)
    voltages, steps = measure_steps(corner, boundaries, directions)
    for item in steps:
        print(f"# {item['level']} {item['from']:2d} to {item['to']:2d}: static {item['before'] / 1e6:7.1f} "
              f"to {item['after'] / 1e6:7.1f} MHz, peak {item['peak'] / 1e6:7.1f} MHz, "
              f"excursion {item['excursion_pct']:6.2f} %, least {item['least_pct']:5.1f} % of the slower static, "
              f"longest period {item['longest'] * 1e9:.3f} ns, "
              f"stopped {int(item['stopped'])}, end of run {item['settle_pct']:.2f} % from static")
    result = summary(steps)
    worst = result["worst"]
    print(f"# worst step {worst['from']} to {worst['to']} at {worst['level']} "
          f"({voltages[worst['level']]:.4f} V, ladder ratio of VDD)")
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
    """Every load segment boundary at both window edges."""
    return run(corner, SEGMENT_BOUNDARIES)


def full_run(corner):
    """Every step that flips more than one band bit, up and down at both window edges."""
    return run(corner, multi_bit_steps(), {level: "both" for level in LEVELS})
