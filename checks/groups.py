"""Matched groups and their sides, found from the devices' nets alone."""

from dataclasses import dataclass


@dataclass
class Group:
    kind: str
    width: int
    length: int
    split: str
    sides: dict

    @property
    def name(self):
        return "/".join(sorted(self.sides))

    @property
    def units(self):
        return [device for side in self.sides.values() for device in side]

    def describe(self):
        counts = ", ".join(f"{net} {len(self.sides[net])}" for net in sorted(self.sides))
        return f"{self.kind} {self.width / 1000:.3f}/{self.length / 1000:.3f} um, {counts}"


def clusters(devices, links):
    # devices that share any net of links(device) end up in one cluster
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, device in enumerate(devices):
        for net in links(device):
            if net in owner:
                parent[root(index)] = root(owner[net])
            else:
                owner[net] = index
    found = {}
    for index, device in enumerate(devices):
        found.setdefault(root(index), []).append(device)
    return list(found.values())


def find(cell):
    """Returns the matched groups and a list of one-sided groups, each as a message."""
    buckets = {}
    for device in cell.devices:
        if not device.is_dummy:
            buckets.setdefault((device.kind, device.width, device.length), []).append(device)

    groups = []
    problems = []
    for (kind, width, length), devices in sorted(buckets.items()):
        if devices[0].is_pnp:
            found = clusters(devices, lambda device: [device.nets["B"]])
        else:
            found = clusters(devices, lambda device: [device.nets["S"], device.nets["D"]])
        for members in found:
            if len(members) < 2:
                continue
            split, sides = split_sides(members, cell.ports)
            if split is None:
                continue
            group = Group(kind, width, length, split, sides)
            if len(sides) < 2:
                problems.append(one_sided(members, split, sides))
            else:
                groups.append(group)
    return groups, problems


def one_sided(members, split, sides):
    first = members[0]
    if split == "emitter":
        shared = f"every emitter on {next(iter(sides))}"
    else:
        shared = f"every unit on gate {first.nets['G']}, source {first.nets['S']} and drain {first.nets['D']}"
    return f"group of {len(members)} {first.kind} has one side empty ({shared})"


def split_sides(members, ports):
    """Sides of a cluster: by emitter for PNPs, by gate for pairs, by drain for mirrors.
    A single-gate cluster with no shared port on its sources is a string, not a group."""
    if members[0].is_pnp:
        return "emitter", by_net(members, lambda device: device.nets["E"])
    gates = {device.nets["G"] for device in members}
    if len(gates) > 1:
        return "gate", by_net(members, lambda device: device.nets["G"])
    shared = set.intersection(*[{device.nets["S"], device.nets["D"]} for device in members])
    common = sorted(shared & ports)
    if not common:
        return None, {}
    source = common[0]

    def drain(device):
        other = {device.nets["S"], device.nets["D"]} - {source}
        return other.pop() if other else source

    return "drain", by_net(members, drain)


def by_net(members, key):
    sides = {}
    for device in members:
        sides.setdefault(key(device), []).append(device)
    return sides
