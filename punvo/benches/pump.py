"""Charge pump with its V-to-I converter and loop filter: currents, matching and reference spur."""

import math

import numpy as np

from punvo import measure, spice
from punvo.benches import window

CODE = 2                       # icp2:icp0 of the design point, about 20 uA at tt
CODES = range(8)
REFERENCE_PERIOD = 20e-9
RESET_WIDTH = 200e-12          # up and dn overlap of the PFD in lock
DRIVE_EDGE = 50e-12            # into the kit buffers, which set the real edges
CYCLES = 20
SETTLED_FROM = 8               # ripple is judged on cycles 8 to CYCLES
STEP = 20e-12
WELL_LOAD = 0.3e-12            # stand-in for the ring's wells and the comparator inputs on vctrl
TOLERANCE = 5e-3               # amplifier output error that still counts as working, volts


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def _levels(corner, prefix, levels):
    """Static logic levels driven through kit buffers from the bench supply."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{prefix}{name}_set {prefix}{name}_set 0 {corner.vdd * level:g}")
        lines.append(f"xbuffer_{prefix}{name} {prefix}{name}_set 0 0 vbench vbench {prefix}{name} sky130_fd_sc_hd__buf_2")
    return lines


def _pump(corner, prefix, code, up, dn, vctrl, preset=0):
    """One V-to-I converter and pump with static steering; the pump's supply current goes through v{prefix}supply."""
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "preset": preset, "pd": 0}
    levels.update({f"icp{index}": bit for index, bit in enumerate(bits(code, 3))})
    lines = _levels(corner, prefix, levels)
    p = prefix
    lines.append(f"v{p}supply vdd {p}vdd 0")
    lines.append(f"xvtoi_{p} {p}pd {p}iref vdd 0 punvo_vtoi")
    lines.append(f"xpump_{p} {p}up {p}upb {p}dn {p}dnb {p}icp0 {p}icp1 {p}icp2 {vctrl} vmid {p}preset {p}iref {p}vdd 0 punvo_pump")
    return lines


def window_voltages(corner):
    trips = window.measure_trips(corner)
    return trips["v_high_rise"], trips["v_mid"], trips["v_low_fall"]


# DC CURRENTS

def dc_deck(corner, v_mid, data_path):
    """Every code twice, steered up and steered down, into vctrl held by one swept source."""
    lines = [f"* pump currents, {corner.name}", corner.includes().rstrip(),
             "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", f"vmid vmid 0 {v_mid:g}", "vctrl vctrl 0 {vdd}"]
    vectors = []
    for code in CODES:
        for mode in ("up", "dn"):
            prefix = f"{mode}{code}_"
            lines.append(f"vsense_{prefix} vctrl {prefix}vctrl 0")
            lines += _pump(corner, prefix, code, int(mode == "up"), int(mode == "dn"), f"{prefix}vctrl")
            # up sinks from vctrl (current into the pump), dn sources into it
            sign = "" if mode == "up" else "-"
            vectors.append((f"current_{prefix}", f"{sign}i(vsense_{prefix})"))
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        f"dc vctrl {corner.vdd - 0.45:.4f} {corner.vdd:.4f} 0.0025",
        *[f"let {name} = {expression}" for name, expression in vectors],
        "wrdata " + data_path + " " + " ".join(name for name, _ in vectors),
        ".endc",
        ".end",
    ]) + "\n"


def currents(corner, voltages, v_mid):
    """{(code, 'up' or 'dn'): [amperes at each of voltages]}."""
    data_path = corner.directory / "pump_dc.data"
    if data_path.exists():
        data_path.unlink()
    spice.run(corner, dc_deck(corner, v_mid, data_path.name), "pump_dc")
    pairs = measure.columns(data_path, 2 * len(CODES))
    table = {}
    for index, (sweep, current) in enumerate(pairs):
        code, mode = divmod(index, 2)
        mode = "up" if mode == 0 else "dn"
        for voltage in voltages:
            if not sweep.min() <= voltage <= sweep.max():
                raise ValueError(f"vctrl {voltage:.4f} V outside the swept range")
        table[(code, mode)] = [float(np.interp(voltage, sweep, current)) for voltage in voltages]
    return table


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


def ripple_deck(corner, v_mid, data_path):
    """Pump, V-to-I and filter; up and dn both pulse for the reset width each reference cycle."""
    period = REFERENCE_PERIOD
    width = RESET_WIDTH
    start = period / 2
    pulse = f"{start:g} {DRIVE_EDGE:g} {DRIVE_EDGE:g} {width:g} {period:g}"
    levels = {"preset": 0, "pd": 0}
    levels.update({f"icp{index}": bit for index, bit in enumerate(bits(CODE, 3))})
    lines = [f"* pump ripple, {corner.name}", corner.includes().rstrip(),
             "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", f"vmid vmid 0 {v_mid:g}",
             "vpump vdd pump_vdd 0", "vconverter vdd converter_vdd 0"]
    lines += _levels(corner, "", levels)
    for name, first in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        low, high = (0, "{vdd}") if first == 0 else ("{vdd}", 0)
        lines.append(f"v{name}_set {name}_set 0 pulse({low} {high} {pulse})")
        lines.append(f"xbuffer_{name} {name}_set 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xvtoi pd iref converter_vdd 0 punvo_vtoi",
        "xpump up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref pump_vdd 0 punvo_pump",
        "xfilter vctrl vdd punvo_filter",
        f"cwells vctrl 0 {WELL_LOAD:g}",
        f".ic v(vctrl)={v_mid:g} v(xfilter.zero)={v_mid:g}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {CYCLES * period:g} 0 {STEP:g}",
        f"meas tran pump_current avg i(vpump) from={SETTLED_FROM * period:g} to={CYCLES * period:g}",
        f"meas tran converter_current avg i(vconverter) from={SETTLED_FROM * period:g} to={CYCLES * period:g}",
        'echo "pump_current_a = $&pump_current"',
        'echo "converter_current_a = $&converter_current"',
        f"wrdata {data_path} v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ripple(corner, v_mid):
    data_path = corner.directory / "pump_ripple.data"
    if data_path.exists():
        data_path.unlink()
    figures = spice.run(corner, ripple_deck(corner, v_mid, data_path.name), "pump_ripple")
    for name in ("pump_current_a", "converter_current_a"):
        if name not in figures:
            raise ValueError(f"pump_ripple: {name} not measured")
    ((time, vctrl),) = measure.columns(data_path, 1)
    amplitude = fundamental(time, vctrl, REFERENCE_PERIOD, SETTLED_FROM * REFERENCE_PERIOD,
                            CYCLES * REFERENCE_PERIOD)
    return amplitude, figures


def vco_gain(corner):
    """(Kv in Hz/V, band) of the band that holds 800 MHz, from the VCO bench at this corner."""
    from punvo.benches import vco, window

    kv, band, _frequency = vco.gain(corner, window.measure_trips(corner))
    return abs(kv), band


def run(corner):
    v_high, v_mid, v_low = window_voltages(corner)
    voltages = [v_high, v_mid, v_low]
    table = currents(corner, voltages, v_mid)
    up = table[(CODE, "up")]
    dn = table[(CODE, "dn")]
    figures = {}
    for index, where in enumerate(("high", "mid", "low")):
        figures[f"up_ua_{where}"] = 1e6 * up[index]
        figures[f"dn_ua_{where}"] = 1e6 * dn[index]
    figures["mismatch_max_pct"] = mismatch_pct(up, dn)
    for code in CODES:
        mean = (table[(code, "up")][1] + table[(code, "dn")][1]) / 2
        figures[f"icp_ua_code{code}"] = 1e6 * mean
    figures["mismatch_all_codes_pct"] = max(mismatch_pct(table[(code, "up")], table[(code, "dn")]) for code in CODES)

    amplitude, power = ripple(corner, v_mid)
    kv, band = vco_gain(corner)
    figures["ripple_uv"] = 1e6 * amplitude
    figures["kv_mhz_per_v"] = 1e-6 * kv
    figures["spur_band"] = band
    figures["reference_spur_dbc"] = spur_dbc(kv, amplitude, 1 / REFERENCE_PERIOD)
    figures["pump_power_uw"] = 1e6 * corner.vdd * power["pump_current_a"]
    figures["converter_power_uw"] = 1e6 * corner.vdd * power["converter_current_a"]
    figures["v_high"], figures["v_mid"], figures["v_low"] = v_high, v_mid, v_low
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
