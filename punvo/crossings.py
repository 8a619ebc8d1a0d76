"""Each block's shortest bench at the crossings of the corners: python3 -m punvo.crossings."""

import argparse
import datetime
import resource
import sys

from punvo import blocks, spice
from punvo.benches import pump, vco

BIAS_DECK = spice.ROOT / "benches" / "bias_op.sp"
BIAS_STOP = 3e-6
BIAS_LEAST = 5e-6              # amperes; half the typical reference, below it the bias has not started
WINDOW_OFFSET = 10e-3          # volts from the ladder ratio that a trip may move
PUMP_MISMATCH = 10.0           # percent, up against down at the window edges and V_mid

# name: corner, temperature, supply, resistor and capacitor corner (None keeps the corner's own)
CROSSINGS = {
    "ss_cold": ("ss", -40.0, 1.71, None, None),
    "ff_hot_1v71": ("ff", 125.0, 1.71, None, None),
    "ff_hot_1v89": ("ff", 125.0, 1.89, None, None),
    "ss_rc_low": ("ss", None, None, "low", "low"),
    "ff_rc_high": ("ff", None, None, "high", "high"),
}
BLOCKS = ["bias", "window", "pump", "vco"]


# BLOCK BENCHES

def bias(corner, _trips):
    text = BIAS_DECK.read_text()
    for key, value in {"@INCLUDES@": corner.includes().rstrip(), "@STOP@": f"{BIAS_STOP:g}"}.items():
        if key not in text:
            raise ValueError(f"{BIAS_DECK.name} has no {key}")
        text = text.replace(key, value)
    figures = spice.run(corner, text, "bias_op")
    for name in ("nbias_v", "reference_ua", "supply_ua"):
        if name not in figures:
            raise ValueError(f"bias_op printed no {name}")
    reference = figures["reference_ua"]
    result = {"nbias_v": figures["nbias_v"], "reference_ua": reference,
              "bias_supply_ua": figures["supply_ua"] - reference}
    problems = []
    if reference < 1e6 * BIAS_LEAST:
        problems.append(f"reference {reference:.2f} uA, below {1e6 * BIAS_LEAST:g} uA")
    return result, problems


def window_trips(corner, trips):
    result = {name: trips[name] for name in ("v_high_rise", "v_high_fall", "v_low_fall", "v_low_rise")}
    scale = corner.vdd / blocks.NOMINAL_VDD
    offsets = [abs(trips[f"v_{name}"] - (corner.vdd - scale * below)) for name, below in blocks.TRIP_BELOW_VDD.items()]
    result["offset_max_mv"] = 1e3 * max(offsets)
    result["hysteresis_low_mv"] = 1e3 * (trips["v_low_rise"] - trips["v_low_fall"])
    result["hysteresis_high_mv"] = 1e3 * (trips["v_high_rise"] - trips["v_high_fall"])
    problems = []
    if max(offsets) > WINDOW_OFFSET:
        problems.append(f"a trip lies {1e3 * max(offsets):.1f} mV from its ladder ratio")
    return result, problems


def pump_currents(corner, trips):
    voltages = [trips["v_high_rise"], trips["v_mid"], trips["v_low_fall"]]
    table = blocks.pump_currents(corner, voltages, trips["v_mid"])
    up, down = table[(pump.CODE, "up")], table[(pump.CODE, "dn")]
    result = {"up_ua_mid": 1e6 * up[1], "dn_ua_mid": 1e6 * down[1]}
    problems = []
    try:
        result["mismatch_max_pct"] = pump.mismatch_pct(up, down)
        result["mismatch_all_codes_pct"] = max(pump.mismatch_pct(table[(code, "up")], table[(code, "dn")])
                                               for code in blocks.PUMP_CODES)
    except ValueError as error:
        problems.append(str(error))
        return result, problems
    if result["mismatch_all_codes_pct"] > PUMP_MISMATCH:
        problems.append(f"up and down differ by {result['mismatch_all_codes_pct']:.1f}%")
    return result, problems


def band_table(corner, trips):
    table = blocks.band_table(corner, trips)
    result = {name: value for name, value in vco.summary(table, trips).items() if name != "kv"}
    problems = []
    if result["bands"] < blocks.BANDS:
        stopped = ", ".join(str(row["code"]) for row in table if not row["oscillates"])
        problems.append(f"{result['bands']} of {blocks.BANDS} bands oscillate (not {stopped})")
    if result["span_low_mhz"] > 570:
        problems.append(f"span starts at {result['span_low_mhz']:.0f} MHz")
    if result["span_high_mhz"] < 840:
        problems.append(f"span ends at {result['span_high_mhz']:.0f} MHz")
    if result["overlap_min_pct"] < 25:
        running = [row for row in table if row["oscillates"]]
        backward = [f"{low['code']} to {high['code']}" for low, high in zip(running, running[1:])
                    if high["f_mid"] <= low["f_mid"]]
        where = f" (V_mid frequency falls from {', '.join(backward)})" if backward else ""
        problems.append(f"least overlap {result['overlap_min_pct']:.1f}%{where}")
    return result, problems


BENCHES = {"bias": bias, "window": window_trips, "pump": pump_currents, "vco": band_table}


# RUNS

def design_date():
    """Modification times of the ring and tail DAC netlists, UTC."""
    dates = []
    for name in ("punvo_vco", "punvo_nbias_filter", "punvo_tail_dac"):
        path = spice.CELLS / f"{name}.sp"
        if path.exists():
            stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
            dates.append(f"{name} {stamp:%Y-%m-%d %H:%M}")
    if not dates:
        raise ValueError("no ring netlist in cells/")
    return ", ".join(dates) + " UTC"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_crossing(name, blocks, directory):
    process, temp, vdd, res, cap = CROSSINGS[name]
    design = design_date()
    corner = spice.development(process, f"{directory}/{name}", temp, vdd, res, cap)
    rows = []
    trips = None
    if any(block != "bias" for block in blocks):
        start = cpu_seconds()
        try:
            trips = blocks.measure_trips(corner)
        except (spice.SimulationError, ValueError) as error:
            trips_error = str(error)
        trips_cpu = cpu_seconds() - start
    for block in blocks:
        start = cpu_seconds()
        if block != "bias" and trips is None:
            result, problems = {}, [f"window trips: {trips_error}"]
        else:
            try:
                result, problems = BENCHES[block](corner, trips)
            except (spice.SimulationError, ValueError, KeyError) as error:
                result, problems = {}, [str(error)]
        cpu = cpu_seconds() - start
        if block == "window":
            cpu += trips_cpu
        rows.append({"crossing": name, "block": block, "corner": f"{process} {corner.temp:g} C {corner.vdd:g} V",
                     "passives": f"res {res or 'own'}, cap {cap or 'own'}", "result": result,
                     "problems": problems, "cpu": cpu, "design": design})
    return rows


def table(rows):
    lines = ["| crossing | block | corner | passives | figures | result | CPU s | ring design |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = ", ".join(f"{name} {value:.4g}" for name, value in row["result"].items())
        verdict = "works" if not row["problems"] else "fails: " + "; ".join(row["problems"])
        lines.append(f"| {row['crossing']} | {row['block']} | {row['corner']} | {row['passives']} | {figures} "
                     f"| {verdict} | {row['cpu']:.0f} | {row['design']} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="punvo.crossings")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--block", action="append", choices=BLOCKS)
    parser.add_argument("--directory", default="build/crossings")
    options = parser.parse_args(arguments)
    crossings = options.crossing or list(CROSSINGS)
    blocks = [block for block in BLOCKS if block in (options.block or BLOCKS)]

    rows = []
    for name in crossings:
        rows += run_crossing(name, blocks, options.directory)
        print(table(rows[-len(blocks):]), flush=True)
    print()
    print(table(rows))
    failed = [row for row in rows if row["problems"]]
    for row in failed:
        print(f"crossing_{row['block']}_{row['crossing']}  {'; '.join(row['problems'])}")
    print(f"{len(rows) - len(failed)} runs work, {len(failed)} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
