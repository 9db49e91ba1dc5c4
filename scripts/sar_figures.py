import math
import re
import sys

import columns

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA gives an unconstrained path an infinite slack, printed as about 1e30.
LARGEST_SLACK_NS = 1e6

RESET_FIGURE = re.compile(r"unknown_outputs = (.*)")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (.*)")


def fail(message):
    columns.fail("sar_figures", message)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def count(text, path, what):
    if not re.fullmatch(r"\d+", text.strip()):
        fail(f"{what} {text.strip()!r} in {path} does not parse")
    return int(text)


# RESET TEST
def reset(log):
    lines = read_lines(log)
    figures = [number for number, line in enumerate(lines) if RESET_FIGURE.fullmatch(line.strip())]
    if not figures:
        fail(f"{log} has no unknown_outputs line")
    if len(figures) > 1:
        fail(f"unknown_outputs appears {len(figures)} times in {log}")
    figure = figures[0]
    if not any("$finish called" in line for line in lines[figure + 1:]):
        fail(f"the simulation in {log} did not finish after its figure")
    unknown = count(RESET_FIGURE.fullmatch(lines[figure].strip())[1], log, "unknown_outputs")
    print(f"unknown_outputs = {unknown}")


# DETAILED ROUTE
# The count is the last one before the router's last completion, because antenna
# repair can run the router again. Its DRC report must list as many markers.
def route(log, report):
    lines = read_lines(log)
    if any(line.startswith("[ERROR") for line in lines):
        fail(f"{log} reports an error")
    finished = [number for number, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not finished:
        fail(f"detailed routing did not complete in {log}")
    counts = [ROUTE_COUNT.fullmatch(line.strip()) for line in lines[:finished[-1]]]
    counts = [match[1] for match in counts if match]
    if not counts:
        fail(f"{log} has no violation count")
    violations = count(counts[-1].rstrip("."), log, "violation count")

    markers = sum(line.startswith("violation type:") for line in read_lines(report))
    if markers != violations:
        fail(f"{report} lists {markers} violations, the log {violations}")
    print(f"violations = {violations}")


# SLACK
def slack(table, check_report):
    problems = [line for line in read_lines(check_report) if line.strip()]
    if problems:
        fail(f"constraints are incomplete: {problems[0].strip()}")

    lines = [line.split() for line in read_lines(table) if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns", "endpoint"]:
        fail(f"{table} has no header of corner, check, slack_ns and endpoint")
    worst = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            fail(f"{table} line {number} has {len(fields)} fields, the header has 4")
        corner, check, value, endpoint = fields
        if corner not in CORNERS:
            fail(f"{table} line {number} has an unknown corner {corner}")
        if check not in CHECKS:
            fail(f"{table} line {number} has an unknown check {check}")
        try:
            value = float(value)
        except ValueError:
            fail(f"{table} line {number} slack {value!r} does not parse")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            fail(f"{table} line {number} slack {value:g} ns is not of a constrained path")
        key = (corner, check)
        worst[key] = min(worst.get(key, value), value)

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in worst:
                fail(f"{table} has no {check} path at the {corner} corner")
    print(f"worst_slack_ns = {min(worst.values()):.4f}")


COMMANDS = {"reset": (reset, 1), "route": (route, 2), "slack": (slack, 2)}


def main():
    arguments = sys.argv[1:]
    if not arguments or arguments[0] not in COMMANDS:
        fail(f"usage: sar_figures.py {{{'|'.join(COMMANDS)}}} FILE...")
    command, files = COMMANDS[arguments[0]]
    if len(arguments) != files + 1:
        fail(f"{arguments[0]} takes {files} files, got {len(arguments) - 1}")
    command(*arguments[1:])


if __name__ == "__main__":
    main()
