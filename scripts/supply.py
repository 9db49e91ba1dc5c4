import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tulca.toml"
BENCH = "supply"
DOC = ROOT / "doc" / "supply.md"
OUT = "build/supply"
JOBS = 2
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]

# mode, its heading, and the parameter that selects it (none for the benches' default)
MODES = [
    ("clean", "String on the 1.5 V reference", None),
    ("tied", "String on VDD", "vreftied=1"),
]

# Rows of the clean mode. signoff judges them on the tied runs too, where they miss by design.
CLEAN_ROWS = {"dark_supply", "supply_step_az"}

# printed figure, label, unit, format
FIGURES = [
    ("supply_v", "Supply", "V", "{:.2f}"),
    ("dark_mv", "Dark bus level", "mV", "{:.1f}"),
    ("dark_supply_mv_per_v", "Dark level against supply, 50 mV either side", "mV/V", "{:.0f}"),
    ("second_temp_c", "Second temperature", "C", "{:.0f}"),
    ("dark_temp_mv_per_k", "Dark level against temperature", "mV/K", "{:.3f}"),
    ("step_first_vv", "Bus change for a supply step in auto-zero", "V/V", "{:.3f}"),
    ("step_second_vv", "Bus change for a supply step in the second sample", "V/V", "{:.4f}"),
]
COEFFICIENTS = ["dark_supply_mv_per_v", "dark_temp_mv_per_k", "step_first_vv", "step_second_vv"]

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: (?P<at>[^:]*))?: (?P<figures>.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>[\w ]+?)(?: on the schematic)?: ")


class SupplyError(Exception):
    pass


# PARSING
def parameter_matches(printed, parameter):
    """Whether the parameter printed after the corner (vreftied=1.0) is the one asked for (vreftied=1)."""
    if parameter is None:
        return not printed
    if not printed or "=" not in printed:
        return False
    name, value = parameter.split("=")
    printed_name, printed_value = printed.split("=", 1)
    try:
        return printed_name == name and float(printed_value) == float(value)
    except ValueError:
        return False


def parse_run(corner, text, parameter=None):
    """The figures of FIGURES that one signoff sim of the supply bench printed at one corner."""
    figures = None
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match["bench"] != BENCH:
            continue
        if match["corner"] != corner:
            raise SupplyError(f"{BENCH} printed figures for {match['corner']}, not {corner}")
        if not parameter_matches(match["at"], parameter):
            raise SupplyError(f"{BENCH} at {corner} ran with {match['at'] or 'no parameter'}, not {parameter or 'no parameter'}")
        if figures is not None:
            raise SupplyError(f"{BENCH} printed its figures twice at {corner}")
        figures = {}
        for item in match["figures"].split(", "):
            pair = FIGURE.match(item)
            if not pair:
                raise SupplyError(f"{BENCH} at {corner}: unreadable figure {item!r}")
            try:
                value = float(pair[2])
            except ValueError:
                raise SupplyError(f"{BENCH} at {corner}: {pair[1]} is not a number") from None
            if not math.isfinite(value):
                raise SupplyError(f"{BENCH} at {corner}: {pair[1]} is not finite")
            figures[pair[1]] = value
    if figures is None:
        raise SupplyError(f"{BENCH} printed no figures at {corner}")
    missing = [name for name, *_ in FIGURES if name not in figures]
    if missing:
        raise SupplyError(f"{BENCH} at {corner} printed no {', '.join(missing)}")
    return {name: figures[name] for name, *_ in FIGURES}


def largest(results, name):
    """(corner, value) of the largest magnitude of one figure over the corners given."""
    if not results:
        raise SupplyError("no corner to compare")
    corner = max(results, key=lambda corner: abs(results[corner][name]))
    return corner, results[corner][name]


# RUNS
def command(mode, corner):
    parameter = dict((name, at) for name, _, at in MODES)[mode]
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", corner]
    if parameter:
        words += ["--at", parameter]
    return words + ["--out", f"{OUT}/{mode}/{corner}"]


def only_clean_rows_missed(text):
    """Whether every row that a run did not meet is a row of the clean mode, and at least one row was judged."""
    verdicts = [ROW.match(line) for line in text.splitlines()]
    verdicts = [match for match in verdicts if match]
    return bool(verdicts) and all(match["verdict"] == "met" or match["name"] in CLEAN_ROWS for match in verdicts)


def run(mode, corner):
    parameter = dict((name, at) for name, _, at in MODES)[mode]
    result = subprocess.run(command(mode, corner), cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (ROOT / OUT / mode).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / mode / f"{corner}.txt").write_text(text)
    tolerated = parameter is not None and result.returncode == 1 and only_clean_rows_missed(text)
    if result.returncode != 0 and not tolerated:
        raise SupplyError(f"signoff sim at {corner} in the {mode} mode exited {result.returncode}, "
                          f"see {OUT}/{mode}/{corner}.txt")
    return parse_run(corner, text, parameter)


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


# DOCUMENT
def in_sentence(heading):
    """A heading as it reads inside a sentence, with its acronyms kept (String on VDD, string on VDD)."""
    return heading[:1].lower() + heading[1:]


def document(results, made_on):
    """results maps each mode of MODES that was run to {corner: figures}."""
    lines = [
        "# Dark level against supply and temperature",
        "",
        f"This file is generated by scripts/supply.py (`make supply`) on {made_on}. Do not edit it by hand.",
        "",
        "The supply bench runs dark lines at trim code 32 on the extracted core with the pixel's schematic, "
        "once with the DAC string on the bank's 1.5 V reference and once with it on VDD. "
        "The reference moves by 1 % of the supply's change, the rejection that the datasheet asks of its buffer. "
        "The supply coefficient comes from dark lines at the corner's supply less and plus 50 mV, with the channel, "
        "its DAC, the clocks and the code all on that supply. "
        "The temperature coefficient comes from a dark line 20 K from the corner's temperature, towards the inside of -20 to 85 C, "
        "set inside the deck with `option temp`. "
        "The supply steps are 10 mV on VDD alone with a 2 ns edge, at 3 us in auto-zero (before CLP falls) "
        "and at 5.8 us in the second sample, and each is given as the bus change at the read over the step.",
        "",
    ]
    if not results:
        raise SupplyError("no mode to write")
    headings = dict((name, heading) for name, heading, _ in MODES)
    lines += ["## Summary", "", "| Corner | Mode | Dark level against supply (mV/V) | Supply step in auto-zero (V/V) |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        for mode, by_corner in results.items():
            if corner in by_corner:
                figures = by_corner[corner]
                lines.append(f"| {corner} | {headings[mode]} | {figures['dark_supply_mv_per_v']:.1f} | "
                             f"{figures['step_first_vv']:.4f} |")
    lines.append("")
    for mode, by_corner in results.items():
        for corner, figures in by_corner.items():
            lines += [f"## {corner}, {in_sentence(headings[mode])}", "", "    " + " ".join(command(mode, corner)), "",
                      f"Run folder {OUT}/{mode}/{corner}/spec/{BENCH}.", "",
                      "| Quantity | Value | Unit |", "|---|---|---|"]
            for name, label, unit, form in FIGURES:
                lines.append(f"| {label} | {form.format(figures[name])} | {unit} |")
            lines.append("")
    for mode, by_corner in results.items():
        lines += [f"## Largest magnitude over the corners, {in_sentence(headings[mode])}", "",
                  "| Quantity | Value | Unit | Corner |", "|---|---|---|---|"]
        for name, label, unit, form in FIGURES:
            if name in COEFFICIENTS:
                corner, value = largest(by_corner, name)
                lines.append(f"| {label} | {form.format(value)} | {unit} | {corner} |")
        lines.append("")
    return "\n".join(lines)


def main():
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {(mode, corner): pool.submit(run, mode, corner) for mode, _, _ in MODES for corner in CORNERS}
    results, failed = {}, False
    for (mode, corner), future in futures.items():
        try:
            results.setdefault(mode, {})[corner] = future.result()
        except SupplyError as error:
            print(f"supply: {error}", file=sys.stderr)
            failed = True
    if failed:
        print(f"supply: {DOC.relative_to(ROOT)} not written", file=sys.stderr)
        return 1
    DOC.write_text(document(results, revision()))
    print(f"supply: wrote {DOC.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
