# Views in a design
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..characterise import CharacteriseError, read_config
from ..characterise.libread import read, table

CONFIG = Path("signoff/ucml.toml")
NETLIST = Path("tests/cases/ucml_ser2.v")
TOP = "ucml_ser2"
MODELS = Path("verilog")
OUT = Path("build/views")
STA_VERSION = "3.1.0"
TIMEOUT_S = 120

PERIOD_NS = 0.5
# Wiring on every net, the 5 fF on each side of a net that the trial of the slice used
WIRE_PF = 0.010
TRUE_INPUTS = ("D0", "D1", "CKI")
COMPLEMENT_INPUTS = ("D0_N", "D1_N", "CKI_N")

# Warnings of check_setup that the slice is allowed, with their pins and reasons
EXPECTED = {
    ("There are 2 output ports missing set_output_delay.", ("Y", "Y_N")):
        "Y and Y_N leave the slice for a receiver that is not part of it, so no capturing edge is defined for them",
    ("There are 2 unconstrained endpoints.", ("Y", "Y_N")):
        "the same two outputs, which have no output delay",
}

NUMBER = r"-?\d+\.\d+"
PATH_ROW = re.compile(rf"^\s+(?:{NUMBER}\s+)?{NUMBER}(?: [\^v])?\s+\S.*$")
BORROW_ROW = re.compile(rf"^\S.*\s{NUMBER}$")
SLACK = re.compile(rf"^\s+({NUMBER})\s+slack \((MET|VIOLATED)\)$")
CHECK_ROW = re.compile(rf"^(\S+(?: \((?:high|low)\))?)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
WARNING_HEAD = re.compile(r"^Warning: (There (?:is|are) (\d+) .+\.)$")
SECTIONS = ("check_setup", "report_checks", "violators", "worst", "end")
CHECK_TABLES = {"Slew": "slew", "Cap": "capacitance", "Width": "pulse width"}


class DesignError(Exception):
    """A view, tool or report that the design run cannot use or that fails; the run fails."""


def say(text):
    print(text, flush=True)


# Liberty files of the signoff corners
def corner_libraries(config=CONFIG):
    path = Path(config)
    try:
        merged = read_config(path)
    except CharacteriseError as error:
        raise DesignError(str(error)) from None
    root = path.resolve().parent.parent
    found = [root / name for corner in merged.get("corner", []) for name in corner.get("lib", [])]
    if not found:
        raise DesignError(f"{path}: no corner names a Liberty file")
    return found


def library(path):
    try:
        return read(path)
    except CharacteriseError as error:
        raise DesignError(str(error)) from None


def corner_name(library_name):
    return library_name.removeprefix("ucml_")


# Limits

def positive(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0 else None


# Pins that need a limit: outputs with a table, and every input that a table names, with its partner
def limited_pins(cell, library_name):
    pins = {name: group for group in cell.children("pin") for name in group.args}
    name = f"library {library_name} cell {cell.args[0]}"
    outputs, inputs = [], []
    for pin, group in pins.items():
        timings = group.children("timing")
        if not timings:
            continue
        direction = group.attributes.get("direction")
        if direction == "output":
            outputs.append(pin)
        elif direction == "input":
            inputs.append(pin)
        else:
            raise DesignError(f"{name} pin {pin} has timing tables but direction {direction}")
        for timing in timings:
            for related in timing.attributes.get("related_pin", "").split():
                if related not in pins:
                    raise DesignError(f"{name} pin {pin}: related pin {related} is no pin of the cell")
                if pins[related].attributes.get("direction") == "input":
                    inputs.append(related)
    inputs += [f"{pin}_N" for pin in inputs if not pin.endswith("_N") and f"{pin}_N" in pins]
    return {pin: pins[pin] for pin in outputs}, {pin: pins[pin] for pin in dict.fromkeys(inputs)}


# Top of each index that a pin's tables hold: the slews of its own and related pins, and the loads of an output
def index_tops(library, cell):
    templates = {group.args[0]: group for group in
                 library.children("lu_table_template") + library.children("power_lut_template") if group.args}
    tops = {}

    def keep(pin, attribute, value):
        key = (pin, attribute)
        tops[key] = min(value, tops.get(key, value))

    for group in cell.children("pin"):
        owner = group.args[0]
        for timing in group.children("timing"):
            related = timing.attributes.get("related_pin", "").split()
            for values in timing.groups:
                template = templates.get(values.args[0]) if values.args else None
                if template is None:
                    continue
                try:
                    first, second, _ = table(library, values)
                except CharacteriseError as error:
                    raise DesignError(f"library {library.args[0]} cell {cell.args[0]} pin {owner}: {error}") from None
                for variable, index in (("variable_1", first), ("variable_2", second)):
                    kind = template.attributes.get(variable)
                    if kind in ("input_net_transition", "related_pin_transition"):
                        for pin in related:
                            keep(pin, "max_transition", index[-1])
                    elif kind == "constrained_pin_transition":
                        keep(owner, "max_transition", index[-1])
                    elif kind == "total_output_net_capacitance":
                        keep(owner, "max_capacitance", index[-1])
    for (pin, attribute), value in list(tops.items()):
        partner = f"{pin}_N"
        if attribute == "max_transition" and not pin.endswith("_N"):
            keep(partner, attribute, value)
    return tops


def check_limits(library):
    name = library.args[0]
    missing, counts = [], {"max_transition": 0, "max_capacitance": 0}
    for cell in library.children("cell"):
        outputs, inputs = limited_pins(cell, name)
        tops = index_tops(library, cell)
        for attribute, pins in (("max_capacitance", outputs), ("max_transition", inputs)):
            for pin, group in pins.items():
                value = positive(group.attributes.get(attribute, ""))
                top = tops.get((pin, attribute))
                if value is None:
                    missing.append(f"library {name} cell {cell.args[0]} pin {pin} has no positive {attribute}")
                elif top is None:
                    missing.append(f"library {name} cell {cell.args[0]} pin {pin}: no table bounds its {attribute}")
                elif value > top * (1 + 1e-9):
                    missing.append(f"library {name} cell {cell.args[0]} pin {pin}: {attribute} {value:g} "
                                   f"lies past the top {top:g} of its tables")
                else:
                    counts[attribute] += 1
    if missing:
        raise DesignError("; ".join(missing))
    return counts


def check_units(library):
    name = library.args[0]
    if library.attributes.get("time_unit") != "1ns":
        raise DesignError(f"library {name}: time unit {library.attributes.get('time_unit')}, the constraints are in 1ns")
    if library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise DesignError(f"library {name}: capacitive load unit {library.attributes.get('capacitive_load_unit')}, "
                          "the constraints are in 1 pf")


# Tools

def tool(name):
    found = shutil.which(name)
    if found is None:
        raise DesignError(f"{name} not found on the PATH")
    return found


def run(command, folder, log, timeout):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DesignError(f"{Path(command[0]).name} took longer than {timeout} s in {folder}") from None
    except OSError as error:
        raise DesignError(f"{command[0]} does not run: {error}") from None
    (folder / log).write_text(done.stdout)
    return done.returncode, done.stdout.splitlines()


def sta_version(sta, out, timeout):
    out.mkdir(parents=True, exist_ok=True)
    code, lines = run([sta, "-version"], out, "sta_version.log", timeout)
    version = "\n".join(lines).strip()
    if code != 0 or version != STA_VERSION:
        raise DesignError(f"{sta} -version gives {version!r}, and the report reader is written for OpenSTA {STA_VERSION}")
    return version


# Yosys

def yosys_script(models, netlist, top):
    files = " ".join(f'"{path}"' for path in models)
    return "\n".join([
        f"# {top} against the cell models",
        f"read_verilog -lib {files}",
        "write_json models.json",
        f'read_verilog "{netlist}"',
        f"hierarchy -check -top {top}",
        "check -assert",
        "write_json design.json",
        "",
    ])


def model_ports(folder):
    modules = json.loads((folder / "models.json").read_text())["modules"]
    return {name: {port: value["direction"] for port, value in module["ports"].items()}
            for name, module in modules.items()}


def cell_count(folder, top):
    modules = json.loads((folder / "design.json").read_text())["modules"]
    if top not in modules:
        raise DesignError(f"Yosys wrote no module {top}")
    counts = {}
    for cell in modules[top]["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def run_yosys(yosys, models, netlist, top, out, timeout):
    folder = out / "yosys"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.ys").write_text(yosys_script(models, netlist, top))
    code, lines = run([yosys, "-q", "-s", "design.ys"], folder, "yosys.log", timeout)
    problems = [line.strip() for line in lines if line.strip()]
    if code != 0 or problems:
        raise DesignError(f"Yosys on {netlist} (exit {code}): " + " | ".join(problems or ["no message"]))
    counts = cell_count(folder, top)
    say(f"Yosys: hierarchy -check -top {top} and check -assert passed, " + ", ".join(f"{number} {cell}" for cell, number in sorted(counts.items())))
    return model_ports(folder)


# Every model must have a Liberty cell with the same pins in the same directions, and the reverse
def compare_pins(ports, library):
    name = library.args[0]
    cells = {cell.args[0]: {pin: group.attributes.get("direction") for group in cell.children("pin") for pin in group.args}
             for cell in library.children("cell")}
    differences = []
    for model in sorted(set(ports) | set(cells)):
        if model not in cells:
            differences.append(f"library {name} has no cell {model}")
        elif model not in ports:
            differences.append(f"library {name} has cell {model}, which no model in the model folder defines")
        elif ports[model] != cells[model]:
            for pin in sorted(set(ports[model]) | set(cells[model])):
                if ports[model].get(pin) != cells[model].get(pin):
                    differences.append(f"cell {model} pin {pin} is {ports[model].get(pin, 'absent')} in the model "
                                       f"and {cells[model].get(pin, 'absent')} in library {name}")
    if differences:
        raise DesignError("; ".join(differences))


# OpenSTA

def sta_script(corner, library_path, netlist, top, loads):
    lines = [
        f"# {top} at {corner}",
        f"read_liberty {{{library_path}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {top}",
        "",
        "# Clock and its complement",
        f"create_clock -name CKI -period {PERIOD_NS} [get_ports CKI]",
        "set_propagated_clock [all_clocks]",
        "set_input_delay 0 -clock CKI [get_ports CKI_N]",
        "set_input_delay 0 -clock CKI -clock_fall -add_delay [get_ports CKI_N]",
        "",
        "# Data half a period before the closing edge of their latch",
        "set_input_delay 0 -clock CKI [get_ports {D0 D0_N}]",
        "set_input_delay 0 -clock CKI -clock_fall [get_ports {D1 D1_N}]",
        "",
        "# IREF carries a steady reference current",
        "set_case_analysis 0 [get_ports IREF]",
        "",
        "# Drive, load and wiring",
        f"set_driving_cell -lib_cell ucml_buf_x1 -pin Y [get_ports {{{' '.join(TRUE_INPUTS)}}}]",
        f"set_driving_cell -lib_cell ucml_buf_x1 -pin Y_N [get_ports {{{' '.join(COMPLEMENT_INPUTS)}}}]",
    ]
    for port, pin in (("Y", "A"), ("Y_N", "A_N")):
        if port in loads:
            lines.append(f"set_load -pin_load {loads[port]} [get_ports {port}]")
        else:
            lines.append(f"set_load -pin_load [get_property [get_lib_pins ucml_buf_x1/{pin}] capacitance] [get_ports {port}]")
    lines += [
        f"set_load {WIRE_PF} [get_nets *]",
        "",
        "# Reports",
        'puts "== check_setup"',
        "check_setup -verbose",
        'puts "== report_checks"',
        "report_checks -path_delay min_max -digits 4",
        'puts "== violators"',
        "report_check_types -max_slew -max_capacitance -min_pulse_width -violators -digits 4",
        'puts "== worst"',
        "report_check_types -max_slew -max_capacitance -min_pulse_width -digits 4",
        'puts "== end"',
        "",
    ]
    return "\n".join(lines)


# Split the output at the section markers, which must all come once and in order
def sections(lines):
    found = {"read": []}
    current = "read"
    for line in lines:
        if line.startswith("== "):
            name = line[3:].strip()
            expected = SECTIONS[len(found) - 1] if len(found) - 1 < len(SECTIONS) else None
            if name != expected:
                raise DesignError(f"section {name!r} where {expected!r} was due")
            found[name] = []
            current = name
        else:
            found[current].append(line)
    absent = [name for name in SECTIONS if name not in found]
    if absent:
        raise DesignError(f"no {absent[0]} section in the OpenSTA output")
    if any(line.strip() for line in found["end"]):
        raise DesignError(f"output after the last report: {next(line for line in found['end'] if line.strip())}")
    return found


def quiet(lines, what):
    for line in lines:
        if line.strip():
            raise DesignError(f"{what}: {line.strip()}")


# Warning blocks of check_setup, each a head line and its indented pins; a warning off the expected list fails
def read_check_setup(lines):
    blocks = []
    for line in lines:
        if not line.strip():
            continue
        head = WARNING_HEAD.match(line)
        if head:
            blocks.append((head.group(1), int(head.group(2)), []))
        elif line.startswith("  ") and blocks and len(line.split()) == 1:
            blocks[-1][2].append(line.strip())
        else:
            raise DesignError(f"check_setup: {line.strip()}")
    accepted = []
    for text, count, pins in blocks:
        if len(pins) != count:
            raise DesignError(f"check_setup: {text} lists {len(pins)} pins")
        reason = EXPECTED.get((text, tuple(pins)))
        if reason is None:
            raise DesignError(f"check_setup: {text} {' '.join(pins)}")
        accepted.append(f"{text} {' '.join(pins)} ({reason})")
    return accepted


# Slack of every path in report_checks, by path type
def read_paths(lines):
    slacks = {"min": [], "max": []}
    path_type = None
    borrowing = False
    for line in lines:
        text = line.strip()
        if text.startswith(("Warning", "Error")):
            raise DesignError(f"report_checks: {text}")
        if not text or re.fullmatch(r"-+", text) or re.fullmatch(r"Delay\s+Time\s+Description", text):
            continue
        if text.startswith("Startpoint: "):
            if path_type is not None:
                raise DesignError("report_checks: a path without a slack")
            path_type = ""
            borrowing = False
        elif re.fullmatch(r"(Endpoint|Path Group): \S.*", text):
            continue
        elif found := re.fullmatch(r"Path Type: (min|max)", text):
            path_type = found.group(1)
        elif found := SLACK.match(line):
            if not path_type:
                raise DesignError("report_checks: a slack outside a path")
            slacks[path_type].append((float(found.group(1)), found.group(2)))
            path_type = None
        elif text == "Time Borrowing Information" and path_type is None:
            borrowing = True
        elif PATH_ROW.match(line) and path_type is not None or BORROW_ROW.match(line) and borrowing:
            continue
        else:
            raise DesignError(f"report_checks: {text}")
    if path_type is not None:
        raise DesignError("report_checks: a path without a slack")
    for kind, check in (("max", "setup"), ("min", "hold")):
        if not slacks[kind]:
            raise DesignError(f"report_checks: no {check} path")
    return slacks


def worst_slack(slacks):
    return min(value for value, _ in slacks)


# Rows of report_check_types, by table
def read_check_types(lines, what):
    tables = {}
    current = None
    for line in lines:
        text = line.strip()
        if not text or re.fullmatch(r"-+", text) or text in ("max slew", "max capacitance") \
                or re.fullmatch(r"Required\s+Actual", text):
            continue
        if header := re.fullmatch(r"Pin\s+(?:Limit\s+(Slew|Cap)|Width\s+(Width))\s+Slack", text):
            current = CHECK_TABLES[header.group(1) or header.group(2)]
            tables[current] = []
        elif (row := CHECK_ROW.match(text)) and current:
            pin, first, second, slack, verdict = row.groups()
            tables[current].append((pin, float(first), float(second), float(slack), verdict))
        else:
            raise DesignError(f"{what}: {text}")
    return tables


def worst_row(rows):
    return min(rows, key=lambda row: row[3])


def judge(corner, lines):
    found = sections(lines)
    quiet(found["read"], f"{corner}: reading the views")
    for line in read_check_setup(found["check_setup"]):
        say(f"{corner}: expected warning {line}")

    slacks = read_paths(found["report_checks"])
    setup, hold = worst_slack(slacks["max"]), worst_slack(slacks["min"])
    say(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")

    violators = read_check_types(found["violators"], f"{corner}: report_check_types -violators")
    listed = [f"{table} {row[0]} {row[2]:.4f} against its limit {row[1]:.4f}" for table, rows in violators.items() for row in rows]
    if listed:
        raise DesignError(f"{corner}: violators: " + "; ".join(listed))

    worst = read_check_types(found["worst"], f"{corner}: report_check_types")
    for table in CHECK_TABLES.values():
        if not worst.get(table):
            raise DesignError(f"{corner}: report_check_types gives no {table} row")
    slew, load, width = (worst_row(worst[table]) for table in ("slew", "capacitance", "pulse width"))
    say(f"{corner}: greatest slew against its limit {slew[2]:.4f} ns at {slew[0]}, limit {slew[1]:.4f} ns")
    say(f"{corner}: greatest load against its limit {load[2]:.4f} pF at {load[0]}, limit {load[1]:.4f} pF")
    say(f"{corner}: least pulse width slack {width[3]:.4f} ns at {width[0]}, {width[2]:.4f} ns against {width[1]:.4f} ns")

    failures = [f"{kind} slack {value:.4f} ns" for kind, value in (("setup", setup), ("hold", hold)) if value < 0]
    failures += [f"{kind} path {verdict}" for kind in slacks for _, verdict in slacks[kind] if verdict != "MET"]
    failures += [f"{table} {row[0]} {row[4]}" for table, rows in worst.items() for row in rows if row[4] != "MET"]
    if failures:
        raise DesignError(f"{corner}: " + "; ".join(failures))
    return {"setup": setup, "hold": hold, "slew": slew, "capacitance": load, "pulse width": width}


def run_sta(sta, library_path, corner, netlist, top, loads, out, timeout):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.tcl").write_text(sta_script(corner, library_path, netlist, top, loads))
    code, lines = run([sta, "-no_init", "-no_splash", "-exit", "design.tcl"], folder, "sta.log", timeout)
    if code != 0:
        problem = next((line for line in lines if line.startswith("Error")), lines[-1] if lines else "no output")
        raise DesignError(f"{corner}: OpenSTA exit {code}: {problem}")
    say(f"{corner}: OpenSTA ran {folder / 'design.tcl'}")
    return judge(corner, lines)


def parse_loads(items):
    loads = {}
    for item in items:
        port, _, value = item.partition("=")
        if port not in ("Y", "Y_N") or positive(value) is None:
            raise DesignError(f"--load {item}: give Y=PF or Y_N=PF with a positive load in pF")
        loads[port] = value
    return loads


def design(args):
    start = time.monotonic()
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise DesignError(f"{args.netlist}: no such netlist")
    models = sorted(Path(args.models).resolve().glob("*.v"))
    if not models:
        raise DesignError(f"{args.models}: no Verilog models")
    paths = [Path(path).resolve() for path in args.lib] if args.lib else corner_libraries(args.config)
    loads = parse_loads(args.load)
    out = Path(args.out).resolve()
    yosys, sta = tool(args.yosys), tool(args.sta)
    say(f"OpenSTA {sta_version(sta, out, args.timeout)}, {netlist} with {len(models)} models from {args.models}")

    # Read the libraries and check their units and limits
    libraries = {}
    for path in paths:
        found = library(path)
        corner = corner_name(found.args[0])
        if corner in libraries:
            raise DesignError(f"{path}: a second library for corner {corner}")
        check_units(found)
        counts = check_limits(found)
        say(f"{corner}: max_transition on {counts['max_transition']} input pins and "
            f"max_capacitance on {counts['max_capacitance']} output pins of {path}")
        libraries[corner] = (path, found)

    # Read the netlist against the models, then the models against every library
    ports = run_yosys(yosys, models, netlist, args.top, out, args.timeout)
    for corner, (path, found) in libraries.items():
        compare_pins(ports, found)
        say(f"{corner}: the {len(ports)} models and the library agree pin for pin")

    # Time the design at every corner
    results = {corner: run_sta(sta, path, corner, netlist, args.top, loads, out, args.timeout)
               for corner, (path, _) in libraries.items()}
    say(f"design {args.top} passed at {', '.join(results)} in {time.monotonic() - start:.1f} s")
    return results


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.views.design")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--models", default=str(MODELS), help="folder of the Verilog cell models")
    parser.add_argument("--lib", action="append", default=[], help="Liberty file, once for each corner; "
                        "the libraries of the corners of --config by default")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default=str(OUT), help="folder for the run folders")
    parser.add_argument("--load", action="append", default=[], metavar="PORT=PF",
                        help="pin load on Y or Y_N in place of one ucml_buf_x1 input")
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds for each tool run")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        design(args)
    except DesignError as error:
        print(f"FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
