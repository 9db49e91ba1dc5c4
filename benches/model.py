import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in ("tulca_channel.sv", "tulca_line.sv", "tulca_lines_tb.sv")]
ERRORS = re.compile(r"(?i)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|singular matrix|no such command|is not a valid .* line, ignored|"
                    r"^undefined parameter|unable to open input file|could not find a valid|"
                    r"^too (few|many) parameters for subcircuit|no such vector|transient op|failed")
CURRENTS = [5e-9 * point for point in range(21)]
# A, two lines between and beyond the ramp's points: the second gives the pixel's charge curve
LINE_CURRENTS = (2.5e-9, 130e-9)
BUS_FARADS = 2e-12
BIAS = 2e-6                 # A, nominal IBIAS
BIAS_SPAN = 0.4e-6          # A, the bias runs lie this far either side
STEP_CODES = (0, 16, 32, 48, 63)
RESET_CURRENTS = (1e-9, 2.5e-9, 5e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9)
LAG_CURRENTS = (5e-9, 10e-9, 20e-9)   # steady lines whose auto-zero ramps give both lags
LOOP_CURRENTS = (5e-9, 10e-9, 20e-9, 25e-9, 40e-9)   # and those that give the loop lag's growth with swing
SATURATED = (80e-9, 160e-9)           # steady lines whose columns the clamp holds from early in the read
READ_LAG_CURRENTS = (0.0, 1e-9, 2.5e-9, 5e-9)   # dark and steady lines whose reads give the read lag
BIAS_LIGHT = 60e-9
INTEGRATION = (1011e-9, 2011e-9)      # light of the ramp's lines, at the middle of its 2 ns edges
WHOLE_LINE = (2e-9, 6790e-9)
FRAME_FALL, PIXEL_FALL = 1011e-9, 5051e-9   # middle of the falling edges of RST
SETTLED = 2e-9              # s after a falling RST edge at which the reset level is read
CLAMP_CURRENTS = (15e-9, 25e-9, 40e-9)   # steady lines whose second samples the clamp takes
READ_WEIGHT = 20                      # weight of the read among the clamp samples
READ_RISE = 5061e-9                   # s, middle of the rising edge of RD
CLAMP_SAMPLES = [5.07e-6 + 20e-9 * step for step in range(80)] + [6.655e-6]
CLAMP_FREE = 10                       # first clamp sample where VS has settled after the pixel reset
GAIN_SWING = 0.3            # V, the gain is fitted up to this swing
# Every deck of this bench places the channel by this line, so a change of its ports is made here alone.
CHANNEL = "xchannel VDD 0 IBIAS VREF PD rst sel vrd az clp rd col T0 T1 T2 T3 T4 T5 bus PIX tulca_channel"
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
    """Largest magnitude of model less transistors, line by line, in volts, and its line."""
    if len(model) != len(transistors) or not model:
        fail(f"the model gave {len(model)} lines and the transistors {len(transistors)}")
    worst = None
    for index, (ours, theirs) in enumerate(zip(model, transistors)):
        if (ours[0] - theirs[0]) ** 2 > 1e-24:
            fail(f"line {index} is at {ours[0]:g} A in the model and {theirs[0]:g} A in the transistors")
        difference = ours[1] - theirs[1]
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (index, difference)
    return worst


# LINES
# A line is (label, code, IBIAS, photocurrent, light on, light off), its times from the start
# of the line. The same rows drive the transistor decks and the model's testbench.
def line(label, current, code=32, bias=BIAS, light=INTEGRATION):
    return (label, code, bias, current, light[0], light[1])


def nano(current):
    return f"{current * 1e9:g} nA"


def fit_lines():
    """Block runs that the parameters come from, by key."""
    runs = {"dim": line("dim", LINE_CURRENTS[0]), "bright": line("bright", LINE_CURRENTS[1])}
    for code in STEP_CODES:
        if code != 32:
            runs[("code", code)] = line(f"code {code}", LINE_CURRENTS[0], code=code)
    for bias in (BIAS - BIAS_SPAN, BIAS, BIAS + BIAS_SPAN):
        runs[("dark", bias)] = line(f"dark at {bias * 1e6:g} uA", 0.0, bias=bias)
        runs[("lit", bias)] = line(f"{nano(BIAS_LIGHT)} at {bias * 1e6:g} uA", BIAS_LIGHT, bias=bias)
    for current in sorted({*RESET_CURRENTS, *CLAMP_CURRENTS}):
        runs[("steady", current)] = line(f"steady {nano(current)}", current, light=WHOLE_LINE)
    return runs


def check_lines(top):
    """Lines on which the model is held against the transistors, and the indices of those with the
    light on past `top`, where the anti-eclipse clamp takes the second sample."""
    lines = [line(f"ramp {nano(current)}", current) for current in CURRENTS]
    lines += [line(f"{nano(top * share)} through the whole line", top * share, light=WHOLE_LINE)
              for share in (1 / 3, 2 / 3, 1)]
    lines.append(line("20 nA until AZ falls", 20e-9, light=(WHOLE_LINE[0], 4011e-9)))
    lines.append(line("20 nA through the frame reset only", 20e-9, light=(WHOLE_LINE[0], FRAME_FALL)))
    for code in (0, 63):
        lines.append(line(f"dark at code {code}", 0.0, code=code))
        lines.append(line(f"ramp 50 nA at code {code}", 50e-9, code=code))
    for bias in (BIAS - BIAS_SPAN, BIAS + BIAS_SPAN):
        lines.append(line(f"dark at {bias * 1e6:g} uA", 0.0, bias=bias))
        lines.append(line(f"ramp 30 nA at {bias * 1e6:g} uA", 30e-9, bias=bias))
    clamped = set(range(len(lines), len(lines) + 3))
    lines += [line(f"{nano(top * share)} through the whole line, clamped", top * share, light=WHOLE_LINE)
              for share in (1.5, 2.25, 3)]
    return lines, clamped


# TOP OF THE STEADY-LIGHT RANGE
# Under light through the whole line the pixel also falls between the pixel reset and the read,
# and once its column is below the anti-eclipse clamp's level the clamp takes the second sample,
# so the line is no longer a correlated double sample of the pixel. The top of the range is the
# light at which the free VS at the read just reaches the clamp's level in a line, found by
# bisection on the model's tables and rounded down to 0.1 nA.
def steady_top(parameters):
    charge, volts = parameters["swing_charge"], parameters["swing_volts"]
    currents, drops = parameters["reset_current"], parameters["pixel_drop"]
    level = parameters["read_vs"][0] + parameters["clamp_offset"][0]
    lasting = PROBES["read"] - PIXEL_FALL

    def free(current):
        pixel = parameters["reset_level_selected"][0] - curve(currents, drops, current) - curve(charge, volts, current * lasting)
        return curve(parameters["front_pix"], parameters["front_vs"], pixel) + parameters["read_offset"][0]

    low, high = 0.0, currents[-1]
    if free(high) >= level:
        fail(f"{nano(high)} through the whole line leaves the column above the clamp's level")
    for _ in range(40):
        middle = (low + high) / 2
        if free(middle) >= level:
            low = middle
        else:
            high = middle
    if low < 3e-9:
        fail(f"the clamp takes the second sample from {nano(low)} of steady light")
    return math.floor(low * 1e10) / 1e10


def line_list(lines):
    """Rows of the model testbench's line list."""
    return "".join(f"{code} {bias:.6e} {current:.6e} {on * 1e9:.3f} {off * 1e9:.3f}\n"
                   for _, code, bias, current, on, off in lines)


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
iibias VDD IBIAS {BIAS:g}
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
{CHANNEL}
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


def code_levels(code, vdd):
    return "\n".join(f"alter vt{bit}_drive dc = {vdd if code >> bit & 1 else 0}" for bit in range(6))


def lines_deck(common, vdd, lines, measures, saves):
    """Whole-channel lines, one transient a line, each with its code, bias and light window."""
    body = []
    for run, (_, code, bias, current, on, off) in enumerate(lines):
        # reset reloads the circuit and drops earlier alters, so the code and bias follow it
        body += [f"alterparam iphoto={current:.6e}", f"alterparam ton={on:.6e}", f"alterparam toff={off:.6e}",
                 "reset", code_levels(code, vdd), f"alter iibias dc = {bias:.6e}", "tran 2n 6.8u 0 20n"]
        for name, node, time in measures(run):
            body += [f"meas tran {name}_{run} find v({node}) at={time:.6e}", echo(name, run, f"{name}_{run}")]
    body = "\n".join(body)
    return f"""{common}
.include line.inc
* PHOTOCURRENT between ton and toff, with 2 ns edges
.param iphoto=0 ton={INTEGRATION[0]} toff={INTEGRATION[1]}
iphoto PIX 0 PWL(0 0 {{ton-1n}} 0 {{ton+1n}} {{iphoto}} {{toff-1n}} {{iphoto}} {{toff+1n}} 0)

.control
set num_threads=1
save {saves}
echo "" > records.dat
{body}
.endc
.end
"""


INTEGRATION_SAMPLES = [1013e-9 + 40e-9 * step for step in range(25)] + [2009e-9]
PROBES = {"before": 3.909e-6, "first": 4.009e-6, "stepped": 5.059e-6, "read": 6.655e-6}


def fit_measures(bright, clamped):
    def measures(run):
        found = []
        if run == bright:
            found += [(f"integration_{index}", "PIX", time) for index, time in enumerate(INTEGRATION_SAMPLES)]
        if run in clamped:
            for index, time in enumerate(CLAMP_SAMPLES):
                found += [(f"clamp_pix_{index}", "PIX", time), (f"clamp_vs_{index}", VS, time)]
        for name, time in PROBES.items():
            found += [(f"{vector}_{name}", node, time) for vector, node in (("pix", "PIX"), ("gate", G), ("vs", VS))]
        found += [("bus", "bus", PROBES["read"]), ("pix_frame", "PIX", FRAME_FALL + SETTLED),
                  ("pix_pixel", "PIX", PIXEL_FALL + SETTLED)]
        return found
    return measures


def fit_expected(runs, bright, clamped):
    expected = [(f"integration_{index}", bright) for index in range(len(INTEGRATION_SAMPLES))]
    expected += [(f"clamp_{vector}_{index}", run) for run in clamped for vector in ("pix", "vs")
                 for index in range(len(CLAMP_SAMPLES))]
    for run in range(runs):
        expected += [(f"{vector}_{name}", run) for vector in ("pix", "gate", "vs") for name in PROBES]
        expected += [(name, run) for name in ("bus", "pix_frame", "pix_pixel")]
    return expected


def check_measures(run):
    return [("signal", "PIX", 4.01e-6), ("level", "PIX", PROBES["read"]), ("out", "bus", PROBES["read"])]


def front_deck(common, low, high, gate=None):
    forced = "" if gate is None else f"vgate {G} 0 {gate}\n"
    return f"""{common}
* PIXEL NODE, forced
vpix PIX 0 {high}
{forced}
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


# CURVES
def curve(xs, ys, x):
    """Piecewise-linear value at x, extended along the end pieces, as the model reads its tables."""
    if len(xs) != len(ys) or len(xs) < 2:
        fail(f"a curve has {len(xs)} and {len(ys)} points")
    index = next((index for index in range(1, len(xs) - 1) if x <= xs[index]), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def through_origin(points):
    """Least-squares slope of (x, y) points through the origin."""
    spread = sum(x * x for x, _ in points)
    if not points or spread <= 0:
        fail("a lag has no ramp to be fitted to")
    return sum(x * y for x, y in points) / spread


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
    levels = [reset_level - curve(charge, volts, line_current * 1e-6) for line_current in LINE_CURRENTS]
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


def step_parameters(records, runs, gate_az, division):
    """Hold and read steps at each code of STEP_CODES, as for the dim line at code 32."""
    holds, reads = [], []
    for code in STEP_CODES:
        run = runs["dim"] if code == 32 else runs[("code", code)]

        def value(name):
            return records[(name, run)]

        swing = value("vs_stepped") - value("vs_first")
        holds.append(value("gate_stepped") - gate_az[code] - division * swing)
        reads.append(value("gate_read") - value("gate_stepped") - division * (value("vs_read") - value("vs_stepped")))
    note("hold steps at codes " + ", ".join(f"{code} {1e3 * step:.3f}" for code, step in zip(STEP_CODES, holds))
         + " mV, read steps " + ", ".join(f"{1e3 * step:.3f}" for step in reads) + " mV")
    return {"step_code": list(STEP_CODES), "hold_step": holds, "read_step": reads}


# A reset level under light is read SETTLED after the falling edge of RST and carried back to the
# edge along the node's fall. The drop is the dark level less that.
def reset_parameters(records, runs, charge, volts):
    dark = runs[("dark", BIAS)]
    frame, pixel = [0.0], [0.0]
    for current in RESET_CURRENTS:
        run = runs[("steady", current)]
        back = curve(charge, volts, current * SETTLED)
        frame.append(records[("pix_frame", dark)] - records[("pix_frame", run)] - back)
        pixel.append(records[("pix_pixel", dark)] - records[("pix_pixel", run)] - back)
    for drops in (frame, pixel):
        for left, right in zip(drops, drops[1:]):
            if right <= left:
                fail("a reset level does not fall steadily with light")
    note("reset drops at " + ", ".join(f"{nano(current)} {1e3 * one:.2f}/{1e3 * two:.2f}"
                                        for current, one, two in zip(RESET_CURRENTS, frame[1:], pixel[1:]))
         + " mV (frame/pixel)")
    return {"reset_current": [0.0, *RESET_CURRENTS], "frame_drop": frame, "pixel_drop": pixel}


# Both lags are fitted to the offsets of steady ramps at the end of auto-zero: VS behind its DC
# curve at the pixel's level by least squares through the origin, and G behind its dark level by
# the share of VS that CH passes. The loop's lag grows with the square of the fall of VS since AZ
# rose, fitted as a straight line over the brighter lines too.
def lag_parameters(records, runs, front_pix, front_vs, division):
    dark = runs[("dark", BIAS)]
    front_points, loop_points = [], []
    for current in sorted({*LAG_CURRENTS, *LOOP_CURRENTS}):
        run = runs[("steady", current)]
        rate = (records[("vs_first", run)] - records[("vs_before", run)]) / (PROBES["first"] - PROBES["before"])
        if current in LAG_CURRENTS:
            behind = records[("vs_first", run)] - curve(front_pix, front_vs, records[("pix_first", run)])
            front_points.append((-rate, behind))
        if rate >= 0:
            fail(f"VS does not fall at the end of auto-zero under {nano(current)}")
        fall = records[("vs_first", dark)] - records[("vs_first", run)]
        loop_points.append((fall ** 2, (records[("gate_first", run)] - records[("gate_first", dark)]) / (division * rate)))
    front_tau = through_origin(front_points)
    mean_x = sum(x for x, _ in loop_points) / len(loop_points)
    mean_y = sum(y for _, y in loop_points) / len(loop_points)
    spread = sum((x - mean_x) ** 2 for x, _ in loop_points)
    if spread <= 0:
        fail("the loop lag's lines all fall alike")
    growth = max(0.0, sum((x - mean_x) * (y - mean_y) for x, y in loop_points) / spread)
    loop_tau = mean_y - growth * mean_x
    if front_tau <= 0 or loop_tau <= 0:
        fail(f"lags of {front_tau * 1e9:.1f} and {loop_tau * 1e9:.1f} ns")
    note(f"front lag {front_tau * 1e9:.1f} ns, auto-zero loop lag {loop_tau * 1e9:.1f} ns and "
         f"{growth * 1e9:.1f} ns/V^2 more, " + ", ".join(f"{y * 1e9:.1f}" for _, y in loop_points)
         + " ns on the lines")
    return {"front_tau": [front_tau], "loop_tau": [loop_tau], "loop_growth": [growth]}


# Once AZ falls G floats and CH no longer loads VS, so VS follows the pixel with a lag of its own.
# It is fitted, with the offset of VS from its DC curve while RD is high, to VS at the read of
# the dark line and of steady lines below the clamp's reach, against the rate at which VS falls
# there on the model's own curves.
def read_lag_parameters(records, runs, parameters):
    charge, volts = parameters["swing_charge"], parameters["swing_volts"]
    front_pix, front_vs = parameters["front_pix"], parameters["front_vs"]
    lasting = PROBES["read"] - PIXEL_FALL
    points = []
    for current in READ_LAG_CURRENTS:
        run = runs[("steady", current)] if current else runs[("dark", BIAS)]
        pixel = records[("pix_read", run)]
        falling = current * (curve(charge, volts, current * lasting + 1e-15) - curve(charge, volts, current * lasting)) / 1e-15
        rate = falling * (curve(front_pix, front_vs, pixel + 1e-3) - curve(front_pix, front_vs, pixel)) / 1e-3
        points.append((rate, records[("vs_read", run)] - curve(front_pix, front_vs, pixel)))
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        fail("the read lag has no falling line to be fitted to")
    tau = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y - tau * mean_x
    if tau <= 0:
        fail(f"a read lag of {tau * 1e9:.2f} ns")
    note(f"read lag {tau * 1e9:.2f} ns, VS {1e3 * offset:+.3f} mV off its DC curve with RD high")
    return {"read_tau": [tau], "read_offset": [offset]}


# The dark bus and the lit line's rise over it at three bias currents give the quadratics of
# the dark level and of the relative gain about the nominal IBIAS.
def bias_parameters(records, runs):
    dark = {sign: records[("bus", runs[("dark", BIAS + sign * BIAS_SPAN)])] for sign in (-1, 0, 1)}
    lit = {sign: records[("bus", runs[("lit", BIAS + sign * BIAS_SPAN)])] for sign in (-1, 0, 1)}
    if lit[0] - dark[0] < 0.05:
        fail(f"the bias line rises only {1e3 * (lit[0] - dark[0]):.1f} mV over dark")
    shift = {sign: dark[sign] - dark[0] for sign in (-1, 1)}
    gain = {sign: (lit[sign] - dark[sign]) / (lit[0] - dark[0]) - 1 for sign in (-1, 1)}

    def quadratic(values):
        return [(values[1] - values[-1]) / (2 * BIAS_SPAN), (values[1] + values[-1]) / (2 * BIAS_SPAN ** 2)]

    note(f"dark bus {1e3 * shift[-1]:+.2f} and {1e3 * shift[1]:+.2f} mV, gain {100 * gain[-1]:+.2f} and "
         f"{100 * gain[1]:+.2f} % at IBIAS {BIAS_SPAN * 1e6:g} uA either side")
    return {"bias_nominal": [BIAS], "bias_span": [BIAS_SPAN], "dark_bias": quadratic(shift), "gain_bias": quadratic(gain)}


# ANTI-ECLIPSE CLAMP
# With RD high the model sums how far VS is below the clamp's level, at most a width, and once
# the sum reaches an integral it pulls VS to that level as a critically damped pair of poles.
# The three values are fitted to the VS of the steady lines' second samples by a grid search,
# refined twice about its best point. The read itself weighs READ_WEIGHT samples, because the
# bus takes VS there alone.
def clamp_trace(times, free, level, integral, width, tau, step=1e-9):
    """VS of the model's clamp at the sample times, for VS free of the clamp at those times."""
    total, engaged, held, speed, now, found, sample = 0.0, False, 0.0, 0.0, READ_RISE, [], 0
    while sample < len(times):
        if now >= times[sample]:
            value = free[sample]
            found.append(max(value, held) if engaged else value)
            sample += 1
            continue
        value = curve(times, free, now) if now >= times[0] else free[0]
        if engaged:
            speed += ((level - held) / tau ** 2 - 2 * speed / tau) * step
            held += speed * step
        else:
            total += min(width, max(0.0, level - value)) * step
            if total >= integral:
                engaged, held, speed = True, value, 0.0
        now += step
    return found


def clamp_fit(traces, level):
    """(integral, width, time constant, rms error) of the clamp that best follows (free, measured) VS traces."""
    def error(values):
        total, count = 0.0, 0
        for free, measured in traces:
            for sample, (ours, theirs) in enumerate(zip(clamp_trace(CLAMP_SAMPLES, free, level, *values), measured)):
                weight = READ_WEIGHT if sample == len(CLAMP_SAMPLES) - 1 else 1
                total += weight * (ours - theirs) ** 2
                count += weight
        return math.sqrt(total / count), values

    best = min(error((2e-9 * integral, width, tau)) for integral in range(2, 25) for width in (0.01, 0.02, 0.04, 0.08)
               for tau in (20e-9, 40e-9, 80e-9))
    for scale in (1.1, 1.03):
        integral, width, tau = best[1]
        best = min(error((integral * a, width * b, tau * c)) for a in (1 / scale, 1, scale)
                   for b in (1 / scale ** 2, 1, scale ** 2) for c in (1 / scale ** 2, 1, scale ** 2))
    return (*best[1], best[0])


def clamp_parameters(records, runs, front_pix, front_vs, level):
    # The clamp holds the column of a line a little off its DC curve, taken from the lines
    # whose pixels are flat long before the read.
    offset = sum(records[("vs_read", runs[("steady", current)])] for current in SATURATED) / len(SATURATED) - level
    level += offset
    traces = []
    for current in CLAMP_CURRENTS:
        run = runs[("steady", current)]
        pix = [records[(f"clamp_pix_{index}", run)] for index in range(len(CLAMP_SAMPLES))]
        measured = [records[(f"clamp_vs_{index}", run)] for index in range(len(CLAMP_SAMPLES))]
        behind = measured[CLAMP_FREE] - curve(front_pix, front_vs, pix[CLAMP_FREE])
        traces.append(([curve(front_pix, front_vs, value) + behind for value in pix], measured))
    if all(min(free) > level for free, _ in traces):
        fail("no steady line takes its column below the clamp's level")
    integral, width, tau, rms = clamp_fit(traces, level)
    note(f"clamp level {1e3 * offset:+.3f} mV off its DC curve in a line, "
         f"clamp after {1e9 * integral:.1f} mV us of VS below its level (at most {1e3 * width:.1f} mV), "
         f"then {1e9 * tau:.1f} ns, rms {1e3 * rms:.2f} mV over {len(CLAMP_SAMPLES)} samples of {len(traces)} lines")
    return {"clamp_integral": [integral], "clamp_width": [width], "clamp_tau": [tau], "clamp_offset": [offset]}


def read_lines(path, count):
    """Rows of the model testbench's output: swing, bus and range flag of each line."""
    table = read_table(path, ("line", "swing", "bus", "outside"))
    if table["line"] != [float(index) for index in range(count)]:
        fail(f"{path} holds lines {table['line'][:3]}... where 0 to {count - 1} were run")
    return table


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

    # LINES FOR THE PARAMETERS
    runs = fit_lines()
    order = list(runs)
    index = {key: order.index(key) for key in order}
    bright = index["bright"]
    clamped = [index[("steady", current)] for current in CLAMP_CURRENTS]
    deck = lines_deck(common("pixel and auto-zero stage through the parameter lines", ""), vdd,
                      [runs[key] for key in order], fit_measures(bright, clamped), f"PIX bus {G} {VS}")
    folder = simulate(run, "line", deck)
    records = read_records(folder / "records.dat", fit_expected(len(order), bright, clamped))
    lines = {}
    for name, run_index in (("dim", 0), ("bright", 1)):
        for key, value in records.items():
            if key[1] == index[name] and not key[0].startswith("integration_"):
                lines[(key[0], run_index)] = value
    for sample in range(len(INTEGRATION_SAMPLES)):
        lines[("integration", 100 + sample)] = records[(f"integration_{sample}", bright)]
    dark = lines[("pix_read", 0)]
    parameters = {}

    # FOLLOWER AND BUFFER
    # in the auto-zero state, whose loop holds G, from 0.8 V of swing below dark to above it, and
    # in the read state with G forced, where the anti-eclipse clamp holds the column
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
    clamp = read_records(folder / "records.dat", expected)
    for name in ("clamp_az", "gate_az", "tap"):
        parameters[name] = [clamp[(name, code)] for code in range(64)]
    shift = clamp[("alpha_pbias", 1)] - clamp[("alpha_pbias", 0)]
    if abs(shift) < 1e-5:
        fail(f"the test current moved PBIAS by only {shift * 1e3:.4f} mV")
    parameters["alpha"] = [(clamp[("alpha_gate", 1)] - clamp[("alpha_gate", 0)]) / shift]

    folder = simulate(run, "front_read", front_deck(common("pixel follower and buffer with the clamp, read state",
                                                            static_state({"sel", "rd", "vrd"})),
                                                     low, dark + 0.05, parameters["gate_az"][32]))
    table = read_table(folder / "front.dat", ("pix", "vs"))
    parameters["read_pix"], parameters["read_vs"] = table["pix"], table["vs"]

    parameters.update(line_parameters(lines, INTEGRATION_SAMPLES, parameters["gate_az"][32]))
    division = parameters["division"][0]
    parameters.update(step_parameters(records, index, parameters["gate_az"], division))
    parameters.update(reset_parameters(records, index, parameters["swing_charge"], parameters["swing_volts"]))
    parameters.update(lag_parameters(records, index, parameters["front_pix"], parameters["front_vs"], division))
    parameters.update(read_lag_parameters(records, index, parameters))
    parameters.update(bias_parameters(records, index))
    parameters.update(clamp_parameters(records, index, parameters["front_pix"], parameters["front_vs"],
                                       parameters["read_vs"][0]))

    # FOLLOWER M AND BUS
    gates = parameters["gate_az"]
    low, high = max(0.0, min(gates) - 0.2), min(vdd, max(gates) + 0.6)
    folder = simulate(run, "follow", follow_deck(common("follower M with its bus sink, read state",
                                                         static_state({"sel", "rd", "col", "vrd"})),
                                                  dark, low, high, gates[32]))
    table = read_table(folder / "follow.dat", ("gate", "out"))
    parameters["follow_gate"], parameters["follow_bus"] = table["gate"], table["out"]
    bus_records = read_records(folder / "records.dat", [("bus_open", 0), ("bus_loaded", 0)])
    resistance = (bus_records[("bus_open", 0)] - bus_records[("bus_loaded", 0)]) / 1e-6
    if resistance <= 0:
        fail(f"the bus output resistance reads {resistance:g} ohm")
    parameters["bus_tau"] = [resistance * BUS_FARADS]

    # PARAMETER FILE
    text = [f"{name} {index} {value:.9e}" for name, values in parameters.items() for index, value in enumerate(values)]
    (run / "model.par").write_text("\n".join(text) + "\n")

    # TRANSISTOR LINES
    top = steady_top(parameters)
    note(f"steady light up to {nano(top)}, where the column reaches the clamp's level at the read")
    checks, clamped = check_lines(top)
    folder = simulate(run, "ramp", lines_deck(common("transistor lines, one a line", ""), vdd, checks,
                                              check_measures, "bus PIX"))
    records = read_records(folder / "records.dat",
                           [(name, index) for name in ("signal", "level", "out") for index in range(len(checks))])
    transistors = [(check[3], records[("out", index)]) for index, check in enumerate(checks)]
    swings = [records[("level", index)] - records[("signal", index)] for index in range(len(checks))]

    # MODEL LINES
    build = run / "model"
    build.mkdir(exist_ok=True)
    list_path, out_path = build / "lines.txt", build / "lines.dat"
    list_path.write_text(line_list(checks))
    out_path.unlink(missing_ok=True)
    compile_status = subprocess.run(["iverilog", "-g2012", "-o", str(build / "lines.vvp"), *map(str, MODEL)],
                                    capture_output=True, text=True)
    if compile_status.returncode != 0:
        fail(f"iverilog failed: {compile_status.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(build / "lines.vvp"), f"+tulca_parameters={run / 'model.par'}",
                             f"+tulca_lines={list_path}", f"+tulca_out={out_path}"],
                            capture_output=True, text=True, cwd=build)
    (build / "lines.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?i)fatal|error", result.stdout + result.stderr):
        fail(f"the model's lines failed (see {build / 'lines.log'})")
    table = read_lines(out_path, len(checks))
    model = [(check[3], bus) for check, bus in zip(checks, table["bus"])]

    # AGREEMENT
    for number, (check, (_, ours), (_, theirs), swing) in enumerate(zip(checks, model, transistors, swings)):
        flag = "  OUTSIDE THE MODEL'S TABLES" if table["outside"][number] else ""
        flag += "  clamp acting" if number in clamped else ""
        note(f"{number:2d} {check[0]:36s} swing {1e3 * swing:7.2f} mV (model {1e3 * table['swing'][number]:7.2f})"
             f"  bus {theirs:.5f} V, model {ours:.5f} V, {1e3 * (ours - theirs):+.3f} mV{flag}")
    outside = [checks[number][0] for number, flag in enumerate(table["outside"]) if flag]
    if outside:
        fail(f"{len(outside)} lines left the model's tables, the first {outside[0]!r} (see {build / 'lines.log'})")
    number, worst = largest_difference(model, transistors)
    note(f"largest difference on line {number}, {checks[number][0]}")
    free = [number for number in range(len(checks)) if number not in clamped]
    free_number, free_worst = largest_difference([model[index] for index in free],
                                                 [transistors[index] for index in free])
    free_number = free[free_number]
    note(f"largest difference without the clamp, {1e3 * abs(free_worst):.3f} mV on line {free_number}, "
         f"{checks[free_number][0]}")
    ramp = len(CURRENTS)
    gain = slope(list(zip(table["swing"][:ramp], table["bus"][:ramp])), GAIN_SWING)
    note(f"transistor gain {slope(list(zip(swings[:ramp], [bus for _, bus in transistors[:ramp]])), GAIN_SWING):.5f}")
    print(f"error_mv = {1e3 * abs(worst):.4f}")
    print(f"error_line = {number}")
    print(f"steady_top_na = {top * 1e9:.1f}")
    print(f"free_error_mv = {1e3 * abs(free_worst):.4f}")
    print(f"gain = {gain:.5f}")
    print(f"alpha_gate = {abs(parameters['alpha'][0]):.5f}")
    print(f"division = {parameters['division'][0]:.5f}")
    print(f"bus_tau_ns = {1e9 * parameters['bus_tau'][0]:.4f}")
    print(f"loop_tau_ns = {1e9 * parameters['loop_tau'][0]:.2f}")


if __name__ == "__main__":
    main()
