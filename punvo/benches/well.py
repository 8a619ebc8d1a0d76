"""Well current: current from V_ctrl into the ring's load wells, 20 mV past the lower comparator."""

from punvo import blocks


def run(corner):
    trips = blocks.measure_trips(corner)
    v_ctrl, currents = blocks.well_current(corner, trips)
    worst = max(abs(value) for value in currents.values())
    for code, value in currents.items():
        print(f"# code {code} well current {value * 1e9:.2f} nA")
    print(f"v_ctrl_v = {v_ctrl:.4f}")
    print(f"current_na = {worst * 1e9:.3f}")
    return worst
