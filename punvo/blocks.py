import math
import pathlib
import re

import numpy as np

from punvo import measure, spice

DECKS = spice.ROOT / "benches"
NOMINAL_VDD = 1.8              # supply of the nominal window levels below; they scale with vdd


# DECK FILLING

def fill_template(template, values):
    """The plain deck benches/TEMPLATE with every @NAME@ replaced."""
    text = (DECKS / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise ValueError(f"{template}: unfilled fields {', '.join(left)}")
    return text


def fill_deck(path, corner, values, files=None):
    """The plain deck at path with the corner's header and cells, the given include files and
    its .param or .csparam lines set."""
    path = pathlib.Path(path)
    text = path.read_text()
    files = dict(files or {})
    files.update({"header.spice": corner.header, "cells.spice": corner.netlist})
    used = set()
    lines = []
    for line in text.splitlines():
        include = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        setting = re.match(r"\.(param|csparam)\s+(\w+)\s*=", line, re.I)
        if include:
            key = include.group(1)
            if key not in files:
                raise ValueError(f"{path.name}: no file for .include {key}")
            line = f".include {files[key]}"
            used.add(key)
        elif setting and setting.group(2) in values:
            key = setting.group(2)
            value = values[key]
            if isinstance(value, (int, np.integer)):
                value = str(int(value))
            elif math.isfinite(float(value)):
                value = f"{float(value):.10g}"
            else:
                raise ValueError(f"{path.name}: {key} is not finite")
            line = f".{setting.group(1).lower()} {key}={value}"
            used.add(key)
        lines.append(line)
    missing = (set(files) | set(values)) - used
    if missing:
        raise ValueError(f"{path.name}: no place for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def corner_fields(corner):
    """@NAME@ fields of a template deck that every bench fills from the corner."""
    return {"CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}",
            "INCLUDES": corner.includes().rstrip()}


def instantiated(text):
    """Names of the project and standard-cell subcircuits that a deck instantiates."""
    names = []
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        tokens = [token for token in line.split("$")[0].split() if "=" not in token]
        if len(tokens) > 1 and tokens[0][0] in "xX" and tokens[-1].lower().startswith(("punvo_", "sky130_fd_sc_")):
            if tokens[-1].lower() not in names:
                names.append(tokens[-1].lower())
    return names


def check_blocks(corner, text):
    """Raise ValueError naming each subcircuit of the deck text that the corner's netlist does not define.
    A missing block fails the bench; nothing stands in for it."""
    netlist = corner.netlist.read_text().lower()
    missing = [name for name in instantiated(text)
               if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", netlist, re.M)]
    if missing:
        raise ValueError(f"netlist {corner.netlist} lacks {', '.join(missing)}")


def fresh_data(corner, name):
    """Path of a data file in the corner's folder, with an earlier run's copy removed so that a run
    that writes none fails."""
    path = corner.directory / name
    if path.exists():
        path.unlink()
    return path


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def levels(corner, prefix, values):
    """Static logic levels driven through kit buffers from the bench supply."""
    lines = []
    for name, level in values.items():
        lines.append(f"v{prefix}{name}_set {prefix}{name}_set 0 {corner.vdd * level:g}")
        lines.append(f"xbuffer_{prefix}{name} {prefix}{name}_set 0 0 vbench vbench {prefix}{name} sky130_fd_sc_hd__buf_2")
    return lines


def at_temperature(corner, celsius):
    """The same corner at another temperature, with its own header and folder."""
    text = pathlib.Path(corner.header).read_text()
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(temps) != 1:
        raise spice.SimulationError(f"{corner.header}: {len(temps)} .temp lines, expected 1")
    lines[temps[0]] = f".temp {celsius:g}"
    directory = pathlib.Path(corner.directory) / f"temp_{celsius:g}"
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return spice.Corner(corner.name, corner.process, corner.vdd, float(celsius), header, corner.netlist,
                        directory, corner.seed, corner.startup)


# WINDOW TRIPS

# nominal trips below vdd at NOMINAL_VDD, volts
TRIP_BELOW_VDD = {
    "high_rise": 0.135,
    "high_fall": 0.145,
    "low_rise": 0.245,
    "low_fall": 0.255,
}
TRIP_SETTLE = 2e-6             # bias start-up and ladder settling, seconds
TRIP_SLOW_RATE = 1e3           # V/s through each trip window: about 0.15 mV of lag (filter, comparator)
TRIP_FAST_RATE = 100e3         # V/s between windows
TRIP_WINDOW = 0.03             # slow ramp this far either side of each nominal trip, volts
TRIP_OVERSHOOT = 0.04          # ramp this far past the outer trips, volts
TRIP_MAX_STEP = 20e-9


def nominal_trip(corner, name):
    return corner.vdd * (1 - TRIP_BELOW_VDD[name] / NOMINAL_VDD)


def trip_ramp(corner):
    """PWL corners (time, volts): up through the upper comparator, down through both, back up."""
    middle = corner.vdd * (1 - 0.195 / NOMINAL_VDD)
    high_rise = nominal_trip(corner, "high_rise")
    high_fall = nominal_trip(corner, "high_fall")
    low_fall = nominal_trip(corner, "low_fall")
    low_rise = nominal_trip(corner, "low_rise")
    # (target voltage, rate) legs after the settle
    legs = [
        (high_rise - TRIP_WINDOW, TRIP_FAST_RATE),
        (high_rise + TRIP_WINDOW, TRIP_SLOW_RATE),
        (high_rise + TRIP_OVERSHOOT, TRIP_FAST_RATE),
        (high_fall + TRIP_WINDOW, TRIP_FAST_RATE),
        (high_fall - TRIP_WINDOW, TRIP_SLOW_RATE),
        (low_fall + TRIP_WINDOW, TRIP_FAST_RATE),
        (low_fall - TRIP_WINDOW, TRIP_SLOW_RATE),
        (low_fall - TRIP_OVERSHOOT, TRIP_FAST_RATE),
        (low_rise - TRIP_WINDOW, TRIP_FAST_RATE),
        (low_rise + TRIP_WINDOW, TRIP_SLOW_RATE),
        (middle, TRIP_FAST_RATE),
    ]
    points = [(0.0, middle), (TRIP_SETTLE, middle)]
    for target, rate in legs:
        time, value = points[-1]
        step = abs(target - value)
        if step > 0:
            points.append((time + step / rate, target))
    return points


def trip_deck(corner, data_path):
    """Bias and window, vctrl ramped through 1 kOhm, outputs loaded."""
    points = trip_ramp(corner)
    return fill_template("window.sp", dict(
        corner_fields(corner),
        RAMP=" ".join(f"{time:.6e} {value:.6f}" for time, value in points),
        STOP=f"{points[-1][0] + 0.5e-6:.6e}", MAX_STEP=f"{TRIP_MAX_STEP:.1e}", DATA=data_path))


def single_crossing(times, name, edge):
    if times.size == 0:
        raise ValueError(f"{name}: no {edge} crossing (trip missing)")
    if times.size > 1:
        raise ValueError(f"{name}: {times.size} {edge} crossings, expected 1 (chatter)")
    return float(times[0])


def measure_trips(corner):
    """Trip points in volts: v_high_rise, v_high_fall, v_low_fall, v_low_rise, and v_mid."""
    data_path = fresh_data(corner, "window_trips.data")
    spice.run(corner, trip_deck(corner, data_path.name), "window_trips")
    (time, vctrl), (_, high), (_, low), (_, vmid) = measure.columns(data_path, 4)
    level = corner.vdd / 2
    # ngspice can write a breakpoint twice; crossings needs rising time
    settled = (time >= TRIP_SETTLE) & np.concatenate(([True], np.diff(time) > 0))
    time, vctrl, high, low, vmid = (array[settled] for array in (time, vctrl, high, low, vmid))
    if high[0] > level or low[0] > level:
        raise ValueError("a comparator is set with vctrl at mid-window")
    high_rise = single_crossing(measure.crossings(time, high, level, "rise"), "comp_hi", "rise")
    high_fall = single_crossing(measure.crossings(time, high, level, "fall"), "comp_hi", "fall")
    low_rise = single_crossing(measure.crossings(time, low, level, "rise"), "comp_lo", "rise")
    low_fall = single_crossing(measure.crossings(time, low, level, "fall"), "comp_lo", "fall")
    if not high_rise < high_fall < low_rise < low_fall:
        raise ValueError("comparator edges out of order")
    return {
        "v_high_rise": float(np.interp(high_rise, time, vctrl)),
        "v_high_fall": float(np.interp(high_fall, time, vctrl)),
        # comp_lo rises as vctrl falls, and falls as vctrl rises
        "v_low_fall": float(np.interp(low_rise, time, vctrl)),
        "v_low_rise": float(np.interp(low_fall, time, vctrl)),
        "v_mid": float(np.median(vmid)),
    }


# VCO BANDS

BANDS = 32
BAND_FIRST_PERIOD = 3.2e-9     # period guess for the first code, seconds; later codes use the last measured one
BAND_START_CYCLES = 5          # first segment: start-up from the kick, then the measured cycles
BAND_SEGMENT_CYCLES = 2.5      # later segments: settling, then the measured cycles
BAND_MEASURED_CYCLES = 2       # tail of each segment used for frequency and swing
BAND_STEPS_PER_CYCLE = 50
MIN_SWING = 0.1                # volts, differential peak-to-peak that counts as oscillating
BAND_LEVELS = ["v_high_rise", "v_mid", "v_low_fall"]
VCO_DECK = DECKS / "vco.sp"


def band_deck(corner, window, codes=range(BANDS)):
    """Band bits through kit buffers, ring outputs into punvo_d2s, V_ctrl stepped per code."""
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)) or codes[0] < 0 or codes[-1] >= BANDS:
        raise ValueError(f"codes must be a run of consecutive codes from 0 to {BANDS - 1}")
    values = {"supply": corner.vdd, "v_high": window["v_high_rise"], "v_mid": window["v_mid"],
              "v_low": window["v_low_fall"], "first_code": codes[0], "last_code": codes[-1],
              "first_period": BAND_FIRST_PERIOD, "start_cycles": BAND_START_CYCLES,
              "segment_cycles": BAND_SEGMENT_CYCLES, "measured_cycles": BAND_MEASURED_CYCLES,
              "steps": BAND_STEPS_PER_CYCLE}
    text = fill_deck(VCO_DECK, corner, values)
    check_blocks(corner, text)
    return text


def segment(data, start, stop):
    time = data[:, 0]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 points from {start:g} to {stop:g} s")
    return data[inside]


def half_period_frequency(time, differential):
    """Hz from every zero crossing of a differential signal, rising and falling; NaN with fewer than 3.
    Two measured cycles give four or five crossings, where rising edges alone would give two."""
    edges = np.sort(np.concatenate([measure.crossings(time, differential, 0.0, "rise"),
                                    measure.crossings(time, differential, 0.0, "fall")]))
    if edges.size < 3:
        return float("nan")
    return float((edges.size - 1) / (2 * (edges[-1] - edges[0])))


def analyse_ring(data, period, vdd):
    """Frequency at the three V_ctrl levels, least stage swing, and whether the ring runs."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise ValueError("ring data missing or not finite")
    # a breakpoint that ngspice writes twice
    data = np.column_stack(measure.unique_times(data[:, 0], *data[:, 1:].T))
    ends = [BAND_START_CYCLES * period, (BAND_START_CYCLES + BAND_SEGMENT_CYCLES) * period,
            (BAND_START_CYCLES + 2 * BAND_SEGMENT_CYCLES) * period]
    frequencies, swings, running = [], [], True
    for end in ends:
        part = segment(data, end - BAND_MEASURED_CYCLES * period, end)
        time = part[:, 0]
        differential = part[:, 5] - part[:, 6]
        nodes = part[:, 1:7]
        swing = float(np.min(np.ptp(nodes, axis=0)))
        frequency = half_period_frequency(time, differential)
        clock = part[:, 7]
        toggles = np.ptp(clock) > 0.8 * vdd
        if not (np.isfinite(frequency) and np.ptp(differential) > MIN_SWING and toggles):
            running = False
        frequencies.append(frequency)
        swings.append(swing)
    return frequencies, min(swings), running


def band_table(corner, window, codes=range(BANDS)):
    """Per code: f_high_v (V_H), f_mid, f_low_v (V_L) in Hz, swing in volts, oscillates, ring supply current."""
    for name in BAND_LEVELS:
        if name not in window:
            raise KeyError(f"window has no {name}")
    codes = list(codes)
    for code in codes:
        fresh_data(corner, f"code{code}")
    figures = spice.run(corner, band_deck(corner, window, codes), "vco_bands")
    table = []
    for code in codes:
        key = f"per_{code}"
        if key not in figures:
            raise ValueError(f"no period printed for code {code}")
        data = measure.read_wrdata(corner.directory / f"code{code}")
        if data.shape[1] != 10:
            raise ValueError(f"code {code}: {data.shape[1]} columns, expected 10")
        (f_high, f_mid, f_low), swing, running = analyse_ring(data, figures[key], corner.vdd)
        supply = -float(np.mean(segment(data, 0.5 * figures[key] * BAND_START_CYCLES, data[-1, 0])[:, 9]))
        table.append({"code": code, "f_high_v": f_high, "f_mid": f_mid, "f_low_v": f_low,
                      "swing": swing, "oscillates": running, "supply_current": supply})
    return table


# PUMP CURRENTS

PUMP_CODES = range(8)
# window edges below vdd at NOMINAL_VDD, from the ladder ratios
LADDER_BELOW_VDD = {"high": 0.135, "mid": 0.195, "low": 0.255}


def nominal_window(corner):
    """(V_H, V_mid, V_L) from the ladder ratios at the corner's supply."""
    scale = corner.vdd / NOMINAL_VDD
    return tuple(corner.vdd - scale * LADDER_BELOW_VDD[name] for name in ("high", "mid", "low"))


def sweep_levels(corner):
    """(start, stop, step) of V_ctrl: one ladder step past each window edge, through V_mid."""
    v_high, v_mid, v_low = nominal_window(corner)
    step = v_mid - v_low
    return v_low - step, v_high + step, step


def sweep_deck(corner, v_mid, data_path):
    """Two pumps, steered up and steered down, at every code (an outer sweep) and V_ctrl."""
    start, stop, step = sweep_levels(corner)
    steering = {"pd": 0, "preset": 0}
    for side, up in (("up", 1), ("dn", 0)):
        steering.update({f"{side}_up": up, f"{side}_upb": 1 - up, f"{side}_dn": 1 - up, f"{side}_dnb": up})
    return fill_template("pump_dc.sp", dict(
        corner_fields(corner), V_MID=f"{v_mid:g}", LEVELS="\n".join(levels(corner, "", steering)),
        V_START=f"{start:.5f}", V_STOP=f"{stop + step / 10:.5f}", V_STEP=f"{step:.5f}", DATA=data_path))


def sweep_table(data, codes=len(PUMP_CODES)):
    """{(code, mode): (vctrl, amperes)} from the nested sweep's rows: vctrl, up, vctrl, dn,
    vctrl, code read back."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] % codes or data.shape[0] < 2 * codes:
        raise ValueError(f"pump sweep: {data.shape} values, expected rows of 6 in {codes} equal runs")
    if not np.all(np.isfinite(data)):
        raise ValueError("pump sweep: value missing")
    points = data.shape[0] // codes
    table = {}
    for code in range(codes):
        rows = data[code * points:(code + 1) * points]
        sweep = rows[:, 0]
        if not np.all(np.diff(sweep) > 0):
            raise ValueError(f"pump sweep: vctrl does not rise within code {code}")
        if np.any(np.abs(rows[:, 5] - code) > 0.1):
            raise ValueError(f"pump sweep: the bits read back are not code {code}")
        table[(code, "up")] = (sweep, rows[:, 1])
        table[(code, "dn")] = (sweep, rows[:, 3])
    return table


def pump_sweep(corner, v_mid):
    data_path = fresh_data(corner, "pump_dc.data")
    spice.run(corner, sweep_deck(corner, v_mid, data_path.name), "pump_dc")
    return sweep_table(measure.read_wrdata(data_path))


def currents_at(curves, voltages):
    table = {}
    for key, (sweep, current) in curves.items():
        for voltage in voltages:
            if not sweep.min() - 1e-6 <= voltage <= sweep.max() + 1e-6:
                raise ValueError(f"vctrl {voltage:.4f} V outside the swept range")
        table[key] = [float(np.interp(voltage, sweep, current)) for voltage in voltages]
    return table


def pump_currents(corner, voltages, v_mid):
    """{(code, 'up' or 'dn'): [amperes at each of voltages]}."""
    return currents_at(pump_sweep(corner, v_mid), voltages)


def pump_table(corner, window, temperatures=None):
    """{(code, 'up' or 'dn'): [A at V_H, V_mid, V_L]} of every code, from the pump sweep at the
    corner's temperature. With temperatures, {celsius: that table} at each of them."""
    if temperatures is not None:
        if not temperatures:
            raise ValueError("no pump temperature given")
        return {float(celsius): pump_table(at_temperature(corner, celsius) if celsius != corner.temp
                                           else corner, window)
                for celsius in sorted(set(temperatures))}
    voltages = [window["v_high_rise"], window["v_mid"], window["v_low_fall"]]
    table = pump_currents(corner, voltages, window["v_mid"])
    for (code, mode), values in table.items():
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise ValueError(f"pump code {code} {mode}: current missing or not positive")
    return table


# WELL CURRENT

WELL_BEYOND = 0.020            # volts below the lower comparator's falling trip
WELL_CODES = [0, 31]           # slowest and fastest band
WELL_SETTLE_CYCLES = 12
WELL_AVERAGED_CYCLES = 20
WELL_STEPS_PER_CYCLE = 60
WELL_PERIOD_GUESS = {0: 1.7e-9, 31: 0.55e-9}   # shorter than the true period, so steps per cycle stay above 60
WELL_DECK = DECKS / "well.sp"


def well_deck(corner, v_ctrl):
    """The ring runs at a fixed V_ctrl for each code in turn; i(vctrl) is written out."""
    values = {"supply": corner.vdd, "v_ctrl": v_ctrl, "first_code": WELL_CODES[0],
              "second_code": WELL_CODES[1], "first_period": WELL_PERIOD_GUESS[WELL_CODES[0]],
              "second_period": WELL_PERIOD_GUESS[WELL_CODES[1]], "settle_cycles": WELL_SETTLE_CYCLES,
              "averaged_cycles": WELL_AVERAGED_CYCLES, "steps": WELL_STEPS_PER_CYCLE}
    text = fill_deck(WELL_DECK, corner, values)
    check_blocks(corner, text)
    return text


def whole_periods_mean(time, differential, current, skip):
    """Mean current between the first and last rising crossing after skip crossings."""
    if not np.all(np.isfinite(current)):
        raise ValueError("well current missing")
    edges = measure.crossings(time, differential, 0.0, "rise")[skip:]
    if edges.size < 4:
        raise ValueError(f"{edges.size} rising crossings after {skip}: ring not running")
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2) / (stop - start))


def well_current(corner, trips):
    """(V_ctrl, {code: mean current from V_ctrl into the wells}) 20 mV past the lower falling trip."""
    v_ctrl = trips["v_low_fall"] - WELL_BEYOND
    for code in WELL_CODES:
        fresh_data(corner, f"well{code}")
    spice.run(corner, well_deck(corner, v_ctrl), "well")
    currents = {}
    for code in WELL_CODES:
        data = measure.read_wrdata(corner.directory / f"well{code}")
        if data.shape[1] != 4:
            raise ValueError(f"well{code}: {data.shape[1]} columns, expected 4")
        time, outp, outn, current = data.T
        keep = np.concatenate(([True], np.diff(time) > 0))
        time, outp, outn, current = time[keep], outp[keep], outn[keep], current[keep]
        currents[code] = whole_periods_mean(time, outp - outn, current, WELL_SETTLE_CYCLES)
    return v_ctrl, currents
