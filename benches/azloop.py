import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# M is found by its nets, because the extracted core renames every device
DRAIN, GATE, SOURCE = "d", "g", "cout"
# where each subcircuit that may hold M sits below the bench's channel
PATHS = {"tulca_azstage": "xchannel.xcore.xazstage", "tulca_core": "xchannel.xcore"}
PROBE = "gate_probe"
ERRORS = re.compile(r"(?i)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|singular matrix|no such command|is not a valid .* line, ignored|"
                    r"^undefined parameter|unable to open input file|could not find a valid|"
                    r"^too (few|many) parameters for subcircuit|no such vector|transient op")


def fail(message):
    print(f"azloop: {message}", file=sys.stderr)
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


def is_m(words):
    """An NMOS with drain and source on D and COUT, either way round, and its gate on G."""
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return False
    if not any("nfet" in word.lower() for word in words[5:7]):
        return False
    nodes = [word.lower() for word in words[1:4]]
    return nodes[1] == GATE and {nodes[0], nodes[2]} == {DRAIN, SOURCE}


def break_gate(text):
    """The netlist with the gates of M moved onto a probe node, and the subcircuit that holds M."""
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
        elif depth == 1 and is_m(words):
            found.append((cell, start, end, words))
        elif depth == 1 and {PROBE, "probe_drive"} & {word.lower() for word in words[1:]}:
            fail(f"the node {PROBE} or probe_drive is already used in {cell}")

    if not found:
        fail(f"no NMOS with drain on D, gate on G and source on COUT in any subcircuit")
    cells = {cell for cell, *_ in found}
    if len(cells) != 1:
        fail(f"M is found in more than one subcircuit: {', '.join(sorted(cells))}")
    cell = cells.pop()
    if cell not in PATHS:
        fail(f"M is found in {cell}, which is not a block of the core")

    # each finger of M gets the probe node on its gate; the probe follows the last one
    last = found[-1][2]
    pieces, position = [], 0
    for _, start, end, words in found:
        gate = words[2]
        words = list(words)
        words[2] = PROBE
        pieces += lines[position:start] + [" ".join(words)]
        position = end
    ground = found[0][3][4]
    probe = [
        "* LOOP PROBE",
        "* The bench's loop-gain probe, not part of the design. The inductor keeps the",
        "* closed loop's operating point and opens the loop at AC, the capacitor feeds the test signal.",
        f"lprobe {gate} {PROBE} 1e9",
        f"cprobe {PROBE} probe_drive 1",
        f"vprobe probe_drive {ground} dc 0 ac 1",
    ]
    pieces += lines[position:last] + probe + lines[last:]
    return "\n".join(pieces) + "\n", cell, len(found)


def defines(text, cell):
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text) is not None


# DECK
def deck(header, netlist, levels, cell):
    drain, gate = (f"xchannel.xcore.{node}" for node in (DRAIN, GATE))
    probe = f"{PATHS[cell]}.{PROBE}"
    includes = "\n".join(f'.include "{level}"' for level in levels)
    return f"""* TULCA auto-zero loop gain, loop broken at the gate of M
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

* AUTO-ZERO STATE
vhigh high_drive 0 {{vdd}}
rsel high_drive sel 1k
raz high_drive az 1k
rclp high_drive clp 1k
rvrd high_drive vrd 1k
rrst 0 rst 1k
rrd 0 rd 1k
rcol 0 col 1k

* TRIM CODE 32
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 high_drive T5 1k

* DARK PIXEL
* RST is low, so only junction leakage reaches PIX and its DC level is undefined.
* It is held at the dark reset level through 1 GOhm, far too weak to matter at the loop's frequencies.
vdark dark_level 0 1.2
rdark dark_level PIX 1g

* CHANNEL AND BUS
xchannel VDD 0 IBIAS PD rst sel vrd az clp rd col T0 T1 T2 T3 T4 T5 bus PIX tulca_channel
* shared readout bus (wire estimate)
cbus bus 0 2p

.control
set num_threads=1
save {gate} {probe} {drain} xchannel.xcore.cout xchannel.xcore.vs xchannel.xcore.vclamp

* OPERATING POINT
op
let gate_v = v({gate})
let drain_v = v({drain})
let cout_v = v(xchannel.xcore.cout)
let vs_v = v(xchannel.xcore.vs)
let vclamp_v = v(xchannel.xcore.vclamp)
echo "gate $&gate_v" > op.dat
echo "drain $&drain_v" >> op.dat
echo "cout $&cout_v" >> op.dat
echo "vs $&vs_v" >> op.dat
echo "vclamp $&vclamp_v" >> op.dat

* LOOP GAIN
ac dec 20 1 10g
let loop = -v({gate}) / v({probe})
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
.endc
.end
"""


def read_levels(path):
    levels = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        try:
            levels[words[0]] = float(words[1])
        except (IndexError, ValueError):
            fail(f"{path} has a line that does not parse: {line!r}")
    if set(levels) != {"gate", "drain", "cout", "vs", "vclamp"}:
        fail(f"{path} does not hold every level")
    return levels


def main():
    # INPUTS
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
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
    broken, cell, fingers = break_gate(text)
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
    for name in ("op.dat", "loop.dat"):
        (run / name).unlink(missing_ok=True)
    (run / "azloop.sp").write_text(deck(header, run / "cells_broken.spice", levels, cell))
    print(f"azloop: loop broken at the gate of M in {cell}, {fingers} device(s)", file=sys.stderr)

    # RUN
    with open(run / "azloop.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "azloop.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"ngspice exited with {status} (see {run}/azloop.log)")
    errors = [line.strip() for line in (run / "azloop.log").read_text().splitlines() if ERRORS.search(line)]
    if errors:
        fail(f"ngspice reported {errors[0]!r} (see {run}/azloop.log)")

    # RESULTS
    levels = read_levels(run / "op.dat")
    print("azloop: auto-zero levels " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()), file=sys.stderr)
    sys.exit(subprocess.run([sys.executable, str(measure), str(run / "loop.dat")]).returncode)


if __name__ == "__main__":
    main()
