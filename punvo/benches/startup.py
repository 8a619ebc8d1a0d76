"""pd release: how far nbias and the ring's supply current are from their final values when BIAS ends."""

import math

from punvo import blocks, spice

DECK = spice.ROOT / "benches" / "startup.sp"
PD_FALL = 100e-9           # seconds into the run
BIAS_CYCLES = 64           # sequencer BIAS state, reference cycles
REFERENCE_PERIOD = 20e-9
HOLD = 200e-6              # amperes, the VCO bench's kick held on outp until the release
RELEASE_LEAD = 60e-9       # release of the kick before the end of BIAS
WINDOW = 20e-9             # averaging window that ends as bias_fast falls
SWING_WINDOW = 5e-9        # the ring must still swing over the last part of the window
BAND = 16
MIN_NBIAS = 0.3            # volts: below this the reference has not started
MIN_RING = 10e-6           # amperes
MIN_SWING = 0.1            # volts, differential peak-to-peak that counts as oscillating
MIN_CLOCK = 0.8            # share of VDD that the d2s output must swing
FIGURES = ["final_nbias", "final_ring", "final_swing", "final_clock",
           "nbias_end", "ring_end", "swing_end", "clock_end"]


def deck(corner):
    bias_end = PD_FALL + BIAS_CYCLES * REFERENCE_PERIOD
    values = {"supply": corner.vdd, "band": BAND, "pd_fall": PD_FALL, "bias_end": bias_end, "hold": HOLD,
              "release_lead": RELEASE_LEAD, "settle_window": WINDOW, "swing_window": SWING_WINDOW}
    text = blocks.fill_deck(DECK, corner, values)
    blocks.check_blocks(corner, text)
    return text


def settle_errors(figures, vdd):
    """(nbias error, ring supply current error) in percent of their final values, as magnitudes.
    Both runs must show a started reference and a running ring, so a dead block never reads as settled."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("startup run printed no " + ", ".join(missing))
    values = {name: float(figures[name]) for name in FIGURES}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("startup figures not finite")

    # the source current is negative when the ring draws from it
    runs = {"final": ("final_nbias", "final_ring", "final_swing", "final_clock"),
            "end of BIAS": ("nbias_end", "ring_end", "swing_end", "clock_end")}
    for label, (nbias, ring, swing, clock) in runs.items():
        if values[nbias] < MIN_NBIAS:
            raise ValueError(f"{label}: nbias {values[nbias]:.3f} V, the reference did not start")
        if -values[ring] < MIN_RING:
            raise ValueError(f"{label}: ring supply current {-values[ring] * 1e6:.1f} uA, the ring draws nothing")
        if values[swing] < MIN_SWING or values[clock] < MIN_CLOCK * vdd:
            raise ValueError(f"{label}: ring swing {values[swing]:.3f} V, clock swing {values[clock]:.3f} V, "
                             "the ring did not start")

    nbias = 100 * abs(values["nbias_end"] / values["final_nbias"] - 1)
    ring = 100 * abs(values["ring_end"] / values["final_ring"] - 1)
    return nbias, ring


def run(corner):
    figures = spice.run(corner, deck(corner), "startup")
    nbias, ring = settle_errors(figures, corner.vdd)
    print(f"# final nbias {figures['final_nbias']:.5f} V, ring supply {-figures['final_ring'] * 1e3:.4f} mA "
          f"(pd low, band {BAND})")
    print(f"# ring swing {figures['swing_end']:.3f} V, clock swing {figures['clock_end']:.3f} V at the end of BIAS")
    print(f"# at the end of BIAS nbias {figures['nbias_end']:.5f} V, ring supply {-figures['ring_end'] * 1e3:.4f} mA")
    print(f"nbias_error_pct = {nbias:.4f}")
    print(f"ring_supply_error_pct = {ring:.4f}")
    print(f"settle_error_pct = {max(nbias, ring):.4f}")
    return max(nbias, ring)
