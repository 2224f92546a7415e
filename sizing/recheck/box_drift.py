#!/usr/bin/env python3
"""Box drift of a Vref sweep recomputed, against a given figure."""

import os
import sys

# sweep sits next to us, and python3 -P or PYTHONSAFEPATH would leave this folder off the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sweep import Departure, Parser, Refusal, number, read_sweep, run


def main():
    parser = Parser(description=__doc__)
    parser.add_argument("--csv", required=True, help="sweep with columns temp_c,vref_v")
    parser.add_argument("--drift", required=True, type=number, help="the figure in ppm/K")
    parser.add_argument("--tolerance", type=number, default=0.5,
                        help="exit 2 when the two differ by more than this, in ppm/K (default 0.5)")
    arguments = parser.parse_args()
    temps, vref = read_sweep(arguments.csv, "vref_v")

    mean = vref.mean()
    if mean <= 0:
        raise Refusal(f"{arguments.csv}: the mean of vref_v is {mean:g} V, so no drift in ppm/K")
    drift = (vref.max() - vref.min()) / (mean * (temps[-1] - temps[0])) * 1e6
    difference = drift - arguments.drift

    print(f"drift_ppm_per_k = {drift:.4f}")
    print(f"given_ppm_per_k = {arguments.drift:g}")
    print(f"difference_ppm_per_k = {difference:.4f}")
    if abs(difference) > arguments.tolerance:
        raise Departure(f"the figures differ by {difference:.4f} ppm/K, more than"
                        f" {arguments.tolerance:g}")


if __name__ == "__main__":
    run("box_drift", main)
