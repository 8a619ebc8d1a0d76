"""Model bench: block runs at the corner, the model's fit, loop dynamics, cold start and drift."""

import numpy as np

from punvo import blocks, loop_linear, measure, model, spice, tables
from punvo.benches import bandstep

COLD_LIMIT = 200e-6        # simulated time allowed for lock after pd falls
HOLD = 20e-6               # in lock after the lock flag, and after the ramp
JITTER = 20e-12            # rms on every reference edge, fixed seed
RAMP_RATE = 20e3           # C per second
LOW_TEMPERATURE = -40.0
HIGH_TEMPERATURE = 125.0
SKIPPED_EDGES = 50         # reference edges left out to plant slips
LEVELS = ("high", "mid", "low")
EDGE_MARGIN = 0.005        # volts inside the comparators' release points for the drift's start
STEP_BOUNDARY = 15         # segment boundary 15 to 16, stepped up at V_L and down at V_H
STEP_SPAN = 120e-9         # fitted after the step, well inside the fast cycles
STEP_MAX_STEP = 40e-12     # about 30 points a ring cycle, enough for a ratio to the static run at the same step
STEP_DECK = "model_bandstep.sp"
STEP_LEVELS = {"up": "V_L", "down": "V_H"}


def pump_over_temperature(corner, values, log=print):
    """Adds the pump's points at the ramp's end temperatures to the fit's points at the corner's
    own temperature, as pump.temperatures, pump.temperature.K and pump.MODE.CODE.LEVEL.K."""
    window = {name: values[f"window.{name}"] for name in ("v_high_rise", "v_mid", "v_low_fall")}
    others = [celsius for celsius in (LOW_TEMPERATURE, HIGH_TEMPERATURE) if celsius != corner.temp]
    by_temperature = blocks.pump_table(corner, window, others)
    by_temperature[float(corner.temp)] = {
        (code, mode): [values[f"pump.{mode}.{code}.{name}"] for name in LEVELS]
        for code in range(tables.CODES) for mode in ("up", "dn")}
    temperatures = sorted(by_temperature)
    values["pump.temperatures"] = len(temperatures)
    for index, celsius in enumerate(temperatures):
        values[f"pump.temperature.{index}"] = celsius
        for (code, mode), currents in by_temperature[celsius].items():
            for name, current in zip(LEVELS, currents):
                values[f"pump.{mode}.{code}.{name}.{index}"] = current
        table = by_temperature[celsius]
        log(f"# pump at {celsius:g} C, codes 0 to 7: " + " ".join(
            f"{(table[(code, 'up')][1] + table[(code, 'dn')][1]) * 0.5e6:.2f}" for code in range(tables.CODES))
            + " uA at V_mid")
    return values


# BAND STEP

def step_data(direction, static=False):
    return f"model_bandstep_{direction}{'_static' if static else ''}.data"


def band_step_deck(corner, voltages, cycles):
    """Both steps across STEP_BOUNDARY, each with a static run at the code it ends on. The step
    runs stop STEP_SPAN after the step, with bias_fast still high."""
    vdd = corner.vdd
    stepped = STEP_BOUNDARY + 1
    legs = []
    for leg in range(1, bandstep.CODES):
        if leg == stepped:
            legs += [f"vleg{leg} leg{leg}_in 0 pwl(0 0 1n 0)",
                     f"xbuffer_leg{leg} leg{leg}_in 0 0 vdd vdd leg{leg} sky130_fd_sc_hd__buf_2"]
        else:
            legs.append(f"vleg{leg} leg{leg} 0 pwl(0 0 1n 0)")

    def alters(codes, step, fast):
        lines = [f"alter @vleg{leg}[pwl] = [ {points_text(points)} ]"
                 for leg, points in bandstep.leg_waves(codes, step, vdd).items()]
        return lines + [f"alter @vbias_fast[pwl] = [ {points_text(fast)} ]"]

    runs = []
    for direction, level in STEP_LEVELS.items():
        codes, step, release, _ = bandstep.sequence(STEP_BOUNDARY, direction, cycles)
        runs.append(f"alter vctrl dc = {voltages[level]:.6f}")
        runs += alters(codes, step, bandstep.fast_wave(vdd, step, release))
        runs += [f"tran {STEP_MAX_STEP:.3g} {step + STEP_SPAN:.4e} 0 {STEP_MAX_STEP:.3g}",
                 f"wrdata {step_data(direction)} v(outp) v(outn)"]
        runs += alters([codes[1], codes[1]], step, bandstep.fast_wave(vdd))
        runs += [f"tran {STEP_MAX_STEP:.3g} {bandstep.FIRST:.4e} 0 {STEP_MAX_STEP:.3g}",
                 f"wrdata {step_data(direction, static=True)} v(outp) v(outn)"]
    return blocks.fill_template(STEP_DECK, {
        "INCLUDES": corner.includes().rstrip(), "V_MID": f"{voltages['v_mid']:.6f}",
        "V_CTRL": f"{voltages['V_L']:.6f}", "LEGS": "\n".join(legs),
        "BLOCKS": bandstep.blocks(spice.TOP.read_text()), "RUNS": "\n".join(runs)})


def points_text(points):
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def step_frequencies(data, stop):
    """(time, Hz) of the ring at each zero crossing of one run."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError("band step: expected time, outp and outn")
    time, positive, negative = measure.unique_times(data[:, 0], data[:, 1], data[:, 2])
    if time[-1] < stop - STEP_MAX_STEP:
        raise ValueError(f"band step: ring data end at {time[-1]:g} s, before {stop:g} s")
    return bandstep.instantaneous(bandstep.zero_crossings(time, positive - negative))


def analyse_step(data, static, direction, cycles):
    """Static frequencies either side of one step and the fitted band-step law."""
    codes, step, _, _ = bandstep.sequence(STEP_BOUNDARY, direction, cycles)
    times, frequencies = step_frequencies(data, step + STEP_SPAN)
    static_times, static_frequencies = step_frequencies(static, bandstep.FIRST)
    window = (bandstep.FIRST - bandstep.STATIC, bandstep.FIRST)
    before = bandstep.static_frequency(times, frequencies, *window)
    after = bandstep.static_frequency(static_times, static_frequencies, *window)
    if not (np.isfinite(before) and np.isfinite(after)):
        raise ValueError(f"band step {codes[0]} to {codes[1]}: the ring does not run at a static code")
    if (after > before) != (codes[1] > codes[0]):
        raise ValueError(f"band step {codes[0]} to {codes[1]}: the static frequency moves the wrong way")
    # each frequency is the mean over the period that ends at its crossing, so it is placed at the
    # middle of that period
    times = times - 0.5 / frequencies
    later = times >= step
    settle, dip, dip_time, misfit = model.step_fit(times[later] - step, frequencies[later] / after, before / after)
    return {"from": codes[0], "to": codes[1], "before": before, "after": after, "settle": settle, "dip": dip,
            "dip_time": dip_time, "misfit": misfit}


def band_step(corner, log=print):
    """The model's band-step law at the corner's temperature, up at V_L and down at V_H."""
    cycles = bandstep.fast_cycles()
    for direction in STEP_LEVELS:
        for static in (False, True):
            path = corner.directory / step_data(direction, static)
            if path.exists():
                path.unlink()
    spice.run(corner, band_step_deck(corner, bandstep.edge_voltages(corner), cycles), "model_bandstep")
    result = {}
    for direction, level in STEP_LEVELS.items():
        data = measure.read_wrdata(corner.directory / step_data(direction))
        static = measure.read_wrdata(corner.directory / step_data(direction, static=True))
        item = analyse_step(data, static, direction, cycles)
        log(f"# band step {item['from']} to {item['to']} at {level}, {corner.temp:g} C: static "
            f"{item['before'] / 1e6:.1f} to {item['after'] / 1e6:.1f} MHz, settle {item['settle'] * 1e9:.1f} ns, "
            f"dip {100 * item['dip']:.2f} % at {item['dip_time'] * 1e9:.1f} ns, "
            f"misfit {100 * item['misfit']:.2f} % rms")
        result[direction] = item
    return result


def loop_figures(values, points):
    """Bandwidth and phase margin of every lock point with the fitted filter."""
    rows = []
    for point in points:
        result = loop_linear.figures(point["icp"], values["filter.resistor"], values["filter.c1"],
                                     values["filter.c2"], point["divide"], point["kv"],
                                     model.REFERENCE_FREQUENCY)
        rows.append(dict(point, bandwidth=result["bandwidth"], phase_margin=result["phase_margin"]))
    if not rows:
        raise ValueError("no lock point to judge")
    return rows


def drift_start(values, measured):
    """(N, start temperature, band) for the ramp. The band is the one whose lock point at the cold
    end lies nearest a window edge, preferring a band that loses its lock point as the die heats,
    so that the ramp steps the band in lock."""
    cold = min(measured)
    cold_index = model.temperature_index(values, cold)
    others = [model.temperature_index(values, celsius) for celsius in sorted(measured) if celsius != cold]
    # inside the hysteresis, so that the comparators clear once the loop has settled
    window = (values["window.v_low_rise"] + EDGE_MARGIN, values["window.v_high_fall"] - EDGE_MARGIN)
    best = None
    for divide in (16, 14, 12):
        target = divide * model.REFERENCE_FREQUENCY
        for band in measured[cold]:
            voltage = model.lock_voltage(values, model.band_row(values, band, cold_index), target)
            if voltage is None or not window[0] <= voltage <= window[1]:
                continue
            lost = any(model.lock_voltage(values, model.band_row(values, band, index), target) is None
                       for index in others)
            edge = min(window[1] - voltage, voltage - window[0]) / (window[1] - window[0])
            key = (not lost, edge)
            if best is None or key < best[0]:
                best = (key, divide, band)
    if best is None:
        raise ValueError(f"no measured band holds a lock point at {cold:g} C")
    return best[1], cold, best[2]


def check_bands(figures, measured, case):
    """Every band that a run visited must be measured at every temperature, because the model
    steps the other codes on geometrically and a visit there would read an extrapolation."""
    for name in ("band_low", "band_high"):
        if name not in figures:
            raise ValueError(f"model case {case}: {name} not printed")
    visited = range(int(figures["band_low"]), int(figures["band_high"]) + 1)
    for celsius, codes in measured.items():
        missing = [code for code in visited if code not in codes]
        if missing:
            raise ValueError(f"model case {case}: bands {missing} visited, not measured at {celsius:g} C")


def cold_start(executable, directory, values, measured, celsius):
    worst = 0.0
    failures = 0
    for divide in model.DIVIDES:
        extra = {"bench.divide": divide, "bench.jitter": JITTER, "bench.temperature": celsius,
                 "bench.lock_limit": COLD_LIMIT, "bench.hold": HOLD,
                 "bench.low_temperature": LOW_TEMPERATURE, "bench.high_temperature": HIGH_TEMPERATURE,
                 "bench.ramp_rate": RAMP_RATE, "bench.start_temperature": celsius}
        figures = model.run_case(executable, directory / f"cold_{divide}", values, "cold", extra)
        if figures.get("locked") == 1:
            check_bands(figures, measured, f"cold N = {divide}")
            time = figures["cold_start_us"]
            print(f"# cold start N = {divide}: lock {time:.2f} us after pd falls, "
                  f"bands {figures['band_low']:g} to {figures['band_high']:g}")
        elif figures.get("locked") == 0:
            time = COLD_LIMIT * 1e6
            print(f"# cold start N = {divide}: no lock within {time:g} us")
        else:
            raise ValueError(f"cold start N = {divide}: no lock figure")
        worst = max(worst, time)
        failures += int(figures["failures"])
    return worst, failures


def planted_slip(executable, directory, values, celsius):
    """Slips counted when a run of reference edges is left out after lock; the slip counter must see them."""
    extra = {"bench.divide": 16, "bench.jitter": JITTER, "bench.temperature": celsius,
             "bench.lock_limit": COLD_LIMIT, "bench.hold": HOLD, "bench.skip_after": 2e-6,
             "bench.skip_edges": SKIPPED_EDGES,
             "bench.low_temperature": LOW_TEMPERATURE, "bench.high_temperature": HIGH_TEMPERATURE,
             "bench.ramp_rate": RAMP_RATE, "bench.start_temperature": celsius}
    figures = model.run_case(executable, directory / "planted_slip", values, "cold", extra)
    if figures.get("locked") != 1 or "slips" not in figures:
        raise ValueError("planted slip: the model did not lock or printed no slip count")
    return int(figures["slips"])


def drift(executable, directory, values, measured):
    divide, start, band = drift_start(values, measured)
    extra = {"bench.divide": divide, "bench.jitter": JITTER, "bench.temperature": start, "bench.start_band": band,
             "bench.lock_limit": COLD_LIMIT, "bench.hold": HOLD,
             "bench.low_temperature": LOW_TEMPERATURE, "bench.high_temperature": HIGH_TEMPERATURE,
             "bench.ramp_rate": RAMP_RATE, "bench.start_temperature": start}
    figures = model.run_case(executable, directory / "drift", values, "drift", extra)
    if figures.get("locked") != 1:
        raise ValueError(f"drift N = {divide}: no lock at {start:g} C before the ramp")
    for name in ("slips", "lock_drops", "locked_band_steps", "step_error_pct", "failures"):
        if name not in figures:
            raise ValueError(f"drift: {name} not printed")
    check_bands(figures, measured, "drift")
    print(f"# drift N = {divide} from {start:g} C in band {band}: {figures['band_steps']:g} band steps, "
          f"bands {figures['band_low']:g} to {figures['band_high']:g}")
    return figures


def run(corner):
    presets, codes = tables.read()
    parameters = model.fit(corner, presets, codes)
    values, measured = parameters["values"], parameters["measured"]

    steps = band_step(corner)
    values.update(model.step_values({float(corner.temp): {
        direction: (item["settle"], item["dip"], item["dip_time"]) for direction, item in steps.items()}}))

    # loop dynamics at every lock point, with the pump at the lock point's temperature
    points, missing = model.lock_points(values, measured, codes)
    pump_over_temperature(corner, values)
    for point in points:
        point["icp"] = model.pump_at(values, point["pump_code"], point["vctrl"], point["temperature"])
    for celsius, divide in missing:
        print(f"# no band holds {divide * 50} MHz inside the window at {celsius:g} C")
    rows = loop_figures(values, points)
    for row in rows:
        print(f"# {row['temperature']:g} C N = {row['divide']} band {row['band']} code {row['pump_code']}: "
              f"V_ctrl {row['vctrl']:.4f} V, Kv {row['kv'] / 1e6:.1f} MHz/V, Icp {row['icp'] * 1e6:.2f} uA, "
              f"bandwidth {row['bandwidth'] / 1e6:.3f} MHz, margin {row['phase_margin']:.1f} deg")
    print(f"bandwidth_min_mhz = {min(row['bandwidth'] for row in rows) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(row['bandwidth'] for row in rows) / 1e6:.4f}")
    print(f"phase_margin_min_deg = {min(row['phase_margin'] for row in rows):.3f}")

    # the model around the logic
    directory = corner.directory / "model"
    executable = model.build(directory)
    cold, cold_failures = cold_start(executable, directory, values, measured, corner.temp)
    print(f"cold_start_us = {cold:.3f}")
    planted = planted_slip(executable, directory, values, corner.temp)
    print(f"# planted slip: {SKIPPED_EDGES} reference edges left out in lock, {planted} slip(s) counted")
    if planted < 1:
        raise ValueError("the slip counter missed a planted slip")
    figures = drift(executable, directory, values, measured)
    print(f"drift_slips = {figures['slips']:g}")
    print(f"drift_lock_drops = {figures['lock_drops']:g}")
    print(f"drift_band_steps = {figures['locked_band_steps']:g}")
    print(f"drift_step_error_pct = {figures['step_error_pct']:.4f}")
    print(f"assertion_failures = {cold_failures + int(figures['failures'])}")
