import math
import re
import sys

import columns

PROGRAM = "plot_datasheet"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold")
SETTLE_CORNERS = ("ss_cold", "ss_hot")
WAKEUP_CORNER = "ss_cold"


def fail(message):
    print(f"{PROGRAM}: {message}", file=sys.stderr)
    sys.exit(1)


def table(path, names):
    """The named columns of a data file that a bench wrote, one tuple for each column."""
    if not path.is_file():
        fail(f"no {path}")
    rows = columns.read_columns(str(path), names, PROGRAM)
    if len(rows) < 2:
        fail(f"{path} has {len(rows)} rows, a curve needs at least 2")
    return tuple(list(column) for column in zip(*rows))


def printed(path, name):
    """The last value printed as NAME = VALUE in a run log."""
    if not path.is_file():
        fail(f"no {path}")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", path.read_text())
    if not found:
        fail(f"{path} has no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        fail(f"{path}: {name} does not parse")
    if not math.isfinite(value):
        fail(f"{path}: {name} is not finite")
    return value


def dark_levels(spec, corner):
    """dark_mv of every fpn sample at one corner."""
    levels = [printed(log, "dark_mv") for log in sorted(spec.glob(f"fpn/{corner}_sample_*/run.log"))]
    if len(levels) < 2:
        fail(f"no fpn samples at {corner}")
    return levels


def read_run(spec):
    """Every curve and figure of the plots. The plot script reads them all before it draws,
    so a missing file leaves every PNG as it was."""
    settle = {}
    for corner in SETTLE_CORNERS:
        folder = spec / "settle" / corner
        settle[corner] = {
            "settle_ns": printed(folder / "run.log", "settle_ns"),
            "fall": table(folder / "settle_fall.dat", ("time_ns", "bus_v", "error_mv")),
            "rise": table(folder / "settle_rise.dat", ("time_ns", "bus_v", "error_mv")),
        }
    folder = spec / "wakeup" / WAKEUP_CORNER
    return {
        "ramp": {corner: table(spec / "ramp" / corner / "ramp.dat", ("swing", "bus")) for corner in CORNERS},
        "fpn": {corner: dark_levels(spec, corner) for corner in CORNERS},
        "settle": settle,
        "wakeup": {
            "wake_us": printed(folder / "run.log", "wake_us"),
            "errors": table(folder / "wakeup_errors.dat", ("wake_axis_us", "read_error_mv")),
            "bias": table(folder / "wakeup_bias.dat", ("after_release_us", "vclamp_mv", "pbias_mv", "nbias_mv")),
        },
    }
