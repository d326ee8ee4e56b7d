# Pair drain spacing check
import argparse
import sys
from collections import defaultdict, deque

import klayout.db as db

from ..rules import Rules
from . import CheckError, Item, command, load

NAME = "spacing"
METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
TEXTS = ("Metal1.text", "Metal2.text", "Metal3.text")


def check(gds_path, rules, multiplier=None):
    if multiplier is not None:
        rules = Rules(rules.kit, pdk_root=str(rules.kit_dir.parent), **dict(rules.hardening, multiplier=multiplier))
    limit = rules.drain_spacing
    layout, top = load(gds_path)
    cell = top.name
    layout.flatten(top.cell_index(), -1, True)
    tracer, diffusion = _trace(layout, top, rules)
    circuit = tracer.netlist().circuit_by_name(cell)
    devices = _devices(circuit) if circuit else []
    if not devices:
        return []
    ground = circuit.net_by_name("VSS")
    if ground is None:
        return [Item(NAME, cell, "cell", False, "no net named VSS")]

    oriented, undecided = _orient(devices, ground.cluster_id)
    pairs, crowded = _pairs(oriented, ground.cluster_id)
    items = [Item(NAME, cell, f"net {common.expanded_name()}", False,
                  f"net {common.expanded_name()} feeds {len(drains)} nets ({', '.join(drains)}), "
                  "so its pairs cannot be told apart") for common, drains in crowded]

    # Source and drain are told apart by the distance from VSS, so a device off that path is undecided
    if undecided:
        nets = sorted({net.expanded_name() for entry in undecided for net in entry.nets})
        items.append(Item(NAME, cell, "undecided", False,
                          f"{len(undecided)} nmos devices have no source nearer to VSS than their drain "
                          f"(nets {', '.join(nets)})"))
    for common, halves in pairs:
        regions = [_drain_region(tracer, diffusion, members, net) for net, members in halves]
        order = sorted(range(2), key=lambda k: regions[k].bbox().center().x)
        label = "/".join(halves[k][0].expanded_name() for k in order)
        distance = least_distance(*regions)
        centre = (regions[0] + regions[1]).bbox().center()
        where = f"{centre.x / 1000:.3f},{centre.y / 1000:.3f}"
        text = f"pair {label} at ({where}) um on {common.expanded_name()}: drains {distance / 1000:.3f} um apart"
        ok = distance >= limit
        if not ok:
            text += f", under {limit / 1000:.3f} um"
        items.append(Item(NAME, cell, f"pair {label} {where}", ok, text, distance / 1000))

    if not items:
        items.append(Item(NAME, cell, "cell", True, f"no differential pair among {len(devices)} nmos devices"))
    return items


def _layer(layout, rules, name):
    return layout.layer(db.LayerInfo(*rules.layer(name)))


# Trace the cell and return the tracer and its source and drain layer
def _trace(layout, top, rules):
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: tracer.make_polygon_layer(_layer(layout, rules, name), name)
              for name in ("Activ", "pSD", "GatPoly", "Cont") + METALS}
    texts = [tracer.make_text_layer(_layer(layout, rules, name), name) for name in TEXTS]

    # Devices from n+ Activ under GatPoly, bulk on the substrate
    channel = shapes["Activ"] - shapes["pSD"]
    gate = channel & shapes["GatPoly"]
    diffusion = channel - gate
    tap = shapes["Activ"] & shapes["pSD"]
    bulk = tracer.make_layer("bulk")
    for region, name in ((gate, "gate"), (diffusion, "diffusion"), (tap, "tap")):
        tracer.register(region, name)
    extractor = db.DeviceExtractorMOS4Transistor("NMOS")
    tracer.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": shapes["GatPoly"], "W": bulk})

    # Diffusion up through the metals, with names from the texts
    stack = [diffusion, tap, shapes["Cont"]] + [shapes[name] for name in METALS]
    for region in stack:
        tracer.connect(region)
    for region in (diffusion, tap):
        tracer.connect(region, shapes["Cont"])
    for lower, upper in zip(stack[2:], stack[3:]):
        tracer.connect(lower, upper)
    for metal, text in zip(("Metal1", "Metal2", "Metal3"), texts):
        tracer.connect(shapes[metal], text)
    tracer.connect_global(bulk, "SUB")
    tracer.connect_global(tap, "SUB")

    # Keep GatPoly off the contacts, so that an rppd bar does not join its two heads
    tracer.connect(shapes["GatPoly"])
    try:
        tracer.extract_netlist()
    except RuntimeError as error:
        raise CheckError(f"tracing failed ({str(error).splitlines()[0]})") from None
    return tracer, diffusion


class Device:
    def __init__(self, device):
        self.device = device
        kind = device.device_class()
        self.nets = [device.net_for_terminal(kind.terminal_id(name)) for name in ("S", "D")]


def _devices(circuit):
    found = []
    for device in circuit.each_device():
        entry = Device(device)
        if any(net is None for net in entry.nets):
            raise CheckError(f"{circuit.name}: device {device.expanded_name()} has an unconnected source or drain")
        found.append(entry)
    return found


# Source and drain of each device by distance from VSS over the channels, and the devices left undecided
def _orient(devices, ground):
    links = defaultdict(set)
    for entry in devices:
        first, second = (net.cluster_id for net in entry.nets)
        links[first].add(second)
        links[second].add(first)
    level = {ground: 0}
    queue = deque([ground])
    while queue:
        net = queue.popleft()
        for other in links[net]:
            if other not in level:
                level[other] = level[net] + 1
                queue.append(other)

    oriented, undecided = [], []
    for entry in devices:
        first, second = entry.nets
        if first.cluster_id == second.cluster_id:
            continue
        near, far = level.get(first.cluster_id), level.get(second.cluster_id)
        if near is None or far is None or near == far:
            undecided.append(entry)
        else:
            oriented.append((entry, first, second) if near < far else (entry, second, first))
    return oriented, undecided


# Devices that share a source off VSS, their drains on exactly two nets off VSS
def _pairs(oriented, ground):
    branches = defaultdict(lambda: defaultdict(list))
    commons = {}
    for entry, source, drain in oriented:
        if source.cluster_id == ground or drain.cluster_id == ground:
            continue
        branches[source.cluster_id][drain.cluster_id].append((entry, drain))
        commons[source.cluster_id] = source
    pairs, crowded = [], []
    for key, drains in branches.items():
        halves = [(found[0][1], [entry for entry, _ in found]) for found in drains.values()]
        if len(halves) == 2:
            pairs.append((commons[key], halves))
        elif len(halves) > 2:
            crowded.append((commons[key], sorted(net.expanded_name() for net, _ in halves)))
    return pairs, crowded


# Diffusion of the half's own drain terminals
def _drain_region(tracer, diffusion, entries, net):
    index = tracer.layer_of(diffusion)
    region = db.Region()
    for entry in entries:
        for reference in net.each_terminal():
            if reference.device().id() != entry.device.id():
                continue
            shapes = tracer.shapes_of_terminal(reference)
            if index in shapes:
                region += shapes[index]
    if region.is_empty():
        raise CheckError(f"net {net.expanded_name()}: no drain diffusion found for its pair half")
    return region.merged()


def least_distance(first, second):
    """Least distance in nm between two regions, zero where they touch or overlap."""
    if not (first & second).is_empty() or first.interacting(second).count():
        return 0.0
    reach = (first + second).bbox()
    limit = reach.width() + reach.height() + 1
    pairs = first.separation_check(second, limit, False, db.Region.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise CheckError("no distance found between two drain regions")
    return float(min(distances))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.checks.spacing")
    parser.add_argument("--multiplier", type=int)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    return command(NAME, lambda path, rules: check(path, rules, args.multiplier), args.gds)


if __name__ == "__main__":
    sys.exit(main())
