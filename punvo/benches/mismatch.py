"""Mismatch sample: window comparator offsets and pump up/down matching at V_mid."""

import numpy as np

from punvo import measure, spice
from punvo.benches import pump

RATE = 2e3                     # V/s through each trip: 0.16 mV of lag for an 80 ns comparator
FAST_RATE = 100e3              # V/s between trips
SPAN = 0.02                    # slow ramp this far either side of each nominal trip, volts
MAX_STEP = 20e-9
WINDOW_BLOCKS = {"xbias", "xwindow"}


def ramp(corner):
    """PWL corners (time, volts) from V_mid up through V_H and down through V_L."""
    v_high, v_mid, v_low = pump.nominal_window(corner)
    legs = [(v_high - SPAN, FAST_RATE), (v_high + SPAN, RATE), (v_low + SPAN, FAST_RATE), (v_low - SPAN, RATE)]
    points = [(0.0, v_mid), (0.1e-6, v_mid)]
    for target, rate in legs:
        time, value = points[-1]
        points.append((time + abs(target - value) / rate, target))
    return points


def deck(corner, data_path):
    _, v_mid, _ = pump.nominal_window(corner)
    steering = {"up": 1, "upb": 0, "dn": 0, "dnb": 1, "preset": 0, "pd": 0}
    steering.update({f"icp{index}": bit for index, bit in enumerate(pump.bits(pump.CODE, 3))})
    points = ramp(corner)
    return pump.fill("mismatch.sp", dict(
        CORNER=corner.name, VDD=f"{corner.vdd:g}", TEMP=f"{corner.temp:g}",
        INCLUDES=corner.includes().rstrip(), WINDOW=pump.top_instances(keep=WINDOW_BLOCKS),
        RAMP=" ".join(f"{time:.6e} {value:.6f}" for time, value in points),
        V_MID=f"{v_mid:g}", LEVELS="\n".join(pump.levels(corner, "pump_", steering)),
        STOP=f"{points[-1][0] + 0.2e-6:.6e}", MAX_STEP=f"{MAX_STEP:g}", DATA=data_path))


def offsets(data, vdd):
    """(upper, lower) comparator offsets in volts: V_ctrl at the comparator's input less its
    ladder tap, at the one rising edge of comp_hi and of comp_lo."""
    (time, vctrl), (_, tap_high), (_, tap_low), (_, high), (_, low) = data
    time, vctrl, tap_high, tap_low, high, low = measure.unique_times(time, vctrl, tap_high, tap_low, high, low)
    result = []
    for name, output, tap in (("comp_hi", high, tap_high), ("comp_lo", low, tap_low)):
        if output[0] > vdd / 2:
            raise ValueError(f"{name} is set at V_mid")
        edges = measure.crossings(time, output, vdd / 2, "rise")
        if edges.size != 1:
            raise ValueError(f"{name}: {edges.size} rising edges, expected 1")
        result.append(float(np.interp(edges[0], time, vctrl) - np.interp(edges[0], time, tap)))
    return tuple(result)


def run(corner):
    data_path = corner.directory / "mismatch.data"
    if data_path.exists():
        data_path.unlink()
    printed = spice.run(corner, deck(corner, data_path.name), "mismatch")
    for name in ("up_current_a", "dn_current_a"):
        if name not in printed:
            raise ValueError(f"mismatch: {name} not measured")
    high, low = offsets(measure.columns(data_path, 5), corner.vdd)
    figures = {
        "offset_high_mv": 1e3 * high,
        "offset_low_mv": 1e3 * low,
        "pump_mismatch_pct": pump.mismatch_pct([printed["up_current_a"]], [printed["dn_current_a"]]),
        "up_ua": 1e6 * printed["up_current_a"],
        "dn_ua": 1e6 * printed["dn_current_a"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
