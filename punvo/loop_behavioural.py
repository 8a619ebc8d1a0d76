"""Closed loop on behavioural PFD, pump and oscillator with the loop filter, from a preset phase error."""

import argparse
import pathlib
import re
import sys

import numpy as np

from punvo import measure, spice

LIBRARY = spice.ROOT / "benches" / "behavioural.sp"
FILTER = spice.CELLS / "punvo_filter.sp"

# window as fractions of VDD (1.66, 1.605 and 1.55 V at 1.8 V)
V_H = 1.66 / 1.8
V_MID = 1.605 / 1.8
V_L = 1.55 / 1.8


def filter_capacitor_node():
    """Node between the real filter's R and C1, or None when the filter is not written yet."""
    if not FILTER.is_file():
        return None
    text = FILTER.read_text()
    body = re.search(r"^\.subckt\s+punvo_filter\s+(\S+)\s+(\S+).*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError(f"{FILTER}: no punvo_filter subcircuit")
    ports = {body.group(1).lower(), body.group(2).lower()}
    for line in body.group(0).splitlines():
        tokens = line.split()
        if tokens and "res_high_po" in line and tokens[0].lower().startswith("x"):
            inner = [node for node in tokens[1:3] if node.lower() not in ports]
            if inner:
                return inner[0]
    return None


def deck(corner, options):
    n = 16
    period = 1 / options.f_ref
    f_base = n * options.f_ref
    vmid = V_MID * corner.vdd
    band = 16

    # ref edge first for a positive error, fb first for a negative one
    delay = 1e-9 + max(0.0, -options.phase) * period
    first_feedback = delay + 100e-12 + options.phase * period
    phase0 = -f_base * first_feedback

    capacitor = filter_capacitor_node() if options.filter == "cell" else None
    c1_node = "filter_c1" if capacitor is None else f"xfilter.{capacitor}"
    if capacitor is None:
        loop_filter = ("* stand-in for punvo_filter until cells/punvo_filter.sp exists\n"
                       "rfilter vctrl filter_c1 7.5k\n"
                       "cfilter_c1 filter_c1 vdd 100p\n"
                       "cfilter_c2 vctrl vdd 3.3p\n")
        initial = f".ic v(vctrl)={vmid:.6g} v(filter_c1)={vmid:.6g}\n"
        # models only, so that cell files still in progress cannot stop the run
        includes = f".include {corner.header}\n"
    else:
        loop_filter = "xfilter vctrl vdd punvo_filter\n"
        initial = f".ic v(vctrl)={vmid:.6g} v(xfilter.{capacitor})={vmid:.6g}\n"
        includes = corner.includes()

    f_mid = f_base * (1 + options.offset)
    kv = options.kv_per_volt * f_base
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(5))
    maximum_step = f"{options.max_step:g}" if options.max_step else ""
    return f"""* behavioural loop, phase {options.phase:g}, offset {options.offset:g}
* numbers, not voltages: xoscillator.* xpump.current
{includes}.include {LIBRARY}

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {delay:.6g} 200p 200p {period / 2 - 200e-12:.6g} {period:.6g})
rref ref_source ref 1k
* PFD clock pin stand-in
cref ref 0 5f
bvmid vmid 0 v = {V_MID:.8g}*v(vdd)

* LOOP
xpfd ref fb 0 0 vdd up upb dn dnb vdd 0 punvo_pfd_behavioural
xpump up upb dn dnb 0 0 0 vctrl vmid 0 iref_pump vdd 0 punvo_pump_behavioural i_force={options.icp:g}
{loop_filter}xoscillator vctrl {bits} 0 vdd fb vdd 0 punvo_oscillator_behavioural
+ f{band}={f_mid:.9g} k{band}={kv:.9g} f_base={f_base:.9g} phase0={phase0:.9g}
+ i_sat={options.i_sat:g} n_well={options.n_well:g}
* PFD feedback pin stand-in
cfb fb 0 5f
{initial}
.options method=trap reltol={options.reltol:g}
.control
set num_threads=1
tran {options.step:g} {options.stop:g} 0 {maximum_step}
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata {options.name}.data v(ref) v(fb) v(vctrl) v(xoscillator.frequency) v({c1_node})
let points = length(time)
echo "points = $&points"
.endc
.end
"""


def analyse(corner, options, path):
    time, ref, feedback, vctrl, frequency, integral = measure.read_wrdata(path).T
    period = 1 / options.f_ref
    vdd = corner.vdd
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    offsets = measure.edge_offsets(ref_edges, feedback_edges)

    last = 20
    error = measure.static_phase_error(ref_edges, feedback_edges, last)
    results = {"static_phase_error_ps": error * 1e12,
               "locked": float(measure.locked(ref_edges, feedback_edges, last, period, 50e-12))}

    # settled once every later offset stays within 50 ps
    for name, deviation in (("settle_time_us", np.abs(offsets)),
                            ("settle_time_to_final_us", np.abs(offsets - error))):
        outside = np.nonzero(deviation > 50e-12)[0]
        if outside.size == 0:
            results[name] = 0.0
        elif outside[-1] + 1 >= offsets.size - last:
            results[name] = -1.0
        else:
            results[name] = (ref_edges[outside[-1] + 1] - ref_edges[0]) * 1e6

    vmid = V_MID * vdd
    results["vctrl_final_v"] = float(np.mean(vctrl[time > ref_edges[-last]]))
    results["vctrl_max_above_mid_mv"] = (vctrl.max() - vmid) * 1e3
    results["vctrl_max_below_mid_mv"] = (vmid - vctrl.min()) * 1e3
    results["crosses_v_h"] = float(vctrl.max() > V_H * vdd)
    results["crosses_v_l"] = float(vctrl.min() < V_L * vdd)
    step = np.diff(time)
    results["time_above_v_h_ns"] = float(np.sum(step[vctrl[1:] > V_H * vdd])) * 1e9
    results["time_below_v_l_ns"] = float(np.sum(step[vctrl[1:] < V_L * vdd])) * 1e9
    outside = np.nonzero((vctrl > V_H * vdd) | (vctrl < V_L * vdd))[0]
    results["last_outside_window_us"] = time[outside[-1]] * 1e6 if outside.size else 0.0
    results["c1_max_above_mid_mv"] = (integral.max() - vmid) * 1e3
    results["c1_max_below_mid_mv"] = (vmid - integral.min()) * 1e3
    results["first_offset_ps"] = offsets[0] * 1e12
    results["feedback_frequency_mhz"] = measure.frequency(
        time, feedback, vdd / 2, skip=feedback_edges.size - last) * 1e-6
    results["vco_frequency_final_mhz"] = float(np.mean(frequency[time > ref_edges[-last]]))
    results["simulated_us"] = time[-1] * 1e6
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--directory", default="/tmp/punvo/behavioural")
    parser.add_argument("--name", default="loop")
    parser.add_argument("--phase", type=float, default=0.3, help="initial error in reference cycles, fb late")
    parser.add_argument("--offset", type=float, default=0.02, help="fractional error of f at V_mid")
    parser.add_argument("--f-ref", type=float, default=50e6)
    parser.add_argument("--kv-per-volt", type=float, default=1.0)
    parser.add_argument("--icp", type=float, default=20e-6)
    parser.add_argument("--i-sat", type=float, default=1e-12, help="well saturation current, A")
    parser.add_argument("--n-well", type=float, default=1.363)
    parser.add_argument("--stop", type=float, default=8e-6)
    parser.add_argument("--filter", choices=["cell", "stand-in"],
                        default="cell" if FILTER.is_file() else "stand-in")
    parser.add_argument("--sweep", action="store_true",
                        help="phase errors of +-0.3, +-0.6, +-0.9 cycle, then +-3 percent offset")
    parser.add_argument("--step", type=float, default=50e-12, help="tran step, also the largest step")
    parser.add_argument("--max-step", type=float, default=0.0)
    parser.add_argument("--reltol", type=float, default=1e-4)
    options = parser.parse_args(arguments)

    corner = spice.development(options.corner, pathlib.Path(options.directory) / options.corner)
    if not options.sweep:
        for name, value in run_case(corner, options).items():
            print(f"{name} = {value:.6g}")
        return

    cases = [(phase, 0.0) for phase in (0.3, -0.3, 0.6, -0.6, 0.9, -0.9)] + [(0.0, 0.03), (0.0, -0.03)]
    for phase, offset in cases:
        case = argparse.Namespace(**vars(options))
        case.phase, case.offset = phase, offset
        tag = f"phase_{phase:+g}_offset_{offset:+g}".replace("+", "p").replace("-", "m").replace(".", "p")
        case.name = f"{options.name}_{tag}"
        for name, value in run_case(corner, case).items():
            print(f"{tag}_{name} = {value:.6g}", flush=True)


def run_case(corner, options):
    figures = spice.run(corner, deck(corner, options), options.name)
    if "points" not in figures:
        raise spice.SimulationError(f"{options.name}: no transient")
    results = analyse(corner, options, corner.directory / f"{options.name}.data")
    results["points"] = figures["points"]
    return results


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop_behavioural failed: {error}", file=sys.stderr)
        sys.exit(1)
