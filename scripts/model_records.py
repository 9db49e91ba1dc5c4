import csv
import os
import re
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import columns  # noqa: E402
from linear_range import longest_range  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold")
TARGET_MV = 4.0     # the specification's limit on the dark error after the trim
COLUMNS = 1000
SEED = 7
MODEL = [ROOT / "model" / name for name in ("tulca_channel.sv", "tulca_line.sv")]


def fail(message):
    columns.fail("model_records", message)


# LINEARITY
def linear_range(points):
    """Longest range from dark whose INL is within 1 % of its span, and the INL over it."""
    points = sorted(points)
    if len(points) < 4:
        fail(f"{len(points)} linearity points, at least 4 are needed")
    for (left, _), (right, _) in zip(points, points[1:]):
        if right <= left:
            fail(f"swing {right:g} V appears twice")
    best = longest_range(points)
    if best is None:
        fail("no range of three or more points from dark is within the INL limit")
    return best


def within_tables(rows):
    """(swing, bus) points of the rows whose line stayed within the model's tables, and the count of the rest."""
    points = [(swing, bus) for swing, bus, outside in rows if not outside]
    return points, len(rows) - len(points)


# POPULATION
def read_population(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != ["column", "shift_mv", "code", "error_mv"]:
        fail(f"{path} has no header line")
    population = []
    for row in rows[1:]:
        try:
            population.append((int(row[2]), float(row[3])))
        except (IndexError, ValueError):
            fail(f"{path} has a line that does not parse: {' '.join(row)!r}")
        if len(row) != 4:
            fail(f"{path} has a line that does not parse: {' '.join(row)!r}")
    if len(population) < 2:
        fail(f"{path} holds {len(population)} columns")
    return population


def population_summary(population):
    codes = [code for code, _ in population]
    errors = [error for _, error in population]
    worst = max(errors, key=abs)
    return {
        "columns": len(population),
        "code_low": min(codes), "code_high": max(codes),
        "code_mode": statistics.mode(codes),
        "error_mean": statistics.fmean(errors), "error_sigma": statistics.stdev(errors),
        "error_worst": worst, "over_limit": sum(abs(error) > TARGET_MV for error in errors),
    }


def fpn_by_corner(path):
    """Sigma of the fpn row at each corner, from a signoff run's values.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                match = re.match(r"(\w+), sigma of \d+ samples$", row.get("where") or "")
                if row.get("row") == "fpn" and match:
                    found[match.group(1)] = float(row["value"])
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except (ValueError, KeyError, csv.Error):
        fail(f"{path} does not parse")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(f"{path} has no fpn figure at {', '.join(missing)}")
    return found


# RUNS
def simulate(build, corner, parameters, fpn_mv):
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    runs = {
        "linearity": ["vvp", "-n", str(build / "linearity.vvp"), f"+tulca_parameters={parameters}",
                      f"+tulca_out={folder / 'linearity.dat'}"],
        "population": ["vvp", "-n", str(build / "population.vvp"), f"+tulca_parameters={parameters}",
                       f"+tulca_out={folder / 'population.dat'}", f"+fpn_mv={fpn_mv}",
                       f"+columns={COLUMNS}", f"+seed={SEED}"],
    }
    for name, command in runs.items():
        (folder / f"{name}.dat").unlink(missing_ok=True)
        result = subprocess.run(command, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            fail(f"the {name} run at {corner} failed (see {folder / (name + '.log')})")
    return folder


def main():
    arguments = sys.argv[1:]
    jobs = 1
    if arguments[:1] == ["--jobs"] and len(arguments) > 1 and arguments[1].isdigit() and int(arguments[1]) > 0:
        jobs, arguments = int(arguments[1]), arguments[2:]
    if len(arguments) != 4:
        fail("usage: model_records.py [--jobs N] MODEL_RUN VALUES_CSV COMMIT VALUES_RUN")
    run, values, commit, values_run = Path(arguments[0]), Path(arguments[1]), arguments[2], arguments[3]
    fpn = fpn_by_corner(values)
    build = run / "records"
    build.mkdir(parents=True, exist_ok=True)
    for name, top in (("linearity", "tulca_linearity_tb.sv"), ("population", "tulca_population_tb.sv")):
        sources = [*MODEL, ROOT / "model" / top] + ([ROOT / "rtl" / "tulca_trim_sar.sv"] if name == "population" else [])
        result = subprocess.run(["iverilog", "-g2012", "-o", str(build / f"{name}.vvp"), *map(str, sources)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"iverilog failed on {top}: {result.stderr.strip()[:300]}")

    parameters = {corner: run / "spec" / "model" / corner / "model.par" for corner in CORNERS}
    for corner, path in parameters.items():
        if not path.is_file():
            fail(f"no model parameters at {corner} in {run}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = list(pool.map(lambda corner: simulate(build, corner, parameters[corner], fpn[corner]), CORNERS))

    rows = []
    for corner, folder in zip(CORNERS, folders):
        points, outside = within_tables(columns.read_columns(folder / "linearity.dat", ("swing", "bus", "outside"),
                                                             "model_records"))
        swing, gain, inl = linear_range(points)
        summary = population_summary(read_population(folder / "population.dat"))
        rows.append((corner, len(points), outside, swing, gain, inl, fpn[corner], summary))

    print(f"""# Long records on the channel model

This file is generated by scripts/model_records.py (`make model-records`). Do not edit it by hand.

The records below run the real-number model (model/tulca_channel.sv), not the transistors. Its parameters come from `signoff sim signoff/tulca.toml model --corner tt,ss_cold,ss_hot,ff_hot,sf_cold` on commit {commit}, which simulates the blocks on the extracted core with the pixel's schematic at each corner. The same run holds the model against the transistors over all the lines of the model bench, and model_agreement takes the worst of them.

## What the model covers

The model follows one line of the channel from its clocks, the trim code, IBIAS and the photocurrent. We fit every value from block simulations at the corner in question:

- The pixel integrates only while RST is low. Each soft reset leaves a level that falls with the mean photocurrent during it, after its flush, from lit-reset runs up to 160 nA.
- The pixel follower and front buffer are a DC curve with a first-order lag, and the auto-zero loop is a first-order lag on G. Both time constants are fitted to the offsets of steady ramps at the end of auto-zero.
- The hold and read steps of G depend on the code, from lines at codes 0, 16, 32, 48 and 63.
- IBIAS moves the dark bus and the gain by quadratics fitted to lines at 1.6, 2.0 and 2.4 uA. IBIAS outside that span raises the range flag.
- The anti-eclipse clamp takes the second sample once the column has stayed below its level for long enough. This is a fitted delay and a second-order pull-up, not the clamp amplifier, so light that stops while the clamp acts is not followed.

The model leaves out power-down (other than a zero bus), wake-up, noise of every kind, the droop of G while the second sample is held, and any supply other than the corner's. A level beyond one of the model's tables (pixel charge, pixel level, gate, reset light, IBIAS) sets the model's range flag until the next frame reset. The model bench fails on a flagged line, and the records below leave flagged points out.

## Linearity at 1 mV steps

One model line a point, at trim code 32, from dark to 600 mV of pixel swing in steps of about 1 mV. The linear range is the longest range from dark whose INL stays within 1 % of its span, as for the transistor ramp row. Points whose line left the model's tables are not used and are counted in the table. The model bench checks the model against the transistors up to 100 nA of photocurrent on the ramp. Beyond that the record follows the block curves alone, and a range that reaches the last point is at least that long.

| Corner | Points used | Points outside the tables | Linear range (mV) | Gain (V/V) | INL over that range (%) |
|---|---|---|---|---|---|""")
    for corner, count, outside, swing, gain, inl, _, _ in rows:
        print(f"| {corner} | {count} | {outside} | {1e3 * swing:.0f} | {gain:.4f} | {inl:.3f} |")
    print(f"""
## Trim of {COLUMNS} columns

Each column draws a threshold shift of source I (seed {SEED}) whose sigma makes the untrimmed dark bus spread by the FPN that {values_run} measured at that corner over 40 mismatch seeds. The trim search in rtl/tulca_trim_sar.sv then runs its six dark lines with the tester's comparison against 0.45 V plus VREF/750 (the clean-reference mode at 1.5 V), and a seventh line reads the dark bus at the held code. The error is that bus less 0.45 V.

| Corner | FPN drawn (mV) | Codes held | Most common code | Error mean (mV) | Error sigma (mV) | Worst error (mV) | Columns over 4 mV |
|---|---|---|---|---|---|---|---|""")
    for corner, _, _, _, _, _, fpn_mv, summary in rows:
        print(f"| {corner} | {fpn_mv:.3f} | {summary['code_low']} to {summary['code_high']} | {summary['code_mode']} | "
              f"{summary['error_mean']:+.3f} | {summary['error_sigma']:.3f} | {summary['error_worst']:+.3f} | "
              f"{summary['over_limit']} of {summary['columns']} |")


if __name__ == "__main__":
    main()
