"""Noise budget at 800 MHz: ring impulse sensitivity, .noise of its sources, closed loop."""

import json
import math
import re

import numpy as np

from punvo import blocks, loop_linear, measure, model, noise, spice
from punvo.benches import loop as loop_bench

TARGET = 800e6
DIVIDE = 16
REFERENCE = 50e6
BENCHES = spice.ROOT / "benches"

# ring transient
STEPS_PER_CYCLE = 200
START_CYCLES = 15
KICK_SPACING = 5               # cycles from one kick to the next
KICK_SETTLE = 1.5              # cycles after a kick before its edges are fitted
OUTPUT_KICKS = 20
TAIL_KICKS = 12
OUTPUT_CHARGE = 0.5e-15
TAIL_CHARGE = 1e-15
KICK_WIDTH = 4e-12             # flat top, with 1 ps edges either side
HARMONICS = {"output": 4, "tail": 4}
STEP_SETTLE = 3                # cycles after a sensitivity step before its frequency is read
STEP_MEASURE = 8
TAIL_STEP_CURRENT = 1e-6
LOAD_STEP_VOLTAGE = 5e-3
PHASES = 16                    # bias points a cycle for the ring's .noise
TRIM_EDGES = (6, 22)           # rising ring edges that the V_ctrl trim run times
TRIM_LIMIT = 0.05              # largest V_ctrl trim, volts

# .noise sweeps
SWEEP = (5, 1e3, 1e9)          # points a decade, start, stop
RESET_WIDTH = 200e-12          # up and dn overlap each reference cycle in lock, as in the pump bench

# The body of this kit resistor is a voltage-dependent expression, which .noise takes as noiseless.
BODILESS = "sky130_fd_pr__res_xhigh_po"

# devices of the tail DAC on the ring's vload and its segment lines: the ring filter of vload,
# the lines' switches and resistors; the rest of the DAC sets the tail bias
VLOAD_SIDE = ("xdac.xvload", "xdac.xload_", "xdac.xsegment")
# the ring's filter resistors, each a line of the budget
RING_FILTERS = {"xdac.xvload_r": "vload_filter", "xdac.xtail_r": "tailbias_filter"}
SEGMENT_LEG = 8                 # segment k is enabled by leg 8k
SEGMENT_RESISTOR = "xdac.xload_{}_on"

# top-level instances that the ring transient leaves out, with sources on vmid and vctrl
LOOP_SIDE = {"xvtoi", "xwindow", "xpfd", "xpump", "xfilter", "xcounter"}
# the ring transient also leaves out the clock's loads beyond the d2s, which a capacitor stands in for
CLOCK_LOADS = {"xdiv2", "xoutbuf"}


# NETLIST READING

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuit(text, name):
    """(ports, body lines) of one .subckt."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0] == ".ends":
                    return [token for token in tokens[2:] if "=" not in token], body
                body.append(inner)
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"subcircuit {name} not found")


def instance(body, name):
    """(nets, subcircuit name) of an x instance."""
    for line in body:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0] == name:
            return tokens[1:-1], tokens[-1]
    raise ValueError(f"instance {name} not found")


def ring_nodes(netlist_text, top_text):
    """Top-level names of the nodes the bench kicks, samples and senses."""
    _, top = subcircuit(top_text, "punvo_top")
    vco_nets, vco_name = instance(top, "xvco")
    vco_ports, vco_body = subcircuit(netlist_text, vco_name)
    if len(vco_ports) != len(vco_nets):
        raise ValueError("xvco does not match the ports of " + vco_name)
    outside = dict(zip(vco_ports, vco_nets))
    stage_nets, stage_name = instance(vco_body, "xstage1")
    stage_ports, stage_body = subcircuit(netlist_text, stage_name)
    if len(stage_ports) != len(stage_nets):
        raise ValueError("xstage1 does not match the ports of " + stage_name)
    if not any(re.search(r"(^|\s)tail(\s|$)", line) for line in stage_body):
        raise ValueError(f"{stage_name} has no tail node")

    def top_name(net):
        return outside.get(net, f"xvco.{net}")

    stage = {port: top_name(net) for port, net in zip(stage_ports, stage_nets)}
    for port in ("outp", "outn", "tailbias", "vload", "vdd", "vss"):
        if port not in stage:
            raise ValueError(f"{stage_name} has no port {port}")
    for port in ("outp", "outn", "vload"):
        if port not in outside:
            raise ValueError(f"{vco_name} has no port {port}")
    loads = [port for port in vco_ports if port == "vload" or re.fullmatch(r"load_\d+", port)]
    return {
        "stage_name": stage_name,
        "stage": stage,
        "output": stage["outp"],
        "tail": "xvco.xstage1.tail",
        "tailbias": stage["tailbias"],
        "ring_p": outside["outp"],
        "ring_n": outside["outn"],
        "vload": outside["vload"],
        # the ring's load gates: vload and the segment lines, as (port, top-level net, port index)
        "loads": [(port, outside[port], vco_ports.index(port)) for port in loads],
    }


def top_block(top_text, names=None, exclude=(), held_ports=()):
    """Instances of the top level, with the wire loads on their nets.

    names: the instances to keep (default every one not in exclude). The ring's ports at the
    indices in held_ports are moved to NET_ring, so that a bench source can hold each one apart
    from the net that the tail DAC and replica drive.
    """
    _, top = subcircuit(top_text, "punvo_top")
    kept, nets = [], set()
    for line in top:
        tokens = line.split()
        name = tokens[0]
        if not name.startswith("x") or name in exclude or (names is not None and name not in names):
            continue
        if name == "xvco" and held_ports:
            plain = [token for token in tokens if "=" not in token]
            for index in held_ports:
                plain[1 + index] = f"{plain[1 + index]}_ring"
            tokens = plain + [token for token in tokens if "=" in token]
        kept.append(" ".join(tokens))
        nets.update(token for token in tokens[1:-1] if "=" not in token)
    if names is not None:
        missing = set(names) - {line.split()[0] for line in kept}
        if missing:
            raise ValueError(f"top level has no {sorted(missing)}")
    for line in top:
        tokens = line.split()
        if tokens[0].startswith("c") and tokens[1] in nets:
            kept.append(line)
    return "\n".join(kept)


def bodiless_resistors(netlist_text, top_text, exclude):
    """(path, node, node, w, l) of each kit res_xhigh_po one level below the kept top instances."""
    _, top = subcircuit(top_text, "punvo_top")
    found = []
    for line in top:
        tokens = line.split()
        if not tokens[0].startswith("x") or tokens[0] in exclude:
            continue
        nets, name = instance(top, tokens[0])
        if not name.startswith("punvo_"):
            continue
        ports, body = subcircuit(netlist_text, name)
        outside = dict(zip(ports, nets))
        for device in body:
            words = device.split()
            plain = [word for word in words if "=" not in word]
            if plain[-1] != BODILESS or not words[0].startswith("x"):
                continue
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            ends = [outside.get(net, f"{tokens[0]}.{net}") for net in plain[1:3]]
            found.append((f"{tokens[0]}.{words[0]}", ends[0], ends[1], sizes["w"], sizes["l"]))
    return found


def vload_side(path):
    """True for a device of the tail DAC that sets the ring's vload or a segment line."""
    return any(f".{prefix}" in f".{path}" for prefix in VLOAD_SIDE)


def body_role(path):
    """Budget line of a restored resistor body: a ring filter's own, vload_body on the vload
    side, and bias_filter for the rest (the nbias filter)."""
    if path in RING_FILTERS:
        return RING_FILTERS[path]
    return "vload_body" if vload_side(path) else "bias_filter"


def enabled_segments(band, count):
    """Segment lines whose enabling leg is high at the band."""
    if not 0 <= band < 32:
        raise ValueError(f"band {band} is not 0 to 31")
    return [segment for segment in range(1, count + 1) if band >= SEGMENT_LEG * segment]


def fill(template, values):
    text = (BENCHES / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled fields {sorted(set(left))}")
    return text


def controls(corner, band, bias_fast):
    """pd and bias_fast as static levels through kit buffers, and the thermometer legs of the
    band (leg j high while the band is j or more) as plain static sources on the switch gates."""
    if not 0 <= band < 32:
        raise ValueError(f"band {band} is not 0 to 31")
    lines = []
    for name, level in {"pd": 0, "bias_fast": bias_fast}.items():
        lines.append(f"v{name}_set {name}_set 0 {corner.vdd * level:g}")
        lines.append(f"xbuffer_{name} {name}_set 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    for leg in range(1, 32):
        lines.append(f"vleg{leg} leg{leg} 0 {corner.vdd * (band >= leg):g}")
    return "\n".join(lines)


# RING TRANSIENT

def kick_schedule(period, loads=1):
    """Kick times, their node ('output' or 'tail') and the sensitivity step times: the tail
    step, then one step of each of the ring's load gates."""
    times, where = [], []
    output, tail = 0, 0
    for index in range(OUTPUT_KICKS + TAIL_KICKS):
        if index % 8 in (2, 5, 7) and tail < TAIL_KICKS:
            phase = (tail + 0.25) / TAIL_KICKS
            tail += 1
            where.append("tail")
        else:
            phase = output / OUTPUT_KICKS
            output += 1
            where.append("output")
        times.append((START_CYCLES + index * KICK_SPACING + phase) * period)
    end_kicks = (START_CYCLES + (OUTPUT_KICKS + TAIL_KICKS) * KICK_SPACING) * period
    baseline = (end_kicks + 2 * period, end_kicks + (2 + STEP_MEASURE) * period)
    tail_step = baseline[1] + 0.5 * period
    tail_window = (tail_step + STEP_SETTLE * period, tail_step + (STEP_SETTLE + STEP_MEASURE) * period)
    load_steps, load_windows, last = [], [], tail_window[1]
    for _ in range(loads):
        load_steps.append(last + 0.5 * period)
        load_windows.append((load_steps[-1] + STEP_SETTLE * period,
                             load_steps[-1] + (STEP_SETTLE + STEP_MEASURE) * period))
        last = load_windows[-1][1]
    return {"times": np.array(times), "where": where, "end_kicks": end_kicks, "baseline": baseline,
            "tail_step": tail_step, "tail_window": tail_window, "load_steps": load_steps,
            "load_windows": load_windows, "stop": last + 0.5 * period}


def pulses(times, charge):
    current = charge / (KICK_WIDTH + 1e-12)
    points = ["0 0"]
    for time in times:
        start = time - KICK_WIDTH / 2 - 1e-12
        points.append(f"{start:.6e} 0 {start + 1e-12:.6e} {current:.6e} "
                      f"{start + 1e-12 + KICK_WIDTH:.6e} {current:.6e} {start + 2e-12 + KICK_WIDTH:.6e} 0")
    return "\n+ ".join(points)


def sampled_nodes(nodes):
    """Stage ports other than the supplies, then the tail, in a fixed order."""
    names = [port for port in nodes["stage"] if port not in ("vdd", "vss")]
    return names, [nodes["stage"][port] for port in names] + [nodes["tail"]]


def load_holds(nodes, schedule):
    """Bench sources on the ring's load gates and the control lines that set each to its
    operating point and step it in turn."""
    holds, steps = [], []
    for (port, net, _), time in zip(nodes["loads"], schedule["load_steps"]):
        holds.append(f"vhold_{port} {net}_ring 0 pwl(0 0.6 1n 0.6)")
        steps += [f"let level_{port} = v({net})",
                  f"let stepped_{port} = level_{port} + {LOAD_STEP_VOLTAGE:.4e}",
                  f"alter @vhold_{port}[pwl] = [ 0 $&level_{port} {time:.6e} $&level_{port} "
                  f"{time + 50e-12:.6e} $&stepped_{port} ]"]
    return "\n".join(holds), "\n".join(steps)


def isf_deck(corner, band, v_ctrl, v_mid, kv, nodes, top_text, charge_scale=1.0):
    period = 1 / TARGET
    schedule = kick_schedule(period, len(nodes["loads"]))
    holds, steps = load_holds(nodes, schedule)
    where = np.array(schedule["where"])
    _, sampled = sampled_nodes(nodes)
    vectors = [f"v({nodes['ring_p']})", f"v({nodes['ring_n']})"] + [f"v({node})" for node in sampled]
    step = period / STEPS_PER_CYCLE
    values = {
        "CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}", "BAND": band,
        "INCLUDES": corner.includes().rstrip(),
        "V_MID": f"{v_mid:.6g}", "V_CTRL": f"{v_ctrl:.6g}",
        "CONTROLS": controls(corner, band, 1),
        "RING": top_block(top_text, exclude=LOOP_SIDE | CLOCK_LOADS,
                          held_ports=[index for _, _, index in nodes["loads"]]),
        "OUTPUT_NODE": nodes["output"], "TAIL_NODE": nodes["tail"], "TAILBIAS_NODE": nodes["tailbias"],
        "START_NODE": nodes["ring_p"],
        "OUTPUT_KICKS": pulses(schedule["times"][where == "output"], OUTPUT_CHARGE * charge_scale),
        "TAIL_KICKS": pulses(schedule["times"][where == "tail"], TAIL_CHARGE * charge_scale),
        "TAIL_STEP_TIME": f"{schedule['tail_step']:.6e}",
        "TAIL_STEP_END": f"{schedule['tail_step'] + 50e-12:.6e}",
        "TAIL_STEP_CURRENT": f"{TAIL_STEP_CURRENT:.4e}",
        "LOAD_HOLDS": holds, "LOAD_STEPS": steps,
        "LOAD_VECTORS": " ".join(f"v({net}) v({net}_ring)" for _, net, _ in nodes["loads"]),
        "STEP": f"{step:.4e}", "STOP": f"{schedule['stop']:.6e}",
        "RING_P": nodes["ring_p"], "RING_N": nodes["ring_n"], "TARGET": f"{TARGET:g}", "KV": f"{kv:.6g}",
        "TRIM_FIRST": TRIM_EDGES[0], "TRIM_LAST": TRIM_EDGES[1],
        "TRIM_STOP": f"{(TRIM_EDGES[1] + 2) * period:.6e}",
        "DATA": "isf.data", "VECTORS": " ".join(vectors),
    }
    return fill("noise_isf.sp", values), schedule


def _frequency(time, differential, window):
    edges, _ = noise.edge_times(time, differential)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 8:
        raise ValueError(f"{inside.size} ring edges from {window[0]:g} to {window[1]:g} s")
    half = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1 / (2 * half)


def _mean(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {window[0]:g} to {window[1]:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def analyse_isf(data, schedule, nodes, tail_voltage_index):
    """Sensitivities, sampled bias points and frequency steps from the ring transient."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError("ring transient data missing or not finite")
    time, *columns = measure.unique_times(data[:, 0], *data[:, 1:].T)
    differential = columns[0] - columns[1]
    period = 1 / TARGET
    where = np.array(schedule["where"])
    shifts, phases = noise.kick_response(time, differential, schedule["times"], KICK_SETTLE, period,
                                         schedule["end_kicks"])
    charges = {"output": OUTPUT_CHARGE, "tail": TAIL_CHARGE}
    sensitivity = {}
    for node in ("output", "tail"):
        chosen = where == node
        ordered = np.sort(phases[chosen])
        gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1])))
        if gaps.max() > 1 / (HARMONICS[node] + 1):
            raise ValueError(f"the {node} kicks leave {gaps.max():.2f} of the cycle unsampled")
        grid, fitted = noise.fourier_fit(phases[chosen], shifts[chosen] / charges[node], HARMONICS[node], PHASES)
        sensitivity[node] = {"phases": phases[chosen], "shifts": shifts[chosen], "grid": grid,
                             "per_charge": fitted}

    # bias points over one undisturbed cycle just before the first kick
    edges, rising = noise.edge_times(time, differential)
    first_kick = schedule["times"][0]
    starts = edges[rising & (edges < first_kick - 1.2 * period)]
    if starts.size < 2:
        raise ValueError("no whole cycle before the first kick")
    start = starts[-1]
    cycle = 1 / _frequency(time, differential, (start - 10 * period, start))
    bias = [[float(np.interp(start + phase * cycle, time, column)) for column in columns[2:]]
            for phase in grid]

    baseline = _frequency(time, differential, schedule["baseline"])
    tail = _frequency(time, differential, schedule["tail_window"])
    loads = [tail] + [_frequency(time, differential, window) for window in schedule["load_windows"]]
    if len(loads) < 2:
        raise ValueError("no load gate step in the schedule")
    per_load = [(after - before) / LOAD_STEP_VOLTAGE for before, after in zip(loads, loads[1:])]
    # A filtered tail bias is still moving in its window, so each voltage is averaged over the
    # window whose frequency it goes with.
    tail_voltage = columns[2 + tail_voltage_index]
    before = _mean(time, tail_voltage, schedule["baseline"])
    after = _mean(time, tail_voltage, schedule["tail_window"])
    if abs(after - before) < 1e-5:
        raise ValueError("the tail step did not move the tail bias")
    return {
        "sensitivity": sensitivity, "bias": np.array(bias), "cycle": cycle, "frequency": baseline,
        "df_dv_tailbias": (tail - baseline) / (after - before),
        "df_dv_loads": per_load, "df_dv_load": float(sum(per_load)),
        "tailbias_step": after - before,
    }


# .NOISE DECKS

def sweep(sense, source, data):
    points, start, stop = SWEEP
    return [f"noise v({sense}) {source} dec {points} {start:g} {stop:g} 1",
            "setplot noise1", f"wrdata {data} all", "destroy all"]


def stage_deck(corner, band, nodes, bias):
    """One ring stage held at each sampled bias point in turn, with three senses a point."""
    ports, _ = sampled_nodes(nodes)
    if bias.shape != (PHASES, len(ports) + 1):
        raise ValueError(f"bias points of shape {bias.shape}, expected {(PHASES, len(ports) + 1)}")
    nets = []
    for port in nodes["stage"]:
        nets.append({"vdd": "vdd", "vss": "vss"}.get(port, port))
    holds = [f"vhold_{port} {port} 0 dc {bias[0, index]:.6g}" for index, port in enumerate(ports)]
    sweeps = ["set wr_vecnames"]
    for phase in range(PHASES):
        for index, port in enumerate(ports):
            sweeps.append(f"alter vhold_{port} dc = {bias[phase, index]:.6g}")
        sweeps.append(f"alter vhold_tail dc = {bias[phase, -1]:.6g}")
        for sense in ("outp", "outn", "tail"):
            sweeps += sweep(f"sense_{sense}", "vhold_tail", f"stage_{phase}_{sense}.data")
    values = {
        "CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}", "BAND": band,
        "INCLUDES": corner.includes().rstrip(), "STAGE_NETS": " ".join(nets),
        "STAGE_NAME": nodes["stage_name"], "HOLDS": "\n".join(holds), "TAIL": f"{bias[0, -1]:.6g}",
        "SWEEPS": "\n".join(sweeps),
    }
    return fill("noise_stage.sp", values)


def readout(nodes, sensitivities):
    """Controlled sources in series whose sum, node frequency, is the ring's frequency
    deviation in MHz: the tail bias and each load gate times its own sensitivity (Hz/V)."""
    tail, loads = sensitivities
    if len(loads) != len(nodes["loads"]):
        raise ValueError(f"{len(loads)} load gate sensitivities for {len(nodes['loads'])} load gates")
    terms = [("tail", nodes["tailbias"], tail)] + [(port, net, value) for (port, net, _), value
                                                    in zip(nodes["loads"], loads)]
    lines, below = [], "0"
    for index, (name, node, value) in enumerate(terms):
        above = "frequency" if index == len(terms) - 1 else f"frequency_{name}"
        lines.append(f"efrequency_{name} {above} {below} {node} 0 {value / 1e6:.6g}")
        below = above
    return "\n".join(lines)


def bias_deck(corner, band, v_ctrl, v_mid, nodes, top_text, holds, sensitivities):
    """Bias, tail DAC, replica and ring with the ring held at each of a few phases: frequency
    noise at every hold, and the tail bias, vload and nbias noise at the first."""
    bodies, sizes, thermal, sweeps = bodiless_resistors(corner.netlist.read_text(), top_text, LOOP_SIDE), [], [], []
    for index, (path, first, second, width, length) in enumerate(bodies):
        if (width, length) not in sizes:
            sizes.append((width, length))
            copy = len(sizes) - 1
            thermal += [f"vcopy_{copy} copy_{copy} 0 0.1",
                        f"xcopy_{copy} copy_{copy} 0 0 {BODILESS} w={width} l={length}"]
            sweeps += [f"let resistance_{copy} = 0.1/abs(i(vcopy_{copy}))",
                       f"let conductance_{copy} = 1/resistance_{copy}"]
        copy = sizes.index((width, length))
        name = f"{body_role(path)}_{index}"
        thermal += [f"rthermal_{name} thermal_{name} 0 1e5 $ {path}",
                    f"gthermal_{name} {first} {second} thermal_{name} 0 1e-5"]
        sweeps += [f"alter rthermal_{name} = $&resistance_{copy}",
                   f"alter @gthermal_{name}[gain] = $&conductance_{copy}"]
    if sweeps:
        sweeps = ["op"] + sweeps + ["destroy all"]
    for index, (high, low) in enumerate(holds):
        sweeps += [f"alter vhold_p dc = {high:.6g}", f"alter vhold_n dc = {low:.6g}"]
        sweeps += sweep("frequency", "vmid", f"bias_{index}_frequency.data")
        if index == 0:
            for name, node in (("tailbias", nodes["tailbias"]), ("vload", nodes["vload"]), ("nbias", "nbias")):
                sweeps += sweep(node, "vmid", f"bias_{name}.data")
    values = {
        "CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}", "BAND": band,
        "INCLUDES": corner.includes().rstrip(), "V_MID": f"{v_mid:.6g}", "V_CTRL": f"{v_ctrl:.6g}",
        "CONTROLS": controls(corner, band, 0),
        "RING": top_block(top_text, exclude=LOOP_SIDE),
        "RING_P": nodes["ring_p"], "RING_N": nodes["ring_n"],
        "READOUT": readout(nodes, sensitivities),
        "HOLD_P": f"{holds[0][0]:.6g}", "HOLD_N": f"{holds[0][1]:.6g}", "SWEEPS": "\n".join(sweeps),
        "THERMAL": "\n".join(thermal) or "* none",
    }
    return fill("noise_bias.sp", values)


def vctrl_deck(corner, v_ctrl, v_mid, top_text, code):
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "preset": 0, "pd": 0}
    levels.update({f"icp{index}": bit for index, bit in enumerate(blocks.bits(code, 3))})
    points, start, stop = SWEEP
    values = {
        "CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}",
        "INCLUDES": corner.includes().rstrip(), "V_MID": f"{v_mid:.6g}", "V_CTRL": f"{v_ctrl:.6g}",
        "LEVELS": "\n".join(blocks.levels(corner, "", levels)),
        "PUMP": top_block(top_text, names={"xvtoi", "xpump", "xfilter"}),
        "POINTS": points, "START": f"{start:g}", "STOP": f"{stop:g}", "DATA": "vctrl.data",
    }
    return fill("noise_vctrl.sp", values)


def density(path):
    """(frequencies, A^2/Hz or V^2/Hz) of one sense. The senses are 1 ohm, so volts read as amperes."""
    table = noise.read_table(path)
    return table["frequency"], table["onoise_spectrum"] ** 2


def same_sweep(reference, frequencies, path):
    if reference.size != frequencies.size or np.any(np.abs(reference / frequencies - 1) > 1e-6):
        raise ValueError(f"{path}: another frequency sweep")


def ring_amplitudes(directory):
    """(frequencies, {sense: [phase: {device: (total, flicker)}]}) from the stage run."""
    frequencies, result = None, {}
    for sense in ("outp", "outn", "tail"):
        rows = []
        for phase in range(PHASES):
            path = directory / f"stage_{phase}_{sense}.data"
            table = noise.read_table(path)
            if frequencies is None:
                frequencies = table["frequency"]
            same_sweep(frequencies, table["frequency"], path)
            noise.device_groups(table, {})
            rows.append(noise.device_amplitudes(table))
        result[sense] = rows
    return frequencies, result


def bias_groups(segments):
    """Device groups of the bias run, in the order in which they claim a device. The kit
    buffers that drive the band bits belong to the bench."""
    groups = {name: f"rthermal_{name}_" for name in list(RING_FILTERS.values()) + ["bias_filter"]}
    groups.update({f"segment_{segment}": f".{SEGMENT_RESISTOR.format(segment)}." for segment in segments})
    groups["bench"] = ".xbuffer"
    groups["vload"] = (".xreplica.", "rthermal_vload_body_") + tuple(f".{prefix}" for prefix in VLOAD_SIDE)
    return groups


def bias_densities(directory, count, segments=()):
    """Frequency noise (Hz^2/Hz), averaged over the held phases, of each line of the bias run
    and the first hold's node noise (V^2/Hz). The lines are the ring's filter resistors
    (vload_filter, tailbias_filter), each enabled segment line's resistor (segment_K), the
    vload line (the replica and the tail DAC's other devices on vload and the segment lines)
    and the bias line (every other device of the IP, with the nbias filter's resistor bodies
    also printed alone as bias_filter)."""
    frequencies = None
    lines = ["bias", "bias_filter", "vload"] + list(RING_FILTERS.values()) + [f"segment_{k}" for k in segments]
    result = {name: [] for name in lines}
    for index in range(count):
        path = directory / f"bias_{index}_frequency.data"
        table = noise.read_table(path)
        if frequencies is None:
            frequencies = table["frequency"]
        same_sweep(frequencies, table["frequency"], path)
        groups = noise.device_groups(table, bias_groups(segments))
        for name in lines:
            if name == "bias":
                result[name].append((groups["other"] + groups["bias_filter"]) * 1e12)
            else:
                result[name].append(groups[name] * 1e12)
    result = {name: np.mean(rows, axis=0) for name, rows in result.items()}
    nodes = {}
    for name in ("tailbias", "vload", "nbias"):
        path = directory / f"bias_{name}.data"
        these, nodes[name] = density(path)
        same_sweep(frequencies, these, path)
    return frequencies, result, nodes


# BUDGET

def lock_point(corner):
    """Band, V_ctrl, Kv (Hz/V) at V_ctrl, window trips and pump code at 800 MHz, found as the
    loop bench finds them."""
    trips = blocks.measure_trips(corner)
    preset, codes = loop_bench.tables(corner)
    band, rows = loop_bench.find_lock_band(corner, trips, preset)
    row = rows[band]
    v_ctrl = loop_bench.control_voltage(row, trips, TARGET)
    kv = abs(loop_bench.local_gain(row, trips, v_ctrl))
    return band, v_ctrl, kv, trips, codes[band]


def trimmed(figures, v_ctrl):
    """V_ctrl after the ISF run's trim to the target frequency."""
    for name in ("f_untrimmed_hz", "v_ctrl_trimmed"):
        if name not in figures:
            raise ValueError(f"ring transient: {name} not printed")
    if not 0.5 * TARGET < figures["f_untrimmed_hz"] < 1.5 * TARGET:
        raise ValueError(f"ring runs at {figures['f_untrimmed_hz'] / 1e6:.1f} MHz before the trim")
    if abs(figures["v_ctrl_trimmed"] - v_ctrl) > TRIM_LIMIT:
        raise ValueError(f"V_ctrl trim of {figures['v_ctrl_trimmed'] - v_ctrl:+.4f} V is out of range")
    return figures["v_ctrl_trimmed"]


def pump_current(figures):
    """Icp (A): the mean of the up and down currents that the vctrl run measures."""
    for name in ("icp_up_a", "icp_dn_a"):
        if name not in figures:
            raise ValueError(f"vctrl run: {name} not measured")
    up, dn = figures["icp_up_a"], figures["icp_dn_a"]
    if not (up > 0 and dn > 0):
        raise ValueError("pump current is not positive")
    return (up + dn) / 2


def ring_rate(sensitivity, amplitudes):
    """Timing-rate spectrum of the ring's own devices, three stages alike. outn sees the
    output sensitivity half a cycle later, and a device's noise current leaves the output
    it hangs on and enters the tail."""
    output = sensitivity["output"]["per_charge"]
    weights = {"outp": output, "outn": np.roll(output, -PHASES // 2),
               "tail": sensitivity["tail"]["per_charge"]}
    return 3 * noise.device_timing_rate(weights, {"outp": 1, "outn": 1, "tail": -1}, amplitudes)


def held_outputs(bias, nodes):
    """(ring_p, ring_n) at four phases of the sampled cycle, for the bias run's holds."""
    ports, _ = sampled_nodes(nodes)
    inn, inp = ports.index("inn"), ports.index("inp")
    if nodes["stage"]["inn"] != nodes["ring_p"] or nodes["stage"]["inp"] != nodes["ring_n"]:
        raise ValueError("stage 1 is not driven by the ring outputs")
    return [(bias[phase, inn], bias[phase, inp]) for phase in range(0, PHASES, PHASES // 4)]


def loop_filter(corner):
    """The loop filter's R, C1 and C2 at this corner, fitted from its impedance, so that the loop
    and the resistor's noise come from the same values."""
    return model.filter_values(corner)


def loop_parameters(corner, icp, kv):
    resistor, c1, c2 = loop_filter(corner)
    return {"icp": icp, "resistor": resistor, "c1": c1, "c2": c2, "n": DIVIDE, "kv": kv, "f_reference": REFERENCE}


def run(corner):
    band, v_ctrl, kv, trips, pump_code = lock_point(corner)
    return budget(corner, band, v_ctrl, kv, trips, pump_code)


def budget(corner, band, v_ctrl, kv, trips, pump_code, top_text=None):
    top_text = top_text or spice.TOP.read_text()
    nodes = ring_nodes(corner.netlist.read_text(), top_text)
    directory = corner.directory

    # ring transient: kicks and sensitivity steps
    ports, _ = sampled_nodes(nodes)
    deck, schedule = isf_deck(corner, band, v_ctrl, trips["v_mid"], kv, nodes, top_text)
    data_path = directory / "isf.data"
    if data_path.exists():
        data_path.unlink()
    trim = spice.run(corner, deck, "isf")
    v_table, v_ctrl = v_ctrl, trimmed(trim, v_ctrl)
    ring = analyse_isf(measure.read_wrdata(data_path), schedule, nodes, ports.index("tailbias"))

    # .noise at the bias points
    spice.run(corner, stage_deck(corner, band, nodes, ring["bias"]), "noise_stage")
    frequencies, stage = ring_amplitudes(directory)
    holds = held_outputs(ring["bias"], nodes)
    sensitivities = (ring["df_dv_tailbias"], ring["df_dv_loads"])
    spice.run(corner, bias_deck(corner, band, v_ctrl, trips["v_mid"], nodes, top_text, holds, sensitivities),
              "noise_bias")
    segments = enabled_segments(band, sum(1 for port, _, _ in nodes["loads"] if port != "vload"))
    bias_frequencies, bias, node_noise = bias_densities(directory, len(holds), segments)
    same_sweep(frequencies, bias_frequencies, "bias run")
    pump_figures = spice.run(corner, vctrl_deck(corner, v_ctrl, trips["v_mid"], top_text, pump_code), "noise_vctrl")
    icp = pump_current(pump_figures)
    loop = loop_parameters(corner, icp, kv)
    table = noise.read_table(directory / "vctrl.data")
    same_sweep(frequencies, table["frequency"], "vctrl run")
    groups = noise.device_groups(table, {"vtoi": ".xvtoi.", "pump": ".xpump.", "resistor": ".xfilter."})

    # sources through the loop
    duty = RESET_WIDTH * REFERENCE
    rate = ring_rate(ring["sensitivity"], stage)
    densities = noise.combine(
        frequencies, loop, TARGET,
        ring_rates={"ring": rate},
        frequency_noise=bias,
        vctrl_currents={"pump": noise.gated_density(frequencies, groups["pump"], duty, REFERENCE),
                        "vtoi": noise.gated_density(frequencies, groups["vtoi"], duty, REFERENCE),
                        "resistor": groups["resistor"]})
    figures = summarise(frequencies, densities, ring, node_noise,
                        {"band": band, "pump_code": pump_code, "v_ctrl": v_ctrl}, loop)
    (directory / "budget.json").write_text(json.dumps({
        "title": f"Estimate from the schematic: 800 MHz, {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, "
                 f"band {band}",
        "frequencies": frequencies.tolist(),
        "phase_densities": {name: density.tolist() for name, density in densities.items()},
        "parts": list(PARTS),
    }))
    print("# estimate, not a measurement: ngspice has no periodic noise analysis and its devices are")
    print("# silent in transient, so the ring's sensitivity comes from charge kicks in a noiseless")
    print("# transient and the noise from .noise at frozen bias points, through the linear loop")
    print(f"# schematic, {corner.name}, {corner.vdd:g} V, {corner.temp:g} C; lock point as the loop bench "
          f"finds it: band {band}, pump code {pump_code}")
    print(f"# V_ctrl {v_table:.4f} V from the band table gives {trim['f_untrimmed_hz'] / 1e6:.1f} MHz here, "
          f"trimmed to {v_ctrl:.4f} V")
    print(f"# loop filter at this corner: {loop['resistor'] / 1e3:.3f} kOhm, {loop['c1'] * 1e12:.1f} pF, "
          f"{loop['c2'] * 1e12:.2f} pF")
    print("# load gate sensitivities: " + ", ".join(
        f"{port} {value / 1e6:.0f} MHz/V" for (port, _, _), value in zip(nodes["loads"], ring["df_dv_loads"])))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


SOURCES = ("ring", "bias", "vload", "vload_filter", "tailbias_filter", "pump", "vtoi", "resistor")
PARTS = ("bias_filter",)        # inside a source's line, printed on its own


def sources_of(densities):
    """The lines that add up to the total: SOURCES and every segment line present."""
    missing = [name for name in SOURCES + PARTS if name not in densities]
    if missing:
        raise ValueError(f"no density for {missing}")
    unknown = [name for name in densities if name not in SOURCES + PARTS and not re.fullmatch(r"segment_\d", name)]
    if unknown:
        raise ValueError(f"densities {unknown} belong to no line")
    return [name for name in densities if name not in PARTS]


def summarise(frequencies, densities, ring, node_noise, lock, loop):
    """The printed figures, in print units."""
    sources = sources_of(densities)
    total = sum(densities[name] for name in sources)
    figures_loop = loop_linear_figures(loop)
    output, tail = ring["sensitivity"]["output"]["per_charge"], ring["sensitivity"]["tail"]["per_charge"]
    figures = {
        "band": lock["band"], "pump_code": lock["pump_code"], "v_ctrl_v": lock["v_ctrl"],
        "kv_mhz_per_v": loop["kv"] / 1e6, "icp_ua": loop["icp"] * 1e6,
        "bandwidth_mhz": figures_loop["bandwidth"] / 1e6, "phase_margin_deg": figures_loop["phase_margin"],
        "ring_frequency_mhz": ring["frequency"] / 1e6,
        # s/C read as ps/fC
        "isf_output_rms_ps_per_fc": np.sqrt(np.mean(output ** 2)) * 1e-3,
        "isf_output_mean_ps_per_fc": np.mean(output) * 1e-3,
        "isf_tail_rms_ps_per_fc": np.sqrt(np.mean(tail ** 2)) * 1e-3,
        "isf_tail_mean_ps_per_fc": np.mean(tail) * 1e-3,
        "df_dv_tailbias_mhz_per_v": ring["df_dv_tailbias"] / 1e6,
        "df_dv_load_mhz_per_v": ring["df_dv_load"] / 1e6,
    }
    for name in ("tailbias", "nbias", "vload"):
        for offset in (10e3, 1e6):
            figures[f"{name}_noise_nv_{offset / 1e3:g}khz"] = math.sqrt(_at(frequencies, node_noise[name], offset)) * 1e9
    figures["phase_noise_1mhz_dbc"] = 10 * math.log10(_at(frequencies, total, 1e6) / 2)
    for name in sources + list(PARTS):
        if np.all(densities[name] == 0):
            figures[f"jitter_{name}_ps"] = 0.0
            continue
        figures[f"jitter_{name}_ps"] = noise.jitter_rms(frequencies, densities[name], TARGET) * 1e12
    figures["jitter_rms_ps"] = noise.jitter_rms(frequencies, total, TARGET) * 1e12
    return figures


def _at(frequencies, values, offset):
    index = int(np.argmin(np.abs(np.log(frequencies / offset))))
    if abs(math.log(frequencies[index] / offset)) > 1e-6:
        raise ValueError(f"no sweep point at {offset:g} Hz")
    return float(values[index])


def loop_linear_figures(loop):
    return loop_linear.figures(loop["icp"], loop["resistor"], loop["c1"], loop["c2"], loop["n"],
                               loop["kv"], loop["f_reference"])
