"""Well current: current from V_ctrl into the ring's load wells, 20 mV past the lower comparator."""

import numpy as np

from punvo import measure, spice
from punvo.benches import vco

BEYOND = 0.020             # volts below the lower comparator's falling trip
CODES = [0, 31]            # slowest and fastest band
SETTLE_CYCLES = 12
AVERAGED_CYCLES = 20
STEPS_PER_CYCLE = 60
PERIOD_GUESS = {0: 1.7e-9, 31: 0.55e-9}   # shorter than the true period, so steps per cycle stay above 60
DECK = spice.ROOT / "benches" / "well.sp"


def deck(corner, v_ctrl):
    """The ring runs at a fixed V_ctrl for each code in turn; i(vctrl) is written out."""
    values = {"supply": corner.vdd, "v_ctrl": v_ctrl, "first_code": CODES[0],
              "second_code": CODES[1], "first_period": PERIOD_GUESS[CODES[0]],
              "second_period": PERIOD_GUESS[CODES[1]], "settle_cycles": SETTLE_CYCLES,
              "averaged_cycles": AVERAGED_CYCLES, "steps": STEPS_PER_CYCLE}
    text = vco.fill(DECK, corner, values)
    vco.check_blocks(corner, text)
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


def measure_current(corner, trips):
    v_ctrl = trips["v_low_fall"] - BEYOND
    for code in CODES:
        path = corner.directory / f"well{code}"
        if path.exists():
            path.unlink()
    spice.run(corner, deck(corner, v_ctrl), "well")
    currents = {}
    for code in CODES:
        data = measure.read_wrdata(corner.directory / f"well{code}")
        if data.shape[1] != 4:
            raise ValueError(f"well{code}: {data.shape[1]} columns, expected 4")
        time, outp, outn, current = data.T
        keep = np.concatenate(([True], np.diff(time) > 0))
        time, outp, outn, current = time[keep], outp[keep], outn[keep], current[keep]
        currents[code] = whole_periods_mean(time, outp - outn, current, SETTLE_CYCLES)
    return v_ctrl, currents


def run(corner):
    from punvo.benches import window as window_bench

    trips = window_bench.measure_trips(corner)
    v_ctrl, currents = measure_current(corner, trips)
    worst = max(abs(value) for value in currents.values())
    for code, value in currents.items():
        print(f"# code {code} well current {value * 1e9:.2f} nA")
    print(f"v_ctrl_v = {v_ctrl:.4f}")
    print(f"current_na = {worst * 1e9:.3f}")
    return worst
