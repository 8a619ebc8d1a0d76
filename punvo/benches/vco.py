"""VCO band table: punvo_vco with punvo_replica and punvo_bias, all 32 codes in one ngspice run."""

import numpy as np

from punvo import measure, spice

CODES = 32
FIRST_PERIOD = 5e-9        # period guess for code 0, seconds; later codes use the last measured one
START_CYCLES = 9           # first segment: start-up from the kick, then the measured cycles
SEGMENT_CYCLES = 7         # later segments: settling, then the measured cycles
MEASURED_CYCLES = 4.5      # tail of each segment used for frequency and swing
STEPS_PER_CYCLE = 60
EDGE = 0.05                # V_ctrl step time, in periods
MIN_SWING = 0.1            # volts, differential peak-to-peak that counts as oscillating
RING_NODES = ["xvco.stage1_p", "xvco.stage1_n", "xvco.stage2_p", "xvco.stage2_n", "outp", "outn"]
LEVELS = ["v_high_rise", "v_mid", "v_low_fall"]
STAND_IN_BIAS = ("ibias_stand_in vdd nbias 10u\n"
                 "xbias_stand_in nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 "
                 "ad=0.58 as=0.58 pd=4.58 ps=4.58")


def _has_bias(corner):
    return ".subckt punvo_bias " in corner.netlist.read_text().lower()


def deck(corner, window):
    """Bench deck: band bits through kit buffers, ring outputs into punvo_d2s, V_ctrl stepped per code."""
    vdd = corner.vdd
    levels = [window[name] for name in LEVELS]
    bias = "xbias pd nbias vdd 0 punvo_bias" if _has_bias(corner) else STAND_IN_BIAS
    lines = [
        f"* punvo vco band table ({corner.name}, {vdd:g} V, {corner.temp:g} C)",
        corner.includes().rstrip(),
        "vsupply vdd 0 {vdd}",
        "vsupply_vco vdd_vco 0 {vdd}",
        "vpd pd 0 0",
        bias,
        f"vmid vmid 0 {window['v_mid']:.6g}",
        f"vctrl vctrl 0 pwl(0 {levels[0]:.6g} 1n {levels[0]:.6g})",
    ]
    # BAND BITS
    for bit in range(5):
        lines.append(f"vband{bit} band{bit}_in 0 0")
        lines.append(f"xbuffer{bit} band{bit}_in 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2")
    # CIRCUIT
    lines += [
        "xreplica pd band0 band1 band2 band3 band4 nbias vmid vload vdd 0 punvo_replica",
        "xvco vctrl band0 band1 band2 band3 band4 nbias vload outp outn vdd_vco 0 punvo_vco",
        "xd2s outp outn clock vdd 0 punvo_d2s",
        "cclock clock 0 10f $ stand-in for the divider and outbuf inputs",
        # start-up kick on one ring output; the balanced operating point is metastable
        "ikick outp 0 pulse(0 200u 20p 20p 20p 200p 1)",
        ".options method=trap",
    ]
    vectors = " ".join(f"v({node})" for node in RING_NODES) + " v(clock) v(vctrl) i(vsupply_vco)"
    control = [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=7",
               f"set period = {FIRST_PERIOD:g}"]
    for code in range(CODES):
        for bit in range(5):
            control.append(f"alter vband{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        # segment ends and V_ctrl steps from the period of the last code
        control += [
            f"let per = $period",
            f"let t1 = {START_CYCLES}*per",
            f"let t2 = t1 + {SEGMENT_CYCLES}*per",
            f"let t3 = t2 + {SEGMENT_CYCLES}*per",
            f"let e1 = t1 + {EDGE}*per",
            f"let e2 = t2 + {EDGE}*per",
            f"let step = per/{STEPS_PER_CYCLE}",
            f"alter @vctrl[pwl] = [ 0 {levels[0]:.6g} $&t1 {levels[0]:.6g} $&e1 {levels[1]:.6g} "
            f"$&t2 {levels[1]:.6g} $&e2 {levels[2]:.6g} $&t3 {levels[2]:.6g} ]",
            f'echo "per_{code} = $&per"',
            "tran $&step $&t3 0 $&step",
            f"wrdata code{code}.data {vectors}",
            # period for the next code from the V_mid segment; kept when the ring is stopped
            "let per = $period",
            f"let t2 = {START_CYCLES + SEGMENT_CYCLES}*per",
            "let dd = v(outp) - v(outn)",
            "let n = length(dd)",
            "let high = dd gt 0",
            "let change = abs(high[1,n-1] - high[0,n-2])",
            f"let inside = (time gt (t2 - {MEASURED_CYCLES}*per)) and (time lt t2)",
            "let count = mean(change*inside[1,n-1])*(n-1)",
            "if count > 4",
            f"  let newper = 1.1*{MEASURED_CYCLES}*per/(count/2)",
            "  set period = $&newper",
            "end",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _segment(data, start, stop):
    time = data[:, 0]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 points from {start:g} to {stop:g} s")
    return data[inside]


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
        try:
            frequency = measure.frequency(time, differential, 0.0)
        except ValueError:
            frequency = float("nan")
        clock = part[:, 7]
        toggles = np.ptp(clock) > 0.8 * vdd
        if not (np.isfinite(frequency) and np.ptp(differential) > MIN_SWING and toggles):
            running = False
        frequencies.append(frequency)
        swings.append(swing)
    return frequencies, min(swings), running


def band_table(corner, window):
    """Per code: f_high_v (V_H), f_mid, f_low_v (V_L) in Hz, swing in volts, oscillates."""
    for name in LEVELS:
        if name not in window:
            raise KeyError(f"window has no {name}")
    for code in range(CODES):
        path = corner.directory / f"code{code}.data"
        if path.exists():
            path.unlink()
    figures = spice.run(corner, deck(corner, window), "vco_bands")
    table = []
    for code in range(CODES):
        key = f"per_{code}"
        if key not in figures:
            raise ValueError(f"no period printed for code {code}")
        data = measure.read_wrdata(corner.directory / f"code{code}.data")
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
              f"ring {row['supply_current'] * 1e3:.3f} mA oscillates {int(row['oscillates'])}")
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
