"""Real-number model of Punvo: block fits at a corner, and runs of model/ in Verilator."""

import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
from scipy.optimize import least_squares

from punvo import blocks, measure, spice, tables

REFERENCE_FREQUENCY = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_FREQUENCY
MODEL = spice.ROOT / "model"
RTL = spice.ROOT / "rtl"
MODEL_FILES = ["punvo_model_pkg.sv", "punvo_bias.sv", "punvo_pfd.sv", "punvo_pump.sv", "punvo_filter.sv",
               "punvo_window.sv", "punvo_vco.sv", "punvo_divider.sv", "punvo_analog.sv", "punvo.sv",
               "punvo_testbench.sv"]
BUILD_TIMEOUT = 900


# VERILATOR BUILD

def _kit_models():
    """The kit's functional Verilog, which holds the clock gate of the logic."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in paths:
        if not path.exists():
            raise spice.SimulationError(f"kit Verilog {path} missing")
    return [str(path) for path in paths]


def build(directory, optimise=True):
    """Compile the model testbench with the logic in Verilator; returns the executable.
    optimise=False compiles faster and runs slower, for short runs."""
    if shutil.which("verilator") is None:
        raise spice.SimulationError("verilator not found")
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    listing = RTL / "punvo_logic.f"
    if not listing.exists():
        raise spice.SimulationError(f"{listing} missing: the logic is not there to wrap")
    logic = [spice.ROOT / line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    sources = _kit_models() + [str(path) for path in logic] + [str(MODEL / name) for name in MODEL_FILES]
    command = ["verilator", "--binary", "--timing", "-O1" if optimise else "-O0", "-j", "1", "--top-module", "punvo_testbench",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--timescale", "1ns/1ps", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               "--Mdir", str(directory / "obj"),
               "-o", "punvo_model", "-CFLAGS", "-O1" if optimise else "-O0"] + sources
    log = directory / "verilator.log"
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError("verilator build timed out") from error
    log.write_text(result.stdout + result.stderr)
    executable = directory / "obj" / "punvo_model"
    if result.returncode != 0 or not executable.exists():
        raise spice.SimulationError(f"verilator build failed, see {log}")
    return executable


# BLOCK RUNS

def vco_bands(corner, window, codes):
    """{code: {f_high_v, f_mid, f_low_v}} in Hz for a run of codes at the corner's temperature."""
    table = {}
    for row in blocks.band_table(corner, window, codes):
        if not row["oscillates"]:
            raise ValueError(f"code {row['code']} does not oscillate at {corner.temp:g} C")
        table[row["code"]] = {name: row[name] for name in ("f_high_v", "f_mid", "f_low_v")}
    return table


def filter_fit(frequency, impedance):
    """R, C1 and C2 of Z(s) = (1 + s R C1)/(s (C1 + C2)(1 + s R C1 C2/(C1 + C2))) by least squares."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 4 or not np.all(np.isfinite(impedance)):
        raise ValueError("filter impedance missing")

    def model(values):
        resistor, c1, c2 = np.exp(values)
        s = 2j * np.pi * frequency
        series = c1 * c2 / (c1 + c2)
        return (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * series))

    def residual(values):
        error = model(values) / impedance - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([7.5e3, 100e-12, 3.3e-12])
    result = least_squares(residual, start)
    if not result.success or np.max(np.abs(residual(result.x))) > 0.02:
        raise ValueError("filter impedance does not fit R, C1 and C2")
    resistor, c1, c2 = np.exp(result.x)
    # a fit far from the drawn values means the deck measured something else
    for value, design in zip((resistor, c1, c2), (7.5e3, 100e-12, 3.3e-12)):
        if not 0.25 < value / design < 4:
            raise ValueError(f"filter fit R {resistor:.4g}, C1 {c1:.4g}, C2 {c2:.4g} is far from the drawn filter")
    return float(resistor), float(c1), float(c2)


def filter_values(corner):
    data_path = corner.directory / "model_filter.data"
    if data_path.exists():
        data_path.unlink()
    spice.run(corner, blocks.fill_deck(blocks.DECKS / "model_filter.sp", corner, {}), "model_filter")
    (frequency, real), (_, imaginary) = measure.columns(data_path, 2)
    return filter_fit(frequency, real + 1j * imaginary)


# FIT

TEMPERATURES = (-40.0, 125.0)       # with the corner's own, the VCO's measured temperatures
DIVIDES = (12, 14, 16)
CODE_MARGIN = 3                     # codes measured either side of the presets
WINDOW_DELAY = 80e-9                # comparator delay, the slowest of the window's recorded 40 to 80 ns
WINDOW_SAMPLE = 10e-9               # V_ctrl sampling of the comparators, well inside their delay
PFD_RESET_DELAY = 300e-12           # the PFD's recorded 297 ps at tt
PRESET_CONDUCTANCE = 1e-3
FILTER_REFRESH = 100e-9
CLAMP = 0.03                        # volts past the window where the fits stop
BIAS_TAU_SLOW = 10.6e-6             # the nbias low-pass filter near 15 kHz
BIAS_TAU_OFF = 50e-9
BOLTZMANN_EV = 8.617e-5
WELL_EMISSION = 1.3632              # the kit's p+ to n-well emission coefficient


def measured_codes(presets, low=0, high=31):
    first = max(low, min(presets.values()) - CODE_MARGIN)
    last = min(high, max(presets.values()) + CODE_MARGIN)
    return list(range(first, last + 1))


def fill_codes(table, codes=range(32)):
    """Every code from the measured ones: outside them each level steps by the ratio of the two
    outermost measured codes, so the band steps go on geometrically."""
    measured = sorted(table)
    if len(measured) < 2 or measured != list(range(measured[0], measured[-1] + 1)):
        raise ValueError(f"measured codes {measured} are not two or more in a row")
    full = {}
    for code in codes:
        if code in table:
            full[code] = dict(table[code])
            continue
        if code < measured[0]:
            near, next_one, distance = measured[0], measured[1], measured[0] - code
        else:
            near, next_one, distance = measured[-1], measured[-2], code - measured[-1]
        full[code] = {name: table[near][name] * (table[near][name] / table[next_one][name]) ** distance
                      for name in ("f_high_v", "f_mid", "f_low_v")}
    return full


def well_saturation(corner, window):
    """Saturation current of the wells' diode law through the current measured 20 mV past V_L."""
    v_ctrl, currents = blocks.well_current(corner, window)
    largest = max(abs(value) for value in currents.values())
    if not (np.isfinite(largest) and largest > 0):
        raise ValueError("well current missing")
    thermal = BOLTZMANN_EV * (corner.temp + 273.15)
    bias = corner.vdd - v_ctrl
    return largest / np.expm1(bias / (WELL_EMISSION * thermal)), largest, bias


def missing_codes(table, window, targets=None):
    """Codes to add to a measured run so that the band nearest each target among those holding
    it inside the window has a measured neighbour on either side; [] when the run is enough."""
    targets = targets or [divide * REFERENCE_FREQUENCY for divide in DIVIDES]
    codes = sorted(table)
    if not codes:
        raise ValueError("no codes measured")
    low = [table[code]["f_high_v"] for code in codes]
    high = [table[code]["f_low_v"] for code in codes]
    step = (table[codes[-1]]["f_mid"] / table[codes[0]]["f_mid"]) ** (1 / max(len(codes) - 1, 1))
    if step <= 1:
        raise ValueError("band frequency does not rise with the code")
    wanted = set()
    for target in targets:
        holding = [code for code, bottom, top in zip(codes, low, high) if bottom <= target <= top]
        if holding:
            nearest = min(holding, key=lambda code: abs(np.log(table[code]["f_mid"] / target)))
            wanted.update({max(0, nearest - 1), min(31, nearest + 1)})
        elif low[0] <= target <= high[-1]:
            # a gap between two measured bands, which no further code can close
            continue
        elif target > high[-1]:
            wanted.add(min(31, codes[-1] + 1 + int(np.ceil(np.log(target / high[-1]) / np.log(step)))))
        else:
            wanted.add(max(0, codes[0] - 1 - int(np.ceil(np.log(low[0] / target) / np.log(step)))))
    extra = []
    if not wanted:
        return extra
    if min(wanted) < codes[0]:
        extra += list(range(min(wanted), codes[0]))
    if max(wanted) > codes[-1]:
        extra += list(range(codes[-1] + 1, max(wanted) + 1))
    return extra


def ring_table(corner, window, codes, log, targets=None):
    """Measured rows of a run of codes, extended until every target is held; at most five runs."""
    table = vco_bands(corner, window, codes)
    for _ in range(4):
        extra = missing_codes(table, window, targets)
        if not extra:
            return table
        below = [code for code in extra if code < min(table)]
        above = [code for code in extra if code > max(table)]
        # one code more than asked, because a table shifted by temperature often needs it next
        if below and below[0] > 0:
            below.insert(0, below[0] - 1)
        if above and above[-1] < 31:
            above.append(above[-1] + 1)
        for run in (below, above):
            if run:
                log(f"# VCO at {corner.temp:g} C: codes {run[0]} to {run[-1]} added")
                table.update(vco_bands(corner, window, run))
    if missing_codes(table, window, targets):
        raise ValueError(f"the measured bands at {corner.temp:g} C do not hold every target")
    return table


def show_table(table, celsius, log):
    for code in sorted(table):
        row = table[code]
        log(f"# VCO at {celsius:g} C, code {code}: {row['f_high_v'] / 1e6:.1f} at V_H, "
            f"{row['f_mid'] / 1e6:.1f} at V_mid, {row['f_low_v'] / 1e6:.1f} MHz at V_L")


def fit(corner, presets=None, codes_of_bands=None, log=print, temperatures=None, divides=DIVIDES):
    """Model parameters at a corner from its block runs: {'values': {key: float}, 'measured': {temp: codes},
    'pump_codes': codes of the measured bands}. The ring is measured at temperatures (default -40 C, the corner's
    own and 125 C) in the bands that hold N x 50 MHz for each N of divides and their neighbours."""
    if presets is None or codes_of_bands is None:
        presets, codes_of_bands = tables.read()
    trips = blocks.measure_trips(corner)
    values = {"vdd": corner.vdd}
    for name in ("v_high_rise", "v_high_fall", "v_low_fall", "v_low_rise", "v_mid"):
        values[f"window.{name}"] = trips[name]
    values["window.delay"] = WINDOW_DELAY
    values["window.sample"] = WINDOW_SAMPLE
    values["pfd.reset_delay"] = PFD_RESET_DELAY

    # ring at three temperatures, the corner's own first
    temperatures = sorted(set(TEMPERATURES if temperatures is None else temperatures) | {corner.temp})
    targets = [divide * REFERENCE_FREQUENCY for divide in divides]
    values["vco.clamp"] = CLAMP
    values["vco.temperatures"] = len(temperatures)
    measured = {}
    guesses = [presets[divide] for divide in divides]
    codes = list(range(max(0, min(guesses) - 1), min(31, max(guesses) + 1) + 1))
    for celsius in [corner.temp] + [other for other in temperatures if other != corner.temp]:
        index = temperatures.index(celsius)
        table = ring_table(blocks.at_temperature(corner, celsius), trips, codes, log, targets)
        measured[celsius] = sorted(table)
        codes = sorted(table)
        values[f"vco.temperature.{index}"] = celsius
        for code, row in fill_codes(table).items():
            values[f"vco.{code}.{index}.high"] = row["f_high_v"]
            values[f"vco.{code}.{index}.mid"] = row["f_mid"]
            values[f"vco.{code}.{index}.low"] = row["f_low_v"]
        show_table(table, celsius, log)

    # pump codes of the measured bands, and filter
    pump_codes = sorted({codes_of_bands[code] for run in measured.values() for code in run})
    currents = blocks.pump_table(corner, trips)
    for (code, mode), levels in currents.items():
        for name, current in zip(("high", "mid", "low"), levels):
            values[f"pump.{mode}.{code}.{name}"] = current
    log(f"# pump codes {pump_codes} of the measured bands: " + " ".join(
        f"{(currents[(code, 'up')][1] + currents[(code, 'dn')][1]) * 0.5e6:.2f}" for code in pump_codes)
        + " uA at V_mid")
    values["pump.clamp"] = CLAMP
    values["pump.preset_conductance"] = PRESET_CONDUCTANCE
    resistor, c1, c2 = filter_values(corner)
    values.update({"filter.resistor": resistor, "filter.c1": c1, "filter.c2": c2,
                   "filter.refresh": FILTER_REFRESH})
    log(f"# filter R {resistor:.1f} Ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

    # wells and bias
    # The wells' current is fitted at the hottest temperature, where the junction's diode current
    # outweighs the other leakage; a fit at -40 C scaled up by the diode law overstates it by orders.
    hottest = max(temperatures)
    saturation, current, bias = well_saturation(blocks.at_temperature(corner, hottest), trips)
    values.update({"well.saturation": saturation, "well.emission": WELL_EMISSION,
                   "well.temperature": hottest})
    log(f"# well current {current * 1e9:.2f} nA at {bias * 1e3:.1f} mV forward bias and {hottest:g} C")
    tau = bias_time_constant(corner)
    values.update({"bias.tau_fast": tau, "bias.tau_slow": BIAS_TAU_SLOW, "bias.tau_off": BIAS_TAU_OFF})
    log(f"# bias settles with {tau * 1e9:.1f} ns after pd falls")
    return {"values": values, "measured": measured, "pump_codes": pump_codes}


def measured_parameters(vdd, celsius, trips, rings, currents, filter_parts, well, bias_tau=None):
    """Model parameters at one temperature from block figures that another bench has already
    measured at the corner, in the form that fit() returns.

    trips: the window's trip points (punvo.blocks.measure_trips).
    rings: {code: {'f_high_v', 'f_mid', 'f_low_v'}} in Hz at celsius, two or more codes in a row.
    currents: {(code, 'up' or 'dn'): [A at V_H, V_mid, V_L]} of one or more pump codes.
    filter_parts: (R, C1, C2) of the loop filter.
    well: (saturation current, emission coefficient) of the wells' diode law at celsius.
    bias_tau: the bias's settling time constant with the bypass closed, or None for a run that
        starts with the bias settled and pd low (the phase step), in which it never acts.
    """
    values = {"vdd": vdd}
    for name in ("v_high_rise", "v_high_fall", "v_low_fall", "v_low_rise", "v_mid"):
        values[f"window.{name}"] = trips[name]
    values["window.delay"] = WINDOW_DELAY
    values["window.sample"] = WINDOW_SAMPLE
    values["pfd.reset_delay"] = PFD_RESET_DELAY

    # ring at the one temperature
    values["vco.clamp"] = CLAMP
    values["vco.temperatures"] = 1
    values["vco.temperature.0"] = celsius
    # the band is held in these runs, so the model fails on any band change
    values["vco.step.temperatures"] = 0
    for code, row in fill_codes(rings).items():
        values[f"vco.{code}.0.high"] = row["f_high_v"]
        values[f"vco.{code}.0.mid"] = row["f_mid"]
        values[f"vco.{code}.0.low"] = row["f_low_v"]

    # pump
    # The model reads every code. A code that was not measured takes the currents of the nearest
    # measured one; a run that holds icp at a measured code never uses them.
    measured = sorted({code for code, _ in currents})
    if not measured:
        raise ValueError("no pump current")
    for code in range(8):
        nearest = min(measured, key=lambda other: abs(other - code))
        for mode in ("up", "dn"):
            levels = currents.get((nearest, mode))
            if levels is None or len(levels) != 3 or not all(np.isfinite(levels)) or min(levels) <= 0:
                raise ValueError(f"pump code {nearest} {mode}: current missing or not positive")
            for name, current in zip(("high", "mid", "low"), levels):
                values[f"pump.{mode}.{code}.{name}"] = float(current)
    values["pump.clamp"] = CLAMP
    values["pump.preset_conductance"] = PRESET_CONDUCTANCE

    # filter, wells and bias
    resistor, c1, c2 = filter_parts
    values.update({"filter.resistor": resistor, "filter.c1": c1, "filter.c2": c2,
                   "filter.refresh": FILTER_REFRESH})
    saturation, emission = well
    values.update({"well.saturation": saturation, "well.emission": emission, "well.temperature": celsius})
    values.update({"bias.tau_fast": BIAS_TAU_OFF if bias_tau is None else bias_tau,
                   "bias.tau_slow": BIAS_TAU_SLOW, "bias.tau_off": BIAS_TAU_OFF})
    for key, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"model parameter {key} is missing")
    return {"values": values, "measured": {celsius: sorted(rings)}, "pump_codes": measured}


BIAS_STOP = 3e-6


def settling_time_constant(time, value, start):
    """Time constant equal to the time to settle within 1 % of the final value, over ln(100)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or not np.all(np.isfinite(value)):
        raise ValueError("settling waveform missing")
    final = value[-1]
    initial = np.interp(start, time, value)
    if abs(final - initial) < 1e-6:
        raise ValueError("the waveform does not move after the start")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > 0.01 * abs(final - initial)))[0]
    if outside.size == 0:
        return 1e-12
    settle = time[min(outside[-1] + 1, time.size - 1)] - start
    if settle > 0.8 * (time[-1] - start):
        raise ValueError("the waveform has not settled by the end of the run")
    return float(settle / np.log(100))


def bias_time_constant(corner):
    data_path = corner.directory / "model_bias.data"
    if data_path.exists():
        data_path.unlink()
    spice.run(corner, blocks.fill_deck(blocks.DECKS / "model_bias.sp", corner, {"stop": BIAS_STOP}), "model_bias")
    ((time, nbias),) = measure.columns(data_path, 1)
    time, nbias = measure.unique_times(time, nbias)
    return settling_time_constant(time, nbias, 0.2e-6)


def write_parameters(values, path, extra=None):
    merged = dict(values)
    merged.update(extra or {})
    lines = []
    for key, value in sorted(merged.items()):
        if not (isinstance(value, (int, float)) and np.isfinite(value)):
            raise ValueError(f"parameter {key} is not a number: {value!r}")
        lines.append(f"{key} {float(value):.12g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# BAND STEP

STEP_NAMES = ("settle", "dip", "dip_time")
STEP_LEAST_POINTS = 20
STEP_LEAST_SPAN = 50e-9
STEP_GRID = 80
STEP_RESIDUAL = 0.01                # largest rms misfit of the band-step law, share of the new frequency


def step_law(times, ratio_before, settle, dip, dip_time):
    """Ring frequency after a band step over the new band's static frequency, times from the
    step: the old band's law fades with settle, and a dip peaks dip_time after the step."""
    times = np.asarray(times, dtype=float)
    return (1 + (ratio_before - 1) * np.exp(-times / settle)
            - dip * (times / dip_time) * np.exp(1 - times / dip_time))


def step_fit(times, ratios, ratio_before):
    """(settle, dip, dip_time, rms misfit) of step_law through a measured step, with times from
    the step in seconds and ratios the ring frequency over the new band's static frequency.
    A logarithmic grid of the two time constants, with the dip from least squares at each,
    gives the start of a least-squares fit of all three."""
    times = np.asarray(times, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if times.shape != ratios.shape or times.size < STEP_LEAST_POINTS:
        raise ValueError(f"band step: {times.size} frequency points, need {STEP_LEAST_POINTS}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(ratios)) and np.isfinite(ratio_before)):
        raise ValueError("band step: frequency missing")
    if times.min() < 0 or times.max() - times.min() < STEP_LEAST_SPAN:
        raise ValueError("band step: the frequency does not cover the step")
    if not 0.5 < ratio_before < 2 or abs(ratio_before - 1) < 1e-3:
        raise ValueError(f"band step: static ratio {ratio_before:g} is no band step")
    deviation = ratios - 1
    best = None
    for settle in np.geomspace(0.2e-9, 1e-6, STEP_GRID):
        rest = deviation - (ratio_before - 1) * np.exp(-times / settle)
        for dip_time in np.geomspace(0.2e-9, 500e-9, STEP_GRID):
            pulse = (times / dip_time) * np.exp(1 - times / dip_time)
            dip = -np.dot(pulse, rest) / np.dot(pulse, pulse)
            misfit = np.sum((rest + dip * pulse) ** 2)
            if best is None or misfit < best[0]:
                best = (misfit, settle, dip, dip_time)
    _, settle, dip, dip_time = best

    def residual(point):
        return step_law(times, ratio_before, np.exp(point[0]), point[1], np.exp(point[2])) - ratios

    refined = least_squares(residual, [np.log(settle), dip, np.log(dip_time)])
    settle, dip, dip_time = np.exp(refined.x[0]), refined.x[1], np.exp(refined.x[2])
    rms = float(np.sqrt(np.mean(residual(refined.x) ** 2)))
    if rms > STEP_RESIDUAL:
        raise ValueError(f"band step: the law misses the measured step by {100 * rms:.2f} % rms")
    return float(settle), float(dip), float(dip_time), rms


def step_values(fits):
    """vco.step keys of the model from {celsius: {'up' or 'down': (settle, dip, dip_time, ...)}}."""
    if not fits:
        raise ValueError("no band-step fit")
    values = {"vco.step.temperatures": len(fits)}
    for index, celsius in enumerate(sorted(fits)):
        values[f"vco.step.temperature.{index}"] = celsius
        for direction in ("up", "down"):
            if direction not in fits[celsius]:
                raise ValueError(f"no {direction} band step at {celsius:g} C")
            for name, value in zip(STEP_NAMES, fits[celsius][direction]):
                values[f"vco.step.{direction}.{name}.{index}"] = float(value)
    return values


# LOCK POINTS

def band_row(values, code, index):
    return [values[f"vco.{code}.{index}.{name}"] for name in ("high", "mid", "low")]


def temperature_index(values, celsius):
    for index in range(int(values["vco.temperatures"])):
        if abs(values[f"vco.temperature.{index}"] - celsius) < 1e-6:
            return index
    raise ValueError(f"no VCO table at {celsius:g} C")


def lock_voltage(values, frequencies, target):
    """V_ctrl inside the window (plus the clamp) where the quadratic through the band's three
    points gives the target, as the model computes it; None where it does not."""
    levels = [values["window.v_high_rise"], values["window.v_mid"], values["window.v_low_fall"]]
    fit_ = np.polyfit(levels, frequencies, 2)
    fit_[-1] -= target
    roots = [root.real for root in np.roots(fit_) if abs(root.imag) < 1e-12
             and levels[2] <= root.real <= levels[0]]
    if len(roots) != 1:
        return None
    return float(roots[0])


def gain_at(values, frequencies, voltage):
    levels = [values["window.v_high_rise"], values["window.v_mid"], values["window.v_low_fall"]]
    slope = np.polyder(np.polyfit(levels, frequencies, 2))
    return float(-np.polyval(slope, voltage))    # Hz per volt of forward bias


def pump_at(values, code, voltage, celsius=None):
    """Mean of the up and down currents of a code at V_ctrl, as the model computes them. Where
    the pump was measured at several temperatures (pump.temperatures), the points are interpolated
    linearly to celsius and held beyond the end temperatures, so celsius is then required."""
    levels = [values["window.v_high_rise"], values["window.v_mid"], values["window.v_low_fall"]]
    count = int(values.get("pump.temperatures", 0))
    if count and celsius is None:
        raise ValueError("the pump was measured at several temperatures: give the temperature")
    if count:
        temperatures = [values[f"pump.temperature.{index}"] for index in range(count)]
        if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
            raise ValueError("pump temperatures out of order")
    result = []
    for mode in ("up", "dn"):
        if count:
            points = [float(np.interp(celsius, temperatures,
                                      [values[f"pump.{mode}.{code}.{name}.{index}"] for index in range(count)]))
                      for name in ("high", "mid", "low")]
        else:
            points = [values[f"pump.{mode}.{code}.{name}"] for name in ("high", "mid", "low")]
        result.append(float(np.polyval(np.polyfit(levels, points, 2), voltage)))
    return sum(result) / 2


def lock_points(values, measured, codes_of_bands):
    """Every (temperature, N, band) whose band holds N x 50 MHz inside the window, among the
    measured codes, with its V_ctrl, Kv and the pump current of its code; and the (temperature, N)
    that no measured band holds."""
    points = []
    missing = []
    for celsius, codes in measured.items():
        index = temperature_index(values, celsius)
        for divide in DIVIDES:
            target = divide * REFERENCE_FREQUENCY
            found = False
            for code in codes:
                row = band_row(values, code, index)
                voltage = lock_voltage(values, row, target)
                if voltage is None:
                    continue
                found = True
                points.append({"temperature": celsius, "divide": divide, "band": code, "vctrl": voltage,
                               "kv": gain_at(values, row, voltage),
                               "icp": pump_at(values, codes_of_bands[code], voltage),
                               "pump_code": codes_of_bands[code]})
            if not found:
                missing.append((celsius, divide))
    if not points:
        raise ValueError("no measured band holds a lock point")
    return points, missing


# MODEL RUNS

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_case(executable, directory, values, case, extra):
    """Run one testbench case in directory; returns its printed figures."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    parameters = directory / f"{case}.parameters"
    write_parameters(values, parameters, extra)
    log = directory / f"{case}.log"
    result = subprocess.run([str(executable), f"+case={case}", f"+model_parameters={parameters.name}"],
                            cwd=directory, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout + result.stderr or "fatal" in result.stderr.lower():
        raise spice.SimulationError(f"model case {case} failed, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_edges(path):
    reference, feedback = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in ("reference", "feedback"):
            raise ValueError(f"{path}:{number}: does not parse: {line!r}")
        (reference if parts[0] == "reference" else feedback).append(float(parts[1]))
    if len(reference) < 2 or len(feedback) < 2:
        raise ValueError(f"{path}: too few edges")
    return np.array(reference), np.array(feedback)


def step_start(values, celsius, divide, band, step_cycles):
    """bench and initial-state keys of a phase step from lock at the band's lock point."""
    index = temperature_index(values, celsius)
    target = divide * REFERENCE_FREQUENCY
    voltage = lock_voltage(values, band_row(values, band, index), target)
    if voltage is None:
        raise ValueError(f"band {band} does not hold {target / 1e6:g} MHz at {celsius:g} C")
    return {"filter.initial_vctrl": voltage, "filter.initial_zero": voltage, "bias.initial": 1.0,
            # the first feedback edge comes step_cycles after the first reference edge at one period
            "vco.initial_phase": -divide * step_cycles}


def phase_step(corner, step_cycles=0.3, divide=16, band=None, pump_code=None, stop=6e-6,
               parameters=None, start=None, optimise=True):
    """Phase-error response of the model to a step in the reference phase.

    Without start, the model starts in lock at divide x 50 MHz at the corner's own temperature:
    V_ctrl and the integrating capacitor sit at the voltage that gives that frequency in the band,
    and the PFD is enabled. At time zero every later reference edge moves early by step_cycles
    of a reference period (0.3 is 6 ns). The logic is not in this run: band, pump code and N are
    held.

    With start, a dict of 'v_ctrl' and 'zero' (V_ctrl and the integrating capacitor, volts) and
    'error' (seconds, feedback less reference edge), the model starts from that state instead,
    and its first compared feedback edge is placed error from the first reference edge. This is
    the step of a loop run released with a phase error, such as the loop bench's settling run.

    Arguments:
        corner: a punvo.spice.Corner (spice.from_environment() or spice.development()).
        step_cycles: size of the step in reference cycles; positive moves the reference early.
        divide: N, one of 12, 14 and 16.
        band: band code; None takes the band whose V_mid frequency is nearest the target.
        pump_code: icp code; None takes the table's code for the band (rtl/punvo_tables.sv).
        stop: seconds of simulated time after the step.
        parameters: a fit(corner) or measured_parameters() result to reuse; None measures the
            blocks at the corner first (window, pump, filter, well, bias and the VCO at the
            corner's temperature in the bands near the target), about 3 CPU-minutes with the
            Verilator build.
        start: the released state described above, or None for a step from lock.
        optimise: False builds the model unoptimised, which is quicker for one short run.

    Returns:
        (times, errors), two numpy arrays of equal length with one entry for each reference
        rising edge after the step. times are the reference edge times in seconds from the
        step; errors are t_feedback - t_reference in seconds for each reference edge and its
        nearest feedback edge, as punvo.measure.edge_offsets gives them. From lock, errors[0]
        is about step_cycles * 20 ns and decays to the static phase error; from start it is
        start['error'].

    Raises punvo.spice.SimulationError or ValueError when a block run, the Verilator build or
    the model run fails.
    """
    if divide not in DIVIDES:
        raise ValueError(f"N = {divide} is not 12, 14 or 16")
    if parameters is None:
        parameters = fit(corner, log=lambda text: None, temperatures=[corner.temp], divides=[divide])
    values = parameters["values"]
    celsius = corner.temp
    target = divide * REFERENCE_FREQUENCY
    if band is None:
        index = temperature_index(values, celsius)
        codes = parameters["measured"][celsius]
        band = min(codes, key=lambda code: abs(np.log(values[f"vco.{code}.{index}.mid"] / target)))
    if pump_code is None:
        pump_code = tables.read()[1][band]
    directory = pathlib.Path(corner.directory) / "model"
    executable = build(directory, optimise)
    bench = {"bench.divide": divide, "bench.jitter": 0.0, "bench.temperature": celsius,
             "bench.band": band, "bench.icp": pump_code, "bench.stop": stop}
    if start is None:
        extra = step_start(values, celsius, divide, band, step_cycles)
        extra.update(bench)
        return _step_run(executable, directory, values, extra, stop)

    # released state
    # The first edge is placed from the start frequency and then corrected by the model's own
    # first offset, because the wells move V_ctrl a little before the first reference edge.
    frequency = frequency_at(values, celsius, band, start["v_ctrl"])
    phase = released_phase(frequency, STEP_START + start["error"], divide)
    for _ in range(3):
        extra = {"filter.initial_vctrl": start["v_ctrl"], "filter.initial_zero": start["zero"],
                 "bias.initial": 1.0, "vco.initial_phase": phase}
        extra.update(bench)
        times, errors = _step_run(executable, directory, values, extra, stop)
        miss = errors[0] - start["error"]
        if abs(miss) < PLACEMENT:
            return times, errors
        phase = (phase + miss * frequency) % divide
    raise ValueError(f"model step: first edge {miss * 1e12:.1f} ps from the released state's")


STEP_START = 10 * REFERENCE_PERIOD      # first reference edge of the model's step case
PLACEMENT = 1e-12                       # first edge of a released step, against the asked error


def frequency_at(values, celsius, band, voltage):
    """Ring frequency of the model in a band at V_ctrl, at a measured temperature."""
    row = band_row(values, band, temperature_index(values, celsius))
    levels = [values["window.v_high_rise"], values["window.v_mid"], values["window.v_low_fall"]]
    return float(np.polyval(np.polyfit(levels, row, 2), voltage))


def released_phase(frequency, edge_time, divide):
    """vco.initial_phase in ring cycles that puts a feedback edge at edge_time."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("no ring frequency for the released state")
    return float(-(frequency * edge_time) % divide)


def _step_run(executable, directory, values, extra, stop):
    edges = directory / "step_edges.txt"
    if edges.exists():
        edges.unlink()
    figures = run_case(executable, directory, values, "step", extra)
    if figures.get("step_done") != 1:
        raise spice.SimulationError("model phase step did not finish")
    reference, feedback = read_edges(edges)
    reference = reference[reference < reference[0] + stop]
    errors = measure.edge_offsets(reference, feedback)
    return reference - reference[0], errors
