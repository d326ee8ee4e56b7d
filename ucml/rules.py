# Rule table
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_FILES = {
    "ihp-sg13g2": {
        "rules": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    },
}

# Hardening rules of the project, in um where a length
HARDENING = {
    "ring_width": 0.60,
    "drain_spacing": 1.50,
    "ring_contact_gap": 1.00,
    "multiplier": 1,
    "ring": True,
}


class KitError(Exception):
    pass


class RuleError(KeyError):
    def __str__(self):
        return self.args[0]


def nm(value_um):
    return int(round(value_um * 1000))


def nm2(value_um2):
    return int(round(value_um2 * 1e6))


def snap_up(value_nm, step):
    return -(-value_nm // step) * step


def snap_down(value_nm, step):
    return value_nm // step * step


class Rules:
    def __init__(self, kit="ihp-sg13g2", pdk_root=None, **hardening):
        if kit not in KIT_FILES:
            raise KitError(f"kit {kit!r} is not supported (supported: {', '.join(KIT_FILES)})")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.kit = kit
        self.used = set()
        self.kit_dir = Path(root) / kit
        if not self.kit_dir.is_dir():
            raise KitError(f"kit {kit} not found under {root}")
        files = {key: self.kit_dir / path for key, path in KIT_FILES[kit].items()}
        self.files = files
        self._rules = _read_rules(files["rules"])
        self._layers = _read_layers(files["layers"])
        self._sheet, self._pitch = _read_tech_lef(files["tech_lef"])

        unknown = set(hardening) - set(HARDENING)
        if unknown:
            raise RuleError(f"unknown hardening rule {sorted(unknown)[0]}")
        self.hardening = dict(HARDENING, **hardening)
        multiplier = self.hardening["multiplier"]
        if multiplier not in (1, 2, 3):
            raise RuleError(f"spacing multiplier must be 1, 2 or 3, not {multiplier}")

    # Kit rule in um, by the kit's rule name (Cnt_a, M1_b)
    def um(self, name):
        try:
            value = self._rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in {self.files['rules']}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise KitError(f"kit rule {name} in {self.files['rules']} is not a length: {value!r}")
        self.used.add(name)
        return float(value)

    def nm(self, name):
        return nm(self.um(name))

    # Layer by the kit's name (Activ, Metal1.pin)
    def layer(self, name):
        key = name if "." in name else name + ".drawing"
        try:
            return self._layers[key]
        except KeyError:
            raise RuleError(f"layer {key} is not in {self.files['layers']}") from None

    # Kit area rule in nm2 (M1_d)
    def nm2(self, name):
        return nm2(self.um(name))

    def sheet_resistance(self, layer):
        try:
            return self._sheet[layer]
        except KeyError:
            raise RuleError(f"no RPERSQ for {layer} in {self.files['tech_lef']}") from None

    # Routing pitch of a metal in nm, from the kit's technology LEF
    def pitch(self, layer):
        try:
            return self._pitch[layer]
        except KeyError:
            raise RuleError(f"no PITCH for {layer} in {self.files['tech_lef']}") from None

    @property
    def grid(self):
        grid = self.nm("grid")
        if grid <= 0:
            raise KitError(f"kit rule grid in {self.files['rules']} is not positive")
        return grid

    def snap_up(self, value_nm):
        return snap_up(value_nm, self.grid)

    def snap_down(self, value_nm):
        return snap_down(value_nm, self.grid)

    @property
    def ring_width(self):
        return nm(self.hardening["ring_width"])

    @property
    def ring_contact_gap(self):
        return nm(self.hardening["ring_contact_gap"])

    @property
    def drain_spacing(self):
        return nm(self.hardening["drain_spacing"]) * self.hardening["multiplier"]


def _read_rules(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read kit rules {path}: {error.strerror}") from None
    try:
        table = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise KitError(f"kit rules {path} have no readable drc_rules table") from None
    if not isinstance(table, dict) or not table:
        raise KitError(f"kit rules {path} have an empty drc_rules table")
    return table


def _read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read kit layers {path}: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise KitError(f"layer {name} in {path} has an unreadable source {source!r}")
        layers[name] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"kit layers {path} name no layer")
    return layers


def _read_tech_lef(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read kit LEF {path}: {error.strerror}") from None
    sheet, pitch = {}, {}
    for block in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        name, body = block.group(1), block.group(2)
        match = re.search(r"RESISTANCE\s+RPERSQ\s+(\S+)\s*;", body)
        if match:
            sheet[name] = _lef_number(path, name, "RPERSQ", match.group(1))
        match = re.search(r"^\s*PITCH\s+(\S+)\s*;", body, re.M)
        if match:
            pitch[name] = nm(_lef_number(path, name, "PITCH", match.group(1)))
    if not sheet:
        raise KitError(f"kit LEF {path} gives no sheet resistance")
    if not pitch:
        raise KitError(f"kit LEF {path} gives no routing pitch")
    return sheet, pitch


def _lef_number(path, layer, key, text):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{key} of {layer} in {path} is not a number: {text!r}") from None
    if value <= 0:
        raise KitError(f"{key} of {layer} in {path} is not positive: {text!r}")
    return value
