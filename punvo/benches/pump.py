"""Charge pump with its V-to-I converter and loop filter: coded currents, code steps and reference spur."""

import math
import re

import numpy as np

from punvo import blocks, measure, spice

TABLES = spice.ROOT / "rtl" / "punvo_tables.sv"

CODE = 2                       # icp2:icp0 of the design point, about 20 uA at tt
N_SEL = 2                      # N = 16
TARGET = 800e6
REFERENCE_PERIOD = 20e-9
RESET_WIDTH = 200e-12          # up and dn overlap of the PFD in lock
DRIVE_EDGE = 50e-12            # into the kit buffers, which set the real edges
CYCLES = 10
SETTLED_FROM = 4               # ripple is judged on cycles 4 to CYCLES
STEP = 20e-12
RIPPLE_MAX_STEP = 200e-12
WELL_LOAD = 0.3e-12            # ring wells and comparator inputs on vctrl

FOLLOW_TOLERANCE = 5e-3        # largest dump error of the replica amplifier that counts as following
HEADROOM_ABOVE = 0.1           # the amplifier must follow to V_H + 0.1 V

# code steps
STEP_HOLD = 0.4e-6             # each code is held this long
STEP_SETTLED = 0.1e-6          # static value: mean over the last part of a hold
STEP_EDGE = 100e-12
STEP_MAX_STEP = 4e-9
STEP_SEQUENCE = list(range(8)) + list(range(6, -1, -1))
RAMP_BELOW = 0.03              # the idle pump's vctrl ramps from V_H less this
RAMP_ABOVE = 0.13              # to V_H plus this over the code steps

# VCO gain
GAIN_SETTLE = 6e-9             # after start-up and after the step to V_L
GAIN_MEASURE = 6e-9
GAIN_STEP = 20e-12


def leg_levels(corner, band, prefix=""):
    """The tail DAC's thermometer legs for a static band code: leg j at the supply while the code is
    j or more, each through the 1 kOhm of a logic output."""
    if not 0 <= band < 32:
        raise ValueError(f"band {band} is not a code from 0 to 31")
    lines = []
    for leg in range(1, 32):
        lines.append(f"v{prefix}leg{leg}_set {prefix}leg{leg}_set 0 {corner.vdd if band >= leg else 0:g}")
        lines.append(f"r{prefix}leg{leg} {prefix}leg{leg}_set {prefix}leg{leg} 1k")
    return lines


# TABLES

def table_entries(path=TABLES, n_sel=N_SEL):
    """(band, pump code) that the logic's tables give for n_sel."""
    text = _read(path)
    preset = re.search(r"function\s+automatic\s+logic\s*\[4:0\]\s*preset_band.*?endfunction", text, re.S)
    code = re.search(r"function\s+automatic\s+logic\s*\[2:0\]\s*pump_code.*?endfunction", text, re.S)
    if not preset or not code:
        raise ValueError(f"{path}: preset_band or pump_code not found")
    band = re.findall(rf"2'd{n_sel}\s*:\s*preset_band\s*=\s*5'd(\d+)\s*;", preset.group(0))
    if len(band) != 1:
        raise ValueError(f"{path}: no single preset band for n_sel = {n_sel}")
    band = int(band[0])
    pump_code = re.findall(rf"5'd{band}\s*:\s*pump_code\s*=\s*3'd(\d+)\s*;", code.group(0))
    if len(pump_code) != 1:
        raise ValueError(f"{path}: no single pump code for band {band}")
    pump_code = int(pump_code[0])
    if not (0 <= band < 32 and 0 <= pump_code < 8):
        raise ValueError(f"{path}: band {band} or pump code {pump_code} out of range")
    return band, pump_code


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error


def follow_limit(sweep, errors, tolerance=FOLLOW_TOLERANCE):
    """Highest V_ctrl up to which every error stays within tolerance, interpolated, volts.
    The sweep must start inside the tolerance and rise; the top of the sweep is returned
    where the errors never leave the tolerance."""
    sweep = np.asarray(sweep, dtype=float)
    worst = np.max(np.abs(np.asarray(errors, dtype=float)), axis=0)
    if sweep.size < 2 or worst.shape != sweep.shape or not np.all(np.isfinite(worst)):
        raise ValueError("amplifier errors missing")
    if not np.all(np.diff(sweep) > 0):
        raise ValueError("the sweep must rise")
    if worst[0] > tolerance:
        raise ValueError("the amplifier does not follow at the bottom of the sweep")
    beyond = np.nonzero(worst > tolerance)[0]
    if beyond.size == 0:
        return float(sweep[-1])
    last = beyond[0]
    fraction = (tolerance - worst[last - 1]) / (worst[last] - worst[last - 1])
    return float(sweep[last - 1] + fraction * (sweep[last] - sweep[last - 1]))


def mismatch_pct(up, dn):
    """Largest |up - dn| / mean over matching lists of currents, percent."""
    if len(up) != len(dn) or not up:
        raise ValueError("up and dn need the same, non-zero number of points")
    worst = 0.0
    for source, sink in zip(up, dn):
        if not (math.isfinite(source) and math.isfinite(sink)):
            raise ValueError("pump current missing")
        mean = (source + sink) / 2
        if mean <= 0:
            raise ValueError("pump current is not positive")
        worst = max(worst, abs(source - sink) / mean)
    return 100 * worst


# CODE STEPS

def step_pwl(vdd, bit, sequence=STEP_SEQUENCE, hold=STEP_HOLD, edge=STEP_EDGE):
    """PWL points of one code bit through the sequence, a code every hold."""
    points = []
    for index, code in enumerate(sequence):
        level = vdd * ((code >> bit) & 1)
        start = index * hold
        points.append(f"{start + (edge if index else 0):.6g} {level:g}")
        points.append(f"{start + hold:.6g} {level:g}")
    return " ".join(points)


def step_deck(corner, v_mid, data_path):
    steering = {}
    for side, up, dn in (("source", 0, 1), ("sink", 1, 0), ("idle", 0, 0)):
        steering.update({f"{side}_up": up, f"{side}_upb": 1 - up, f"{side}_dn": dn, f"{side}_dnb": 1 - dn})
    steering.update({f"idle_icp{index}": bit for index, bit in enumerate(blocks.bits(CODE, 3))})
    steering.update({"preset": 0, "pd": 0})
    v_high = blocks.nominal_window(corner)[0]
    values = dict(blocks.corner_fields(corner), V_MID=f"{v_mid:g}", DATA=data_path,
                  LEVELS="\n".join(blocks.levels(corner, "", steering)),
                  STEP=f"{STEP_EDGE / 2:g}", MAX_STEP=f"{STEP_MAX_STEP:g}",
                  STOP=f"{len(STEP_SEQUENCE) * STEP_HOLD:g}",
                  RAMP_START=f"{v_high - RAMP_BELOW:.5f}", RAMP_STOP=f"{v_high + RAMP_ABOVE:.5f}")
    for bit in range(3):
        values[f"BIT{bit}"] = step_pwl(corner.vdd, bit)
    return blocks.fill_template("pump_step.sp", values)


def step_ratio(time, current, sequence=STEP_SEQUENCE, hold=STEP_HOLD, settled=STEP_SETTLED):
    """Least current after each code change as a share of the smaller of the static values
    on either side of it."""
    time, current = measure.unique_times(time, current)
    if time[-1] < len(sequence) * hold * (1 - 1e-6):
        raise ValueError("the code steps end early")
    statics = []
    for index in range(len(sequence)):
        end = (index + 1) * hold
        inside = (time >= end - settled) & (time < end * (1 - 1e-9))
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"code {sequence[index]}: too few points to settle on")
        statics.append(float(np.mean(current[inside])))
    if min(statics) <= 0:
        raise ValueError("a static pump current is not positive")
    worst = math.inf
    for index in range(1, len(sequence)):
        # the next code's edge starts at the end of this hold
        inside = (time >= index * hold) & (time < (index + 1) * hold * (1 - 1e-9))
        least = float(np.min(current[inside]))
        worst = min(worst, least / min(statics[index - 1], statics[index]))
    return worst


def code_steps(corner, v_mid):
    """(least source ratio, least sink ratio, highest V_ctrl that the idle amplifier follows)."""
    data_path = blocks.fresh_data(corner, "pump_step.data")
    spice.run(corner, step_deck(corner, v_mid, data_path.name), "pump_step")
    (time, source), (_, sink), (_, ramp), (_, follow) = measure.columns(data_path, 4)
    ramp, follow = measure.unique_times(ramp, follow)
    return step_ratio(time, source), step_ratio(time, sink), follow_limit(ramp, [follow])


# RIPPLE

def fundamental(time, value, period, start, stop):
    """Amplitude of the component at 1/period over [start, stop], fitted together with a
    straight-line drift over a whole number of periods."""
    cycles = (stop - start) / period
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6:
        raise ValueError("the window must hold a whole number of periods")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the waveform")
    points = 1000 * whole
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    if not np.all(np.isfinite(samples)):
        raise ValueError("waveform missing in the window")
    angle = 2 * math.pi * (grid - start) / period
    basis = np.column_stack([np.ones(points), grid - start, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kv_hz_per_v, amplitude, f_reference):
    """Narrow-band FM sideband to carrier, dB: Kv * A / (2 f_ref)."""
    ratio = abs(kv_hz_per_v) * amplitude / (2 * f_reference)
    if not math.isfinite(ratio):
        raise ValueError("gain or ripple missing")
    if ratio <= 0:
        raise ValueError("no ripple at the reference frequency")
    return 20 * math.log10(ratio)


def ripple_deck(corner, v_mid, data_path, code=CODE):
    period = REFERENCE_PERIOD
    stop = CYCLES * period
    values = {"preset": 0, "pd": 0}
    values.update({f"icp{index}": bit for index, bit in enumerate(blocks.bits(code, 3))})
    return blocks.fill_template("pump_ripple.sp", dict(
        blocks.corner_fields(corner), V_MID=f"{v_mid:g}", LEVELS="\n".join(blocks.levels(corner, "", values)),
        PULSE=f"{period / 2:g} {DRIVE_EDGE:g} {DRIVE_EDGE:g} {RESET_WIDTH:g} {period:g}",
        WELL_LOAD=f"{WELL_LOAD:g}", STEP=f"{STEP:g}", MAX_STEP=f"{RIPPLE_MAX_STEP:g}", STOP=f"{stop:g}",
        FROM=f"{SETTLED_FROM * period:g}", DATA=data_path))


def ripple(corner, v_mid, code=CODE):
    data_path = blocks.fresh_data(corner, "pump_ripple.data")
    figures = spice.run(corner, ripple_deck(corner, v_mid, data_path.name, code), "pump_ripple")
    for name in ("pump_current_a", "converter_current_a"):
        if name not in figures:
            raise ValueError(f"pump_ripple: {name} not measured")
    ((time, vctrl),) = measure.columns(data_path, 1)
    amplitude = fundamental(time, vctrl, REFERENCE_PERIOD, SETTLED_FROM * REFERENCE_PERIOD,
                            CYCLES * REFERENCE_PERIOD)
    return amplitude, figures


# VCO GAIN

def top_instances(exclude=(), keep=None, text=None):
    """Instance lines of punvo_top, continuations joined, and the wire capacitors on their
    nets: every instance in keep, or else every one not in exclude."""
    text = spice.TOP.read_text() if text is None else text
    body = re.search(r"^\.subckt\s+punvo_top\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError("no punvo_top in the top-level netlist")
    lines = []
    for line in body.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    kept, nets = [], set()
    for line in lines:
        tokens = line.split()
        name = tokens[0]
        if name.lower().startswith("x") and name not in exclude and (keep is None or name in keep):
            kept.append(line)
            nets.update(token for token in tokens[1:-1] if "=" not in token)
    missing = set(keep if keep is not None else ("xvco", "xd2s")) - {line.split()[0] for line in kept}
    if missing:
        raise ValueError(f"top level has no {', '.join(sorted(missing))}")
    kept += [line for line in lines if line.lower().startswith("c") and line.split()[1] in nets]
    return "\n".join(kept)


RING_EXCLUDE = {"xvtoi", "xpfd", "xpump", "xfilter", "xcounter"}


def gain_deck(corner, band, data_path):
    v_high, _, v_low = blocks.nominal_window(corner)
    step_at = GAIN_SETTLE + GAIN_MEASURE
    values = {"pd": 0, "bias_fast": 0}
    return blocks.fill_template("pump_gain.sp", dict(
        blocks.corner_fields(corner), LEVELS="\n".join(blocks.levels(corner, "", values) + leg_levels(corner, band)), RING=top_instances(exclude=RING_EXCLUDE),
        V_HIGH=f"{v_high:.5f}", V_LOW=f"{v_low:.5f}", STEP_AT=f"{step_at:g}",
        STEP_END=f"{step_at + 0.2e-9:g}", STEP=f"{GAIN_STEP:g}", STOP=f"{2 * step_at:g}", DATA=data_path))


def gain_per_volt(time, clock, vdd, v_high, v_low):
    """(Kv/f per volt, f at V_H, f at V_L) from the output clock held at V_H, then at V_L."""
    time, clock = measure.unique_times(time, clock)
    step_at = GAIN_SETTLE + GAIN_MEASURE
    frequencies = []
    for end in (step_at, 2 * step_at):
        inside = (time >= end - GAIN_MEASURE) & (time <= end)
        frequencies.append(measure.frequency(time[inside], clock[inside], vdd / 2))
    f_high, f_low = frequencies
    # lowering V_ctrl speeds the ring
    if not f_low > f_high:
        raise ValueError(f"ring at V_L ({f_low / 1e6:.1f} MHz) is not faster than at V_H ({f_high / 1e6:.1f} MHz)")
    return (f_low - f_high) / (v_high - v_low) / ((f_low + f_high) / 2), f_high, f_low


def vco_gain(corner, band):
    data_path = blocks.fresh_data(corner, "pump_gain.data")
    spice.run(corner, gain_deck(corner, band, data_path.name), "pump_gain")
    ((time, clock),) = measure.columns(data_path, 1)
    v_high, _, v_low = blocks.nominal_window(corner)
    return gain_per_volt(time, clock, corner.vdd, v_high, v_low)


def run(corner):
    v_high, v_mid, v_low = blocks.nominal_window(corner)
    table = blocks.pump_currents(corner, [v_high, v_mid, v_low], v_mid)
    figures = {}
    up, dn = table[(CODE, "up")], table[(CODE, "dn")]
    for index, where in enumerate(("high", "mid", "low")):
        figures[f"up_ua_{where}"] = 1e6 * up[index]
        figures[f"dn_ua_{where}"] = 1e6 * dn[index]
    figures["mismatch_max_pct"] = mismatch_pct(up, dn)
    for code in blocks.PUMP_CODES:
        for mode in ("up", "dn"):
            for index, where in enumerate(("high", "mid", "low")):
                print(f"# code {code} {mode} {where} {1e6 * table[(code, mode)][index]:.4f} uA")
        mean = (table[(code, "up")][1] + table[(code, "dn")][1]) / 2
        figures[f"icp_ua_code{code}"] = 1e6 * mean
    figures["mismatch_all_codes_pct"] = max(mismatch_pct(table[(code, "up")], table[(code, "dn")]) for code in blocks.PUMP_CODES)

    source, sink, top = code_steps(corner, v_mid)
    figures["code_step_source_ratio"] = source
    figures["code_step_sink_ratio"] = sink
    figures["code_step_min_ratio"] = min(source, sink)
    figures["amplifier_top_v"] = top
    figures["amplifier_margin_mv"] = 1e3 * (top - v_high - HEADROOM_ABOVE)

    band, code = table_entries()
    amplitude, power = ripple(corner, v_mid, code)
    kv_per_v, f_high, f_low = vco_gain(corner, band)
    figures["ripple_uv"] = 1e6 * amplitude
    figures["spur_band"] = band
    figures["spur_code"] = code
    figures["kv_per_v"] = kv_per_v
    figures["f_high_v_mhz"] = 1e-6 * f_high
    figures["f_low_v_mhz"] = 1e-6 * f_low
    figures["reference_spur_dbc"] = spur_dbc(kv_per_v * TARGET, amplitude, 1 / REFERENCE_PERIOD)
    figures["pump_power_uw"] = 1e6 * corner.vdd * power["pump_current_a"]
    figures["converter_power_uw"] = 1e6 * corner.vdd * power["converter_current_a"]
    figures["v_high"], figures["v_mid"], figures["v_low"] = v_high, v_mid, v_low
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
