"""Power-down: supply current of the whole analog top with pd high, and clk_out held low."""

from punvo import blocks, spice
from punvo.benches import pump

REFERENCE_PERIOD = 20e-9
CYCLES = 3                     # the last two are averaged
MAX_STEP = 0.5e-9
LEVELS = {"pd": 1, "bias_fast": 1, "preset": 0, "pfd_en": 0,
          "icp0": 0, "icp1": 1, "icp2": 0, "nsel0": 0, "nsel1": 1}
BAND = 17


def deck(corner):
    stop = CYCLES * REFERENCE_PERIOD
    values = {
        "CORNER": corner.name, "VDD": f"{corner.vdd:g}", "TEMP": f"{corner.temp:g}",
        "INCLUDES": corner.includes().rstrip() + f"\n.include {spice.TOP}",
        "LEVELS": "\n".join(blocks.levels(corner, "", LEVELS) + pump.leg_levels(corner, BAND)),
        "STOP": f"{stop:g}", "FROM": f"{stop - 2 * REFERENCE_PERIOD:g}", "MAX_STEP": f"{MAX_STEP:g}",
    }
    return blocks.fill_template("pd.sp", values)


def figures(printed, vdd):
    """Supply current in uA and the highest clk_out level in mV from the deck's output."""
    names = ("supply_current_a", "clk_out_max_v")
    missing = [name for name in names if name not in printed]
    if missing:
        raise ValueError("pd: not measured: " + ", ".join(missing))
    current = printed["supply_current_a"]
    if current < -1e-9:
        raise ValueError(f"pd: supply current {current:g} A flows into the supply")
    if not -0.1 * vdd < printed["clk_out_max_v"] < 1.1 * vdd:
        raise ValueError(f"pd: clk_out reached {printed['clk_out_max_v']:g} V, off the rails")
    return {"supply_current_ua": 1e6 * current, "clk_out_max_mv": 1e3 * printed["clk_out_max_v"]}


def run(corner):
    printed = spice.run(corner, deck(corner), "pd")
    result = figures(printed, corner.vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return result
