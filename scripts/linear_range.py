import os

import columns

INL_LIMIT = 0.01    # of the fitted span
DARK_VOLTS = 0.005


def fail(message):
    columns.fail("linear_range", message)


def read_points(path):
    return columns.read_columns(path, ("swing", "bus"), "linear_range")


def fit(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    offset = mean_y - slope * mean_x
    worst = max(abs(y - offset - slope * x) for x, y in points)
    return slope, worst


# LONGEST RANGE WITHIN THE LIMIT
# A range needs three points before its fit can leave a residual. The span is signed,
# so a bus that falls with light never counts as linear.
def longest_range(points):
    """(swing, slope, INL in %) of the longest range from the first point, or None."""
    best = None
    for end in range(2, len(points)):
        slope, worst = fit(points[:end + 1])
        span = slope * (points[end][0] - points[0][0])
        if span > 0 and worst <= INL_LIMIT * span:
            best = (points[end][0] - points[0][0], slope, 100 * worst / span)
    return best


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")
    points = sorted(read_points(os.path.join(run_dir, "ramp.dat")))

    # CHECKS
    if len(points) < 4:
        fail(f"{len(points)} ramp points, at least 4 are needed")
    for (left, _), (right, _) in zip(points, points[1:]):
        if right <= left:
            fail(f"swing {right:g} V appears twice")
    if abs(points[0][0]) > DARK_VOLTS:
        fail(f"first point is at {points[0][0] * 1000:g} mV swing, not dark")

    best = longest_range(points)
    if best is None:
        fail("no range of three or more points from dark is within the INL limit")

    swing, slope, inl = best
    print(f"linear_range_mv = {swing * 1000:.6g}")
    print(f"gain = {slope:.6g}")
    print(f"inl_pct = {inl:.6g}")


if __name__ == "__main__":
    main()
