"""Centroid, dummy and guard ring proofs on a cell's devices and taps."""

import klayout.db as db

from extract import um

# centroids of a group's sides must agree this closely in x and in y, in nm
CENTROID_LIMIT_NM = 5.0


def centroid(devices):
    area = sum(device.area for device in devices)
    return (sum(device.area * device.cx for device in devices) / area,
            sum(device.area * device.cy for device in devices) / area)


def centroid_offsets(group):
    """The worst offsets in x and y between any two sides' centroids, in nm, and a line."""
    names = sorted(group.sides)
    centres = {name: centroid(group.sides[name]) for name in names}
    worst = (0.0, 0.0, names[0], names[1])
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            dx = centres[second][0] - centres[first][0]
            dy = centres[second][1] - centres[first][1]
            if max(abs(dx), abs(dy)) > max(abs(worst[0]), abs(worst[1])):
                worst = (dx, dy, first, second)
    dx, dy, first, second = worst
    return dx, dy, f"{second} - {first} dx {dx:.1f} nm dy {dy:.1f} nm"


def prove_centroid(group):
    dx, dy, line = centroid_offsets(group)
    if abs(dx) > CENTROID_LIMIT_NM or abs(dy) > CENTROID_LIMIT_NM:
        return line, [f"off centroid: {line}, limit {CENTROID_LIMIT_NM:.0f} nm"]
    return line, []


def lines_of(spans):
    """Indexes of the spans gathered into lines of spans that overlap, in order."""
    order = sorted(range(len(spans)), key=lambda index: spans[index])
    lines = []
    reach = None
    for index in order:
        low, high = spans[index]
        if lines and low < reach:
            lines[-1].append(index)
            reach = max(reach, high)
        else:
            lines.append([index])
            reach = high
    return lines


def same_size(group, devices):
    """The devices of the group's kind and size, its dummies among them."""
    return [device for device in devices
            if (device.kind, device.width, device.length) == (group.kind, group.width, group.length)]


def rows(group, devices):
    """Every device of the group's kind and size in a row that holds one of its units."""
    alike = same_size(group, devices)
    unit_ids = {id(device) for device in group.units}
    found = []
    for line in lines_of([(device.box.bottom, device.box.top) for device in alike]):
        row = sorted((alike[index] for index in line), key=lambda device: device.cx)
        if any(id(device) in unit_ids for device in row):
            found.append(row)
    return found


def prove_dummies(group, cell):
    failures = []
    ends = 0
    for row in rows(group, cell.devices):
        height = um(row[0].cy)
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not device.is_dummy:
                failures.append(f"row at y {height} um ends at the {side} in {device.where()},"
                                f" which is not a dummy ({device.pins()})")
            elif device.body not in cell.ports:
                failures.append(f"row at y {height} um: the {side} dummy {device.where()} sits"
                                f" on {device.body}, which is no port")
            else:
                ends += 1
    return ends, failures


def half_tied(cell):
    """A transistor whose gate alone is on its body conducts if it is a native (review fault 8)."""
    return [f"{device.where()} has only its gate on {device.nets['B']} ({device.pins()})"
            for device in cell.devices
            if not device.is_pnp and not device.is_dummy and device.nets["G"] == device.nets["B"]]


def ring_kind(device):
    return "ntap" if device.kind.startswith("pfet") else "ptap"


def enclosing(polygon, point):
    hull = db.Polygon(list(polygon.each_point_hull()))
    return hull.inside(point) and not polygon.inside(point)


def gap(taps, point):
    """Where the space around the point leaks out of the taps' bounding box, or None."""
    around = [polygon for polygon, _ in taps if polygon.bbox().contains(point)]
    if not around:
        return None
    frame = db.Box()
    for polygon in around:
        frame += polygon.bbox()
    space = db.Region(frame) - db.Region([polygon for polygon, _ in taps])
    inside = space.interacting(db.Region(db.Box(point, point).enlarged(1)))
    edge = db.Region(frame) - db.Region(frame.enlarged(-1))
    leak = (inside & edge).bbox()
    if leak.empty():
        return None
    if leak.left <= frame.left or leak.right >= frame.right:
        side = "left" if leak.left <= frame.left else "right"
        return f"{side} side, y {um(leak.bottom)} to {um(leak.top)} um"
    side = "bottom" if leak.bottom <= frame.bottom else "top"
    return f"{side} side, x {um(leak.left)} to {um(leak.right)} um"


def prove_ring(devices, cell, kind=None, net_of=lambda device: device.body, what="ring"):
    """Every device sits in a hole of a tap polygon on its own body net. Returns the rings'
    names and the failures, one line for each kind of fault."""
    nets = set()
    wrong = {}
    gaps = {}
    unringed = []
    for device in devices:
        tap_kind = kind or ring_kind(device)
        taps = cell.taps.get(tap_kind, [])
        centre = db.Point(round(device.cx), round(device.cy))
        rings = [(polygon, net) for polygon, net in taps if enclosing(polygon, centre)]
        label = tap_kind.replace("tap", "-tap")
        if any(net == net_of(device) for _, net in rings):
            nets.add(f"{label} on {net_of(device)}")
        elif rings:
            wrong.setdefault((rings[0][1], net_of(device)), []).append(device)
        else:
            place = gap(taps, centre)
            if place is None:
                unringed.append(device)
            else:
                gaps.setdefault(place, []).append(device)

    failures = []
    for (ring, body), found in wrong.items():
        failures.append(f"{what} around {len(found)} devices is on {ring}, not on their body"
                        f" {body} (first {found[0].where()})")
    for place, found in gaps.items():
        failures.append(f"{what} open: gap on the {place}, {len(found)} devices inside"
                        f" (first {found[0].where()})")
    if unringed:
        failures.append(f"{what} open: no closed tap ring around {len(unringed)} devices"
                        f" (first {unringed[0].where()})")
    return nets, failures


def prove_pnp_ring(group, cell):
    """The dummies form a complete ring one unit wide around the active core."""
    array = same_size(group, cell.devices)
    columns = lines_of([(device.box.left, device.box.right) for device in array])
    lines = lines_of([(device.box.bottom, device.box.top) for device in array])
    place = {}
    for column, members in enumerate(columns):
        for index in members:
            place.setdefault(index, [None, None])[0] = column
    for row, members in enumerate(lines):
        for index in members:
            place[index][1] = row
    grid = {}
    for index, (column, row) in place.items():
        grid.setdefault((column, row), []).append(array[index])

    active = [key for key, found in grid.items() if any(not device.is_dummy for device in found)]
    low_column = min(column for column, _ in active)
    high_column = max(column for column, _ in active)
    low_row = min(row for _, row in active)
    high_row = max(row for _, row in active)
    failures = []
    ring = 0
    for column in range(low_column - 1, high_column + 2):
        for row in range(low_row - 1, high_row + 2):
            found = grid.get((column, row), [])
            core = low_column <= column <= high_column and low_row <= row <= high_row
            if len(found) > 1:
                failures.append(f"dummy ring broken: {len(found)} units overlap at column"
                                f" {column}, row {row}")
            elif core and (not found or found[0].is_dummy):
                holds = "nothing" if not found else "a dummy"
                failures.append(f"dummy ring broken: the core holds {holds} at column {column}, row {row}")
            elif not core and (not found or not found[0].is_dummy):
                holds = "nothing" if not found else f"a unit on {found[0].nets['E']}"
                failures.append(f"dummy ring broken: the ring holds {holds} at column {column}, row {row}")
            elif not core:
                ring += 1
    size = f"{high_column - low_column + 1} x {high_row - low_row + 1}"
    return f"{ring} dummies around a {size} core", failures
