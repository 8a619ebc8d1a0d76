"""Linear loop model: crossover, phase margin and closed-loop bandwidth."""

import argparse

import numpy as np
from scipy.optimize import brentq


def open_loop(frequency, icp, resistor, c1, c2, n, kv, f_ref):
    """Loop gain at frequency (Hz), with the half-period sampling delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * resistor * c1) / (s * (c1 + c2) * (1 + s * resistor * series))
    # Icp/(2 pi) A/rad times 2 pi Kv rad/s/V over N s
    return icp * kv * impedance / (n * s) * np.exp(-s / (2 * f_ref))


def figures(icp, resistor, c1, c2, n, kv, f_ref):
    def gain(frequency):
        return open_loop(frequency, icp, resistor, c1, c2, n, kv, f_ref)

    crossover = brentq(lambda f: abs(gain(f)) - 1, 1e3, f_ref / 2)
    margin = 180 + np.degrees(np.angle(gain(crossover)))

    # closed loop from the reference, normalised to N at DC
    grid = np.logspace(3, np.log10(f_ref / 2), 20000)
    closed = np.abs(gain(grid) / (1 + gain(grid)))
    peaking = 20 * np.log10(closed.max())
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below f_ref/2")
    first = below[0]
    bandwidth = brentq(lambda f: abs(gain(f) / (1 + gain(f))) - 1 / np.sqrt(2),
                       grid[first - 1], grid[first])
    zero = 1 / (2 * np.pi * resistor * c1)
    pole = 1 / (2 * np.pi * resistor * c1 * c2 / (c1 + c2))
    return {"crossover": crossover, "phase_margin": margin, "bandwidth": bandwidth,
            "peaking_db": peaking, "zero": zero, "pole": pole}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp", type=float, default=20e-6)
    parser.add_argument("--resistor", type=float, default=7.5e3)
    parser.add_argument("--c1", type=float, default=100e-12)
    parser.add_argument("--c2", type=float, default=3.3e-12)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--f-ref", type=float, default=50e6)
    parser.add_argument("--kv-per-volt", type=float, nargs="+", default=[0.8, 1.0, 1.6],
                        help="Kv/f in 1/V at f = N f_ref")
    options = parser.parse_args()

    f_out = options.n * options.f_ref
    for fraction in options.kv_per_volt:
        kv = fraction * f_out
        result = figures(options.icp, options.resistor, options.c1, options.c2,
                         options.n, kv, options.f_ref)
        tag = f"kvf{fraction:g}".replace(".", "p")
        print(f"{tag}_kv_mhz_per_v = {kv / 1e6:.6g}")
        print(f"{tag}_crossover_mhz = {result['crossover'] / 1e6:.4f}")
        print(f"{tag}_phase_margin_deg = {result['phase_margin']:.2f}")
        print(f"{tag}_bandwidth_mhz = {result['bandwidth'] / 1e6:.4f}")
        print(f"{tag}_peaking_db = {result['peaking_db']:.3f}")
    print(f"zero_khz = {result['zero'] / 1e3:.2f}")
    print(f"pole_mhz = {result['pole'] / 1e6:.3f}")


if __name__ == "__main__":
    main()
