"""Phase-noise estimate from the ring's impulse sensitivity, .noise of its sources and the closed loop."""

import argparse
import json
import math
import pathlib
import re

import numpy as np

from punvo import loop_linear

BAND_LOW = 10e3
BAND_HIGH = 25e6


# INPUT CHECKS

def _finite(values, name, dimensions=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != dimensions:
        raise ValueError(f"{name}: expected {dimensions} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _frequencies(values):
    frequencies = _finite(values, "frequencies")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return frequencies


# NOISE TABLES

def read_table(path):
    """Vectors of a .noise run written by 'wrdata all' with their names: {name: array}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no noise data")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: no vector names in the first line")
    try:
        rows = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: does not parse") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: NaN or infinite value")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, rows[:, index])
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise ValueError(f"{path}: no {name}")
    _frequencies(table["frequency"])
    if np.any(table["onoise_spectrum"] < 0):
        raise ValueError(f"{path}: negative noise density")
    return table


def device_groups(table, groups, tolerance=0.02):
    """Squared output noise (V^2/Hz) of each group of devices, matched by a piece of the
    device's path (or any of a tuple of pieces, the first group that matches taking it), and of
    every device in none, checked against the total."""
    totals = _device_totals(table)
    squared = {group: np.zeros_like(table["frequency"]) for group in list(groups) + ["other"]}
    pieces = {group: (piece,) if isinstance(piece, str) else tuple(piece) for group, piece in groups.items()}
    for name in totals:
        device = name[len("onoise") + 1:]
        group = next((group for group, found in pieces.items() if any(piece in device for piece in found)), "other")
        squared[group] = squared[group] + table[name] ** 2
    whole = table["onoise_spectrum"] ** 2
    parts = sum(squared.values())
    if np.any(np.abs(parts - whole) > tolerance * whole + 1e-60):
        raise ValueError("device contributions do not add up to the output noise")
    return squared


def _device_totals(table):
    names = [name for name in table if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    # onoise.DEVICE.KIND (or onoise_DEVICE_KIND, by the start-up mode) are parts of onoise.DEVICE
    totals = [name for name in names if not any(name != other and name[:len(other) + 1] in
                                                (other + ".", other + "_") for other in names)]
    if not totals:
        raise ValueError("no device contributions in the noise table")
    return totals


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# KICK RESPONSE

def edge_times(time, differential):
    """Zero crossings of a differential ring output, both senses, in time order."""
    time = _finite(time, "time")
    differential = _finite(differential, "differential")
    if time.size != differential.size or time.size < 3:
        raise ValueError("time and waveform differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    above = differential >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    start, end = differential[index], differential[index + 1]
    edges = time[index] + (0 - start) / (end - start) * (time[index + 1] - time[index])
    rising = above[index + 1]
    return edges, rising


def _line(edges, first, last):
    """Straight-line fit of edge time against edge count over edges[first:last]."""
    count = np.arange(first, last)
    if count.size < 4:
        raise ValueError(f"{count.size} edges to fit between kicks, need 4")
    slope, intercept = np.polyfit(count, edges[first:last], 1)
    return slope, intercept


def kick_response(time, differential, kicks, settle, period, end=None):
    """Timing shift (s, positive late) and phase (0 to 1 after a rising edge) of each kick.

    The edges between one kick's settling and the next kick (or end, after the last) are
    fitted with a line, and the shift is the jump between the lines on either side, both
    read at the kick time. The period is a first guess, used to set the settling and
    guard spans.
    """
    edges, rising = edge_times(time, differential)
    kicks = _finite(kicks, "kicks")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    halves = np.diff(edges)
    if np.any(halves < 0.3 * period) or np.any(halves > 0.7 * period):
        raise ValueError("ring edges are not evenly spaced: stopped, glitching or far off the period")
    if time[-1] - edges[-1] > period or edges[0] - time[0] > 100 * period:
        raise ValueError("the ring is not running through the whole run")
    end = time[-1] if end is None else end
    if end <= kicks[-1] or end > time[-1]:
        raise ValueError("the last kick's span ends outside the run")
    bounds = np.concatenate((kicks, [end]))
    shifts, phases = [], []
    for index, kick in enumerate(kicks):
        before_start = (bounds[index - 1] + settle * period) if index else time[0] + settle * period
        after_end = bounds[index + 1] - 0.25 * period
        guard = kick - 0.25 * period
        first = np.searchsorted(edges, before_start)
        split = np.searchsorted(edges, guard)
        resume = np.searchsorted(edges, kick + settle * period)
        last = np.searchsorted(edges, after_end)
        slope_before, intercept_before = _line(edges, first, split)
        slope_after, intercept_after = _line(edges, resume, last)
        count = (kick - intercept_before) / slope_before
        shift = (intercept_after + slope_after * count) - (intercept_before + slope_before * count)
        previous = np.nonzero(rising[:split] & (edges[:split] <= kick))[0]
        if previous.size == 0:
            raise ValueError(f"no rising edge before the kick at {kick:g} s")
        phase = (kick - edges[previous[-1]]) / (2 * slope_before)
        shifts.append(shift)
        phases.append(phase % 1.0)
    return np.array(shifts), np.array(phases)


def fourier_fit(phases, values, harmonics, points=64):
    """Least-squares Fourier series through samples at phases (cycles); values on a uniform grid."""
    phases = _finite(phases, "phases")
    values = _finite(values, "values")
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")

    def basis(phase):
        columns = [np.ones_like(phase)]
        for harmonic in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * harmonic * phase), np.sin(2 * np.pi * harmonic * phase)]
        return np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    grid = np.arange(points) / points
    return grid, basis(grid) @ coefficients


# NOISE SOURCES

def device_amplitudes(table):
    """{device: (total, flicker)} output noise amplitudes (V/rtHz) of every device in a table."""
    totals = _device_totals(table)
    result = {}
    for name in totals:
        flicker = table.get(name + ".1overf", table.get(name + "_1overf", np.zeros_like(table[name])))
        result[name[len("onoise") + 1:]] = (table[name], np.minimum(flicker, table[name]))
    return result


def device_timing_rate(sensitivities, signs, amplitudes):
    """Spectrum (1/Hz) of the timing rate from every device of a held stage.

    sensitivities holds g on the phase grid (s/C) for each sense, signs gives +1 or -1 for
    the side of a device that its noise current leaves by, and amplitudes holds, for each
    sense and phase, {device: (total, flicker)} in A/rtHz at each offset. A device seen at
    two senses drives both with one current, so its weights subtract before any squaring.
    Its flicker keeps its sign through the cycle and adds coherently. Its white part folds
    in from every harmonic and adds in power.
    """
    senses = list(sensitivities)
    count = len(sensitivities[senses[0]])
    for sense in senses:
        if len(amplitudes[sense]) != count:
            raise ValueError(f"{sense}: {len(amplitudes[sense])} phases, expected {count}")
    devices = sorted({device for sense in senses for phase in amplitudes[sense] for device in phase})
    if not devices:
        raise ValueError("no devices")
    size = None
    total = 0
    for device in devices:
        slow, white = [], []
        for phase in range(count):
            slow_sum, white_sum = 0, 0
            for sense in senses:
                part = amplitudes[sense][phase].get(device)
                if part is None:
                    continue
                whole, flicker = (np.asarray(item, dtype=float) for item in part)
                size = whole.size if size is None else size
                if whole.size != size:
                    raise ValueError(f"{device}: another frequency sweep")
                weight = signs[sense] * sensitivities[sense][phase]
                slow_sum = slow_sum + weight * flicker
                white_sum = white_sum + weight * np.sqrt(np.clip(whole ** 2 - flicker ** 2, 0, None))
            slow.append(slow_sum * np.ones(size))
            white.append(white_sum * np.ones(size))
        total = total + np.mean(slow, axis=0) ** 2 + np.mean(np.square(white), axis=0)
    return total


def gated_density(frequencies, density, duty, f_reference, harmonics=2000):
    """Density of a current source switched to the output for a fraction duty of every
    reference cycle, at offsets well below f_reference.

    The k-th harmonic of the gate has amplitude duty*sinc(k*duty), so the slow noise is
    scaled by duty^2 and the noise near each harmonic folds down with that weight squared.
    """
    frequencies = _frequencies(frequencies)
    density = _finite(density, "density")
    if density.size != frequencies.size:
        raise ValueError("density and frequencies differ in length")
    if not 0 < duty < 1:
        raise ValueError("duty must lie between 0 and 1")
    harmonic = np.arange(1, harmonics + 1)
    weight = (duty * np.sinc(harmonic * duty)) ** 2
    log_density = np.interp(np.log(harmonic * f_reference), np.log(frequencies), np.log(density))
    folded = 2 * np.sum(weight * np.exp(log_density))
    return duty ** 2 * density + folded


# CLOSED LOOP

def filter_impedance(frequencies, resistor, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * series))


def transfers(frequencies, loop):
    """Magnitude-squared transfers to output phase (rad) at each offset:

    vco: excess VCO phase to output phase, 1/(1 + G), a high-pass.
    frequency: VCO frequency noise (Hz) to output phase, 2 pi/s/(1 + G).
    current: current into vctrl (A) to output phase, 2 pi Kv Z/s/(1 + G), which is
    N 2 pi/Icp times G/(1 + G) without the sampling delay, a low-pass.
    """
    frequencies = _frequencies(frequencies)
    s = 2j * np.pi * frequencies
    gain = loop_linear.open_loop(frequencies, loop["icp"], loop["resistor"], loop["c1"], loop["c2"],
                                 loop["n"], loop["kv"], loop["f_reference"])
    error = 1 / (1 + gain)
    impedance = filter_impedance(frequencies, loop["resistor"], loop["c1"], loop["c2"])
    return {
        "vco": np.abs(error) ** 2,
        "frequency": np.abs(2 * np.pi / s * error) ** 2,
        "current": np.abs(2 * np.pi * loop["kv"] * impedance / s * error) ** 2,
    }


def check_loop(loop):
    for name in ("icp", "resistor", "c1", "c2", "n", "kv", "f_reference"):
        if name not in loop:
            raise KeyError(f"loop parameter {name} missing")
        value = float(loop[name])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"loop parameter {name} must be positive, got {value}")


def combine(frequencies, loop, f_carrier, ring_rates=None, frequency_noise=None, vctrl_currents=None):
    """Output phase density (rad^2/Hz) of every source through the closed loop.

    ring_rates: timing-rate spectra (1/Hz) of the ring's own devices, VCO-side.
    frequency_noise: VCO frequency noise (Hz^2/Hz), VCO-side (tail bias, vload).
    vctrl_currents: current noise into vctrl (A^2/Hz), pump, V-to-I and filter resistor.
    """
    check_loop(loop)
    frequencies = _frequencies(frequencies)
    shape = transfers(frequencies, loop)
    result = {}
    for name, rate in (ring_rates or {}).items():
        # timing rate to excess VCO phase: (2 pi f0)^2 / (2 pi f)^2
        result[name] = _finite(rate, name) * (f_carrier / frequencies) ** 2 * shape["vco"]
    for name, density in (frequency_noise or {}).items():
        result[name] = _finite(density, name) * shape["frequency"]
    for name, density in (vctrl_currents or {}).items():
        result[name] = _finite(density, name) * shape["current"]
    for name, density in result.items():
        if density.size != frequencies.size:
            raise ValueError(f"{name}: density and frequencies differ in length")
    if not result:
        raise ValueError("no noise source")
    return result


# INTEGRATION

def integrate(frequencies, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a density over [low, high], piecewise power law between the points."""
    frequencies = _frequencies(frequencies)
    density = _finite(density, "density")
    if density.size != frequencies.size:
        raise ValueError("density and frequencies differ in length")
    if np.any(density <= 0):
        raise ValueError("density must be positive to integrate on log axes")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover the band")
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    return float(np.trapezoid(values, grid))


def jitter_rms(frequencies, phase_density, f_carrier, low=BAND_LOW, high=BAND_HIGH):
    """RMS jitter (s) from a single-sided phase density (rad^2/Hz) at the carrier."""
    return math.sqrt(integrate(frequencies, phase_density, low, high)) / (2 * math.pi * f_carrier)


# PLOT

def plot(path, frequencies, phase_densities, title, parts=()):
    """Phase noise L(f) = S_phi/2 of each source and the total, in dBc/Hz. Parts are pieces of
    a source's line, drawn dashed and left out of the total."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the linear loop model holds well below the reference frequency
    frequencies = np.asarray(frequencies, dtype=float)
    shown = frequencies <= 100e6
    figure, axes = plt.subplots(figsize=(7.6, 4.0), dpi=80)
    total = np.zeros(np.count_nonzero(shown))
    colours = plt.get_cmap("tab20").colors
    for index, (name, density) in enumerate(phase_densities.items()):
        density = np.asarray(density, dtype=float)[shown]
        colour = colours[index % len(colours)]
        if name in parts:
            axes.semilogx(frequencies[shown], 10 * np.log10(density / 2), "--", color=colour, label=name)
            continue
        total = total + density
        axes.semilogx(frequencies[shown], 10 * np.log10(density / 2), color=colour, label=name)
    level = 10 * np.log10(total / 2)
    axes.semilogx(frequencies[shown], level, "k", linewidth=2, label="total")
    axes.set_ylim(level.min() - 50, level.max() + 10)
    axes.axvspan(BAND_LOW, BAND_HIGH, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="punvo.noise")
    parser.add_argument("budget", help="budget.json from a noise bench folder")
    parser.add_argument("--output", default="doc/phase_noise_ss.png")
    options = parser.parse_args(arguments)
    budget = json.loads(pathlib.Path(options.budget).read_text())
    frequencies = np.array(budget["frequencies"])
    densities = {name: np.array(values) for name, values in budget["phase_densities"].items()}
    plot(options.output, frequencies, densities, budget["title"], budget.get("parts", ()))


if __name__ == "__main__":
    main()
