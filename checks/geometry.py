"""Geometric checker: centroids, dummies and guard rings of every matched group in a GDS."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import extract  # noqa: E402
import groups  # noqa: E402
import proofs  # noqa: E402


def check_group(group, cell):
    figures = []
    failures = []
    line, found = proofs.prove_centroid(group)
    figures.append(f"centroid {line}")
    failures += found

    if group.units[0].is_pnp:
        array = proofs.same_size(group, cell.devices)
        nets, found = proofs.prove_ring(array, cell)
        failures += found
        figures.append(ring_words(nets, found))
        _, found = proofs.prove_ring(array, cell, "ntap", lambda device: device.nets["B"], "base ring")
        failures += found
        figures.append("base rings " + ("closed" if not found else "open"))
        words, found = proofs.prove_pnp_ring(group, cell)
        figures.append(words)
        failures += found
    else:
        enclosed = [device for row in proofs.rows(group, cell.devices) for device in row]
        nets, found = proofs.prove_ring(enclosed, cell)
        failures += found
        figures.append(ring_words(nets, found))
        ends, found = proofs.prove_dummies(group, cell)
        figures.append(f"dummies at {ends} row ends")
        failures += found
    return figures, failures


def ring_words(nets, failures):
    if failures:
        return "ring open"
    return "ring closed (" + ", ".join(sorted(nets)) + ")"


def check_cell(path, no_group):
    """Prints the cell's lines and returns the number of failures."""
    cell = extract.read(path)
    no_group = cell.name in no_group
    found, one_sided = groups.find(cell)
    failures = list(one_sided)
    failures += [f"port {name} is on {count} nets that are not connected"
                 for name, count in sorted(cell.split.items())]
    failures += proofs.half_tied(cell)
    lines = []

    if no_group and found:
        failures.append(f"listed as holding no matched group, but holds {', '.join(group.name for group in found)}")
    if not no_group and not found and not one_sided:
        failures.append("no matched group found")

    for group in found:
        figures, group_failures = check_group(group, cell)
        verdict = "FAIL" if group_failures else "pass"
        lines.append(f"{cell.name} {group.name}: {group.describe()}; {'; '.join(figures)}: {verdict}")
        failures += group_failures

    # devices outside every group still need their rings
    grouped = {id(device) for group in found for device in group.units}
    loose = [device for device in cell.devices if id(device) not in grouped and not device.is_dummy]
    if loose:
        nets, ring_failures = proofs.prove_ring(loose, cell)
        failures += ring_failures
        lines.append(f"{cell.name} ungrouped: {len(loose)} devices; {ring_words(nets, ring_failures)}")
    elif not cell.devices:
        lines.append(f"{cell.name} ungrouped: no transistor or PNP")

    for line in lines:
        print(line)
    for failure in failures:
        print(f"  FAIL {cell.name}: {failure}")
    print(f"{cell.name}: {'FAIL' if failures else 'pass'}")
    return len(failures)


def main(argv):
    no_group = set()
    paths = []
    arguments = iter(argv)
    for argument in arguments:
        if argument == "--no-group":
            name = next(arguments, None)
            if name is None:
                print("geometry: --no-group needs a cell name", file=sys.stderr)
                return 2
            no_group.add(name)
        elif argument.startswith("-"):
            print(f"geometry: unknown option {argument}", file=sys.stderr)
            return 2
        else:
            paths.append(argument)
    if not paths:
        print("usage: geometry.py [--no-group CELL]... GDS...", file=sys.stderr)
        return 2

    failed = 0
    unreadable = 0
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            failed += check_cell(path, no_group) > 0
        except extract.CheckError as error:
            print(f"  FAIL {name}: {error}")
            print(f"{name}: FAIL")
            unreadable += 1
    print(f"geometry: {len(paths)} cells, {failed + unreadable} failed")
    # an unreadable input is an error of its own, never a pass
    if unreadable:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
