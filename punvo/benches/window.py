"""Window comparator trip points: punvo_window with punvo_bias, one ngspice run."""

from punvo import blocks


def run(corner):
    trips = blocks.measure_trips(corner)
    for name in ("v_high_rise", "v_high_fall", "v_low_fall", "v_low_rise", "v_mid"):
        print(f"{name} = {trips[name]:.6f}")
    print(f"hysteresis_high_mv = {1e3 * (trips['v_high_rise'] - trips['v_high_fall']):.3f}")
    print(f"hysteresis_low_mv = {1e3 * (trips['v_low_rise'] - trips['v_low_fall']):.3f}")
    return trips
