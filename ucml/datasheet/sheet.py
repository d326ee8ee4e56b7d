# Datasheet text
import re

from . import COMMAND, DatasheetError, figure
from .layout import BIAS_TAIL, BIAS_VBN, CELLS, DELAYS, POWERS, RATE
from .liberty import constraint, delays, input_capacitance, latest_hold
from .tables import NOT_MEASURED, where

PS = 1000.0
FF = 1000.0
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}

# Constraints of the latch at the fan-out slew on both pins
CONSTRAINTS = {
    "ucml_latch": (("setup D to CLK falling", "D", "setup_falling"),
                   ("hardened hold D to CLK falling", "D", "hold_falling"),
                   ("least CLK pulse width", "CLK", "min_pulse_width")),
}

# Latest hold of the latch over every slew of its table
LATEST_HOLD = {"ucml_latch": "latest hardened hold, any slews"}


# Read a SPICE capacitance such as 5f as femtofarads
def femtofarads(text):
    found = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([fpn]?)", str(text).strip(), re.I)
    if not found:
        raise DatasheetError(f"load {text!r} is not a capacitance")
    return float(found.group(1)) * SUFFIXES.get(found.group(2).lower(), 1.0) / 1e-15


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


class Sheet:
    def __init__(self, config, corners, rows, libraries, areas, kit_areas):
        self.config = config
        self.corners = corners
        self.rows = rows
        self.libraries = libraries
        self.areas = areas
        self.kit_areas = kit_areas

    # Write one figure of a spec row: its least, greatest or both, or that it was not measured
    def value(self, name, place, pick="least"):
        row = self.rows[name]
        if not row.measured:
            return NOT_MEASURED
        if row.at(place) is None:
            return NOT_MEASURED
        if pick == "range":
            least, greatest = figure(row.least(place)), figure(row.greatest(place))
            text = least if least == greatest else f"{least} to {greatest}"
        else:
            text = figure(getattr(row, pick)(place))
        return text + " (schematic)" * (place in row.schematic)

    def unit(self, name):
        return self.rows[name].unit

    def loads(self, name):
        entry = next(entry for entry in self.config["spec"] if entry["name"] == name)
        loads = entry.get("at", {}).get("cload")
        if not loads:
            raise DatasheetError(f"row {name} sets no cload in its at")
        return loads

    def intro(self):
        params = self.corners[0].params
        return [
            "# ucml datasheet",
            "",
            f"This file is made by `{COMMAND}` from the Liberty of `make lib` and the spec tables of "
            "`signoff run signoff/ucml.toml`. CI makes it again on every commit and fails when it differs from this "
            "file at three significant figures, so you change it only by running that command.",
            "",
            "ucml is a library of MOS current-mode logic cells for IHP SG13G2, made for the serializer of a "
            "radiation-tolerant serial link. Every signal is a differential pair, a true pin and its `_N` partner. "
            "A cell steers a constant tail current from one resistor load to the other, so its supply power hardly "
            "depends on the rate, and its outputs swing well below the supply. Every output reaches "
            f"VDD - {params['level_low']:g} V or lower for a 0 and VDD - {params['level_high']:g} V or higher for a 1, "
            "and every input needs no more, so any output can drive any input. You feed the bias track `VBN` of a row "
            "of cells from one ucml_bias with 50 uA into its `IREF`. Each pair and each tail sits in its own guard "
            "ring, and the two halves of a pair are placed apart, to harden the cells against single-event upsets.",
        ]

    def corner_table(self):
        lines = [[corner.name, corner.process, corner.res, f"{corner.vdd:g}", f"{corner.temp:g}"] for corner in self.corners]
        return ["", "## Corners", "",
                "Every figure is given at each locked corner of the specification.", "",
                table(["corner", "MOS", "resistors", "VDD (V)", "temperature (C)"], lines)]

    def cell_table(self):
        lines = []
        for cell in CELLS:
            area = self.areas[cell.name]
            if cell.kit:
                kit_area = self.kit_areas[cell.kit]
                lines.append([cell.name, cell.function, figure(area), cell.kit, figure(kit_area), figure(area / kit_area)])
            else:
                lines.append([cell.name, cell.function, figure(area), "none", "", ""])
        return ["", "## Cells", "",
                "The area of a ucml cell is its outline in the LEF, which the Liberty repeats. The kit's areas come from "
                "its typical Liberty.", "",
                table(["cell", "function", "area (um2)", "kit counterpart", "kit area (um2)", "area ratio"], lines)]

    def corner_figures(self, logic, points):
        names = [corner.name for corner in self.corners]
        text = ["", "## Figures at each corner", "",
                "Delays come from the Liberty at the fan-out point of one ucml_buf_x1 driving one ucml_buf_x1, which "
                "is also the point of the Verilog `specify` blocks. Each delay is the worst edge of either output of "
                "the pair, each latch constraint the greater of its two tables at that slew on both pins, and each input "
                "capacitance the greater of the pin and its partner. A figure named after a spec row is signoff's, on the "
                "extracted netlists. The buffer bench of the specification drives ucml_buf_x1 from a ucml_buf_x1 and "
                "times the crossing of the pair's difference, where the next stage switches, so it reads less than the "
                "Liberty's slower pin. The supply power is the greater of the kit bench's two loads. The latch's hold is its "
                "hardened hold, the earliest opposite D change after the closing edge at which it survives a 30 fC "
                "strike on either output 20 ps after the edge, so a design that meets OpenSTA's hold check is that "
                "hard.", "",
                table(["corner", "input slew (ps)", "load (fF)"],
                      [[name, figure(points[name][0] * PS), figure(points[name][1] * FF)] for name in names])]
        header = ["figure", "unit", "from", *names]
        for cell in CELLS:
            if not cell.swing:
                continue
            pins = logic[cell.name]
            arcs = {name: delays(self.libraries[name], cell.name, [pins.outputs[0], pins.complement[pins.outputs[0]]],
                                 *points[name]) for name in names}
            lines = [
                ["single-ended swing, least", self.unit(cell.swing), cell.swing,
                 *(self.value(cell.swing, name) for name in names)],
                ["tail current, least to greatest", self.unit(cell.tail), cell.tail,
                 *(self.value(cell.tail, name, "range") for name in names)],
            ]
            for label, row, pick in cell.benches:
                lines.append([label, self.unit(row), row, *(self.value(row, name, pick) for name in names)])
            for arc in arcs[names[0]]:
                lines.append([f"delay {arc}", "ps", "Liberty", *(figure(arcs[name][arc] * PS) for name in names)])
            for label, pin, timing_type in CONSTRAINTS.get(cell.name, ()):
                lines.append([label, "ps", "Liberty", *(figure(constraint(self.libraries[name], cell.name, pin, timing_type,
                                                                          points[name][0]) * PS) for name in names)])
            if cell.name in LATEST_HOLD:
                lines.append([LATEST_HOLD[cell.name], "ps", "Liberty",
                              *(figure(latest_hold(self.libraries[name], cell.name)) for name in names)])
            for pin in pins.inputs:
                lines.append([f"input capacitance {pin}", "fF", "Liberty",
                              *(figure(input_capacitance(self.libraries[name], cell.name, [pin, pins.complement[pin]]) * FF)
                                for name in names)])
            lines.append(["toggle rate", self.unit(cell.toggle), cell.toggle, *(self.value(cell.toggle, name) for name in names)])
            lines.append(["supply power", self.unit(cell.power), cell.power,
                          *(self.worst_over_loads(cell.power, name) for name in names)])
            text += ["", f"### {cell.name}", "", table(header, lines)]
        return text

    def worst_over_loads(self, name, corner):
        row = self.rows[name]
        if not row.measured:
            return NOT_MEASURED
        places = [place for place in (where(corner, cload=load) for load in self.loads(name)) if row.at(place)]
        if not places:
            return NOT_MEASURED
        worst = max(places, key=row.greatest)
        return self.value(name, worst, "greatest")

    def bias(self):
        names = [corner.name for corner in self.corners]
        lines = [["VBN", self.unit(BIAS_VBN), BIAS_VBN, *(self.value(BIAS_VBN, name, "range") for name in names)],
                 ["mirrored x1 tail current", self.unit(BIAS_TAIL), BIAS_TAIL,
                  *(self.value(BIAS_TAIL, name, "range") for name in names)]]
        return ["", "## Bias cell", "",
                "ucml_bias has no logic. Its bench feeds 50 uA into `IREF` and measures `VBN` and the current of one "
                "mirrored x1 tail.", "",
                table(["figure", "unit", "from", *names], lines)]

    def kit_delays(self):
        lines = []
        for comparison in DELAYS:
            unit = self.unit(comparison.ucml)
            for corner in self.corners:
                for load in self.loads(comparison.ratio):
                    place = where(corner.name, cload=load)
                    lines.append([comparison.label, corner.name, f"{femtofarads(load):g}",
                                  self.value(comparison.ucml, place, "greatest"), self.value(comparison.kit, place, "greatest"),
                                  self.value(comparison.ratio, place, "greatest")])
        return ["", "## Beside the kit's cells", "",
                "The kit bench places each ucml cell beside its kit counterpart in one deck, on the extracted netlists "
                "of both, with the same corner, 30 ps input ramps and the same load on each output. ucml inputs swing "
                "between the legal levels and kit inputs from rail to rail. A ratio below 1 means that the ucml cell "
                "is the faster.", "",
                "### Delay", "",
                table(["path", "ucml arc", "kit arc"], [[comparison.label, comparison.ucml_arc, comparison.kit_arc]
                                                       for comparison in DELAYS]), "",
                table(["path", "corner", "load (fF)", f"ucml ({unit})", f"kit ({unit})", "ratio"], lines), "",
                "The plot gives the delay of ucml_buf_x1 and sg13g2_buf_1 against load from the typical Liberty of "
                "each library.", "",
                "![Delay against load of ucml_buf_x1 and sg13g2_buf_1](delay_load.svg)"]

    def kit_power(self):
        text = ["", "### Power", "",
                "A ucml cell draws its tail current at any rate, while the supply power of a kit cell grows with the "
                "rate at which its output toggles. The cross-over is the rate at which the straight line through the "
                "kit cell's three figures reaches the ucml cell's power."]
        for power in POWERS:
            rate_unit = self.unit(power.crossover)
            header = ["corner", "load (fF)", f"{power.cell} ({self.unit(power.ucml)})",
                      *(f"{power.kit} at {rate} {rate_unit} ({self.unit(name)})" for rate, name in power.rates),
                      f"cross-over ({rate_unit})"]
            lines = []
            for corner in self.corners:
                for load in self.loads(power.crossover):
                    place = where(corner.name, cload=load)
                    lines.append([corner.name, f"{femtofarads(load):g}", self.value(power.ucml, place, "greatest"),
                                  *(self.value(name, place, "greatest") for _, name in power.rates),
                                  self.value(power.crossover, place)])
            text += ["", f"#### {power.cell} beside {power.kit}", "", table(header, lines)]
        return text

    def rates(self):
        unit = self.unit(RATE.ucml)
        lines = [[corner.name, self.value(RATE.ucml, corner.name), self.value(RATE.kit, corner.name),
                  self.value(RATE.ratio, corner.name)] for corner in self.corners]
        return ["", "### Serial rate of the muxes", "",
                "Both muxes are driven by ideal ramps with one buffer of their own library on the output, and every "
                "bit of both is judged alike, by its sign and the same share of its own static amplitude at the bit "
                "centre.", "",
                table(["corner", f"ucml_mux2 ({unit})", f"sg13g2_mux2_1 ({self.unit(RATE.kit)})", "ratio"], lines)]

    def definitions(self):
        lines = [[name, row.unit, row.about] for name, row in self.rows.items()]
        return ["", "## Rows of the specification", "",
                "Every figure above that is not from the Liberty comes from one row of `signoff/ucml.toml` or its "
                f"locked part. A row that holds no value in the run's spec tables is written as {NOT_MEASURED}.", "",
                table(["row", "unit", "measures"], lines)]

    def text(self, logic, points):
        parts = (self.intro() + self.corner_table() + self.cell_table() + self.corner_figures(logic, points)
                 + self.bias() + self.kit_delays() + self.kit_power() + self.rates() + self.definitions())
        return "\n".join(parts) + "\n"
