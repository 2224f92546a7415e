"""Argument handling and the CSV sweep reader shared by the numpy re-checks."""

import argparse
import math
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")


class Refusal(Exception):
    """An input that cannot be checked (exit status 1)."""


class Departure(Exception):
    """A figure outside its tolerance (exit status 2)."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refusal(message)


def number(text):
    if not NUMBER.match(text.strip()) or not math.isfinite(float(text)):
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(text)


def read_sweep(path, column, start=-40, stop=125, step=5):
    """Temperatures and COLUMN of a CSV sweep, sorted, on the whole grid."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().rstrip("\n").split("\n")
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}")
    header = [name.strip() for name in lines[0].split(",")]
    for name in ("temp_c", column):
        if name not in header:
            raise Refusal(f"{path} has no column {name} (it has {', '.join(header)})")
    temp_index, value_index = header.index("temp_c"), header.index(column)
    temps, values = [], []
    for row, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise Refusal(f"{path} line {row} has {len(fields)} fields, want {len(header)}")
        for name, index, into in (("temp_c", temp_index, temps), (column, value_index, values)):
            text = fields[index]
            if not NUMBER.match(text) or not math.isfinite(float(text)):
                raise Refusal(f"{path} line {row}: {name} is not a number: {text!r}")
            into.append(float(text))
    if not temps:
        raise Refusal(f"{path} holds no data rows")

    # whole grid, each point once, any order
    grid = np.arange(start, stop + step / 2, step)
    keys = [round(temp, 3) for temp in temps]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise Refusal(f"{path}: temperatures appear twice: {', '.join(f'{t:g}' for t in twice)}")
    missing = [f"{t:g}" for t in grid if round(float(t), 3) not in keys]
    if missing:
        raise Refusal(f"{path}: the sweep misses {', '.join(missing)} degC")
    off = [f"{t:g}" for t in keys if not np.any(np.isclose(grid, t, atol=1e-3))]
    if off:
        raise Refusal(f"{path}: points off the {step} K grid: {', '.join(off)} degC")
    order = np.argsort(temps)
    return np.asarray(temps)[order], np.asarray(values)[order]


def run(name, main):
    """Call main, printing a refusal or a departure on stderr as NAME: message."""
    try:
        main()
    except Refusal as refusal:
        print(f"{name}: {refusal}", file=sys.stderr)
        sys.exit(1)
    except Departure as departure:
        print(f"{name}: {departure}", file=sys.stderr)
        sys.exit(2)
