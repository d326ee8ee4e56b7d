# Verilog specify blocks from the typical library
import argparse
import re
import sys
from pathlib import Path

from . import CharacteriseError
from .libread import lookup, read, table

COMMAND = "make lib (python -m ucml.characterise.verilog)"
REFERENCE = ("ucml_buf_x1", "A", "Y")
TIMESCALE = "`timescale 1ps/1ps"
PS = 1000.0


# Take the operating point of a ucml_buf_x1 output that drives one ucml_buf_x1
def fanout_point(library):
    name, input_pin, output_pin = REFERENCE
    cell = library.child("cell", name)
    load = float(cell.child("pin", input_pin).attributes["capacitance"])
    (timing,) = [entry for entry in cell.child("pin", output_pin).children("timing")
                 if entry.attributes.get("related_pin") == input_pin]
    rise = table(library, timing.one("rise_transition"))
    fall = table(library, timing.one("fall_transition"))
    slew = rise[0][len(rise[0]) // 2]
    for _ in range(8):
        slew = max(lookup(*rise, slew, load), lookup(*fall, slew, load))
    return slew, load


def _ps(value):
    return int(round(value * PS))


# Write the specify lines of one cell at the fan-out point
def specify(library, name, slew, load):
    cell = library.child("cell", name)
    lines = []
    setup = hold = width = None
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            related = timing.attributes["related_pin"]
            if kind in ("combinational", "rising_edge"):
                rise = lookup(*table(library, timing.one("cell_rise")), slew, load)
                fall = lookup(*table(library, timing.one("cell_fall")), slew, load)
                if kind == "rising_edge":
                    data = cell.children("latch")[0].attributes["data_in"] if cell.children("latch") else related
                    path = f"(posedge {related} => ({pin.args[0]} : {data}))"
                else:
                    path = f"({related} => {pin.args[0]})"
                lines.append(f"    {path} = ({_ps(rise)}, {_ps(fall)});")
            elif kind in ("setup_falling", "hold_falling"):
                value = max(lookup(*table(library, timing.one(sense)), slew, slew)
                            for sense in ("rise_constraint", "fall_constraint"))
                if kind == "setup_falling":
                    setup = (pin.args[0], related, value)
                else:
                    hold = (pin.args[0], related, value)
            elif kind == "min_pulse_width":
                width = (related, lookup(*table(library, timing.one("rise_constraint")), slew))
    if setup or hold:
        if not (setup and hold) or setup[:2] != hold[:2]:
            raise CharacteriseError(f"{name}: a setup without its hold")
        lines.append(f"    $setuphold(negedge {setup[1]}, {setup[0]}, {_ps(setup[2])}, {_ps(hold[2])});")
    if width:
        # Yosys stops on $width, so the least pulse width stays in the Liberty only
        lines.append(f"    // least {width[0]} pulse width {_ps(width[1])} ps, in the Liberty only")
    return lines


# Replace the timescale and the specify block of a hand-written model
def rewrite(text, lines, source):
    text = "\n".join(line for line in text.splitlines() if not line.startswith("`timescale")) + "\n"
    text = re.sub(r"\n  // specify block .*?endspecify\n", "\n", text, flags=re.S)
    if "endmodule" not in text:
        raise CharacteriseError("no endmodule")
    if lines:
        block = (f"\n  // specify block written by {COMMAND} from {source}\n  specify\n"
                 + "\n".join(lines) + "\n  endspecify\n")
        head, tail = text.rsplit("endmodule", 1)
        text = head.rstrip("\n") + "\n" + block + "endmodule" + tail
    return f"{TIMESCALE}\n{text}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.characterise.verilog")
    parser.add_argument("--lib", default="build/lib/ucml_typ_1p20V_25C.lib")
    parser.add_argument("--verilog", default="verilog")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    try:
        library = read(args.lib)
        slew, load = fanout_point(library)
        print(f"specify at {slew * PS:.1f} ps and {load * 1000:.1f} fF (a ucml_buf_x1 driving one)")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        names = [cell.args[0] for cell in library.children("cell")]
        models = sorted(Path(args.verilog).glob("*.v"))
        if not models:
            raise CharacteriseError(f"{args.verilog}: no Verilog models")
        for path in models:
            lines = specify(library, path.stem, slew, load) if path.stem in names else []
            (out / path.name).write_text(rewrite(path.read_text(), lines, Path(args.lib).stem))
            print(f"wrote {out / path.name}: {len(lines)} specify lines")
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
