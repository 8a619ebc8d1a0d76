"""Model bench: block runs at the corner, the model's fit, loop dynamics, cold start and drift."""

from punvo import blocks, loop_linear, model, tables

COLD_LIMIT = 200e-6        # simulated time allowed for lock after pd falls
HOLD = 20e-6               # in lock after the lock flag, and after the ramp
JITTER = 20e-12            # rms on every reference edge, fixed seed
RAMP_RATE = 20e3           # C per second
LOW_TEMPERATURE = -40.0
HIGH_TEMPERATURE = 125.0
SKIPPED_EDGES = 50         # reference edges left out to plant slips
LEVELS = ("high", "mid", "low")
EDGE_MARGIN = 0.005        # volts inside the comparators' release points for the drift's start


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
    codes = sorted(set().union(*measured.values()))
    for name in ("band_low", "band_high"):
        if name not in figures:
            raise ValueError(f"model case {case}: {name} not printed")
        if not codes[0] <= figures[name] <= codes[-1]:
            raise ValueError(f"model case {case}: band {figures[name]:g} visited, outside the measured "
                             f"codes {codes[0]} to {codes[-1]}")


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
