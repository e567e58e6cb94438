#!/usr/bin/env python3
"""midcol model bench"""

import argparse
import math
import os
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

# The column's operating point often needs true gmin stepping after dynamic
# gmin stepping gives up, which ngspice reports as a warning and completes
LOG_FAULTS = ("Error", "error:", "checkvalid", "aborted", "Too many iterations",
              "singular", "Timestep too small", "True gmin stepping failed",
              "source stepping failed", "failed!")

COSIM = ROOT / "build" / "seq" / "midcol_seq_cosim.vvp"
FPN_DECK = ROOT / "benches" / "fpn.sp"

# Pixel-node span that the model is fitted over, a little past the 1.0 V full scale
FIT_SPAN_V = 1.05

# Cores in the offset run, each with its own mismatch draw
OFFSET_CORES = 4

RAMP_STEPS = 21

PARAMETERS = ("gain", "a2", "a3", "offset_v", "column_sigma_v", "node_f", "seed")


class ModelError(Exception):
    pass


def fit_odd_cubic(xs, ys):
    """Least-squares y = c1 x + c2 x^2 + c3 x^3, through the origin."""
    if len(xs) != len(ys) or len(xs) < 4:
        raise ModelError(f"a cubic fit needs four points or more, got {len(xs)}")
    x = numpy.asarray(xs, dtype=float)
    design = numpy.column_stack((x, x ** 2, x ** 3))
    coefficients, _, rank, _ = numpy.linalg.lstsq(design, numpy.asarray(ys, dtype=float), rcond=None)
    if rank < 3:
        raise ModelError("singular fit")
    return [float(c) for c in coefficients]


def cubic(coefficients, x):
    return sum(c * x ** (index + 1) for index, c in enumerate(coefficients))


def column_transfer(rows, span=FIT_SPAN_V):
    """Sample on C_S against the pixel-node difference from the reset level.

    rows are (pixel node, sample) pairs of a DC sweep whose top point is the
    reset level. Returns the cubic's coefficients of the sample difference.
    """
    if len(rows) < 10:
        raise ModelError(f"column sweep has {len(rows)} points")
    rows = sorted(rows)
    reset_pd, reset_sample = rows[-1]
    xs, ys = [], []
    for pd, sample in rows:
        x = reset_pd - pd
        if x <= span + 1e-9:
            xs.append(x)
            ys.append(reset_sample - sample)
    if max(xs) < span - 0.02:
        raise ModelError(f"column sweep reaches only {max(xs):.3f} V below reset")
    return fit_odd_cubic(xs, ys)


def readout_transfer(rows):
    """Bus difference against hold difference, through the origin at zero hold difference."""
    if len(rows) < 10:
        raise ModelError(f"readout sweep has {len(rows)} points")
    rows = sorted(rows)
    zero = min(rows, key=lambda row: abs(row[0]))
    if abs(zero[0]) > 1e-3:
        raise ModelError(f"readout sweep has no point at zero hold difference ({zero[0]:.4g} V)")
    return fit_odd_cubic([h - zero[0] for h, _ in rows], [b - zero[1] for _, b in rows])


def compose(column, readout, a_bus, span=FIT_SPAN_V, points=106):
    """Gain and normalised nonlinearity of the chain of block transfers."""
    xs = [span * k / (points - 1) for k in range(points)]
    ys = [a_bus * cubic(readout, cubic(column, x)) for x in xs]
    c1, c2, c3 = fit_odd_cubic(xs[1:], ys[1:])
    if c1 <= 0:
        raise ModelError(f"composed gain {c1:.4g} is not positive")
    return c1, c2 / c1, c3 / c1


def offsets(dark_bus_mv, a_bus):
    """Mean output offset and spread of the cores' dark transfers, in volts."""
    if len(dark_bus_mv) < 2:
        raise ModelError("the offset run needs two cores or more")
    output_v = [1e-3 * a_bus * value for value in dark_bus_mv]
    return statistics.fmean(output_v), statistics.stdev(output_v)


def dark_reads(model_rows, chain_rows, dark_v=0.02):
    """Dark output of column 0 in the model's ramp and in the chain's reads.

    Both lists hold (pixel-node difference, output) pairs; each must hold exactly
    one read within dark_v of no signal.
    """
    reads = []
    for source, rows in (("model", model_rows), ("chain", chain_rows)):
        dark = [output for pixel, output in rows if abs(pixel) <= dark_v]
        if len(dark) != 1:
            raise ModelError(f"the {source} has {len(dark)} dark reads, expected one")
        reads.append(dark[0])
    return tuple(reads)


def read_values(text, names, source):
    """Values echoed as 'model_value NAME NUMBER', after checking the log."""
    for line in text.splitlines():
        if any(fault in line for fault in LOG_FAULTS):
            raise ModelError(f"{source}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 1 and fields[0] == "model_value":
            if len(fields) != 3:
                raise ModelError(f"{source}: cannot parse {line.strip()!r}")
            try:
                value = float(fields[2])
            except ValueError:
                raise ModelError(f"{source}: {fields[1]} is not a number: {fields[2]!r}")
            if not math.isfinite(value):
                raise ModelError(f"{source}: {fields[1]} is not finite")
            if fields[1] in values:
                raise ModelError(f"{source}: {fields[1]} printed twice")
            values[fields[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    return values


def check_readout(values):
    """Problems with the held transfer operating point, as the noise bench judges it."""
    problems = []
    if abs(values["transfer_ocm"] - values["transfer_vref"]) > 0.03:
        problems.append(f"output common mode {values['transfer_ocm']:.4f} V against "
                        f"vref {values['transfer_vref']:.4f} V")
    if abs(values["transfer_diff"]) > 0.01:
        problems.append(f"differential output {values['transfer_diff']:.4f} V")
    for side in ("r", "s"):
        if abs(values[f"hold_{side}"] - values["hold_set"]) > 0.02:
            problems.append(f"hold_{side} at {values[f'hold_{side}']:.4f} V, set to "
                            f"{values['hold_set']:.4f} V")
    if not values["a_bus"] > 0:
        problems.append(f"amplifier gain {values['a_bus']:.4f}")
    return problems


def write_parameters(path, parameters):
    """Write the model's parameter file, one 'name value' line each."""
    lines = [f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(lines))


def run_ngspice(folder, name, text, outputs):
    """Write a deck, run ngspice on it and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"

    # Clear earlier outputs so that a run that writes none cannot pass
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.monotonic()
    try:
        with log.open("w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise ModelError(f"{name}: ngspice did not start: {error}")
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise ModelError(f"{name}: ngspice wrote no {', '.join(missing)}")
    elapsed = time.monotonic() - started
    print(f"model: {name} ran in {elapsed:.1f} s", flush=True)
    return log.read_text(), elapsed


def deck_text(template, replacements):
    text = (DECKS / template).read_text()
    for marker, value in replacements.items():
        text = text.replace(marker, value)
    if "$SIGNOFF" in text or "$COLPROC" in text or "$CORE" in text:
        raise ModelError(f"{template}: a marker is left unreplaced")
    return text


def dark_deck(replacements):
    """The fpn bench's deck, a dark read of one column through the chain, set up as a block run."""
    text = FPN_DECK.read_text()
    title, _, body = text.partition("\n")
    body = body.replace(".include $ROOT/spice/midcol_control.spice", ".include control.spice")
    body = body.replace(".include $ROOT/spice/midcol_colproc.spice", replacements["$COLPROC_INCLUDE"])
    body = body.replace(".include $ROOT/benches/chain.inc", ".include chain.inc")
    for marker in ("$ROOT/spice/midcol_control.spice", "$ROOT/benches/chain.inc"):
        if marker in body:
            raise ModelError(f"the fpn deck still includes {marker}")
    body = body.replace("$ROOT", replacements["$ROOT"])
    return (f"{title}\n\n.include {replacements['$SIGNOFF_HEADER']}\n"
            f".include {replacements['$SIGNOFF_NETLIST']}\n{body}")


def read_figures(text, names, source):
    """Figures that a bench deck prints as 'name = number', after checking the log."""
    for line in text.splitlines():
        if any(fault in line for fault in LOG_FAULTS):
            raise ModelError(f"{source}: {line.strip()}")
    values = {}
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in text.splitlines()
                 if line.split("=", 1)[0].strip() == name and "=" in line]
        if len(found) != 1:
            raise ModelError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number: {found[0]!r}")
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def offset_cores(count):
    """Instance lines, save list and measurements of the offset run's cores."""
    lines = []
    saves = []
    measures = []
    for k in range(count):
        lines.append(f"xcore{k} shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b "
                     f"prev_sel_b prev_src vcm vdda 0 dark_core")
        saves.append(f"v(xcore{k}.xload_s.far) v(xcore{k}.xload_r.far)")
        measures += [f"let diff{k} = v(xcore{k}.xload_s.far) - v(xcore{k}.xload_r.far)",
                     f"meas tran before{k} find diff{k} at=$t_before",
                     f"meas tran sample{k} find diff{k} at=$t_sample",
                     f"let dark{k} = 1000*(sample{k} - before{k})",
                     f'echo "model_value dark_bus_mv_{k} $&dark{k}"']
    return "\n".join(lines), "save " + " ".join(saves), "\n".join(measures)


def run_model(folder, parameters_path, steps=RAMP_STEPS, top=1.0):
    """Compile the model and its ramp testbench, and read the ramp."""
    binary = folder / "model_tb.vvp"
    binary.unlink(missing_ok=True)
    started = time.monotonic()
    compile_log = folder / "model_compile.log"
    with compile_log.open("w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                                 str(MODEL / "midcol_model.sv"), str(MODEL / "model_tb.sv")],
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"the model did not compile; see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters_path}",
                             f"+steps={steps}", f"+top={top}"],
                            capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "$finish called" not in result.stdout:
        raise ModelError(f"the model run failed; see {folder / 'model_run.log'}")
    lines = [line for line in result.stdout.splitlines() if line.startswith("read ")]
    (folder / "model_reads.txt").write_text("\n".join(lines) + "\n")
    rows = measure.read_table(folder / "model_reads.txt", ["pixel_v", "output_v"])
    elapsed = time.monotonic() - started
    print(f"model: Icarus read the model's ramp in {elapsed:.1f} s", flush=True)
    return rows, elapsed


def environment():
    try:
        return {"corner": os.environ["SIGNOFF_CORNER"],
                "folder": Path(os.environ["SIGNOFF_DIR"]),
                "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"],
                "seed": int(os.environ.get("SIGNOFF_SEED") or 1)}
    except (KeyError, ValueError) as error:
        raise ModelError(f"run through signoff, which sets SIGNOFF_*: {error}")


def main(argv):
    parser = argparse.ArgumentParser(description="midcol model bench")
    parser.add_argument("--params-out", help="also write the parameter file here")
    parser.add_argument("--transfer", action="store_true",
                        help="run only the transfer blocks and the model's own ramp, for the model's gain")
    args = parser.parse_args(argv[1:])
    params_out = args.params_out or os.environ.get("MODEL_PARAMS_OUT")

    try:
        env = environment()
        folder = env["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)

        # Take the column processor from the netlist when it is listed there
        netlist = Path(env["netlist"]).read_text()
        if ".subckt midcol_colproc " in netlist.lower():
            colproc = ""
            source = "the netlist's midcol_colproc (extracted where the configuration lists its layout)"
        else:
            colproc = f".include {ROOT}/spice/midcol_colproc.spice"
            source = "the schematic of midcol_colproc"
        print(f"model: corner {env['corner']}, column processor from {source}", flush=True)
        if not args.transfer and not COSIM.is_file():
            raise ModelError(f"{COSIM} is missing, so d_cosim would run with every output low; "
                             "run make cosim")
        replacements = {"$SIGNOFF_HEADER": env["header"], "$SIGNOFF_NETLIST": env["netlist"],
                        "$COLPROC_INCLUDE": colproc}

        # Copy the chain's control and harness with the root filled in, since
        # ngspice does not expand it inside the d_cosim model's arguments
        for source_path, name in ((ROOT / "spice" / "midcol_control.spice", "control.spice"),
                                  (ROOT / "benches" / "chain.inc", "chain.inc")):
            (folder / name).write_text(source_path.read_text().replace("$ROOT", str(ROOT)))
        replacements["$ROOT"] = str(ROOT)
        times = {}

        # Run the pixel and column transfer and the node capacitance
        log, times["column"] = run_ngspice(folder, "column", deck_text("column.sp", replacements),
                                           ["column_sweep.txt"])
        column_values = read_values(log, ("col_dark_v", "node_ff"), "column")
        column = column_transfer(measure.read_table(folder / "column_sweep.txt",
                                                    ["pixel_v", "sample_v"]))

        # Run the column processor's transfer and the amplifier's gain, and compose the blocks
        readout_replacements = dict(replacements, **{"$COL_DARK": f"{column_values['col_dark_v']:.6f}"})
        log, times["readout"] = run_ngspice(folder, "readout",
                                            deck_text("readout.sp", readout_replacements),
                                            ["readout_sweep.txt"])
        readout_values = read_values(log, ("transfer_ocm", "transfer_vref", "transfer_diff", "hold_r",
                                           "hold_s", "hold_set", "a_bus", "a_hold", "a_sf_ac"),
                                     "readout")
        problems = check_readout(readout_values)
        if problems:
            raise ModelError("readout operating point off: " + "; ".join(problems))
        readout = readout_transfer(measure.read_table(folder / "readout_sweep.txt",
                                                      ["hold_v", "bus_v"]))

        gain, a2, a3 = compose(column, readout, readout_values["a_bus"])
        times["offset"] = times["dark"] = 0.0
        if args.transfer:
            # The offsets add to every read alike, so the model's gain needs neither
            offset_v = core_offset_v = column_sigma_v = dark_pixel_v = 0.0
        else:
            # Run the cores' residual offset with mismatch
            cores, saves, measures = offset_cores(OFFSET_CORES)
            offset_replacements = dict(replacements, **{"$CORES": cores, "$SAVES": saves,
                                                        "$MEASURES": measures,
                                                        "$MISMATCH_SEED": str(env["seed"])})
            log, times["offset"] = run_ngspice(folder, "offset",
                                               deck_text("offset.sp", offset_replacements), [])
            names = [f"dark_bus_mv_{k}" for k in range(OFFSET_CORES)]
            dark = read_values(log, names, "offset")
            core_offset_v, column_sigma_v = offsets([dark[name] for name in names], readout_values["a_bus"])

            # Read one dark column through the chain, with the fpn bench's own deck
            log, times["dark"] = run_ngspice(folder, "dark", dark_deck(replacements), [])
            dark_values = read_figures(log, ("dark_mv", "pixel_mv"), "dark")
            offset_v = 1e-3 * dark_values["dark_mv"]
            dark_pixel_v = 1e-3 * dark_values["pixel_mv"]

        # Write the model's parameters
        parameters = {"gain": gain, "a2": a2, "a3": a3, "offset_v": offset_v,
                      "column_sigma_v": column_sigma_v, "node_f": 1e-15 * column_values["node_ff"],
                      "seed": env["seed"]}
        parameters_path = folder / "model_params.txt"
        write_parameters(parameters_path, parameters)
        if params_out and not args.transfer:
            write_parameters(params_out, parameters)
            print(f"model: parameters written to {params_out}", flush=True)

        # Read the model's own ramp
        model_rows, times["model"] = run_model(folder, parameters_path)
        model_figures = measure.ramp(model_rows, reads=len(model_rows))

        if args.transfer:
            print(f"model: pixel to C_S {column[0]:.5f}, followers {readout[0]:.5f}, "
                  f"amplifier {readout_values['a_bus']:.5f}")
            print("model: times in s: " + ", ".join(f"{name} {value:.1f}" for name, value in times.items()
                                                   if value))
            for name, value in (("gain", model_figures["gain"]), ("inl_pct", model_figures["inl_pct"]),
                                ("model_g", gain), ("model_a2", a2), ("model_a3", a3)):
                print(f"{name} = {value:.6g}")
            return 0

        # Read a few levels through the transistor chain
        log, times["chain"] = run_ngspice(folder, "chain", deck_text("chain.sp", replacements),
                                          ["reads.txt"])
        read_values(log, (), "chain")
        chain_rows = measure.read_table(folder / "reads.txt", ["pixel_v", "output_v"])
        chain_figures = measure.ramp(chain_rows, reads=3)
        chain_slope, chain_intercept = measure.best_line([row[0] for row in chain_rows],
                                                         [row[1] for row in chain_rows])
        if not chain_figures["ramp_ok"]:
            raise ModelError("the chain's reads do not rise with the pixel level")
        model_dark_v, chain_dark_v = dark_reads(model_rows, chain_rows)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Report the blocks, the model and the chain
    error_pct = 100 * (model_figures["gain"] - chain_figures["gain"]) / chain_figures["gain"]
    print(f"model: pixel to C_S {column[0]:.5f}, followers {readout[0]:.5f}, "
          f"amplifier {readout_values['a_bus']:.5f} (AC hold to output {readout_values['a_hold']:.5f})")
    print(f"model: chain reads, pixel-node difference and output in V:")
    for pixel, output in sorted(chain_rows):
        print(f"model:   {pixel:.5f} {output:.5f}")
    print("model: times in s: " + ", ".join(f"{name} {value:.1f}" for name, value in times.items()))
    figures = {
        "gain_error_pct": abs(error_pct),
        "gain_error_signed_pct": error_pct,
        "gain": model_figures["gain"],
        "inl_pct": model_figures["inl_pct"],
        "chain_gain": chain_figures["gain"],
        "chain_inl_pct": chain_figures["inl_pct"],
        "model_g": gain,
        "model_a2": a2,
        "model_a3": a3,
        "a_px": column[0],
        "a_sf": readout[0],
        "a_bus": readout_values["a_bus"],
        "node_ff": column_values["node_ff"],
        "conversion_uv_per_e": 1e6 * 1.602176634e-19 / parameters["node_f"] * gain,
        "offset_mv": 1e3 * offset_v,
        "core_offset_mv": 1e3 * core_offset_v,
        "dark_pixel_mv": 1e3 * dark_pixel_v,
        "model_dark_mv": 1e3 * model_dark_v,
        "chain_dark_mv": 1e3 * chain_dark_v,
        "dark_error_mv": 1e3 * abs(model_dark_v - chain_dark_v),
        "chain_offset_mv": 1e3 * chain_intercept,
        "column_sigma_mv": 1e3 * column_sigma_v,
        "run_s": sum(times.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
