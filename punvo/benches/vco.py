"""VCO bench: span, overlap and gain of the 32 bands from the band table."""

import numpy as np

from punvo import blocks, measure


def summary(table, window):
    """Span, overlap and per-band Kv/f from a band table."""
    if len(table) != blocks.BANDS:
        raise ValueError(f"{len(table)} codes in the table, expected {blocks.BANDS}")
    for row in table:
        if not row["oscillates"]:
            continue
        for name in ("f_high_v", "f_mid", "f_low_v"):
            if not np.isfinite(row[name]):
                raise ValueError(f"code {row['code']}: {name} missing")
    bands = sum(1 for row in table if row["oscillates"])
    running = [row for row in table if row["oscillates"]]
    if len(running) < 2:
        raise ValueError(f"{len(running)} codes oscillate")
    bottom = [row["f_high_v"] for row in running]
    top = [row["f_low_v"] for row in running]
    middle = [row["f_mid"] for row in running]
    low, high = measure.band_span(bottom, top, 700e6)
    if bands == blocks.BANDS:
        overlap = measure.overlap_min_pct(bottom, middle, top)
    else:
        # a stopped code breaks the chain of adjacent bands
        overlap = -100.0
    kv = {row["code"]: measure.kv_per_volt(row["f_high_v"], row["f_low_v"], window["v_high_rise"],
                                           window["v_low_fall"], row["f_mid"]) for row in running}
    swing = min(row["swing"] for row in running)
    return {"span_low_mhz": low / 1e6, "span_high_mhz": high / 1e6, "overlap_min_pct": overlap,
            "bands": bands, "kv": kv, "swing_min_v": swing}


def run(corner):
    trips = blocks.measure_trips(corner)
    table = blocks.band_table(corner, trips)
    result = summary(table, trips)
    for row in table:
        print(f"# code {row['code']:2d} f_high_v {row['f_high_v'] / 1e6:8.1f} f_mid {row['f_mid'] / 1e6:8.1f} "
              f"f_low_v {row['f_low_v'] / 1e6:8.1f} MHz swing {row['swing']:.3f} V "
              f"ring supply {row['supply_current'] * 1e3:.3f} mA oscillates {int(row['oscillates'])}")
    print(f"span_low_mhz = {result['span_low_mhz']:.2f}")
    print(f"span_high_mhz = {result['span_high_mhz']:.2f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.2f}")
    print(f"bands = {result['bands']}")
    for code in range(blocks.BANDS):
        if code not in result["kv"]:
            raise ValueError(f"code {code} does not oscillate: no Kv/f")
        print(f"kv_per_v_{code} = {result['kv'][code]:.4f}")
    print(f"swing_min_v = {result['swing_min_v']:.4f}")
    return result

