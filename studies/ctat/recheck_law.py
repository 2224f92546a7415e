#!/usr/bin/env python3
"""Bias law exponents of rk_ctat refitted with numpy from a wrdata sweep (temp degC, current A)."""

import math
import re
import sys

import numpy as np

KELVIN = 273.15
GRID = [-40.0 + 5.0 * index for index in range(34)]
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")


class Refusal(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}")

    rows = []
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise Refusal(f"{path} line {line_number} has {len(fields)} columns, want 2")
        row = []
        for field in fields:
            # float() alone would take nan, inf and 1_0
            if not NUMBER.match(field) or not math.isfinite(float(field)):
                raise Refusal(f'{path} line {line_number}: "{field}" is not a finite number')
            row.append(float(field))
        rows.append(row)
    if not rows:
        raise Refusal(f"the table {path} is empty")
    return rows


def on_grid(path, rows):
    points = {}
    for temp, current in rows:
        index = round((temp - GRID[0]) / 5.0)
        if not 0 <= index < len(GRID) or abs(temp - GRID[index]) > 1e-6:
            raise Refusal(f"{path}: {temp:g} degC is off the grid -40 to 125 degC in 5 degC steps")
        if index in points:
            raise Refusal(f"{path}: {GRID[index]:g} degC appears twice")
        if current == 0:
            raise Refusal(f"{path}: the current at {temp:g} degC is zero")
        points[index] = (temp, abs(current))
    missing = [f"{GRID[index]:g}" for index in range(len(GRID)) if index not in points]
    if missing:
        raise Refusal(f"{path}: the sweep lacks {', '.join(missing)} degC")
    ordered = [points[index] for index in range(len(GRID))]
    return np.array([point[0] for point in ordered]), np.array([point[1] for point in ordered])


def main():
    if len(sys.argv) != 2:
        print("usage: recheck_law.py FILE", file=sys.stderr)
        return 2
    path = sys.argv[1]
    temps, currents = on_grid(path, read_table(path))

    # 27 degC is off the grid, so cold fits -40 to 25 degC and hot 30 to 125 degC
    for half, low, high in (("cold", -40.0, 27.0), ("hot", 27.0, 125.0)):
        chosen = (temps >= low - 1e-6) & (temps <= high + 1e-6)
        slope = np.polyfit(np.log(temps[chosen] + KELVIN), np.log(currents[chosen]), 1)[0]
        print(f"law_{half} = {slope:.12g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Refusal as refusal:
        print(f"recheck_law: {refusal}", file=sys.stderr)
        sys.exit(1)
