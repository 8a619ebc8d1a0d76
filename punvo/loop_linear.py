"""Linear loop model: crossover, phase margin and closed-loop bandwidth."""

import argparse

import numpy as np
from scipy import signal
from scipy.interpolate import pade
from scipy.optimize import brentq

MICROSECOND = 1e-6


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


def error_response(icp, resistor, c1, c2, n, kv, f_ref, order=4):
    """Error transfer 1/(1 + G) as an lti in microseconds, delay by a Pade approximant."""
    gain = icp * kv / (n * (c1 + c2)) * MICROSECOND ** 2
    zero_time = resistor * c1 / MICROSECOND
    pole_time = resistor * c1 * c2 / (c1 + c2) / MICROSECOND
    # Pade of exp(-x), then x = s * delay
    delay = 0.5 / f_ref / MICROSECOND
    taylor = [(-1.0) ** k / np.prod(range(1, k + 1)) for k in range(2 * order + 1)]
    unit_numerator, unit_denominator = pade(taylor, order)
    powers = delay ** np.arange(order, -1, -1)
    delay_numerator = np.poly1d(unit_numerator.coeffs * powers)
    delay_denominator = np.poly1d(unit_denominator.coeffs * powers)
    numerator = np.polymul(gain * np.poly1d([zero_time, 1]), delay_numerator)
    denominator = np.polymul(np.poly1d([pole_time, 1, 0, 0]), delay_denominator)
    return signal.lti(denominator.coeffs, np.polyadd(denominator, numerator).coeffs)


def settling(icp, resistor, c1, c2, n, kv, f_ref, phase_cycles, offset, limit=50e-12, stop=20.0):
    """Microseconds until the phase error stays within limit, for a phase step and a frequency offset."""
    response = error_response(icp, resistor, c1, c2, n, kv, f_ref)
    time = np.linspace(0, stop, 40001)
    # phase step in seconds, offset as a ramp of fractional frequency
    source = phase_cycles / f_ref + offset * time * MICROSECOND
    _, error, _ = signal.lsim(response, source, time)
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0, 0.0
    if outside[-1] == time.size - 1:
        return float("nan"), float(np.max(np.abs(error)))
    return float(time[outside[-1] + 1]), float(np.max(np.abs(error)))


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
    parser.add_argument("--phase-steps", type=float, nargs="*", default=[0.3, 0.6, 0.9],
                        help="phase steps in reference cycles, settled to 50 ps (linear, so sign-free)")
    parser.add_argument("--offset", type=float, default=0.03, help="fractional frequency offset")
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
        for phase in options.phase_steps:
            settle, _ = settling(options.icp, options.resistor, options.c1, options.c2,
                                 options.n, kv, options.f_ref, phase, 0.0)
            print(f"{tag}_settle_phase_{phase:g}_us = {settle:.3f}".replace("phase_-", "phase_m"))
        settle, peak = settling(options.icp, options.resistor, options.c1, options.c2,
                                options.n, kv, options.f_ref, 0.0, options.offset)
        print(f"{tag}_settle_offset_us = {settle:.3f}")
        print(f"{tag}_offset_peak_error_ps = {peak * 1e12:.1f}")
    print(f"zero_khz = {result['zero'] / 1e3:.2f}")
    print(f"pole_mhz = {result['pole'] / 1e6:.3f}")


if __name__ == "__main__":
    main()
