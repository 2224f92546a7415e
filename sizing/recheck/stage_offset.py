#!/usr/bin/env python3
"""A stage's offset sweep against n(T) (kT/q) ln(NK) from a slope-factor sweep."""

import math
import os
import sys

import numpy as np

# sweep sits next to us, and python3 -P or PYTHONSAFEPATH would leave this folder off the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sweep import BOLTZMANN, CHARGE, KELVIN, Departure, Parser, Refusal, number, read_sweep, run


def main():
    parser = Parser(description=__doc__)
    parser.add_argument("--offset", required=True, help="sweep with columns temp_c,offset_v")
    parser.add_argument("--n", required=True, help="sweep with columns temp_c,n")
    parser.add_argument("--nk", required=True, type=number, help="the stage's N K, above 1")
    parser.add_argument("--tolerance", type=number,
                        help="exit 2 when the largest difference is more than this, in mV")
    arguments = parser.parse_args()
    if arguments.nk <= 1:
        raise Refusal(f"--nk must be above 1, got {arguments.nk:g}")
    temps, offset = read_sweep(arguments.offset, "offset_v")
    _, slope_factor = read_sweep(arguments.n, "n")

    thermal = BOLTZMANN * (temps + KELVIN) / CHARGE
    model = slope_factor * thermal * math.log(arguments.nk)
    difference = offset - model
    worst = int(np.argmax(np.abs(difference)))

    for label, temp in (("m40", -40.0), ("27", 27.0), ("125", 125.0)):
        print(f"offset_{label}_v = {np.interp(temp, temps, offset):.6f}")
        print(f"model_{label}_v = {np.interp(temp, temps, model):.6f}")
    print(f"max_difference_mv = {difference[worst] * 1e3:.3f}")
    print(f"max_difference_temp_c = {temps[worst]:g}")
    if arguments.tolerance is not None and abs(difference[worst] * 1e3) > arguments.tolerance:
        raise Departure(f"the offset departs from the model by {difference[worst] * 1e3:.3f} mV"
                        f" at {temps[worst]:g} degC, more than {arguments.tolerance:g}")


if __name__ == "__main__":
    run("stage_offset", main)
