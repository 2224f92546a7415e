"""Nets, devices and tap polygons of one cell, traced from its GDS with KLayout."""

import os
from dataclasses import dataclass

import klayout.db as db

from layers import CUTS, DBU_UM, DRAWN, LABELS, MOS_KINDS

CONDUCTORS = ["ndiff", "pdiff", "ntap", "ptap", "poly", "li", "met1", "met2", "met3", "capm",
              "met4", "met5", "nwell", "dnwell", "pbody"]


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str
    width: int
    length: int
    nets: dict
    box: db.Box
    area: int
    cx: float
    cy: float

    @property
    def is_pnp(self):
        return self.kind.startswith("pnp")

    @property
    def body(self):
        return self.nets["C"] if self.is_pnp else self.nets["B"]

    @property
    def is_dummy(self):
        # a PNP's collector is the substrate, so a dummy PNP has its emitter on its base
        if self.is_pnp:
            return self.nets["E"] == self.nets["B"]
        return len(set(self.nets.values())) == 1

    def where(self):
        return f"{self.kind} at ({um(self.cx)}, {um(self.cy)}) um"

    def pins(self):
        return " ".join(f"{pin}={net}" for pin, net in self.nets.items())


@dataclass
class Cell:
    name: str
    ports: set
    devices: list
    taps: dict
    split: dict


def um(value):
    return f"{value * DBU_UM:.3f}"


def read(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, expected {DBU_UM} um")
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    top = layout.cell(tops[0])
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} is empty")
    return trace(layout, top)


def regions(layout, top):
    drawn = {}
    for name, spec in DRAWN.items():
        index = layout.find_layer(*spec)
        drawn[name] = db.Region() if index is None else \
            db.Region(top.begin_shapes_rec(index)).merged()

    # The p-type body is everything outside the n-wells. A p-well over a deep n-well is a net of
    # its own only where an n-well ring cuts it off from the rest.
    frame = db.Region(top.bbox().enlarged(1000))
    gates = drawn["diff"] & drawn["poly"]
    derived = {
        "pbody": frame - drawn["nwell"],
        "ndiff": (drawn["diff"] & drawn["nsdm"]) - drawn["poly"],
        "pdiff": (drawn["diff"] & drawn["psdm"]) - drawn["poly"],
        "ntap": drawn["tap"] & drawn["nsdm"],
        "ptap": drawn["tap"] & drawn["psdm"],
        "via3_cap": drawn["via3"] & drawn["capm"],
        "via3_met3": drawn["via3"] - drawn["capm"],
    }
    for kind, polarity, have, lack in MOS_KINDS:
        if polarity == "p":
            region = gates & drawn["nwell"] & drawn["psdm"]
        else:
            region = (gates - drawn["nwell"]) & drawn["nsdm"]
        for marker in have:
            region = region & drawn[marker]
        for marker in lack:
            region = region - drawn[marker]
        derived["gate_" + kind] = region
    return {**drawn, **derived}


def trace(layout, top):
    shapes = regions(layout, top)
    indexes = {}
    for number, (name, region) in enumerate(shapes.items()):
        index = layout.insert_layer(db.LayerInfo(1000 + number, 0))
        top.shapes(index).insert(region)
        indexes[name] = index

    texts = {}
    for spec, conductors in LABELS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        found = [item.shape().text.transformed(item.trans())
                 for item in top.begin_shapes_rec(index) if item.shape().is_text()]
        if found:
            texts[conductors] = found
    if not texts:
        raise CheckError(f"cell {top.name} has no labelled ports")
    text_indexes = {}
    for number, (conductors, found) in enumerate(texts.items()):
        index = layout.insert_layer(db.LayerInfo(2000 + number, 0))
        for text in found:
            top.shapes(index).insert(text)
        text_indexes[conductors] = index

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(index, name) for name, index in indexes.items()}
    for kind, polarity, _, _ in MOS_KINDS:
        if layer["gate_" + kind].is_empty():
            continue
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(kind), {
            "SD": layer["pdiff" if polarity == "p" else "ndiff"],
            "G": layer["gate_" + kind],
            "P": layer["poly"],
            "W": layer["nwell" if polarity == "p" else "pbody"],
        })

    for name in CONDUCTORS:
        l2n.connect(layer[name])
    for cut, below, above in CUTS:
        l2n.connect(layer[cut])
        l2n.connect(layer[cut], layer[above])
        for name in below:
            l2n.connect(layer[cut], layer[name])
    l2n.connect(layer["ntap"], layer["nwell"])
    l2n.connect(layer["dnwell"], layer["nwell"])
    l2n.connect(layer["ptap"], layer["pbody"])
    for number, (conductors, index) in enumerate(text_indexes.items()):
        text = l2n.make_text_layer(index, f"text{number}")
        for name in conductors:
            l2n.connect(layer[name], text)
    l2n.extract_netlist()

    errors = [entry.message for entry in l2n.each_log_entry()
              if entry.severity == db.Severity.Error]
    if errors:
        raise CheckError(f"cell {top.name}: extraction failed: {errors[0]}")
    circuit = l2n.netlist().circuit_by_name(top.name)
    names, split = net_names(circuit)
    devices = [mos_device(l2n, device, names) for device in circuit.each_device()]
    devices += pnp_devices(l2n, layer, shapes, names)
    taps = {kind: tap_polygons(l2n, layer[kind], shapes[kind], names) for kind in ("ptap", "ntap")}
    ports = {net.name for net in circuit.each_net() if net.name}
    return Cell(top.name, ports, devices, taps, split)


def net_names(circuit):
    """A name for every net by its cluster. Where one label names several unconnected nets, the
    first keeps the name and the others get a mark (B'2), so that they never count as one."""
    named = {}
    for net in circuit.each_net():
        if net.name:
            named.setdefault(net.name, []).append(net)
    names = {}
    split = {}
    for name, nets in named.items():
        nets.sort(key=lambda net: net.cluster_id)
        for number, net in enumerate(nets):
            names[net.cluster_id] = name if number == 0 else f"{name}'{number + 1}"
        if len(nets) > 1:
            split[name] = len(nets)
    return names, split


def net_name(net, names):
    if net is None:
        return "(none)"
    return names.get(net.cluster_id, net.expanded_name())


def mos_device(l2n, device, names):
    nets = {pin: net_name(device.net_for_terminal(pin), names) for pin in ("S", "G", "D", "B")}

    # the gate's own shape from its G terminal, for the centroid
    gate = db.Region()
    net = device.net_for_terminal("G")
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_def().name == "G":
            for region in l2n.shapes_of_terminal(reference, db.ICplxTrans()).values():
                gate += region
    gate.merge()
    if gate.is_empty():
        raise CheckError(f"no gate shape found for {device.device_class().name} {device.expanded_name()}")
    return measured(device.device_class().name, round(device.parameter("W") / DBU_UM),
                    round(device.parameter("L") / DBU_UM), nets, gate)


def area_centroid(region):
    """The area and centroid of a region's polygons, holes included, from their edges."""
    twice_area = 0
    moment_x = 0
    moment_y = 0
    for polygon in region.each():
        for edge in polygon.each_edge():
            cross = edge.p1.x * edge.p2.y - edge.p2.x * edge.p1.y
            twice_area += cross
            moment_x += (edge.p1.x + edge.p2.x) * cross
            moment_y += (edge.p1.y + edge.p2.y) * cross
    if twice_area == 0:
        raise CheckError("a device shape has no area")
    # adding 0.0 turns the -0.0 of a centre on an axis into 0.0, for the printed figures
    return abs(twice_area) / 2, moment_x / (3 * twice_area) + 0.0, moment_y / (3 * twice_area) + 0.0


def measured(kind, width, length, nets, region):
    area, cx, cy = area_centroid(region)
    return Device(kind, width, length, nets, region.bbox(), area, cx, cy)


def probe(l2n, layer, point, names):
    net = l2n.probe_net(layer, db.DPoint(point.x * DBU_UM, point.y * DBU_UM))
    return net_name(net, names)


def pnp_devices(l2n, layer, shapes, names):
    # A vertical PNP's emitter is p+ diffusion in an n-well base under the PNP marker, with no
    # gate over it; its collector is the p body around the well.
    emitters = (shapes["pdiff"] & shapes["nwell"]).interacting(shapes["pnpid"])
    devices = []
    for polygon in emitters.each():
        box = polygon.bbox()
        centre = box.center()
        outside = wells_edge(shapes["nwell"], centre)
        nets = {"E": probe(l2n, layer["pdiff"], inner_point(polygon), names),
                "B": probe(l2n, layer["nwell"], inner_point(polygon), names),
                "C": probe(l2n, layer["pbody"], outside, names)}
        kind = f"pnp_05v5_W{box.width() / 1000:.2f}L{box.height() / 1000:.2f}".replace(".", "p")
        devices.append(measured(kind, box.width(), box.height(), nets, db.Region(polygon)))
    return devices


def inner_point(polygon):
    # the mean of a trapezoid's corners lies inside it, because a trapezoid is convex
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        corners = list(piece.each_point_hull())
        return db.Point(round(sum(point.x for point in corners) / len(corners)),
                        round(sum(point.y for point in corners) / len(corners)))


def wells_edge(nwell, centre):
    # a point just outside the n-well that holds the centre, to its left
    for well in nwell.each():
        if well.inside(centre):
            return db.Point(well.bbox().left - 5, centre.y)
    raise CheckError(f"PNP emitter at {centre} lies in no n-well")


def tap_polygons(l2n, layer, region, names):
    return [(polygon, probe(l2n, layer, inner_point(polygon), names)) for polygon in region.each()]
