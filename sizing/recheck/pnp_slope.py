#!/usr/bin/env python3
"""VEB slope at 27 degC from a raw PNP sweep, against the thesis's dVbe/dT (section 1.3.1)."""

import os
import sys

import numpy as np

# sweep sits next to us, and python3 -P or PYTHONSAFEPATH would leave this folder off the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sweep import BOLTZMANN, CHARGE, KELVIN, Departure, Parser, number, read_sweep, run


def main():
    parser = Parser(description=__doc__)
    parser.add_argument("--csv", required=True, help="sweep with columns temp_c,veb_v")
    parser.add_argument("--law", required=True, type=number,
                        help="x of the emitter current's T^x law (0 for a constant current)")
    parser.add_argument("--eta", type=number, default=4.0, help="the thesis's eta (default 4)")
    parser.add_argument("--vg0", type=number, default=1.17,
                        help="bandgap extrapolated to 0 K in V (default 1.17)")
    parser.add_argument("--tolerance", type=number,
                        help="exit 2 when the two slopes differ by more than this, in mV/K")
    arguments = parser.parse_args()
    temps, veb = read_sweep(arguments.csv, "veb_v")

    # quartic over the whole sweep, differentiated at 27 degC
    fit = np.polynomial.Polynomial.fit(temps - 27.0, veb, 4)
    veb_27 = fit(0.0)
    slope = fit.deriv()(0.0)

    kelvin_27 = 27.0 + KELVIN
    thermal = BOLTZMANN * kelvin_27 / CHARGE
    thesis = (veb_27 - arguments.eta * thermal - arguments.vg0) / kelvin_27 \
        + arguments.law * thermal / kelvin_27
    difference = slope - thesis

    print(f"veb_27_v = {veb_27:.6f}")
    print(f"slope_27_mv_per_k = {slope * 1e3:.4f}")
    print(f"thesis_slope_27_mv_per_k = {thesis * 1e3:.4f}")
    print(f"difference_mv_per_k = {difference * 1e3:.4f}")
    if arguments.tolerance is not None and abs(difference * 1e3) > arguments.tolerance:
        raise Departure(f"the slopes differ by {difference * 1e3:.4f} mV/K, more than"
                        f" {arguments.tolerance:g}")


if __name__ == "__main__":
    run("pnp_slope", main)
