#!/usr/bin/env python3
"""midcol bench measurements"""

import math
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read a whitespace table with a header line and a leading tag column."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    if header[1:] != columns:
        raise MeasureError(f"{path}: header {header[1:]} is not {columns}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns) + 1 or fields[0] != header[0]:
            raise MeasureError(f"{path}:{number}: cannot parse {' '.join(fields)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    return rows


def best_line(xs, ys):
    """Least-squares slope and intercept."""
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("all inputs equal, no line to fit")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def ramp(rows, reads=8, span_ratio=0.85):
    """Figures of a dark-to-saturation ramp read: ramp_ok, gain, inl_pct."""
    if len(rows) != reads:
        raise MeasureError(f"{len(rows)} reads, expected {reads}")
    ordered = sorted(rows)
    pixel = [row[0] for row in ordered]
    output = [row[1] for row in ordered]

    # Check every read rises with its pixel-node difference
    rising = all(b > a for a, b in zip(output, output[1:]))
    pixel_span = pixel[-1] - pixel[0]
    output_span = output[-1] - output[0]
    if pixel_span <= 0:
        raise MeasureError("the ramp has no pixel-node span")
    ramp_ok = 1 if rising and output_span >= span_ratio * pixel_span else 0

    # Fit the best straight line
    slope, intercept = best_line(pixel, output)
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(pixel, output))
    full_scale = abs(output_span)
    inl_pct = 100 * worst / full_scale if full_scale > 0 else float("inf")
    return {"ramp_ok": ramp_ok, "gain": slope, "inl_pct": inl_pct,
            "pixel_span_v": pixel_span, "output_span_v": output_span}


def settle(rows, final, start, tolerance=1e-3):
    """Time after start from which the signal stays within tolerance of final.

    rows are (time, value) pairs in time order, and points before start are
    ignored. Returns the time and whether the signal settled at all: one that
    ends outside the band gives the length of the record, a lower bound.
    """
    points = [(t, v) for t, v in rows if t >= start]
    if len(points) < 2:
        raise MeasureError("too few points after the start")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("time does not increase")
    if abs(points[-1][1] - final) > tolerance:
        return points[-1][0] - start, False
    settled = points[0][0]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if abs(v1 - final) > tolerance:
            settled = None
        elif settled is None:
            # Interpolate the entry into the band
            edge = final + math.copysign(tolerance, v0 - final)
            settled = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return settled - start, True


def read_wave(path):
    """Read an ngspice wrdata file of one vector: time and value on each line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected time and value")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    if not rows:
        raise MeasureError(f"{path} is empty")
    return rows


SLOT_COLUMNS = ["start_s", "end_s", "final_v", "pixel_v", "final_pixel_v", "dark_v"]
SLOT_NAMES = ["after_dark", "after_full"]


def slot_settling(slots, wave, tolerance=1e-3, slot_s=200e-9):
    """Settling of each slot against the final value of its held twin.

    Each slot row gives its start and the end of its record, the final output
    of the same column read with its reset and transfer held, the pixel-node
    steps of the two reads, and the dark output. The final value is scaled to
    this read's pixel-node step about the dark output. Returns the settling
    time of each slot, the worst of them, the error left at each sampling edge
    (slot_s after the start) and whether each slot settled within its record.
    """
    if len(slots) != len(SLOT_NAMES):
        raise MeasureError(f"{len(slots)} slots, expected {len(SLOT_NAMES)}")
    figures = {}
    worst = None
    for name, (start, end, final, pixel, final_pixel, dark) in zip(SLOT_NAMES, slots):
        if end < start + slot_s:
            raise MeasureError(f"slot {name} ends before its sampling edge")
        if final_pixel <= 0 or pixel <= 0:
            raise MeasureError(f"slot {name} has no pixel-node step")
        target = dark + (final - dark) * pixel / final_pixel
        window = [(t, v) for t, v in wave if start <= t <= end]
        if len(window) < 10:
            raise MeasureError(f"slot {name} has {len(window)} points")
        edge = min(window, key=lambda point: abs(point[0] - (start + slot_s)))
        figures[f"edge_error_{name}_mv"] = 1e3 * (edge[1] - target)
        figures[f"edge_error_{name}_abs_mv"] = abs(1e3 * (edge[1] - target))
        time, settled = settle(window, target, start, tolerance)
        figures[f"settled_{name}"] = 1 if settled else 0
        figures[f"settle_{name}_ns"] = 1e9 * time
        worst = 1e9 * time if worst is None else max(worst, 1e9 * time)
    figures["settle_ns"] = worst
    return figures


def main(argv):
    usage = "usage: measure.py ramp READS | settle SLOTS WAVE"
    if len(argv) < 2 or (argv[1], len(argv)) not in (("ramp", 3), ("settle", 4)):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[1] == "ramp":
            print(f"measure: ramp from {argv[2]}")
            figures = ramp(read_table(argv[2], ["pixel_v", "output_v"]))
        else:
            print(f"measure: settling from {argv[2]} and {argv[3]}")
            figures = slot_settling(read_table(argv[2], SLOT_COLUMNS), read_wave(argv[3]))
            for name in SLOT_NAMES:
                if not figures[f"settled_{name}"]:
                    print(f"measure: slot {name} never settled within its record, so its "
                          "figure is the record length, a lower bound")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
