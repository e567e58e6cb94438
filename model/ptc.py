#!/usr/bin/env python3
"""midcol photon transfer run on the model"""

import argparse
import math
import random
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ELECTRON_C = 1.602176634e-19
FRAMES = 64
COLUMNS = 16
LEVELS = 8

# Top light level as a share of the 1.0 V full-scale pixel-node difference
TOP_SHARE = 0.9
FULL_SCALE_V = 1.0

# Standard deviations of the slope's own estimation error allowed in the bound
SIGMAS = 4.0


class PtcError(Exception):
    pass


def read_parameters(path):
    """The model's parameter file, 'name value' on each line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PtcError(f"cannot read {path}: {error}")
    parameters = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise PtcError(f"{path}:{number}: cannot parse {line!r}")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise PtcError(f"{path}:{number}: not a number in {line!r}")
    for name in ("gain", "a2", "a3", "node_f"):
        if name not in parameters:
            raise PtcError(f"{path}: no {name}")
    if parameters["node_f"] <= 0 or parameters["gain"] <= 0:
        raise PtcError(f"{path}: gain and node_f must be positive")
    return parameters


def poisson(generator, mean):
    """One Poisson draw: multiplication for small means, else Hormann's PTRS."""
    if mean < 0:
        raise PtcError("negative Poisson mean")
    if mean < 10:
        limit = math.exp(-mean)
        count = 0
        product = generator.random()
        while product > limit:
            count += 1
            product *= generator.random()
        return count
    root = math.sqrt(mean)
    log_mean = math.log(mean)
    b = 0.931 + 2.53 * root
    a = -0.059 + 0.02483 * b
    inverse_alpha = 1.1239 + 1.1328 / (b - 3.4)
    vr = 0.9277 - 3.6224 / (b - 2)
    while True:
        u = generator.random() - 0.5
        v = generator.random()
        us = 0.5 - abs(u)
        k = math.floor((2 * a / us + b) * u + mean + 0.43)
        if us >= 0.07 and v <= vr:
            return k
        if k < 0 or (us < 0.013 and v > us):
            continue
        if (math.log(v) + math.log(inverse_alpha) - math.log(a / (us * us) + b)
                <= -mean + k * log_mean - math.lgamma(k + 1)):
            return k


def level_means(node_f, levels=LEVELS, top_share=TOP_SHARE):
    """Mean charge of each light level in electrons, dark first."""
    full_e = node_f * FULL_SCALE_V / ELECTRON_C
    return [0.0] + [full_e * top_share * k / levels for k in range(1, levels + 1)]


def draw_frames(means, frames, seed, columns=COLUMNS):
    """(level, column, frame, electrons) for every frame, from one fixed seed."""
    generator = random.Random(seed)
    return [(level, column, frame, poisson(generator, mean))
            for level, mean in enumerate(means)
            for column in range(columns)
            for frame in range(frames)]


def read_outputs(path):
    """Model outputs written by the testbench, one frame a line."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PtcError(f"cannot read {path}: {error}")
    if not lines or lines[0] != ["frame", "level", "column", "frame_index", "output_v"]:
        raise PtcError(f"{path}: no header line")
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or fields[0] != "frame":
            raise PtcError(f"{path}:{number}: cannot parse {' '.join(fields)}")
        try:
            record = (int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4]))
        except ValueError:
            raise PtcError(f"{path}:{number}: not a number in {' '.join(fields)}")
        if not math.isfinite(record[3]):
            raise PtcError(f"{path}:{number}: output not finite")
        records.append(record)
    return records


def group(records, frames=FRAMES):
    """Outputs by level and column, every set exactly frames long."""
    sets = {}
    for level, column, frame, output in records:
        sets.setdefault((level, column), {})
        if frame in sets[(level, column)]:
            raise PtcError(f"level {level} column {column} has frame {frame} twice")
        sets[(level, column)][frame] = output
    if not sets:
        raise PtcError("no frames")
    levels = sorted({level for level, _ in sets})
    columns = sorted({column for _, column in sets})
    if levels[0] != 0 or len(levels) < 3:
        raise PtcError(f"levels {levels}: need a dark level 0 and two lit levels or more")
    for level in levels:
        for column in columns:
            found = sets.get((level, column))
            if found is None:
                raise PtcError(f"level {level} has no frames for column {column}")
            if len(found) != frames:
                raise PtcError(f"level {level} column {column} has {len(found)} frames, "
                               f"expected {frames}; the frame set is incomplete")
    return {key: [value[frame] for frame in sorted(value)] for key, value in sets.items()}, levels, columns


def line_fit(xs, ys):
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx <= 0:
        raise PtcError("all mean signals are equal, no slope to fit")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x, [(x - mean_x) / sxx for x in xs]


def transfer(records, frames=FRAMES):
    """Conversion gain from the slope of temporal variance against mean signal.

    Each column's variance and mean are taken over its own frames, and its
    dark mean is taken off, so column offsets drop out. Returns the mean of
    the columns' slopes in V per electron, the slope's predicted relative
    standard deviation from the variance estimates alone, and the points.
    """
    sets, levels, columns = group(records, frames)
    slopes = []
    relative_variances = []
    points = []
    for column in columns:
        dark = statistics.fmean(sets[(0, column)])
        xs, ys = [], []
        for level in levels[1:]:
            outputs = sets[(level, column)]
            xs.append(statistics.fmean(outputs) - dark)
            ys.append(statistics.variance(outputs))
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise PtcError(f"column {column}: mean signal does not rise with the light level")
        slope, _, weights = line_fit(xs, ys)
        if slope <= 0:
            raise PtcError(f"column {column}: variance does not rise with the mean")

        # Predict the slope's spread from the sample variances, 2 var^2/(n - 1) each
        spread = sum(w * w * 2 * y * y / (frames - 1) for w, y in zip(weights, ys))
        relative_variances.append(spread / slope ** 2)
        slopes.append(slope)
        points.append((column, xs, ys))
    gain = statistics.fmean(slopes)
    relative_sd = math.sqrt(sum(relative_variances)) / len(columns)
    return gain, relative_sd, points


def nonlinearity_bias(parameters, means):
    """Relative slope error that the model's a2 and a3 give on noiseless statistics."""
    scale = ELECTRON_C / parameters["node_f"]
    gain, a2, a3 = parameters["gain"], parameters["a2"], parameters["a3"]
    xs, ys = [], []
    for mean in means[1:]:
        v = mean * scale
        slope = gain * (1 + 2 * a2 * v + 3 * a3 * v * v)
        xs.append(gain * (v + a2 * v * v + a3 * v ** 3))
        ys.append(slope * slope * scale * scale * mean)
    fitted, _, _ = line_fit(xs, ys)
    return fitted / (gain * scale) - 1


def run_testbench(model_dir, folder, frames_path, out_path, parameters_path):
    binary = folder / "ptc_tb.vvp"
    binary.unlink(missing_ok=True)
    out_path.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                             str(model_dir / "midcol_model.sv"), str(model_dir / "ptc_tb.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise PtcError(f"the model did not compile:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters_path}",
                             f"+frames={frames_path}", f"+out={out_path}"],
                            capture_output=True, text=True)
    (folder / "ptc_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "$finish called" not in result.stdout:
        raise PtcError(f"the model run failed; see {folder / 'ptc_tb.log'}")


def main(argv):
    parser = argparse.ArgumentParser(description="photon transfer run on the midcol model")
    parser.add_argument("--params", default=str(ROOT / "build" / "model" / "params_typ.txt"))
    parser.add_argument("--model-dir", default=str(ROOT / "model"))
    parser.add_argument("--work", default=str(ROOT / "build" / "ptc"))
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames to draw at each level")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv[1:])

    folder = Path(args.work)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        started = time.monotonic()
        parameters = read_parameters(args.params)
        means = level_means(parameters["node_f"])
        print(f"ptc: {LEVELS} light levels up to {means[-1]:.0f} e-, {args.frames} frames each, "
              f"{COLUMNS} columns, seed {args.seed}", flush=True)

        # Draw the charges and push them through the model
        frames_path = folder / "frames.txt"
        draws = draw_frames(means, args.frames, args.seed)
        frames_path.write_text("".join(f"{level} {column} {frame} {electrons}\n"
                                       for level, column, frame, electrons in draws))
        out_path = folder / "outputs.txt"
        run_testbench(Path(args.model_dir), folder, frames_path, out_path, Path(args.params).resolve())
        print(f"ptc: model read {len(draws)} frames", flush=True)

        # Recover the conversion gain and judge it
        recovered, relative_sd, points = transfer(read_outputs(out_path), FRAMES)
        expected = parameters["gain"] * ELECTRON_C / parameters["node_f"]
        bias = nonlinearity_bias(parameters, means)
        bound = abs(bias) + SIGMAS * relative_sd
        error = recovered / expected - 1
    except PtcError as error_text:
        print(f"ptc: {error_text}", file=sys.stderr)
        return 1

    # Write every column's points for the datasheet's photon transfer plot
    (folder / "ptc.txt").write_text("ptc mean_v variance_v2\n" + "".join(
        f"ptc {x:.6e} {y:.6e}\n" for _, xs, ys in points for x, y in zip(xs, ys)))

    print(f"ptc: column 0 mean signal (mV) and variance (uV^2) at each level:")
    for x, y in zip(points[0][1], points[0][2]):
        print(f"ptc:   {1e3 * x:9.3f} {1e12 * y:12.1f}")
    print(f"ptc: recovered {1e6 * recovered:.4f} uV/e-, model's own {1e6 * expected:.4f} uV/e- "
          f"(q/C_pd {1e6 * ELECTRON_C / parameters['node_f']:.4f} uV/e- times G {parameters['gain']:.5f})")
    print(f"ptc: error {100 * error:+.2f} %, bound {100 * bound:.2f} % = nonlinearity {100 * abs(bias):.2f} % "
          f"+ {SIGMAS:g} x estimation {100 * relative_sd:.2f} %")
    print(f"ptc: ran in {time.monotonic() - started:.1f} s")
    if abs(error) > bound:
        print("ptc: FAIL, the recovered conversion gain is outside the bound", file=sys.stderr)
        return 1
    print("ptc: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
