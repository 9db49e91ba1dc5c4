import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]


def fail(message):
    print(f"corner_table: {message}", file=sys.stderr)
    sys.exit(1)


# ROWS AND LIMITS
def read_rows(config):
    """[(name, about, limit text, unit)] of every binding row, in the order of the configuration."""
    rows, seen = [], set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"cannot read {path}: {error}")
        if "include" in data:
            visit(path.parent.parent / data["include"] if not Path(data["include"]).is_absolute() else Path(data["include"]))
        for row in data.get("spec", []):
            if row.get("stretch") or "figure" not in row:
                continue
            parts = []
            if "min" in row:
                parts.append(f"{row['min']:g} min")
            if "max" in row:
                parts.append(f"{row['max']:g} max")
            rows.append((row["name"], row.get("about", ""), ", ".join(parts), row.get("unit", "")))

    visit(Path(config))
    return rows


# FIGURES
def read_values(folders):
    """{(row, corner): value} from the spec/values.csv of each run folder."""
    values = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except OSError as error:
            fail(f"cannot read {path}: {error.strerror}")
        if not records:
            fail(f"{path} holds no figure")
        for number, record in enumerate(records, start=2):
            try:
                row, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"{path} line {number} does not parse")
            if not math.isfinite(value):
                fail(f"{path} line {number} has a figure that is not finite")
            corner = where.replace(",", " ").split()[0] if where.strip() else ""
            if corner not in CORNERS:
                continue
            if (row, corner) in values and values[(row, corner)] != value:
                fail(f"{row} at {corner} has two figures in the runs given")
            values[(row, corner)] = value
    return values


def figure(value):
    if value is None:
        return ""
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


# FPN OVER SEED SETS
# Each device's draw follows its place in the netlist, so sample N of the schematic and of the
# extraction are unrelated draws, and one 40-seed sigma of each differs by sampling alone.
def seed_sets(folders, corner="tt"):
    """The fpn sigma of each run folder at the corner, one folder a seed set."""
    sigmas = []
    for folder in folders:
        values = read_values([folder])
        if ("fpn", corner) not in values:
            fail(f"{folder} holds no fpn figure at {corner}")
        sigmas.append(values[("fpn", corner)])
    return sigmas


def pooled(sigmas):
    """Root mean square of equal-sized sets' sigmas, the pooled sigma of all their samples."""
    return math.sqrt(sum(value ** 2 for value in sigmas) / len(sigmas))


def seed_table(schematic, extracted):
    if len(schematic) != len(extracted) or len(schematic) < 2:
        fail("the seed sets need two or more folders on each netlist, as many on each")
    lines = ["| Seed set | Schematic (mV rms) | Extracted (mV rms) |", "|---|---|---|"]
    for number, (left, right) in enumerate(zip(schematic, extracted), start=1):
        lines.append(f"| {number} | {left:.4g} | {right:.4g} |")
    lines.append(f"| pooled | {pooled(schematic):.4g} | {pooled(extracted):.4g} |")
    return lines


def table(rows, schematic, extracted):
    lines = ["| Row | Limit | Netlist | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for name, about, limit, unit in rows:
        pairs = (("schematic", schematic), ("extracted", extracted))
        for kind, values in pairs:
            cells = [figure(values.get((name, corner))) for corner in CORNERS]
            if not any(cells):
                continue
            label = f"{name} ({unit})" if kind == "schematic" else ""
            lines.append(f"| {label} | {limit if kind == 'schematic' else ''} | {kind} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/tulca.toml")
    parser.add_argument("--schematic", nargs="+", required=True, help="run folders of signoff sim --schematic")
    parser.add_argument("--extracted", nargs="+", required=True, help="run folders on the extracted core")
    parser.add_argument("--output", required=True)
    parser.add_argument("--runs", required=True, help="the commands and commit that made the run folders")
    parser.add_argument("--fpn-schematic", nargs="+", help="fpn run folders at tt on the schematic, one a seed set")
    parser.add_argument("--fpn-extracted", nargs="+", help="fpn run folders at tt on the extracted core, one a seed set")
    parser.add_argument("--fpn-runs", help="the command and commit that made the seed sets")
    arguments = parser.parse_args()

    if bool(arguments.fpn_schematic) != bool(arguments.fpn_extracted) or bool(arguments.fpn_schematic) != bool(arguments.fpn_runs):
        fail("--fpn-schematic, --fpn-extracted and --fpn-runs go together")
    rows = read_rows(arguments.config)
    schematic = read_values(arguments.schematic)
    extracted = read_values(arguments.extracted)
    def measured(name, values):
        return any((name, corner) in values for corner in CORNERS)

    lopsided = [name for name, *_ in rows if measured(name, schematic) != measured(name, extracted)]
    if lopsided:
        fail(f"{', '.join(lopsided)} has figures on one netlist only")
    absent = [name for name, *_ in rows if not measured(name, schematic)]
    rows = [row for row in rows if row[0] not in absent]

    text = [
        "# Every row at each corner, schematic against extracted",
        "",
        "This file is generated by scripts/corner_table.py (`make corners`). Do not edit it by hand.",
        "",
        arguments.runs,
        "",
        "The schematic lines simulate every block of the channel from its SPICE netlist, without wire "
        "loads. The extracted lines simulate the core as extracted from its layout (capacitance only) "
        "and the pixel from its schematic, which is not drawn. Each bench ran at every locked corner, "
        "also where its row holds fewer. FPN is the sigma over 40 fixed seeds, which carries about 11 % "
        "of sampling error. Each device's draw follows its place in the netlist, so the two netlists "
        "draw their devices differently, and one seed set of each differs by sampling alone.",
        "",
        *table(rows, schematic, extracted),
        "",
    ]
    if arguments.fpn_schematic:
        text += ["## FPN over several seed sets at tt", "",
                 arguments.fpn_runs, "",
                 *seed_table(seed_sets(arguments.fpn_schematic), seed_sets(arguments.fpn_extracted)), ""]
    if absent:
        text += [f"No figure in these runs, because their parts are not built: {', '.join(absent)}.", ""]
    Path(arguments.output).write_text("\n".join(text))


if __name__ == "__main__":
    main()
