import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = "alpha"

SHIFT_VOLTS = 0.01      # threshold step of one MOS
RESISTOR_STEP = 0.01    # relative step of one resistor body
READ_TIME = "6.655u"    # the fpn bench's bus read
# Source I is the PMOS with its gate on PBIAS and a channel end on D. In the extracted core it is
# found in tulca_core itself, as fingers with numbered names.
SOURCE_I = {"cells": ("tulca_azstage", "tulca_core"), "gate": "pbias", "end": "d"}
CELLS_ABOVE = ("tulca_core", "tulca_channel")
CHANNEL_PATH = "xchannel"
RESISTOR = "sky130_fd_pr__res_high_po"
DRAWN_RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_(\d)p(\d\d)")
HEAD = "sky130_fd_pr__res_generic_po_head"
COLUMNS = ("device", "model", "w", "l", "sigma", "unit", "response_mv", "contribution_uv", "part")
ERRORS = re.compile(r"(?i)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|singular matrix|no such command|is not a valid .* line, ignored|"
                    r"^undefined parameter|unable to open input file|could not find a valid|"
                    r"^too (few|many) parameters for subcircuit|no such vector|transient op|"
                    r"no such (device|parameter)|measure .* failed")


class Refusal(Exception):
    pass


def fail(message):
    print(f"{PROGRAM}: {message}", file=sys.stderr)
    sys.exit(1)


# NETLIST
def statements(text):
    """Logical lines with "+" continuations joined, and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise Refusal("a continuation line comes before any statement")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    return joined


def instance(words):
    """Name, nodes, model and parameters of an X line."""
    plain = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return plain[0], plain[1:-1], plain[-1], parameters


def number(parameters, key, name, default=None):
    if key not in parameters:
        if default is None:
            raise Refusal(f"{name} has no {key}")
        return default
    try:
        value = float(parameters[key])
    except ValueError:
        raise Refusal(f"{name} has {key}={parameters[key]}, not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise Refusal(f"{name} has {key}={parameters[key]}")
    return value


def subcircuits(text):
    """Each subcircuit's ports and statements, by lower-case name."""
    cells, name = {}, None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise Refusal(f"subcircuit {words[1]} starts inside {name}")
            name = words[1].lower()
            cells[name] = {"ports": words[2:], "body": []}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["body"].append(statement)
    return cells


def paths(cells):
    """Instance path below the bench of every cell under tulca_channel. A cell placed twice is refused,
    because one shift parameter would then move every copy."""
    found = {}

    def walk(cell, path):
        for statement in cells[cell]["body"]:
            words = statement.split()
            if words[0][0].lower() != "x":
                continue
            name, _, model, _ = instance(words)
            model = model.lower()
            if model in cells:
                if model in found:
                    raise Refusal(f"{model} is placed more than once below tulca_channel")
                found[model] = f"{path}.{name.lower()}"
                walk(model, found[model])

    if "tulca_channel" not in cells:
        raise Refusal("no tulca_channel subcircuit")
    walk("tulca_channel", CHANNEL_PATH)
    return found


def is_source_i(cell, kind, nodes):
    ends = {nodes[0].lower(), nodes[2].lower()}
    return (cell in SOURCE_I["cells"] and kind == "pmos" and nodes[1].lower() == SOURCE_I["gate"]
            and SOURCE_I["end"] in ends)


def devices(cells, placed):
    """Every MOS and res_high_po of the placed leaf cells, with its kind, sizes and flat path. The
    kit's resistors of a drawn width (res_high_po_0p35 and so on) wrap res_high_po as x0."""
    found = []
    for cell, path_of in placed.items():
        for statement in cells[cell]["body"]:
            words = statement.split()
            if words[0][0].lower() != "x":
                continue
            name, nodes, model, parameters = instance(words)
            model = model.lower()
            label = f"{cell}.{name.lower()}"
            path = f"{path_of}.{name.lower()}"
            if "m" in parameters:
                raise Refusal(f"{label} has m=, which shares one mismatch draw")
            if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
                if len(nodes) != 4:
                    raise Refusal(f"{label} has {len(nodes)} nodes, a MOS has 4")
                kind = "pmos" if "pfet" in model else "nmos"
            elif model == RESISTOR or DRAWN_RESISTOR.fullmatch(model):
                if len(nodes) != 3:
                    raise Refusal(f"{label} has {len(nodes)} nodes, res_high_po has 3")
                kind = "resistor"
                drawn = DRAWN_RESISTOR.fullmatch(model)
                if drawn:
                    if "w" in parameters:
                        raise Refusal(f"{label} has w= on {model}, whose width is in its name")
                    parameters["w"] = f"{drawn[1]}.{drawn[2]}"
                    path += ".x0"
            else:
                continue
            found.append({"device": label, "cell": cell, "name": name, "kind": kind, "model": model,
                          "w": number(parameters, "w", label), "l": number(parameters, "l", label),
                          "mult": number(parameters, "mult", label, 1.0), "path": path,
                          "source_i": is_source_i(cell, kind, nodes)})
    return found


def shifted_netlist(text, targets):
    """The netlist with a voltage source of {shift_N} in series with the gate of each target MOS.
    The source lowers an NMOS's gate and raises a PMOS's, so a positive step is a larger threshold."""
    by_cell = {}
    for index, device in enumerate(targets):
        if device["kind"] != "resistor":
            by_cell.setdefault(device["cell"], {})[device["name"].lower()] = (index, device)
    lines, cell, out = text.splitlines(), None, []
    pending = None
    for line in lines + [""]:
        if pending is not None and not line.lstrip().startswith("+"):
            out.extend(shifted_device(pending))
            pending = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        if pending is not None:
            pending[0].append(line)
            continue
        if cell in by_cell and words and words[0].lower() in by_cell[cell]:
            pending = ([line], *by_cell[cell][words[0].lower()])
            continue
        out.append(line)
    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def shifted_device(pending):
    lines, index, device = pending
    words = " ".join([lines[0]] + [line.lstrip()[1:] for line in lines[1:]]).split()
    gate = words[2]
    node = f"{device['name']}_shifted_gate"
    words[2] = node
    sign = "-" if device["kind"] == "nmos" else ""
    return [" ".join(words), f"vshift_{device['name']} {node} {gate} dc {{{sign}shift_{index}}}"]


def levels_above(text):
    """tulca_core and tulca_channel from cells/ where the netlist does not define them, without .include."""
    found = []
    for name in CELLS_ABOVE:
        if re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text):
            continue
        path = ROOT / "cells" / f"{name}.spice"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise Refusal(f"cannot read {path}: {error.strerror}") from None
        found.append((name, "\n".join(line for line in lines if not re.match(r"(?i)\s*\.include\s", line)) + "\n"))
    return found


# MISMATCH COEFFICIENTS
def kit_coefficients(header):
    """Mismatch coefficients from the models_global.spice that the corner's header includes."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise Refusal(f"cannot read {header}: {error.strerror}") from None
    match = re.search(r'(?im)^\s*\.include\s+"?([^"\s]*models_global\.spice)', text)
    if not match:
        raise Refusal(f"{header} does not include models_global.spice")
    try:
        models = Path(match[1]).read_text()
    except OSError as error:
        raise Refusal(f"cannot read {match[1]}: {error.strerror}") from None
    coefficients = {}
    for key, value in re.findall(r"(?m)^\+?\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", models):
        coefficients[key.lower()] = float(value)
    return coefficients


# The kit scales the threshold draw of some MOS models once more by a factor of W and L in their
# delvto, which matters for short and narrow switches (2.4 times for nfet_01v8 at 1/0.15).
FACTOR = re.compile(r"delvto\s*=\s*\{\s*swx_vth\s*\*\s*([-+*/().0-9eEwl ]+)\}")


def kit_factors(header):
    """W and L factors on the mismatch draw, by model, from the models_fet.spice that the header includes."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise Refusal(f"cannot read {header}: {error.strerror}") from None
    match = re.search(r'(?im)^\s*\.include\s+"?([^"\s]*models_fet\.spice)', text)
    if not match:
        raise Refusal(f"{header} does not include models_fet.spice")
    try:
        models = Path(match[1]).read_text()
    except OSError as error:
        raise Refusal(f"cannot read {match[1]}: {error.strerror}") from None
    factors = {}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", models):
        name = name.lower()
        draw = re.search(r"(?im)^\+\s*swx_vth\s*=\s*\{([^}]*)\}", body)
        scale = FACTOR.search(body)
        if draw and scale and f"sw_mm_vth0_{name}" in draw[1].lower():
            factors[name] = scale[1].strip()
    return factors


def factor(device, factors):
    expression = factors.get(device["model"])
    if expression is None or device["kind"] == "resistor":
        return 1.0
    try:
        value = eval(expression, {"__builtins__": {}}, {"w": device["w"], "l": device["l"]})
    except (ArithmeticError, NameError, SyntaxError) as error:
        raise Refusal(f"cannot evaluate the kit's factor {expression!r}: {error}") from None
    if not 0.5 < value < 5:
        raise Refusal(f"the kit's factor {expression!r} gives {value} for {device['device']}")
    return value


def sigma(device, coefficients, factors=None):
    """One sigma of the device's mismatch: V of threshold for a MOS, the fraction of the body for a resistor."""
    key = (f"sw_mm_vth0_{device['model']}" if device["kind"] != "resistor" else f"sw_mm_{RESISTOR}")
    if key not in coefficients:
        raise Refusal(f"no mismatch coefficient {key} in the kit")
    plain = coefficients[key] / math.sqrt(device["w"] * device["l"] * device["mult"])
    return plain * factor(device, factors or {})


# DECK
def deck(header, netlist, levels, vdd, targets):
    mos = [(index, device) for index, device in enumerate(targets) if device["kind"] != "resistor"]
    resistors = [(index, device) for index, device in enumerate(targets) if device["kind"] == "resistor"]
    shifts = " ".join(f"shift_{index}=0" for index, _ in mos)
    runs = []
    for index, _ in mos:
        runs += [f"alterparam shift_{index} = {SHIFT_VOLTS}", "reset", "tran 2n 6.8u 0 20n",
                 f"meas tran bus_{index} find v(bus) at={READ_TIME}", f"alterparam shift_{index} = 0"]
    for index, device in resistors:
        body = f"@r.{device['path']}.rbody[resistance]"
        head = f"@r.{device['path']}.rhead[resistance]"
        runs += ["reset", f"let body_{index} = {body}", f"let head_{index} = {head}",
                 f"print body_{index} head_{index}", f"alter {body} = body_{index} * {1 + RESISTOR_STEP}",
                 "tran 2n 6.8u 0 20n", f"meas tran bus_{index} find v(bus) at={READ_TIME}"]
    includes = "\n".join(f'.include "{level}"' for level in levels)
    params = f".param {shifts}\n" if shifts else ""
    body = "\n".join(runs)
    return f"""* TULCA alpha and FPN budget, one device stepped at a time
.include "{header}"
.include "{netlist}"
{includes}
.include "{ROOT / 'benches' / 'line.inc'}"
.include "{ROOT / 'benches' / 'channel.inc'}"
.param vdd={vdd}
{params}
.control
set num_threads=1
save bus
tran 2n 6.8u 0 20n
meas tran bus_nominal find v(bus) at={READ_TIME}
{body}
.endc
.end
"""


# RESULTS
def read_log(text, targets):
    """Bus readings and resistor values printed by the deck, by name. A missing or unreadable one is refused."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(bus_\w+|body_\d+|head_\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise Refusal(f"{match[1]} = {match[2]} does not parse") from None
        if not math.isfinite(value):
            raise Refusal(f"{match[1]} is not finite")
        if match[1] in values:
            raise Refusal(f"{match[1]} is printed twice")
        values[match[1]] = value
    needed = ["bus_nominal"]
    for index, device in enumerate(targets):
        needed.append(f"bus_{index}")
        if device["kind"] == "resistor":
            needed += [f"body_{index}", f"head_{index}"]
    for name in needed:
        if name not in values:
            raise Refusal(f"{name} is missing from the simulation log")
    return values


def budget(targets, values, coefficients, factors=None):
    """Each device's bus response to one step and its share of the dark-level sigma."""
    rows = []
    nominal = values["bus_nominal"]
    for index, device in enumerate(targets):
        response = values[f"bus_{index}"] - nominal
        spread = sigma(device, coefficients, factors)
        if device["kind"] == "resistor":
            body, head = values[f"body_{index}"], values[f"head_{index}"]
            if body <= 0 or head < 0:
                raise Refusal(f"{device['device']} has a body of {body} ohm and a head of {head} ohm")
            head_spread = coefficients.get(f"sw_mm_{HEAD}")
            if head_spread is None:
                raise Refusal(f"no mismatch coefficient sw_mm_{HEAD} in the kit")
            head_spread /= math.sqrt(device["w"] * device["mult"])
            ohms = math.hypot(spread * body, head_spread * head)
            contribution = abs(response) / (RESISTOR_STEP * body) * ohms
            unit, spread = "ohm", ohms
        else:
            contribution = abs(response) / SHIFT_VOLTS * spread
            unit = "V"
        rows.append({"device": device["device"], "model": device["model"], "w": device["w"], "l": device["l"],
                     "sigma": spread, "unit": unit, "response_mv": 1000 * response,
                     "contribution_uv": 1e6 * contribution, "part": "source_i" if device["source_i"] else "-"})
    return rows


def alpha_of(rows):
    """The bus step for the threshold step of every finger of source I together."""
    fingers = [row for row in rows if row["part"] == "source_i"]
    if not fingers:
        raise Refusal("source I (the PMOS on PBIAS and D) is not among the devices")
    return abs(sum(row["response_mv"] for row in fingers)) / (1000 * SHIFT_VOLTS)


def total_uv(rows):
    return math.sqrt(sum(row["contribution_uv"] ** 2 for row in rows))


def write_data(path, rows):
    lines = [" ".join(COLUMNS)]
    for row in rows:
        lines.append(" ".join(f"{row[column]:.6g}" if isinstance(row[column], float) else str(row[column])
                              for column in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def read_data(path):
    """Rows of an alpha.dat file. Any fault is refused."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise Refusal(f"{path} does not start with the header {' '.join(COLUMNS)}")
    rows = []
    for number_, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise Refusal(f"{path} line {number_} has {len(fields)} fields, the header has {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for column in ("w", "l", "sigma", "response_mv", "contribution_uv"):
            try:
                row[column] = float(row[column])
            except ValueError:
                raise Refusal(f"{path} line {number_} has a {column} that does not parse") from None
            if not math.isfinite(row[column]):
                raise Refusal(f"{path} line {number_} has a {column} that is not finite")
        if row["contribution_uv"] < 0 or row["sigma"] <= 0:
            raise Refusal(f"{path} line {number_} has a negative contribution or no sigma")
        if row["part"] not in ("source_i", "-"):
            raise Refusal(f"{path} line {number_} has the part {row['part']}, not source_i or -")
        rows.append(row)
    if not rows:
        raise Refusal(f"{path} holds no device")
    return rows


# TABLE
def table(corners, command, smallest_share=0.005):
    """The markdown record of alpha and the budget at each corner, from (corner, rows) pairs."""
    out = [
        "# Alpha and FPN budget",
        "",
        f"This file is generated by `{command}`. Do not edit it by hand.",
        "",
        "Each MOS threshold in the channel is raised by 10 mV on a copy of the schematic netlist, "
        "by a source in series with its gate, and each res_high_po body by 1 %, one device at a time. "
        "The dark bus is read as in the fpn bench (code 32, one line). "
        "Alpha is the fraction of the threshold step of source I (tulca_azstage xsource) that reaches the bus. "
        "A device's sigma at the bus is its response times its mismatch sigma from the kit "
        "(threshold for a MOS, body and head for a resistor). "
        "The budget is their root sum of squares, a linear estimate to set beside the fpn row's 40 seeds. "
        "These are schematic figures.",
        "",
        "| Corner | Alpha | Budget, root sum of squares (mV rms) |",
        "|---|---|---|",
    ]
    for corner, rows in corners:
        out.append(f"| {corner} | {alpha_of(rows):.3f} | {total_uv(rows) / 1000:.3f} |")
    out += ["", "By block, sigma at the bus in uV rms and share of the variance:", "",
            "| Block | " + " | ".join(corner for corner, _ in corners) + " |",
            "|---|" + "---|" * len(corners)]
    blocks = sorted({row["device"].split(".")[0] for _, rows in corners for row in rows})
    for block in blocks:
        cells = []
        for _, rows in corners:
            variance = sum(row["contribution_uv"] ** 2 for row in rows if row["device"].split(".")[0] == block)
            total = total_uv(rows) ** 2
            cells.append(f"{math.sqrt(variance):.0f} ({100 * variance / total if total > 0 else 0:.0f} %)")
        out.append(f"| {block} | " + " | ".join(cells) + " |")
    for corner, rows in corners:
        total = total_uv(rows) ** 2
        ranked = sorted(rows, key=lambda row: row["contribution_uv"], reverse=True)
        shown = [row for row in ranked if total > 0 and row["contribution_uv"] ** 2 / total >= smallest_share]
        rest = ranked[len(shown):]
        out += ["", f"## {corner}", "",
                "| Device | Model | W/L (um) | Sigma | Bus step (mV) | Sigma at the bus (uV) | Share |",
                "|---|---|---|---|---|---|---|"]
        for row in shown:
            if row["unit"] == "V":
                spread, step = f"{1000 * row['sigma']:.2f} mV", "10 mV"
            else:
                spread, step = f"{row['sigma']:.3g} ohm", "1 %"
            share = 100 * row["contribution_uv"] ** 2 / total
            out.append(f"| {row['device']} | {row['model'].removeprefix('sky130_fd_pr__')} | "
                       f"{row['w']:g}/{row['l']:g} | {spread} | {row['response_mv']:+.4f} per {step} | "
                       f"{row['contribution_uv']:.1f} | {share:.1f} % |")
        if rest:
            rest_uv = math.sqrt(sum(row["contribution_uv"] ** 2 for row in rest))
            share = 100 * rest_uv ** 2 / total if total > 0 else 0
            out.append(f"| {len(rest)} others | | | | | {rest_uv:.1f} | {share:.1f} % |")
    return "\n".join(out) + "\n"


# COMMANDS
def measure():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise Refusal(f"{name} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = netlist.read_text()
    except ValueError:
        raise Refusal(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']}") from None
    except OSError as error:
        raise Refusal(f"cannot read {netlist}: {error.strerror}") from None
    if not shutil.which("ngspice"):
        raise Refusal("ngspice not found")
    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    run = run.resolve()

    # NETLIST COPY
    above = levels_above(text)
    cells = subcircuits(text + "".join(level for _, level in above))
    targets = devices(cells, paths(cells))
    coefficients = kit_coefficients(header)
    factors = kit_factors(header)
    for device in targets:
        sigma(device, coefficients, factors)
    (run / "cells_shifted.spice").write_text(shifted_netlist(text, targets))
    levels = []
    for name, level in above:
        (run / f"{name}.spice").write_text(level)
        levels.append(run / f"{name}.spice")
    (run / "alpha.sp").write_text(deck(header, run / "cells_shifted.spice", levels, vdd, targets))
    mos = sum(device["kind"] != "resistor" for device in targets)
    print(f"{PROGRAM}: {mos} MOS and {len(targets) - mos} resistors, one line each", file=sys.stderr)

    # RUN
    with open(run / "alpha.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "alpha.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise Refusal(f"ngspice exited with {status} (see {run}/alpha.log)")
    log = (run / "alpha.log").read_text()
    errors = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if errors:
        raise Refusal(f"ngspice reported {errors[0]!r} (see {run}/alpha.log)")

    # RESULTS
    rows = budget(targets, read_log(log, targets), coefficients, factors)
    write_data(run / "alpha.dat", rows)
    print(f"alpha = {alpha_of(rows):.4g}")
    print(f"budget_mv = {total_uv(rows) / 1000:.4g}")


def record(output, directories, command):
    corners = []
    for directory in directories:
        corner = Path(directory).name
        corners.append((corner, read_data(Path(directory) / "alpha.dat")))
    Path(output).write_text(table(corners, command))


def main(arguments):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--table", metavar="OUTPUT", help="write the markdown record of the run folders given")
    parser.add_argument("--command", default="make alpha", help="the command named in the record")
    parser.add_argument("folders", nargs="*", help="run folders, one a corner, named after the corner")
    options = parser.parse_args(arguments)
    try:
        if options.table:
            if not options.folders:
                raise Refusal("--table needs at least one run folder")
            record(options.table, options.folders, options.command)
        else:
            if options.folders:
                raise Refusal("run folders are only read with --table")
            measure()
    except Refusal as refusal:
        fail(str(refusal))


if __name__ == "__main__":
    main(sys.argv[1:])
