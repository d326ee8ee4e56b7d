# Spec tables for the datasheet tests
import csv
import itertools
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
# How much slower each corner is than the typical one, and how much a load adds to a delay or a kit cell's power
SLOWER = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.25, "slowlowres_1p08V_125C": 1.15}
LOADS = {"5f": 1.0, "20f": 1.5}

# Typical figure of each row at 5 fF, with a second state where the row has one
FIGURES = {
    "buf_x1_swing": (452.1, 455.3), "latch_swing": (447.6, 450.2), "mux2_swing": (449.9, 451.4),
    "buf_x1_tail_current": (296.4, 302.8), "latch_tail_current": (297.1, 301.9), "mux2_tail_current": (298.3, 303.6),
    "buf_x1_toggle": (10.0,), "latch_toggle": (6.0,), "mux2_rate": (8.0,),
    "kit_ucml_buf_x1_power": (372.5,), "kit_ucml_latch_power": (371.8,), "kit_ucml_mux2_power": (373.1,),
    "kit_ucml_buf_x1_delay": (21.3,), "kit_sg13g2_buf_1_delay": (67.4,),
    "kit_ucml_latch_delay": (85.2,), "kit_sg13g2_dlhq_1_delay": (135.6,),
    "kit_ucml_mux2_data_delay": (40.7,), "kit_sg13g2_mux2_1_data_delay": (78.9,),
    "kit_ucml_mux2_select_delay": (75.3,), "kit_sg13g2_mux2_1_select_delay": (72.1,),
    "kit_sg13g2_buf_1_power_1": (3.12,), "kit_sg13g2_buf_1_power_2": (6.27,), "kit_sg13g2_buf_1_power_4": (12.6,),
    "kit_sg13g2_dlhq_1_power_1": (8.41,), "kit_sg13g2_dlhq_1_power_2": (16.9,), "kit_sg13g2_dlhq_1_power_4": (33.7,),
    "kit_sg13g2_mux2_1_power_1": (5.05,), "kit_sg13g2_mux2_1_power_2": (10.2,), "kit_sg13g2_mux2_1_power_4": (20.3,),
    "kit_buf_x1_crossover": (118.0,), "kit_latch_crossover": (44.2,),
    "kit_ucml_mux2_rate": (8.0,), "kit_sg13g2_mux2_1_rate": (6.0,),
    "bias_vbn": (0.523,), "bias_tail_current": (301.2,),
}
RATIOS = {"kit_buf_x1_delay": ("kit_ucml_buf_x1_delay", "kit_sg13g2_buf_1_delay"),
          "kit_latch_delay": ("kit_ucml_latch_delay", "kit_sg13g2_dlhq_1_delay"),
          "kit_mux2_data_delay": ("kit_ucml_mux2_data_delay", "kit_sg13g2_mux2_1_data_delay"),
          "kit_mux2_select_delay": ("kit_ucml_mux2_select_delay", "kit_sg13g2_mux2_1_select_delay"),
          "kit_mux2_rate": ("kit_ucml_mux2_rate", "kit_sg13g2_mux2_1_rate")}


def scale(name, corner, load):
    if name.endswith("_delay"):
        return SLOWER[corner] * LOADS[load]
    if name.endswith(("_rate", "_toggle", "_crossover")):
        return 1 / SLOWER[corner]
    if name.startswith("kit_ucml_") and name.endswith("_power"):
        return 1.0 if SLOWER[corner] == 1.0 else 0.9
    if "_power_" in name:
        return LOADS[load]
    return 1.0


def values(name, corner, load):
    if name in RATIOS:
        top, bottom = RATIOS[name]
        return [round(values(top, corner, load)[0] / values(bottom, corner, load)[0], 5)]
    return [round(value * scale(name, corner, load), 4) for value in FIGURES[name]]


def main(out=HERE):
    rows = []
    for part in ("signoff/ucml.limits.toml", "signoff/ucml.toml"):
        with open(ROOT / part, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    with open(Path(out) / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for row in rows:
            name, unit = row["name"], row.get("unit", "")
            bars = [(word, row[key]) for word, key in (("least", "min"), ("most", "max")) if key in row]
            limits = ", ".join(f"at {word} {bar:.7g}" for word, bar in bars) or "no limit"
            about = (row.get("about") or name).replace("|", r"\|")
            found = []
            if name in FIGURES or name in RATIOS:
                loads = row.get("at", {}).get("cload", [None])
                for corner, load in itertools.product(row.get("corners") or SLOWER, loads):
                    where = corner + (f" cload={load}" if load else "")
                    found += [(value, where) for value in values(name, corner, load)]
            table.writerows([name, where, value, unit, "layout"] for value, where in found)
            stretch = " (stretch)" * bool(row.get("stretch"))
            if found:
                numbers = [value for value, _ in found]
                worst = min(found, key=lambda pair: min([sign * (pair[0] - bar) for sign, bar in
                                                         ((1, row.get("min")), (-1, row.get("max"))) if bar is not None], default=0))
                within = all(row.get("min", -1e99) <= value <= row.get("max", 1e99) for value in numbers)
                status = "measured" if limits == "no limit" else "met" if within else "missed"
                cells = [f"{worst[0]:.5g}", unit, worst[1], f"{min(numbers):.5g}", f"{max(numbers):.5g}", status + stretch]
            else:
                cells = ["", unit, "", "", "", "not measured" + stretch]
            lines.append("| " + " | ".join([about, limits, *cells]) + " |")
    (Path(out) / "table.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {Path(out) / 'values.csv'} and {Path(out) / 'table.md'}")


if __name__ == "__main__":
    main(*sys.argv[1:])
