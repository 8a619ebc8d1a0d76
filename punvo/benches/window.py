"""Window comparator trip points: punvo_window with punvo_bias, one ngspice run."""

import numpy as np

from punvo import measure, spice

# nominal trips below vdd at 1.8 V, volts; they scale with vdd
BELOW_VDD = {
    "high_rise": 0.135,
    "high_fall": 0.145,
    "low_rise": 0.245,
    "low_fall": 0.255,
}
NOMINAL_VDD = 1.8

SETTLE = 2e-6          # bias start-up and ladder settling, seconds
SLOW_RATE = 1e3        # V/s through each trip window: about 0.15 mV of lag (filter, comparator)
FAST_RATE = 100e3      # V/s between windows
WINDOW = 0.03          # slow ramp this far either side of each nominal trip, volts
OVERSHOOT = 0.04       # ramp this far past the outer trips, volts
MAX_STEP = 20e-9


def _nominal(corner, name):
    return corner.vdd * (1 - BELOW_VDD[name] / NOMINAL_VDD)


def _ramp(corner):
    """PWL corners (time, volts): up through the upper comparator, down through both, back up."""
    middle = corner.vdd * (1 - 0.195 / NOMINAL_VDD)
    high_rise = _nominal(corner, "high_rise")
    high_fall = _nominal(corner, "high_fall")
    low_fall = _nominal(corner, "low_fall")
    low_rise = _nominal(corner, "low_rise")
    # (target voltage, rate) legs after the settle
    legs = [
        (high_rise - WINDOW, FAST_RATE),
        (high_rise + WINDOW, SLOW_RATE),
        (high_rise + OVERSHOOT, FAST_RATE),
        (high_fall + WINDOW, FAST_RATE),
        (high_fall - WINDOW, SLOW_RATE),
        (low_fall + WINDOW, FAST_RATE),
        (low_fall - WINDOW, SLOW_RATE),
        (low_fall - OVERSHOOT, FAST_RATE),
        (low_rise - WINDOW, FAST_RATE),
        (low_rise + WINDOW, SLOW_RATE),
        (middle, FAST_RATE),
    ]
    points = [(0.0, middle), (SETTLE, middle)]
    for target, rate in legs:
        time, value = points[-1]
        step = abs(target - value)
        if step > 0:
            points.append((time + step / rate, target))
    return points


def deck(corner, data_path):
    """The bench deck: bias and window, vctrl ramped through 1 kOhm, outputs loaded."""
    from punvo.benches import pump

    points = _ramp(corner)
    return pump.fill("window.sp", {
        "CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}",
        "INCLUDES": corner.includes().rstrip(),
        "RAMP": " ".join(f"{time:.6e} {value:.6f}" for time, value in points),
        "STOP": f"{points[-1][0] + 0.5e-6:.6e}", "MAX_STEP": f"{MAX_STEP:.1e}", "DATA": data_path,
    })


def _single(times, name, edge):
    if times.size == 0:
        raise ValueError(f"{name}: no {edge} crossing (trip missing)")
    if times.size > 1:
        raise ValueError(f"{name}: {times.size} {edge} crossings, expected 1 (chatter)")
    return float(times[0])


def measure_trips(corner):
    """Trip points in volts: v_high_rise, v_high_fall, v_low_fall, v_low_rise, and v_mid."""
    data_path = corner.directory / "window_trips.data"
    if data_path.exists():
        data_path.unlink()
    spice.run(corner, deck(corner, data_path.name), "window_trips")
    (time, vctrl), (_, high), (_, low), (_, vmid) = measure.columns(data_path, 4)
    level = corner.vdd / 2
    # ngspice can write a breakpoint twice; crossings needs rising time
    settled = (time >= SETTLE) & np.concatenate(([True], np.diff(time) > 0))
    time, vctrl, high, low, vmid = (array[settled] for array in (time, vctrl, high, low, vmid))
    if high[0] > level or low[0] > level:
        raise ValueError("a comparator is set with vctrl at mid-window")
    high_rise = _single(measure.crossings(time, high, level, "rise"), "comp_hi", "rise")
    high_fall = _single(measure.crossings(time, high, level, "fall"), "comp_hi", "fall")
    low_rise = _single(measure.crossings(time, low, level, "rise"), "comp_lo", "rise")
    low_fall = _single(measure.crossings(time, low, level, "fall"), "comp_lo", "fall")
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


def run(corner):
    trips = measure_trips(corner)
    for name in ("v_high_rise", "v_high_fall", "v_low_fall", "v_low_rise", "v_mid"):
        print(f"{name} = {trips[name]:.6f}")
    print(f"hysteresis_high_mv = {1e3 * (trips['v_high_rise'] - trips['v_high_fall']):.3f}")
    print(f"hysteresis_low_mv = {1e3 * (trips['v_low_rise'] - trips['v_low_fall']):.3f}")
    return trips
