"""Closed loop on transistors at 800 MHz: lock, static phase error and power."""

import numpy as np

from punvo import measure, spice
from punvo.benches import vco, window

TARGET = 800e6
DIVIDE = 16
NSEL = (0, 1)                  # nsel0, nsel1: /8 after the divide-by-2
REFERENCE_PERIOD = 20e-9
REFERENCE_EDGE = 200e-12
PUMP_CODE = 2                  # icp2:icp0
SETTLED_CYCLES = 20            # judged at the end of the run
TOLERANCE = 20e-12             # spread of the settled edge offsets
STOP = 3e-6
STEP = 20e-12
PHASE_ERROR = 0.3              # of a reference cycle, reference early


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def controls(corner, band, pump_code, nsel):
    """DC control levels driven through kit buffers from their own supply."""
    levels = {f"band{index}": bit for index, bit in enumerate(bits(band, 5))}
    levels.update({f"icp{index}": bit for index, bit in enumerate(bits(pump_code, 3))})
    levels.update({"nsel0": nsel[0], "nsel1": nsel[1], "pd": 0, "preset": 0, "pfd_en": 1})
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}_set {name}_set 0 {corner.vdd * level:g}")
        lines.append(f"xbuffer_{name} {name}_set 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def deck(corner, band, v_ctrl, data_path, stop=STOP, delay=None):
    if delay is None:
        delay = 5e-9 + PHASE_ERROR * REFERENCE_PERIOD
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    kick = vco.kick(corner, "xtop.xvco")
    return f"""* punvo loop at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C
{corner.includes()}
.include {spice.TOP}
.options method=trap
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* REFERENCE
vreference reference_source 0 pulse(0 {{vdd}} {delay:.4e} {REFERENCE_EDGE:.4e} {REFERENCE_EDGE:.4e} {high:.4e} {REFERENCE_PERIOD:.4e})
rreference reference_source ref_clk 1k

* CONTROLS
{controls(corner, band, PUMP_CODE, NSEL)}

* IP
xtop ref_clk pd band0 band1 band2 band3 band4 icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd 0 punvo_top

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

.ic v(vctrl)={v_ctrl:.5f} v(xtop.xfilter.zero)={v_ctrl:.5f} {kick}
.control
set num_threads=1
tran {STEP:.3e} {stop:.4e}
wrdata {data_path} v(ref_clk) v(fb_clk) v(vctrl) -i(vdd) v(comp_hi) v(comp_lo)
.endc
.end
"""


def analyse(corner, data_path, stop):
    (time, reference), (_, feedback), (_, control), (_, current), (_, high), (_, low) = \
        measure.columns(data_path, 6)
    half = corner.vdd / 2
    reference_edges = measure.crossings(time, reference, half, "rise")
    feedback_edges = measure.crossings(time, feedback, half, "rise")
    # drop a last reference edge whose feedback edge may fall after the end
    reference_edges = reference_edges[reference_edges < stop - REFERENCE_PERIOD / 2]
    is_locked = measure.locked(reference_edges, feedback_edges, SETTLED_CYCLES,
                               REFERENCE_PERIOD, TOLERANCE)
    comparators_clear = bool(np.all(high[time > stop - SETTLED_CYCLES * REFERENCE_PERIOD] < half)
                             and np.all(low[time > stop - SETTLED_CYCLES * REFERENCE_PERIOD] < half))
    error = measure.static_phase_error(reference_edges, feedback_edges, SETTLED_CYCLES)
    offsets = measure.edge_offsets(reference_edges, feedback_edges)
    start = reference_edges[-SETTLED_CYCLES]
    finish = reference_edges[-1]
    power = measure.mean_power(time, current, corner.vdd, start, finish)
    settled = np.abs(offsets - error) < 50e-12
    settle_index = len(settled) - np.argmin(settled[::-1]) if not np.all(settled) else 0
    return {
        "locked": int(is_locked and comparators_clear),
        "static_phase_error_ps": abs(error) * 1e12,
        "static_phase_error_signed_ps": error * 1e12,
        "initial_phase_error_ps": offsets[0] * 1e12,
        "settle_us": (reference_edges[min(settle_index, len(reference_edges) - 1)]) * 1e6,
        "power_mw": power * 1e3,
        "v_ctrl_final_v": float(np.mean(control[time > start])),
    }


def run(corner):
    trips = window.measure_trips(corner)
    band, v_ctrl = vco.lock_point(corner, trips, TARGET)
    print(f"band = {band}")
    print(f"v_ctrl_start_v = {v_ctrl:.4f}")
    data = corner.directory / "loop.data"
    spice.run(corner, deck(corner, band, v_ctrl, data.name), "loop")
    for name, value in analyse(corner, data, STOP).items():
        print(f"{name} = {value:.6g}")
