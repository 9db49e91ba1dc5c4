import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE = "gate_probe"
SENSE = "gate_sense"
ERRORS = re.compile(r"(?i)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|singular matrix|no such command|is not a valid .* line, ignored|"
                    r"^undefined parameter|unable to open input file|could not find a valid|"
                    r"^too (few|many) parameters for subcircuit|no such vector|transient op")

# LOOPS
# Each loop is broken at the gate of one NMOS, found by the nets on its drain and source,
# because the extracted core renames every device. A gate of None takes the gate's net as found.
AUTO_ZERO_STATE = """\
* AUTO-ZERO STATE, DARK PIXEL
* RST is low, so only junction leakage reaches PIX and its DC level is undefined.
* It is held at the dark reset level through 1 GOhm, far too weak to matter at the loop's frequencies.
rsel high_drive sel 1k
raz high_drive az 1k
rclp high_drive clp 1k
rvrd high_drive vrd 1k
rrst 0 rst 1k
rrd 0 rd 1k
rcol 0 col 1k
vpixel pixel_level 0 1.2
rpixel pixel_level PIX 1g
"""

ECLIPSE_STATE = """\
* READ STATE, ECLIPSED PIXEL
* The pixel node is held at VSS through 1 GOhm, as a strong photocurrent leaves it, so the
* pixel follower is off and the clamp alone holds the column line.
rsel high_drive sel 1k
rrd high_drive rd 1k
rvrd high_drive vrd 1k
raz 0 az 1k
rclp 0 clp 1k
rrst 0 rst 1k
rcol 0 col 1k
vpixel pixel_level 0 0
rpixel pixel_level PIX 1g
"""

LOOPS = {
    "azloop": {
        "title": "auto-zero loop gain, loop broken at the gate of M",
        "device": "M",
        "ends": {"d", "cout"},
        "gate": "g",
        "paths": {"tulca_azstage": "xchannel.xcore.xazstage", "tulca_core": "xchannel.xcore"},
        "state": AUTO_ZERO_STATE,
        "levels": {"gate": "xchannel.xcore.g", "drain": "xchannel.xcore.d", "cout": "xchannel.xcore.cout",
                   "vs": "xchannel.xcore.vs", "vclamp": "xchannel.xcore.vclamp"},
    },
    "ecloop": {
        "title": "anti-eclipse clamp loop gain, loop broken at the gate of its follower",
        "device": "the clamp follower",
        "ends": {"vdd", "column"},
        "gate": None,
        "paths": {"tulca_colload": "xchannel.xcore.xload", "tulca_core": "xchannel.xcore"},
        "state": ECLIPSE_STATE,
        "levels": {"column": "xchannel.column", "eclipse": "xchannel.xcore.eclipse", "vs": "xchannel.xcore.vs"},
    },
}


PROGRAM = ["loop"]


def fail(message):
    print(f"{PROGRAM[0]}: {message}", file=sys.stderr)
    sys.exit(1)


# NETLIST
def statements(lines):
    """Index ranges of the logical lines, with "+" continuations joined."""
    ranges = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and ranges:
            ranges[-1][1] = index + 1
        else:
            ranges.append([index, index + 1])
    return ranges


def joined(lines, start, end):
    text = lines[start] + "".join(" " + line.lstrip()[1:] for line in lines[start + 1:end])
    return text.split(";")[0].split("$ ")[0]


def matches(words, loop):
    """An NMOS with its drain and source on the loop's two nets, either way round, and its gate on the loop's net."""
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return False
    if not any("nfet" in word.lower() for word in words[5:7]):
        return False
    nodes = [word.lower() for word in words[1:4]]
    if loop["gate"] is not None and nodes[1] != loop["gate"]:
        return False
    return {nodes[0], nodes[2]} == loop["ends"]


def break_gate(text, loop):
    """The netlist with the gate of the loop's device moved onto a probe node, the subcircuit that
    holds the device, and the number of fingers broken."""
    lines = text.splitlines()
    found, cell, depth = [], None, 0
    for start, end in statements(lines):
        words = joined(lines, start, end).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1:
                cell = words[1].lower()
        elif keyword == ".ends":
            depth -= 1
        elif depth == 1 and matches(words, loop):
            found.append((cell, start, end, words))
        elif depth == 1 and {PROBE, SENSE, "probe_drive"} & {word.lower() for word in words[1:]}:
            fail(f"the node {PROBE}, {SENSE} or probe_drive is already used in {cell}")

    nets = " and ".join(sorted(loop["ends"]))
    if not found:
        fail(f"no NMOS for {loop['device']} with its drain and source on {nets} in any subcircuit")
    cells = {cell for cell, *_ in found}
    if len(cells) != 1:
        fail(f"{loop['device']} is found in more than one subcircuit: {', '.join(sorted(cells))}")
    cell = cells.pop()
    if cell not in loop["paths"]:
        fail(f"{loop['device']} is found in {cell}, which is not a block of the core")
    gates = {words[2].lower() for *_, words in found}
    if len(gates) != 1:
        fail(f"the fingers of {loop['device']} have their gates on {len(gates)} nets")

    # each finger gets the probe node on its gate; the probe follows the last one
    gate = found[0][3][2]
    last = found[-1][2]
    pieces, position = [], 0
    for _, start, end, words in found:
        words = list(words)
        words[2] = PROBE
        pieces += lines[position:start] + [" ".join(words)]
        position = end
    ground = found[0][3][4]
    probe = [
        "* LOOP PROBE",
        "* The bench's loop-gain probe, not part of the design. The inductor keeps the",
        "* closed loop's operating point and opens the loop at AC, the capacitor feeds the test signal.",
        f"vsense {gate} {SENSE} 0",
        f"lprobe {SENSE} {PROBE} 1e9",
        f"cprobe {PROBE} probe_drive 1",
        f"vprobe probe_drive {ground} dc 0 ac 1",
    ]
    pieces += lines[position:last] + probe + lines[last:]
    return "\n".join(pieces) + "\n", cell, len(found)


def defines(text, cell):
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text) is not None


# DECK
def deck(header, netlist, levels, loop, cell):
    path = loop["paths"][cell]
    includes = "\n".join(f'.include "{level}"' for level in levels)
    saves = " ".join([f"{path}.{SENSE}", f"{path}.{PROBE}", *loop["levels"].values()])
    records = "\n".join(f"let level = v({node})\necho \"{name} $&level\" >> op.dat"
                         for name, node in loop["levels"].items())
    return f"""* TULCA {loop['title']}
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

vhigh high_drive 0 {{vdd}}
{loop['state']}
* TRIM CODE 32
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 high_drive T5 1k

* CHANNEL AND BUS
xchannel VDD 0 IBIAS VREF PD rst sel vrd az clp rd col T0 T1 T2 T3 T4 T5 bus PIX tulca_channel
* shared readout bus (wire estimate)
cbus bus 0 2p

.control
set num_threads=1
save {saves}

* OPERATING POINT
op
echo "" > op.dat
{records}

* LOOP GAIN
ac dec 20 1 10g
let loop = -v({path}.{SENSE}) / v({path}.{PROBE})
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
.endc
.end
"""


def read_levels(path, names):
    levels = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            levels[words[0]] = float(words[1])
        except (IndexError, ValueError):
            fail(f"{path} has a line that does not parse: {line!r}")
    if set(levels) != set(names):
        fail(f"{path} does not hold every level")
    return levels


def main():
    # INPUTS
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        fail(f"usage: loop.py {'|'.join(LOOPS)}")
    name = sys.argv[1]
    PROGRAM[0] = name
    loop = LOOPS[name]
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    tops = [ROOT / "cells" / f"{name}.spice" for name in ("tulca_core", "tulca_channel")]
    measure = ROOT / "scripts" / "phase_margin.py"
    for path in (header, netlist, *tops, measure):
        if not os.access(path, os.R_OK):
            fail(f"cannot read {path}")
    if not shutil.which("ngspice"):
        fail("ngspice not found")
    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    run = run.resolve()

    # BROKEN NETLIST AND LEVELS ABOVE IT
    # The cells come from the signoff netlist. A level above them that it does not define is taken
    # from cells/ without its .include lines, so that no block is defined twice.
    text = netlist.read_text()
    broken, cell, fingers = break_gate(text, loop)
    (run / "cells_broken.spice").write_text(broken)
    levels = []
    for top in tops:
        if defines(text, top.stem):
            continue
        level = [line for line in top.read_text().splitlines() if not re.match(r"(?i)\s*\.include\s", line)]
        if not defines("\n".join(level), top.stem):
            fail(f"no {top.stem} subcircuit in {top}")
        (run / top.name).write_text("\n".join(level) + "\n")
        levels.append(run / top.name)
    for output in ("op.dat", "loop.dat"):
        (run / output).unlink(missing_ok=True)
    (run / f"{name}.sp").write_text(deck(header, run / "cells_broken.spice", levels, loop, cell))
    print(f"{name}: loop broken at the gate of {loop['device']} in {cell}, {fingers} device(s)", file=sys.stderr)

    # RUN
    log_path = run / f"{name}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"ngspice exited with {status} (see {log_path})")
    errors = [line.strip() for line in log_path.read_text().splitlines() if ERRORS.search(line)]
    if errors:
        fail(f"ngspice reported {errors[0]!r} (see {log_path})")

    # RESULTS
    levels = read_levels(run / "op.dat", loop["levels"])
    print(f"{name}: levels " + ", ".join(f"{level} {value:.4f} V" for level, value in levels.items()), file=sys.stderr)
    sys.exit(subprocess.run([sys.executable, str(measure), str(run / "loop.dat")]).returncode)


if __name__ == "__main__":
    main()
