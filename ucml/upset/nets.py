# Struck nets of the extracted netlists
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UpsetError

NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
RESISTORS = ("rppd", "rsil", "rhigh")

# VSS collects nothing, and VDD is an ideal source in every bench
UNSTRUCK = ("vss", "vdd")


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    # Nets on an n+ source or drain, ports first in their order, then inner nets by name
    def struck(self):
        found = []
        for model, nodes in self.devices:
            if model in NMOS:
                found += [nodes[0], nodes[2]]
        found = [net for net in dict.fromkeys(found) if net.lower() not in UNSTRUCK]
        ports = [port for port in self.ports if port in found]
        return ports + sorted(net for net in found if net not in ports)

    # Load resistors between VDD and a net, as (model, parameters)
    def loads(self, net):
        found = []
        for model, nodes, parameters in self.resistors:
            ends = {nodes[0].lower(), nodes[1].lower()}
            if ends == {"vdd", net.lower()}:
                found.append((model, parameters))
        if not found:
            raise UpsetError(f"{self.name}: no load resistor between VDD and {net}")
        return found


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise UpsetError(f"a continuation line opens the netlist: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# Read every subcircuit of a netlist text
def subcircuits(text, source="netlist"):
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None or len(words) < 2:
                raise UpsetError(f"{source}: unexpected line {line!r}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif first == ".ends":
            if current is None:
                raise UpsetError(f"{source}: .ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif current is not None and first[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = " ".join(word for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise UpsetError(f"{source}: unparsed device line {line!r}")
            model = nodes[-1].lower()
            if model in NMOS:
                if len(nodes) != 5:
                    raise UpsetError(f"{source}: a MOS device needs four nodes: {line!r}")
                current.devices.append((model, nodes[:4]))
            elif model in RESISTORS:
                current.resistors.append((model, nodes[:-1], parameters))
            else:
                current.devices.append((model, nodes[:-1]))
        elif current is not None and first[0] not in "cr":
            raise UpsetError(f"{source}: unparsed line in {current.name}: {line!r}")
    if current is not None:
        raise UpsetError(f"{source}: subcircuit {current.name} has no .ends")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"{path}: no extracted netlist (run make cells)")
    return subcircuits(path.read_text(), str(path))


# Find one cell among the netlists, whose ports must be those that the configuration gives
def cell(netlists, name, ports):
    if name not in netlists:
        raise UpsetError(f"cell {name} is not in the extracted netlists ({', '.join(sorted(netlists)) or 'none'})")
    found = netlists[name]
    if [port.lower() for port in found.ports] != [port.lower() for port in ports]:
        raise UpsetError(f"{name}: the netlist's ports {' '.join(found.ports)} are not {' '.join(ports)}")
    return found
