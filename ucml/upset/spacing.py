# Struck node spacing
from itertools import combinations
from pathlib import Path

import klayout.db as db

from ..checks import CheckError
from ..checks.spacing import least_distance
from .errors import UpsetError

ROOT = Path(__file__).resolve().parents[2]
NMOS = "SG13_LV_NMOS"
RESISTOR = "RPPD"
METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")

# Device sizes must agree within 1%, as in signoff's LVS
TOLERANCE = 0.01


class Spacing(dict):
    """Least n+ distance in um for each pair of struck nets, found in either order."""

    def __missing__(self, key):
        if isinstance(key, tuple) and len(key) == 2 and key[::-1] in self.keys():
            return dict.__getitem__(self, key[::-1])
        raise KeyError(key)


def struck_spacing(gds_path, cell_name, nets, rules, schematic=None):
    """Least distance in um between the n+ diffusions of every pair of the named nets."""
    schematic = Path(schematic) if schematic else ROOT / "cdl" / f"{cell_name}.cdl"
    names = [nets] if isinstance(nets, str) else list(nets)
    seen = {}
    for name in names:
        if name.upper() in seen:
            raise UpsetError(f"{cell_name}: net {name} is asked for twice (as {seen[name.upper()]} and {name})")
        seen[name.upper()] = name

    # Trace the layout and name its nets by the match with the schematic
    layout, cell = _load(gds_path, cell_name)
    reference = _read_schematic(schematic, cell_name)
    tracer, diffusion = _trace(layout, cell, rules, cell_name)
    partners = _compare(tracer, reference, cell_name, schematic)

    # Collect each net's n+ diffusion
    regions = {}
    for name in names:
        net = partners.get(name.upper())
        if net is None:
            known = reference.circuit_by_name(cell_name).net_by_name(name) is not None
            why = "it has no partner in the match" if known else f"{_show(schematic)} has no such net either"
            raise UpsetError(f"{cell_name}: net {name} is not found in the layout ({why})")
        region = tracer.shapes_of_net(net, diffusion, True).merged()
        if region.is_empty():
            raise UpsetError(f"{cell_name}: net {name} has no n+ diffusion")
        regions[name] = region

    # Measure every pair once
    spacing = Spacing()
    for first, second in combinations(names, 2):
        try:
            distance = least_distance(regions[first], regions[second])
        except CheckError as error:
            raise UpsetError(f"{cell_name}: nets {first} and {second}: {error}") from None
        spacing[first, second] = distance / 1000
    return spacing


def _show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Read the GDS and flatten the cell asked for
def _load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise UpsetError(f"{cell_name}: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UpsetError(f"{cell_name}: unreadable GDS {path} ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise UpsetError(f"{cell_name}: GDS {path} holds no cell of that name")
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


class _Schematic(db.NetlistSpiceReaderDelegate):
    """Reads an rppd call as a two-terminal resistor, its substrate terminal dropped as in the layout."""

    def wants_subcircuit(self, name):
        return name.upper() == RESISTOR

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "X" or model.upper() != RESISTOR:
            return super().element(circuit, element, name, model, value, nets, parameters)
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(RESISTOR)
        if kind is None:
            kind = _resistor_class()
            netlist.add(kind)
        device = circuit.create_device(kind, name)
        device.connect_terminal("A", nets[0])
        device.connect_terminal("B", nets[1])
        for key in ("L", "W"):
            device.set_parameter(key, parameters.get(key, 0.0) * 1e6)
        return True


def _resistor_class():
    kind = db.DeviceClassResistor()
    kind.name = RESISTOR
    return kind


def _read_schematic(path, cell_name):
    if not path.is_file():
        raise UpsetError(f"{cell_name}: no schematic at {_show(path)}")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_Schematic()))
    except RuntimeError as error:
        raise UpsetError(f"{cell_name}: unreadable schematic {_show(path)} ({str(error).splitlines()[0]})") from None
    if netlist.circuit_by_name(cell_name) is None:
        raise UpsetError(f"{cell_name}: {_show(path)} has no subcircuit {cell_name}")
    return netlist


# Trace nmos, rppd and the metal stack, and return the tracer and its n+ diffusion
def _trace(layout, cell, rules, cell_name):
    tracer = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))

    def index(name):
        return layout.layer(db.LayerInfo(*rules.layer(name)))

    shapes = {name: tracer.make_polygon_layer(index(name), name)
              for name in ("Activ", "pSD", "GatPoly", "PolyRes", "Cont") + METALS}
    texts = {metal: tracer.make_text_layer(index(metal + ".text"), metal + ".text") for metal in LABELLED}

    # Derive the device layers
    channel = shapes["Activ"] - shapes["pSD"]
    poly = shapes["GatPoly"] - shapes["PolyRes"]
    body = shapes["GatPoly"] & shapes["PolyRes"]
    gate = channel & poly
    diffusion = channel - gate
    tap = shapes["Activ"] & shapes["pSD"]
    bulk = tracer.make_layer("bulk")
    for region, name in ((poly, "poly"), (body, "body"), (gate, "gate"), (diffusion, "diffusion"), (tap, "tap")):
        tracer.register(region, name)

    # Extract the devices, bulk on the substrate
    tracer.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                           {"SD": diffusion, "G": gate, "P": poly, "W": bulk})

    # Give rppd a unit sheet resistance, because the comparison never reads its ohms
    tracer.extract_devices(db.DeviceExtractorResistor(RESISTOR, 1.0), {"R": body, "C": poly})

    # Connect diffusion, taps and poly up through the metals
    stack = [diffusion, tap, poly, shapes["Cont"]] + [shapes[name] for name in METALS]
    for region in stack:
        tracer.connect(region)
    for region in (diffusion, tap, poly):
        tracer.connect(region, shapes["Cont"])
    for lower, upper in zip(stack[3:], stack[4:]):
        tracer.connect(lower, upper)
    for metal, text in texts.items():
        tracer.connect(shapes[metal], text)
    tracer.connect_global(bulk, "SUB")
    tracer.connect_global(tap, "SUB")
    try:
        tracer.extract_netlist()
    except RuntimeError as error:
        raise UpsetError(f"{cell_name}: tracing failed ({str(error).splitlines()[0]})") from None
    return tracer, diffusion


# Compare the traced netlist with the schematic, and return {schematic net name: layout net}
def _compare(tracer, reference, cell_name, schematic):
    extracted = tracer.netlist()
    extracted.make_top_level_pins()
    extracted.combine_devices()
    reference.combine_devices()

    # Compare L and W within the tolerance, and a resistor never by its ohms, which the trace does not know
    for netlist in (extracted, reference):
        for kind in netlist.each_device_class():
            equal = _equal(kind, "L") + _equal(kind, "W")
            if kind.name.upper() == RESISTOR:
                equal += db.EqualDeviceParameters.ignore(kind.parameter_id("R"))
            kind.equal_parameters = equal

    comparer = db.NetlistComparer()
    layout_circuit = extracted.circuit_by_name(cell_name)
    schematic_circuit = reference.circuit_by_name(cell_name)
    if layout_circuit is None:
        raise UpsetError(f"{cell_name}: the traced layout has no circuit {cell_name}")
    comparer.same_circuits(layout_circuit, schematic_circuit)
    tracer.reference = reference
    matched = tracer.compare(comparer)

    xref = tracer.xref()
    pair = next((found for found in xref.each_circuit_pair() if found.second() is not None
                 and found.second().name.upper() == cell_name.upper()), None)
    if pair is None:
        raise UpsetError(f"{cell_name}: the comparison with {_show(schematic)} paired no circuit")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    if not matched or pair.status() not in good:
        raise UpsetError(f"{cell_name}: the layout does not match {_show(schematic)}: {_differences(xref, pair, good)}")

    # Check that every port label sits on its own net
    partners = {}
    for found in xref.each_net_pair(pair):
        drawn, wanted = found.first(), found.second()
        if drawn is None or wanted is None:
            continue
        if drawn.name and wanted.pin_count() and drawn.name.upper() != wanted.name.upper():
            raise UpsetError(f"{cell_name}: the label {drawn.name} sits on the net that {_show(schematic)} calls {wanted.name}")
        partners[wanted.name.upper()] = drawn
    return partners


def _equal(kind, key):
    return db.EqualDeviceParameters(kind.parameter_id(key), 0.0, TOLERANCE)


def _differences(xref, pair, good):
    lines = []
    for found in xref.each_net_pair(pair):
        if found.status() not in good:
            drawn = found.first().expanded_name() if found.first() else "none"
            wanted = found.second().name if found.second() else "none"
            lines.append(f"layout net {drawn} against schematic net {wanted}")
    for found in xref.each_device_pair(pair):
        if found.status() not in good:
            drawn = found.first().expanded_name() if found.first() else "none"
            wanted = found.second().name if found.second() else "none"
            lines.append(f"layout device {drawn} against schematic device {wanted}")
    if not lines:
        return "no net or device is paired"
    more = f" and {len(lines) - 6} more" if len(lines) > 6 else ""
    return "; ".join(lines[:6]) + more
