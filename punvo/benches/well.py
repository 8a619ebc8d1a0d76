"""Well current: current from V_ctrl into the ring's load wells, 20 mV past the lower comparator."""

import numpy as np

from punvo import measure, spice
from punvo.benches import vco

BEYOND = 0.020             # volts below the lower comparator's falling trip
CODES = [0, 31]            # slowest and fastest band
SETTLE_CYCLES = 12
AVERAGED_CYCLES = 20
STEPS_PER_CYCLE = 60
PERIOD_GUESS = {0: 2e-9, 31: 0.6e-9}   # shorter than the true period, so steps per cycle stay above 60


def deck(corner, v_ctrl, v_mid):
    """The ring runs at a fixed V_ctrl for each code in turn; i(vctrl) is written out."""
    window = {"v_high_rise": v_ctrl, "v_mid": v_mid, "v_low_fall": v_ctrl}
    text = vco.deck(corner, window)
    body = text[:text.index(".control")]
    body = body.replace(f"vctrl vctrl 0 pwl(0 {v_ctrl:.6g} 1n {v_ctrl:.6g})", f"vctrl vctrl 0 {v_ctrl:.6g}")
    control = [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=8"]
    for code in CODES:
        period = PERIOD_GUESS[code]
        stop = (SETTLE_CYCLES + AVERAGED_CYCLES + 4) * period
        step = period / STEPS_PER_CYCLE
        for bit in range(5):
            control.append(f"alter vband{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}")
        control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata well{code}.data v(outp) v(outn) i(vctrl)"]
    control += [".endc", ".end"]
    return body + "\n".join(control) + "\n"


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
        path = corner.directory / f"well{code}.data"
        if path.exists():
            path.unlink()
    spice.run(corner, deck(corner, v_ctrl, trips["v_mid"]), "well")
    currents = {}
    for code in CODES:
        data = measure.read_wrdata(corner.directory / f"well{code}.data")
        if data.shape[1] != 4:
            raise ValueError(f"well{code}.data: {data.shape[1]} columns, expected 4")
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
