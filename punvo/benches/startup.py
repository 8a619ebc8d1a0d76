"""pd release: how far nbias and the ring's supply current are from their final values when BIAS ends."""

import math

from punvo import spice
from punvo.benches import vco

DECK = spice.ROOT / "benches" / "startup.sp"
PD_FALL = 100e-9           # seconds into the run
BIAS_CYCLES = 64           # sequencer BIAS state, reference cycles
REFERENCE_PERIOD = 20e-9
AFTER = 20e-9              # run on past the fall of bias_fast
WINDOW = 20e-9             # averaging window that ends as bias_fast falls
BAND = 16
MIN_NBIAS = 0.3            # volts: below this the reference has not started
MIN_RING = 10e-6           # amperes
FIGURES = ["final_nbias", "final_ring", "nbias_end", "ring_end"]


def deck(corner):
    bias_end = PD_FALL + BIAS_CYCLES * REFERENCE_PERIOD
    values = {"supply": corner.vdd, "band": BAND, "pd_fall": PD_FALL, "bias_end": bias_end,
              "stop": bias_end + AFTER, "settle_window": WINDOW}
    text = vco.fill(DECK, corner, values)
    vco.check_blocks(corner, text)
    return text


def settle_errors(figures):
    """(nbias error, ring supply current error) in percent of their final values, as magnitudes."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("startup run printed no " + ", ".join(missing))
    values = {name: float(figures[name]) for name in FIGURES}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("startup figures not finite")
    if values["final_nbias"] < MIN_NBIAS:
        raise ValueError(f"final nbias {values['final_nbias']:.3f} V: the reference did not start")
    # the source current is negative when the ring draws from it
    final_ring, ring_end = -values["final_ring"], -values["ring_end"]
    if final_ring < MIN_RING:
        raise ValueError(f"final ring supply current {final_ring * 1e6:.1f} uA: the ring draws nothing")
    nbias = 100 * abs(values["nbias_end"] / values["final_nbias"] - 1)
    ring = 100 * abs(ring_end / final_ring - 1)
    return nbias, ring


def run(corner):
    figures = spice.run(corner, deck(corner), "startup")
    nbias, ring = settle_errors(figures)
    print(f"# final nbias {figures['final_nbias']:.5f} V, ring supply {-figures['final_ring'] * 1e3:.4f} mA "
          f"(pd low, band {BAND})")
    print(f"# at the end of BIAS nbias {figures['nbias_end']:.5f} V, ring supply {-figures['ring_end'] * 1e3:.4f} mA")
    print(f"nbias_error_pct = {nbias:.4f}")
    print(f"ring_supply_error_pct = {ring:.4f}")
    print(f"settle_error_pct = {max(nbias, ring):.4f}")
    return max(nbias, ring)
