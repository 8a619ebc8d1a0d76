"""VCO band table: punvo_vco with its tail DAC, replica and bias, a run of codes in one ngspice session."""

import re

import numpy as np

from punvo import measure, spice

CODES = 32
FIRST_PERIOD = 3.2e-9      # period guess for the first code, seconds; later codes use the last measured one
START_CYCLES = 5           # first segment: start-up from the kick, then the measured cycles
SEGMENT_CYCLES = 2.5       # later segments: settling, then the measured cycles
MEASURED_CYCLES = 2        # tail of each segment used for frequency and swing
STEPS_PER_CYCLE = 50
MIN_SWING = 0.1            # volts, differential peak-to-peak that counts as oscillating
LEVELS = ["v_high_rise", "v_mid", "v_low_fall"]
DECK = spice.ROOT / "benches" / "vco.sp"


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


def fill(path, corner, values):
    """A plain deck with the corner's header and cells included and its .param or .csparam lines set."""
    files = {"header.spice": corner.header, "cells.spice": corner.netlist}
    used = set()
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        setting = re.match(r"\.(param|csparam)\s+(\w+)\s*=", line, re.I)
        if include:
            if include.group(1) not in files:
                raise ValueError(f"{path.name}: no file for .include {include.group(1)}")
            used.add(include.group(1))
            line = f".include {files[include.group(1)]}"
        elif setting and setting.group(2) in values:
            value = float(values[setting.group(2)])
            if not np.isfinite(value):
                raise ValueError(f"{path.name}: {setting.group(2)} is not finite")
            used.add(setting.group(2))
            line = f".{setting.group(1).lower()} {setting.group(2)}={value:.10g}"
        lines.append(line)
    missing = (set(files) | set(values)) - used
    if missing:
        raise ValueError(f"{path.name}: no place for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def deck(corner, window, codes=range(CODES)):
    """Bench deck: band bits through kit buffers, ring outputs into punvo_d2s, V_ctrl stepped per code."""
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)) or codes[0] < 0 or codes[-1] >= CODES:
        raise ValueError(f"codes must be a run of consecutive codes from 0 to {CODES - 1}")
    values = {"supply": corner.vdd, "v_high": window["v_high_rise"], "v_mid": window["v_mid"],
              "v_low": window["v_low_fall"], "first_code": codes[0], "last_code": codes[-1],
              "first_period": FIRST_PERIOD, "start_cycles": START_CYCLES, "segment_cycles": SEGMENT_CYCLES,
              "measured_cycles": MEASURED_CYCLES, "steps": STEPS_PER_CYCLE}
    text = fill(DECK, corner, values)
    check_blocks(corner, text)
    return text


def _segment(data, start, stop):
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


def analyse(data, period, vdd):
    """Frequency at the three V_ctrl levels, least stage swing, and whether the ring runs."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise ValueError("ring data missing or not finite")
    # a breakpoint that ngspice writes twice
    data = np.column_stack(measure.unique_times(data[:, 0], *data[:, 1:].T))
    ends = [START_CYCLES * period, (START_CYCLES + SEGMENT_CYCLES) * period,
            (START_CYCLES + 2 * SEGMENT_CYCLES) * period]
    frequencies, swings, running = [], [], True
    for end in ends:
        part = _segment(data, end - MEASURED_CYCLES * period, end)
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


def band_table(corner, window, codes=range(CODES)):
    """Per code: f_high_v (V_H), f_mid, f_low_v (V_L) in Hz, swing in volts, oscillates, ring supply current."""
    for name in LEVELS:
        if name not in window:
            raise KeyError(f"window has no {name}")
    codes = list(codes)
    for code in codes:
        path = corner.directory / f"code{code}"
        if path.exists():
            path.unlink()
    figures = spice.run(corner, deck(corner, window, codes), "vco_bands")
    table = []
    for code in codes:
        key = f"per_{code}"
        if key not in figures:
            raise ValueError(f"no period printed for code {code}")
        data = measure.read_wrdata(corner.directory / f"code{code}")
        if data.shape[1] != 10:
            raise ValueError(f"code {code}: {data.shape[1]} columns, expected 10")
        (f_high, f_mid, f_low), swing, running = analyse(data, figures[key], corner.vdd)
        supply = -float(np.mean(_segment(data, 0.5 * figures[key] * START_CYCLES, data[-1, 0])[:, 9]))
        table.append({"code": code, "f_high_v": f_high, "f_mid": f_mid, "f_low_v": f_low,
                      "swing": swing, "oscillates": running, "supply_current": supply})
    return table


def summary(table, window):
    """Span, overlap and per-band Kv/f from a band table."""
    if len(table) != CODES:
        raise ValueError(f"{len(table)} codes in the table, expected {CODES}")
    for row in table:
        if not row["oscillates"]:
            continue
        for name in ("f_high_v", "f_mid", "f_low_v"):
            if not np.isfinite(row[name]):
                raise ValueError(f"code {row['code']}: {name} missing")
    bands = sum(1 for row in table if row["oscillates"])
    running = [row for row in table if row["oscillates"]]
    if len(running) < 2:
        raise ValueError(f"{len(running)} codes oscillate")
    bottom = [row["f_high_v"] for row in running]
    top = [row["f_low_v"] for row in running]
    middle = [row["f_mid"] for row in running]
    low, high = measure.band_span(bottom, top, 700e6)
    if bands == CODES:
        overlap = measure.overlap_min_pct(bottom, middle, top)
    else:
        # a stopped code breaks the chain of adjacent bands
        overlap = -100.0
    kv = {row["code"]: measure.kv_per_volt(row["f_high_v"], row["f_low_v"], window["v_high_rise"],
                                           window["v_low_fall"], row["f_mid"]) for row in running}
    swing = min(row["swing"] for row in running)
    return {"span_low_mhz": low / 1e6, "span_high_mhz": high / 1e6, "overlap_min_pct": overlap,
            "bands": bands, "kv": kv, "swing_min_v": swing}


def run(corner):
    from punvo.benches import window as window_bench

    trips = window_bench.measure_trips(corner)
    table = band_table(corner, trips)
    result = summary(table, trips)
    for row in table:
        print(f"# code {row['code']:2d} f_high_v {row['f_high_v'] / 1e6:8.1f} f_mid {row['f_mid'] / 1e6:8.1f} "
              f"f_low_v {row['f_low_v'] / 1e6:8.1f} MHz swing {row['swing']:.3f} V "
              f"ring supply {row['supply_current'] * 1e3:.3f} mA oscillates {int(row['oscillates'])}")
    print(f"span_low_mhz = {result['span_low_mhz']:.2f}")
    print(f"span_high_mhz = {result['span_high_mhz']:.2f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.2f}")
    print(f"bands = {result['bands']}")
    for code in range(CODES):
        if code not in result["kv"]:
            raise ValueError(f"code {code} does not oscillate: no Kv/f")
        print(f"kv_per_v_{code} = {result['kv'][code]:.4f}")
    print(f"swing_min_v = {result['swing_min_v']:.4f}")
    return result


def gain(corner, window, target=800e6):
    """(Kv in Hz/V, band, f_mid in Hz) of the band that holds the target at this corner."""
    from punvo.benches import loop

    table = band_table(corner, window)
    code = loop.lock_point(table, target)
    row = table[code]
    kv = (row["f_low_v"] - row["f_high_v"]) / (window["v_high_rise"] - window["v_low_fall"])
    return kv, code, row["f_mid"]
