import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in ("tulca_channel.sv", "tulca_line.sv", "tulca_ramp_tb.sv")]
ERRORS = re.compile(r"(?i)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|singular matrix|no such command|is not a valid .* line, ignored|"
                    r"^undefined parameter|unable to open input file|could not find a valid|"
                    r"^too (few|many) parameters for subcircuit|no such vector|transient op|failed")
CURRENTS = [5e-9 * point for point in range(21)]
# A, two lines between and beyond the ramp's points: the second gives the pixel's charge curve
LINE_CURRENTS = (2.5e-9, 130e-9)
BUS_FARADS = 2e-12
GAIN_SWING = 0.3            # V, the gain is fitted up to this swing
G = "xchannel.xcore.g"
VS = "xchannel.xcore.vs"
COUT = "xchannel.xcore.cout"
VCLAMP = "xchannel.xcore.vclamp"
PBIAS = "xchannel.xcore.pbias"


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"model: {message}", file=sys.stderr)


# RECORDS
# Every block deck echoes "name index value" lines into one file. A record that is missing,
# repeated or not a number fails the bench.
def read_records(path, expected):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    records = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            fail(f"{path} has a line that does not parse: {line!r}")
        try:
            key, value = (words[0], int(words[1])), float(words[2])
        except ValueError:
            fail(f"{path} has a line that does not parse: {line!r}")
        if not math.isfinite(value):
            fail(f"{path} holds {value} for {words[0]} {words[1]}")
        if key in records:
            fail(f"{path} holds {words[0]} {words[1]} twice")
        records[key] = value
    missing = [f"{name} {index}" for name, index in expected if (name, index) not in records]
    if missing:
        fail(f"{path} lacks {', '.join(missing[:3])}")
    return records


def read_table(path, columns):
    """Columns of a wrdata file with vector names, as lists of floats."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        fail(f"{path} has {max(len(lines) - 1, 0)} rows")
    header = [name.lower() for name in lines[0]]
    found = {}
    for column in columns:
        if header.count(column) != 1:
            fail(f"{path} has no single column {column}")
        found[column] = header.index(column)
    table = {column: [] for column in columns}
    for row in lines[1:]:
        if len(row) != len(header):
            fail(f"{path} has a row that does not parse: {' '.join(row)!r}")
        for column, index in found.items():
            try:
                table[column].append(float(row[index]))
            except ValueError:
                fail(f"{path} has a row that does not parse: {' '.join(row)!r}")
    return table


def slope(points, top):
    """Least-squares slope of (x, y) points with x at or below top."""
    chosen = [(x, y) for x, y in points if x <= top]
    if len(chosen) < 3:
        fail(f"only {len(chosen)} ramp points lie within {1e3 * top:g} mV of swing")
    mean_x = sum(x for x, _ in chosen) / len(chosen)
    mean_y = sum(y for _, y in chosen) / len(chosen)
    spread = sum((x - mean_x) ** 2 for x, _ in chosen)
    if spread <= 0:
        fail("the ramp's swings are all equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in chosen) / spread


def largest_difference(model, transistors):
    """Largest magnitude of model less transistors, point by point, in volts."""
    if len(model) != len(transistors) or not model:
        fail(f"the model gave {len(model)} ramp points and the transistors {len(transistors)}")
    worst = None
    for index, (ours, theirs) in enumerate(zip(model, transistors)):
        if (ours[0] - theirs[0]) ** 2 > 1e-24:
            fail(f"ramp point {index} is at {ours[0]:g} A in the model and {theirs[0]:g} A in the transistors")
        difference = ours[1] - theirs[1]
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (index, difference)
    return worst


# DECKS
def preamble(title, header, netlist, levels, vdd, state):
    includes = "\n".join(f'.include "{level}"' for level in levels)
    bits = "\n".join(f"vt{bit}_drive t{bit}_drive 0 {vdd if bit == 5 else 0}\nrt{bit} t{bit}_drive T{bit} 1k"
                     for bit in range(6))
    return f"""* TULCA model block: {title}
.include "{header}"
.include "{netlist}"
{includes}

* SUPPLY, BIAS, POWER DOWN
vvdd VDD 0 {{vdd}}
* bias bank output: 2 uA with 50 MOhm and 0.2 pF
iibias VDD IBIAS 2u
ribias VDD IBIAS 50meg
cibias IBIAS 0 0.2p
vpd_drive pd_drive 0 0
rpd pd_drive PD 1k

* REFERENCE, THE CLEAN 1.5 V MODE
.param vref=1.5 vreftied=0
.include "{ROOT / 'benches' / 'vref.inc'}"

* TRIM CODE, 32 UNTIL ALTERED
{bits}

* CHANNEL AND BUS
xchannel VDD 0 IBIAS VREF PD rst sel vrd az clp rd col T0 T1 T2 T3 T4 T5 bus PIX tulca_channel
* shared readout bus (wire estimate)
cbus bus 0 {BUS_FARADS}

{state}
"""


def static_state(high):
    drives = []
    for clock in ("rst", "vrd", "sel", "az", "clp", "rd", "col"):
        level = "{vdd}" if clock in high else "0"
        drives.append(f"v{clock}_drive {clock}_drive 0 {level}\nr{clock} {clock}_drive {clock} 1k")
    return "* STATIC CLOCKS\n" + "\n".join(drives)


def echo(name, index, vector):
    return f"let value = {vector}\necho \"{name} {index} $&value\" >> records.dat"


def photocurrent_deck(common, saves, body):
    """Lines of the whole channel with the photocurrent over the integration, one run a line."""
    return f"""{common}
.include line.inc
* PHOTOCURRENT over the 1 us integration
.param iphoto=0
iphoto PIX 0 PWL(0 0 1010n 0 1012n {{iphoto}} 2010n {{iphoto}} 2012n 0)

.control
set num_threads=1
save {saves}
echo "" > records.dat
{body}
.endc
.end
"""


def line_deck(common):
    samples = [1013e-9 + 40e-9 * step for step in range(25)] + [2009e-9]
    probes = {"first": 4.009e-6, "stepped": 5.059e-6, "read": 6.655e-6}
    lines = []
    for run, current in enumerate(LINE_CURRENTS):
        lines += [f"alterparam iphoto={current}", "reset", "tran 2n 6.8u 0 20n"]
        for index, time in enumerate(samples):
            lines += [f"meas tran pixel_{run}_{index} find v(PIX) at={time:.4e}",
                      echo("integration", 100 * run + index, f"pixel_{run}_{index}")]
        for name, time in probes.items():
            for vector, node in (("pix", "PIX"), ("gate", G), ("vs", VS)):
                lines += [f"meas tran {vector}_{name}_{run} find v({node}) at={time}",
                          echo(f"{vector}_{name}", run, f"{vector}_{name}_{run}")]
    body = "\n".join(lines)
    expected = [("integration", 100 * run + index) for run in (0, 1) for index in range(len(samples))]
    expected += [(f"{vector}_{name}", run) for vector in ("pix", "gate", "vs") for name in probes for run in (0, 1)]
    return photocurrent_deck(common, f"PIX {G} {VS}", body), samples, expected


def front_deck(common, low, high):
    return f"""{common}
* PIXEL NODE, forced
vpix PIX 0 {high}

.control
set num_threads=1
save PIX {VS}
dc vpix {low:.4f} {high:.4f} 0.005
set wr_singlescale
set wr_vecnames
let pix = v(PIX)
let vs = v({VS})
wrdata front.dat pix vs
.endc
.end
"""


def code_levels(code, vdd):
    return "\n".join(f"alter vt{bit}_drive dc = {vdd if code >> bit & 1 else 0}" for bit in range(6))


def clamp_deck(common, pixel, vdd):
    lines = []
    for code in range(64):
        lines += [code_levels(code, vdd), "op", echo("clamp_az", code, f"v({COUT})"), echo("gate_az", code, f"v({G})")]
    lines += ["alter vaz_drive dc = 0", "alter vclp_drive dc = 0"]
    for code in range(64):
        lines += [code_levels(code, vdd), "op", echo("tap", code, f"v({VCLAMP})")]
    lines += ["alter vaz_drive dc = {0}".format(vdd), "alter vclp_drive dc = {0}".format(vdd), code_levels(32, vdd)]
    for index, current in enumerate((-100e-9, 100e-9)):
        lines += [f"alter ipbias dc = {current}", "op",
                  echo("alpha_gate", index, f"v({G})"), echo("alpha_pbias", index, f"v({PBIAS})")]
    body = "\n".join(lines)
    return f"""{common}
* PIXEL NODE, forced at its dark level
vpix PIX 0 {pixel}
* test current into PBIAS, which moves the gate of I against its source like a threshold shift
ipbias 0 {PBIAS} dc 0

.control
set num_threads=1
echo "" > records.dat
{body}
.endc
.end
"""


def follow_deck(common, pixel, low, high, gate):
    return f"""{common}
* PIXEL NODE at its dark level, and the gate of M forced
vpix PIX 0 {pixel}
vgate {G} 0 {gate}
* test current out of the bus, for the output resistance
ibus bus 0 dc 0

.control
set num_threads=1
save {G} bus
dc vgate {low:.4f} {high:.4f} 0.005
set wr_singlescale
set wr_vecnames
let gate = v({G})
let out = v(bus)
wrdata follow.dat gate out
echo "" > records.dat
op
{echo("bus_open", 0, "v(bus)")}
alter ibus dc = 1u
op
{echo("bus_loaded", 0, "v(bus)")}
.endc
.end
"""


def ramp_deck(common):
    lines = []
    for index, current in enumerate(CURRENTS):
        lines += [f"alterparam iphoto={current:.4e}", "reset", "tran 2n 6.8u 0 20n",
                  f"meas tran signal_{index} find v(PIX) at=4.01u",
                  f"meas tran level_{index} find v(PIX) at=6.655u",
                  f"meas tran out_{index} find v(bus) at=6.655u",
                  echo("signal", index, f"signal_{index}"), echo("level", index, f"level_{index}"),
                  echo("bus", index, f"out_{index}")]
    body = "\n".join(lines)
    return photocurrent_deck(common, "bus PIX", body)


def simulate(run, name, text):
    folder = run / name
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    shutil.copy(ROOT / "benches" / "line.inc", folder / "line.inc")
    shutil.copy(run / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"ngspice exited with {status} in the {name} block (see {log_path})")
    errors = [line.strip() for line in log_path.read_text().splitlines() if ERRORS.search(line)]
    if errors:
        fail(f"ngspice reported {errors[0]!r} in the {name} block (see {log_path})")
    return folder


# PARAMETERS FROM THE LINES
# The pixel node's fall against the charge taken from it, from the brighter line. Its reset
# levels, and the SEL kick at two levels. From the two lines' G and VS: the share of the swing
# of VS that reaches G, the step that G takes from the end of auto-zero through the pixel reset
# (the flushed reset drags G down and back, and M recharges COUT on the way), and the step as
# RD makes M a follower.
def line_parameters(records, samples, gate_az):
    brighter = 1
    current = LINE_CURRENTS[brighter]

    # The photocurrent starts as RST falls, so the level that the reset leaves is the node's
    # fall extrapolated back to the middle of that edge.
    charges = [current * (time - 1011e-9) for time in samples]
    pixel = [records[("integration", 100 * brighter + index)] for index in range(len(samples))]
    slope = (pixel[1] - pixel[0]) / (charges[1] - charges[0])
    reset_level = pixel[0] - slope * charges[0]
    charge, volts = [0.0] + charges, [0.0] + [reset_level - level for level in pixel]
    for left, right in zip(volts, volts[1:]):
        if right <= left:
            fail("the pixel node does not fall steadily under the photocurrent")

    # SEL kick, against the level that the whole integration leaves
    def fall(q):
        index = next((index for index in range(1, len(charge) - 1) if q <= charge[index]), len(charge) - 1)
        return volts[index - 1] + (volts[index] - volts[index - 1]) * (q - charge[index - 1]) / (charge[index] - charge[index - 1])

    levels = [reset_level - fall(line_current * 1e-6) for line_current in LINE_CURRENTS]
    kicks = [records[("pix_first", run)] - levels[run] for run in (0, 1)]

    def value(name, run):
        return records[(name, run)]

    swings = [value("vs_stepped", run) - value("vs_first", run) for run in (0, 1)]
    if abs(swings[1] - swings[0]) < 0.05:
        fail(f"the two lines differ by only {1e3 * (swings[1] - swings[0]):.1f} mV at VS")
    division = (value("gate_stepped", 1) - value("gate_stepped", 0)) / (swings[1] - swings[0])
    holds = [value("gate_stepped", run) - gate_az - division * swings[run] for run in (0, 1)]
    reads = [value("gate_read", run) - value("gate_stepped", run)
             - division * (value("vs_read", run) - value("vs_stepped", run)) for run in (0, 1)]
    note("hold steps " + ", ".join(f"{1e3 * step:.3f}" for step in holds) + " mV, read steps "
         + ", ".join(f"{1e3 * step:.3f}" for step in reads) + f" mV, division {division:.5f}, G at the end of "
         f"auto-zero {value('gate_first', 0):.5f} and {value('gate_first', 1):.5f} V against {gate_az:.5f} V")
    return {
        "reset_level": [reset_level],
        "reset_level_selected": [value("pix_read", 0)],
        "select_pix": levels, "select_kick": kicks,
        "swing_charge": charge, "swing_volts": volts,
        "division": [division], "hold_step": [holds[0]], "read_step": [reads[0]],
    }


def main():
    # INPUTS
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    tops = [ROOT / "cells" / f"{name}.spice" for name in ("tulca_core", "tulca_channel")]
    for path in (header, netlist, *tops, *MODEL, ROOT / "benches" / "line.inc"):
        if not os.access(path, os.R_OK):
            fail(f"cannot read {path}")
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} not found")
    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    run = run.resolve()
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # LEVELS ABOVE THE CELLS
    # The cells come from the signoff netlist. A level above them that it does not define is
    # taken from cells/ without its .include lines, so that no block is defined twice.
    text = netlist.read_text()
    levels = []
    for top in tops:
        if re.search(rf"(?im)^\s*\.subckt\s+{top.stem}\s", text):
            continue
        level = [line for line in top.read_text().splitlines() if not re.match(r"(?i)\s*\.include\s", line)]
        (run / top.name).write_text("\n".join(level) + "\n")
        levels.append(run / top.name)

    def common(title, state):
        return preamble(title, header, netlist, levels, vdd, state)

    # LINES
    deck, samples, expected = line_deck(common("pixel and auto-zero stage through two lines", ""))
    folder = simulate(run, "line", deck)
    lines = read_records(folder / "records.dat", expected)
    dark = lines[("pix_read", 0)]
    parameters = {}

    # FOLLOWER AND BUFFER
    # in the auto-zero state, whose loop holds G, from 0.8 V of swing below dark to above it
    low = max(0.05, dark - 0.8)
    folder = simulate(run, "front", front_deck(common("pixel follower and buffer",
                                                       static_state({"sel", "az", "clp", "vrd"})), low, dark + 0.05))
    table = read_table(folder / "front.dat", ("pix", "vs"))
    parameters["front_pix"], parameters["front_vs"] = table["pix"], table["vs"]

    # AUTO-ZERO STATE AND DAC
    folder = simulate(run, "clamp", clamp_deck(common("auto-zero state and DAC taps",
                                                       static_state({"sel", "az", "clp", "vrd"})), dark, vdd))
    expected = [(name, code) for name in ("clamp_az", "gate_az", "tap") for code in range(64)]
    expected += [(name, index) for name in ("alpha_gate", "alpha_pbias") for index in (0, 1)]
    records = read_records(folder / "records.dat", expected)
    for name in ("clamp_az", "gate_az", "tap"):
        parameters[name] = [records[(name, code)] for code in range(64)]
    shift = records[("alpha_pbias", 1)] - records[("alpha_pbias", 0)]
    if abs(shift) < 1e-5:
        fail(f"the test current moved PBIAS by only {shift * 1e3:.4f} mV")
    parameters["alpha"] = [(records[("alpha_gate", 1)] - records[("alpha_gate", 0)]) / shift]

    parameters.update(line_parameters(lines, samples, parameters["gate_az"][32]))

    # FOLLOWER M AND BUS
    gates = parameters["gate_az"]
    low, high = max(0.0, min(gates) - 0.2), min(vdd, max(gates) + 0.6)
    folder = simulate(run, "follow", follow_deck(common("follower M with its bus sink, read state",
                                                         static_state({"sel", "rd", "col", "vrd"})),
                                                  dark, low, high, gates[32]))
    table = read_table(folder / "follow.dat", ("gate", "out"))
    parameters["follow_gate"], parameters["follow_bus"] = table["gate"], table["out"]
    records = read_records(folder / "records.dat", [("bus_open", 0), ("bus_loaded", 0)])
    resistance = (records[("bus_open", 0)] - records[("bus_loaded", 0)]) / 1e-6
    if resistance <= 0:
        fail(f"the bus output resistance reads {resistance:g} ohm")
    parameters["bus_tau"] = [resistance * BUS_FARADS]

    # PARAMETER FILE
    lines = [f"{name} {index} {value:.9e}" for name, values in parameters.items() for index, value in enumerate(values)]
    (run / "model.par").write_text("\n".join(lines) + "\n")

    # TRANSISTOR RAMP
    folder = simulate(run, "ramp", ramp_deck(common("transistor ramp, one line a point", "")))
    records = read_records(folder / "records.dat",
                           [(name, index) for name in ("signal", "level", "bus") for index in range(len(CURRENTS))])
    transistors = [(current, records[("bus", index)]) for index, current in enumerate(CURRENTS)]
    swings = [records[("level", index)] - records[("signal", index)] for index in range(len(CURRENTS))]

    # MODEL RAMP
    build = run / "model"
    build.mkdir(exist_ok=True)
    ramp_path = build / "ramp.dat"
    ramp_path.unlink(missing_ok=True)
    compile_status = subprocess.run(["iverilog", "-g2012", "-o", str(build / "ramp.vvp"), *map(str, MODEL)],
                                    capture_output=True, text=True)
    if compile_status.returncode != 0:
        fail(f"iverilog failed: {compile_status.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(build / "ramp.vvp"), f"+tulca_parameters={run / 'model.par'}",
                             f"+tulca_ramp={ramp_path}"], capture_output=True, text=True, cwd=build)
    (build / "ramp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?i)fatal|error", result.stdout + result.stderr):
        fail(f"the model's ramp failed (see {build / 'ramp.log'})")
    table = read_table(ramp_path, ("current", "swing", "bus"))
    model = list(zip(table["current"], table["bus"]))

    # AGREEMENT
    index, worst = largest_difference(model, transistors)
    for point, ((current, ours), (_, theirs), swing) in enumerate(zip(model, transistors, swings)):
        note(f"{current * 1e9:5.1f} nA  swing {1e3 * swing:7.2f} mV (model {1e3 * table['swing'][point]:7.2f})"
             f"  bus {theirs:.5f} V, model {ours:.5f} V, {1e3 * (ours - theirs):+.3f} mV")
    note(f"largest difference at {model[index][0] * 1e9:.0f} nA")
    gain = slope(list(zip(table["swing"], table["bus"])), GAIN_SWING)
    note(f"transistor gain {slope(list(zip(swings, [bus for _, bus in transistors])), GAIN_SWING):.5f}")
    print(f"error_mv = {1e3 * abs(worst):.4f}")
    print(f"gain = {gain:.5f}")
    print(f"alpha_gate = {abs(parameters['alpha'][0]):.5f}")
    print(f"division = {parameters['division'][0]:.5f}")
    print(f"bus_tau_ns = {1e9 * parameters['bus_tau'][0]:.4f}")


if __name__ == "__main__":
    main()
