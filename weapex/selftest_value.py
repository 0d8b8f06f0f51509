"""Self-test design value: the test step through the band-pass with the pseudo-resistor's own law."""

import argparse
import sys

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def step_peak_factor(f_low, f_high, step, temperature=27.0, linear=False):
    """Peak of AOUT over the ideal step, k, for a step of `step` volts on Ct.

    The ideal output u carries the step charge on Cf and loses it through the
    pseudo-resistor pair, whose current is I0 tanh(y/2UT) at small-signal
    conductance I0/2UT = 2 pi f_low Cf. The OTA follows u with one pole at f_high.
    """
    if not (f_low > 0 and f_high > f_low and step != 0):
        raise ValueError("need 0 < f_low < f_high and a non-zero step")
    ut = thermal_voltage(temperature)
    omega_low = 2 * np.pi * f_low
    omega_high = 2 * np.pi * f_high

    def current(y):
        if linear:
            return omega_low * y
        return omega_low * 2 * ut * np.tanh(y / (2 * ut))

    def slope(_, state):
        u, y = state
        return [-current(y), omega_high * (u - y)]

    horizon = 20 / (omega_high) + 3 / omega_low
    solution = solve_ivp(slope, (0, horizon), [step, 0.0], method="LSODA",
                         rtol=1e-9, atol=1e-12, dense_output=True)
    if not solution.success:
        raise RuntimeError(solution.message)
    t = np.linspace(0, horizon, 200001)
    y = solution.sol(t)[1]
    return float(np.max(y) / step) if step > 0 else float(np.min(y) / step)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f-low", type=float, required=True, help="low corner in Hz")
    parser.add_argument("--f-high", type=float, required=True, help="high corner in Hz")
    parser.add_argument("--vtst", type=float, default=50e-3, help="test reference in V")
    parser.add_argument("--ratio", type=float, default=1.0, help="Ct/Cf")
    parser.add_argument("--temperature", type=float, default=27.0)
    args = parser.parse_args(argv)

    step = args.ratio * args.vtst
    k = step_peak_factor(args.f_low, args.f_high, step, args.temperature)
    k_linear = step_peak_factor(args.f_low, args.f_high, step, args.temperature, linear=True)
    print(f"k = {k:.4f}")
    print(f"k_linear = {k_linear:.4f}")
    print(f"design_mv = {k * step * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
