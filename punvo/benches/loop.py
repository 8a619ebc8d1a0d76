"""Closed loop at 800 MHz in the two runs that stand in for the whole transistor loop.

The settling run closes the loop through the transistor bias, window, PFD, pump and filter
around a behavioural oscillator and dividers fitted to the VCO and well benches at this corner.
The transistor run starts the whole IP in lock for ten reference cycles and shows the count
and the sign of the correction. full_run() is the whole transistor loop, a make target.
"""

import math
import pathlib

import numpy as np

from punvo import measure, spice
from punvo.benches import vco, well, window

TARGET = 800e6
DIVIDE = 16
NSEL = (0, 1)                  # nsel0, nsel1: /8 after the divide-by-2
REFERENCE_PERIOD = 20e-9
REFERENCE_EDGE = 200e-12
PUMP_CODE = 2                  # icp2:icp0, 18 uA at tt
SETTLED_CYCLES = 20            # judged at the end of the settling run
TOLERANCE = 20e-12             # spread of the settled edge offsets
PHASE_ERROR = 0.3              # of a reference cycle at the start of the settling run, reference early
SETTLING_STOP = 6e-6
SETTLING_STEP = 50e-12
TRANSISTOR_CYCLES = 10
TRANSISTOR_PATTERN = [300e-12, 300e-12, -300e-12, -300e-12, 150e-12, -150e-12]  # reference early (+) or late
OPEN_LOOP_CYCLES = 6           # PFD off while the IP settles into oscillation
PUMP_CURRENT = {0: 10e-6, 1: 14.3e-6, 2: 18.6e-6, 3: 22.9e-6}   # design current of the pump code
FILTER_C1 = 100e-12
FILTER_C2 = 3.3e-12
TRANSISTOR_STEP = 20e-12
FULL_STOP = 3e-6
FULL_PHASE_ERROR = 0.1          # of a reference cycle, reference early
BEHAVIOURAL = spice.ROOT / "benches" / "behavioural.sp"
BOLTZMANN_EV = 8.617e-5
EMISSION = 1.3632              # kit junction emission coefficient of the p+ to n-well diode


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def controls(corner, band, pump_code, enable="1"):
    """Control inputs through kit buffers from the bench supply; enable may be a PWL."""
    levels = {f"band{index}": bit for index, bit in enumerate(bits(band, 5))}
    levels.update({f"icp{index}": bit for index, bit in enumerate(bits(pump_code, 3))})
    levels.update({"nsel0": NSEL[0], "nsel1": NSEL[1], "pd": 0, "bias_fast": 0, "preset": 0})
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}_set {name}_set 0 {corner.vdd * level:g}")
    if enable == "1":
        lines.append(f"vpfd_en_set pfd_en_set 0 {corner.vdd:g}")
    else:
        lines.append(f"vpfd_en_set pfd_en_set 0 {enable}")
    for name in list(levels) + ["pfd_en"]:
        lines.append(f"xbuffer_{name} {name}_set 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def reference_source(edges=None, delay=0.0):
    """Reference through 1 kOhm with 200 ps edges: a pulse train, or listed rising edges."""
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    if edges is None:
        source = (f"vreference reference_source 0 pulse(0 {{vdd}} {delay:.6e} {REFERENCE_EDGE:.4e} "
                  f"{REFERENCE_EDGE:.4e} {high:.4e} {REFERENCE_PERIOD:.4e})")
    else:
        points = ["0 0"]
        for edge in edges:
            points.append(f"{edge:.6e} 0 {edge + REFERENCE_EDGE:.6e} {{vdd}}")
            fall = edge + REFERENCE_PERIOD / 2
            points.append(f"{fall:.6e} {{vdd}} {fall + REFERENCE_EDGE:.6e} 0")
        source = "vreference reference_source 0 pwl(" + " ".join(points) + ")"
    return source + "\nrreference reference_source ref_clk 1k"


# LOCK POINT

def lock_point(table, target=TARGET):
    """Band whose V_mid frequency is nearest the target, among the bands that hold it."""
    candidates = []
    for row in table:
        if not row["oscillates"]:
            continue
        if not all(math.isfinite(row[name]) and row[name] > 0 for name in ("f_high_v", "f_mid", "f_low_v")):
            raise ValueError(f"code {row['code']}: frequency missing")
        low = min(row["f_high_v"], row["f_low_v"])
        high = max(row["f_high_v"], row["f_low_v"])
        if low <= target <= high:
            candidates.append((abs(math.log(target / row["f_mid"])), row["code"]))
    if not candidates:
        raise ValueError(f"no band holds {target / 1e6:g} MHz inside the window")
    return min(candidates)[1]


def control_voltage(row, trips, target=TARGET):
    levels = [trips["v_high_rise"], trips["v_mid"], trips["v_low_fall"]]
    frequencies = [row["f_high_v"], row["f_mid"], row["f_low_v"]]
    fit = np.polyfit(levels, frequencies, 2)
    fit[-1] -= target
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9
             and levels[2] - 1e-3 <= root.real <= levels[0] + 1e-3]
    if len(roots) != 1:
        raise ValueError(f"code {row['code']}: {len(roots)} control voltages give the target")
    return float(roots[0])


def well_fit(corner, trips):
    """Diode law for the behavioural oscillator's well current, with the kit's junction
    emission coefficient, scaled so that it is never below the current measured at V_mid
    or just past V_L (the measured current also holds leakage that does not follow the law)."""
    points = []
    for level in (trips["v_mid"], trips["v_low_fall"] - well.BEYOND):
        shifted = dict(trips, v_low_fall=level + well.BEYOND)
        v_ctrl, currents = well.measure_current(corner, shifted)
        largest = max(currents.values(), key=abs)
        points.append((corner.vdd - v_ctrl, largest))
    thermal = BOLTZMANN_EV * (corner.temp + 273.15)
    scales = [current / (math.exp(bias / (EMISSION * thermal)) - 1) for bias, current in points]
    return max(scales, key=abs), EMISSION, points


# SETTLING RUN

def settling_deck(corner, trips, row, v_ctrl, saturation, ideality, data_path, stop=SETTLING_STOP):
    code = row["code"]
    v_fb_mid = corner.vdd - trips["v_mid"]
    kv = (row["f_low_v"] - row["f_high_v"]) / (trips["v_high_rise"] - trips["v_low_fall"])
    # phase so that the first feedback edge trails the first reference edge by PHASE_ERROR
    delay = 5e-9
    first_feedback = delay + REFERENCE_EDGE / 2 + PHASE_ERROR * REFERENCE_PERIOD
    phase0 = -TARGET * first_feedback
    return f"""* punvo settling run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C
{corner.includes()}
.include {BEHAVIOURAL}
.options method=trap
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* REFERENCE
{reference_source(delay=delay)}

* CONTROLS
{controls(corner, code, PUMP_CODE)}

* TRANSISTOR BLOCKS
xbias pd nbias vdd 0 punvo_bias
xvtoi pd iref_pump vdd 0 punvo_vtoi
xwindow vctrl pd nbias vmid comp_hi comp_lo vdd 0 punvo_window
xpfd ref_clk fb_clk comp_lo comp_hi pfd_en up upb dn dnb vdd 0 punvo_pfd
xpump up upb dn dnb icp0 icp1 icp2 vctrl vmid preset iref_pump vdd 0 punvo_pump
xfilter vctrl vdd punvo_filter
cwire_vctrl vctrl 0 30f
cwire_fb fb_clk 0 15f

* OSCILLATOR AND DIVIDERS, FITTED AT THIS CORNER
xoscillator vctrl band0 band1 band2 band3 band4 nsel0 nsel1 fb_clk vdd 0 punvo_oscillator_behavioural
+ f{code}={row['f_mid']:.6e} k{code}={kv:.6e} vfb_mid={v_fb_mid:.5f} i_sat={saturation:.4e}
+ n_well={ideality:.4f} f_base={TARGET:.6e} phase0={phase0:.6f}

.ic v(vctrl)={v_ctrl:.5f} v(xfilter.zero)={v_ctrl:.5f}
.control
set num_threads=1
option numdgt=12
tran {SETTLING_STEP:.3e} {stop:.4e} 0 {SETTLING_STEP:.3e}
let supply = -i(vdd)
wrdata {data_path} v(ref_clk) v(fb_clk) v(vctrl) supply v(comp_hi) v(comp_lo)
.endc
.end
"""


def read_vectors(data_path, count):
    """Time and the written vectors, with repeated time points dropped."""
    pairs = measure.columns(data_path, count)
    return measure.unique_times(pairs[0][0], *[value for _, value in pairs])


def analyse_settling(corner, data_path, stop):
    time, reference, feedback, control, _, high, low = read_vectors(data_path, 6)
    half = corner.vdd / 2
    reference_edges = measure.crossings(time, reference, half, "rise")
    feedback_edges = measure.crossings(time, feedback, half, "rise")
    # a last reference edge whose feedback edge may fall after the end is dropped
    reference_edges = reference_edges[reference_edges < stop - REFERENCE_PERIOD / 2]
    is_locked = measure.locked(reference_edges, feedback_edges, SETTLED_CYCLES,
                               REFERENCE_PERIOD, TOLERANCE)
    settled = time > reference_edges[-SETTLED_CYCLES]
    comparators_clear = bool(np.all(high[settled] < half) and np.all(low[settled] < half))
    error = measure.static_phase_error(reference_edges, feedback_edges, SETTLED_CYCLES)
    offsets = measure.edge_offsets(reference_edges, feedback_edges)
    outside = np.nonzero(np.abs(offsets - error) > 50e-12)[0]
    if outside.size == 0:
        settle = reference_edges[0]
    elif outside[-1] + 1 < reference_edges.size:
        settle = reference_edges[outside[-1] + 1]
    else:
        settle = float("nan")
    return {
        "locked": int(is_locked and comparators_clear),
        "static_phase_error_ps": error * 1e12,
        "initial_phase_error_ps": offsets[0] * 1e12,
        "settle_us": settle * 1e6,
        "v_ctrl": float(np.mean(control[settled])),
    }


# TRANSISTOR RUN

def top_deck(corner, band, v_ctrl, data_path, stop, reference, enable="1", step=TRANSISTOR_STEP):
    return f"""* punvo transistor loop at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C
{corner.includes()}
.include {spice.TOP}
.options method=trap
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* REFERENCE
{reference}

* CONTROLS
{controls(corner, band, PUMP_CODE, enable)}

* IP
xtop ref_clk pd bias_fast band0 band1 band2 band3 band4 icp0 icp1 icp2 nsel0 nsel1 preset pfd_en
+ clk_out fb_clk comp_hi comp_lo vctrl vdd 0 punvo_top

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

.ic v(vctrl)={v_ctrl:.5f} v(xtop.xfilter.zero)={v_ctrl:.5f} v(xtop.xvco.stage1_p)={corner.vdd:g} v(xtop.xvco.stage1_n)={corner.vdd - 0.4:g}
.control
set num_threads=1
option numdgt=12
tran {step:.3e} {stop:.4e} 0 {step:.3e}
let supply = -i(vdd)
wrdata {data_path} v(ref_clk) v(fb_clk) v(vctrl) supply v(xtop.clock) v(xtop.xfilter.zero) v(comp_hi) v(comp_lo)
rusage all
.endc
.end
"""


def open_loop_edges(corner, band, v_ctrl):
    """Feedback edges of the whole IP with the PFD held off and no reference."""
    stop = OPEN_LOOP_CYCLES * REFERENCE_PERIOD
    reference = "vreference reference_source 0 0\nrreference reference_source ref_clk 1k"
    spice.run(corner, top_deck(corner, band, v_ctrl, "open.data", stop, reference, enable="0"), "open")
    time, _, feedback, *_ = read_vectors(corner.directory / "open.data", 8)
    edges = measure.crossings(time, feedback, corner.vdd / 2, "rise")
    if edges.size < 4:
        raise ValueError(f"{edges.size} feedback edges in {stop * 1e9:g} ns with the PFD off")
    return edges


def charge_slope(time, control, capacitor, reference, feedback):
    """Charge into the filter per reference cycle against that cycle's edge offset.

    The charge of cycle k is read between the mid-points of the reference periods on either
    side of its edges, from both capacitors. The slope is minus the pump current when the
    loop corrects in the right sense: a late feedback edge gives UP, which takes charge off.
    """
    middles = reference[:-1] + REFERENCE_PERIOD / 2
    first = np.interp(middles, time, capacitor)
    second = np.interp(middles, time, control)
    charge = FILTER_C1 * np.diff(first) + FILTER_C2 * np.diff(second)
    offsets = measure.edge_offsets(reference[1:-1], feedback)
    if not np.all(np.isfinite(charge)):
        raise ValueError("filter voltage missing at a reference mid-point")
    slope, intercept = np.polyfit(offsets, charge, 1)
    return slope, intercept, offsets, charge


def transistor_run(corner, band, v_ctrl, kv):
    """Ten reference cycles on transistors, started in lock, with the reference moved early
    and late about the feedback edges of the PFD-off run.

    The whole IP's ring runs a few percent off the VCO bench's (its d2s drives the real
    dividers and output buffer), so V_ctrl is first moved by the bench's gain to bring the
    PFD-off feedback period to the reference period."""
    edges = open_loop_edges(corner, band, v_ctrl)
    period = float(np.mean(np.diff(edges[-3:])))
    first_frequency = DIVIDE / period
    if abs(first_frequency / TARGET - 1) > 0.002:
        v_ctrl += (first_frequency - TARGET) / kv
        edges = open_loop_edges(corner, band, v_ctrl)
        period = float(np.mean(np.diff(edges[-3:])))
    last = edges[-1]
    expected = last + period * np.arange(1, TRANSISTOR_CYCLES + 2)
    pattern = np.resize(TRANSISTOR_PATTERN, expected.size)
    reference_edges = expected - pattern
    # the PFD is enabled once the last PFD-off edge has passed, so the run matches the
    # PFD-off run up to then
    enable_at = last + 2e-9
    enable = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {corner.vdd:g})"
    stop = reference_edges[-1] + REFERENCE_PERIOD / 2 + 1e-9
    spice.run(corner, top_deck(corner, band, v_ctrl, "transistor.data", stop,
                               reference_source(edges=reference_edges), enable), "transistor")
    time, reference, feedback, control, supply, clock, capacitor, _, _ = \
        read_vectors(corner.directory / "transistor.data", 8)
    half = corner.vdd / 2
    reference = measure.crossings(time, reference, half, "rise")
    feedback = measure.crossings(time, feedback, half, "rise")
    clock = measure.crossings(time, clock, half, "rise")
    inside = feedback[feedback > reference[0] - REFERENCE_PERIOD / 2]
    counts = [int(np.count_nonzero((clock >= start) & (clock < end)))
              for start, end in zip(inside[:-1], inside[1:])]
    slope, intercept, offsets, charge = charge_slope(time, control, capacitor, reference, inside)
    power = measure.mean_power(time, supply, corner.vdd, reference[0], reference[-1])
    return {
        "first_frequency_mhz": first_frequency / 1e6,
        "open_loop_frequency_mhz": DIVIDE / period / 1e6,
        "v_ctrl": v_ctrl,
        "counts": counts,
        "offsets_ps": offsets * 1e12,
        "charges_fc": charge * 1e15,
        "slope_ua": slope * 1e6,
        "balance_ps": -intercept / slope * 1e12 if slope else float("nan"),
        "power_mw": power * 1e3,
    }


def full_run(corner, stop=FULL_STOP, phase_error=FULL_PHASE_ERROR):
    """The whole transistor loop from a preset band and V_ctrl with a phase error (make target)."""
    trips = window.measure_trips(corner)
    table = vco.band_table(corner, trips)
    band = lock_point(table)
    row = table[band]
    v_ctrl = control_voltage(row, trips)
    kv = (row["f_low_v"] - row["f_high_v"]) / (trips["v_high_rise"] - trips["v_low_fall"])
    # the whole IP's ring runs a few percent off the VCO bench's: preset V_ctrl from a PFD-off run
    edges = open_loop_edges(corner, band, v_ctrl)
    frequency = DIVIDE / float(np.mean(np.diff(edges[-3:])))
    v_ctrl += (frequency - TARGET) / kv
    data = "full.data"
    reference = reference_source(delay=5e-9 + phase_error * REFERENCE_PERIOD)
    spice.run(corner, top_deck(corner, band, v_ctrl, data, stop, reference, step=20e-12)
              .replace(" v(xtop.clock) v(xtop.xfilter.zero) v(comp_hi) v(comp_lo)", " v(comp_hi) v(comp_lo)"),
              "full")
    result = analyse_settling(corner, corner.directory / data, stop)
    print(f"band = {band}")
    print(f"v_ctrl_start_v = {v_ctrl:.4f}")
    for name, value in result.items():
        print(f"full_{name} = {value:.6g}")


def run(corner):
    trips = window.measure_trips(corner)
    table = vco.band_table(corner, trips)
    band = lock_point(table)
    row = table[band]
    v_ctrl = control_voltage(row, trips)
    saturation, ideality, points = well_fit(corner, trips)
    print(f"# lock point from the VCO bench at this corner: band {band}, V_ctrl {v_ctrl:.4f} V")
    for bias, current in points:
        print(f"# well current {current * 1e9:.3f} nA at {bias * 1e3:.1f} mV forward bias")
    print(f"band = {band}")
    print(f"v_ctrl_start_v = {v_ctrl:.4f}")
    print(f"well_saturation_a = {saturation:.4e}")
    print(f"well_ideality = {ideality:.4f}")

    # settling run: behavioural oscillator and dividers, every other block transistors
    spice.run(corner, settling_deck(corner, trips, row, v_ctrl, saturation, ideality, "settling.data"),
              "settling")
    settling = analyse_settling(corner, corner.directory / "settling.data", SETTLING_STOP)
    print("# settling run: transistor bias, window, pfd, pump and filter; fitted behavioural oscillator")
    print(f"settling_locked = {settling['locked']}")
    print(f"settling_initial_phase_error_ps = {settling['initial_phase_error_ps']:.2f}")
    print(f"settling_time_us = {settling['settle_us']:.4f}")
    print(f"settling_v_ctrl_v = {settling['v_ctrl']:.4f}")
    print(f"static_phase_error_signed_ps = {settling['static_phase_error_ps']:.3f}")
    print(f"static_phase_error_ps = {abs(settling['static_phase_error_ps']):.3f}")

    # transistor run: every block transistors, started in lock at the settled V_ctrl
    kv = (row["f_low_v"] - row["f_high_v"]) / (trips["v_high_rise"] - trips["v_low_fall"])
    transistor = transistor_run(corner, band, settling["v_ctrl"], kv)
    counts_right = len(transistor["counts"]) >= TRANSISTOR_CYCLES and \
        all(count == DIVIDE for count in transistor["counts"])
    # the charge per cycle must fall with the feedback delay at about the pump current
    expected = PUMP_CURRENT[PUMP_CODE] * 1e6
    sign_right = 0.5 * expected < -transistor["slope_ua"] < 2 * expected
    print("# transistor run: the whole IP from lock, reference moved early and late")
    print(f"# ring cycles per feedback cycle: {transistor['counts']}")
    print("# edge offsets ps: " + " ".join(f"{value:.1f}" for value in transistor["offsets_ps"]))
    print("# filter charge fC: " + " ".join(f"{value:.2f}" for value in transistor["charges_fc"]))
    print(f"transistor_first_frequency_mhz = {transistor['first_frequency_mhz']:.3f}")
    print(f"transistor_v_ctrl_v = {transistor['v_ctrl']:.4f}")
    print(f"transistor_open_loop_frequency_mhz = {transistor['open_loop_frequency_mhz']:.3f}")
    print(f"transistor_count_right = {int(counts_right)}")
    print(f"transistor_charge_slope_ua = {transistor['slope_ua']:.3f}")
    print(f"transistor_balance_offset_ps = {transistor['balance_ps']:.1f}")
    print(f"transistor_correction_right = {int(sign_right)}")
    print(f"power_mw = {transistor['power_mw']:.4f}")
    locked = settling["locked"] and counts_right and sign_right
    print(f"locked = {int(locked)}")


def pilot(corner, stop=1e-6):
    """Timed run of the whole transistor loop (1 us), for the run-time notes."""
    trips = window.measure_trips(corner)
    reference = reference_source(delay=5e-9 + PHASE_ERROR * REFERENCE_PERIOD)
    text = top_deck(corner, 16, trips["v_mid"], "pilot.data", stop, reference)
    spice.run(corner, text, "pilot")
    log = (corner.directory / "pilot.log").read_text()
    for key in ("Total analysis time", "Transient time", "Transient iterations", "Transient timepoints",
                "Circuit Equations", "Total iterations"):
        for line in log.splitlines():
            if line.strip().startswith(key):
                print("# " + line.strip())
