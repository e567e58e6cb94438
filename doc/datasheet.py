#!/usr/bin/env python3
"""midcol datasheet tables and plots"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import results_table  # noqa: E402

SCRIPT = "doc/datasheet.py"

# Netlist words of values.csv and what the datasheet calls them
SOURCES = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "model": "model",
           "configured": "logic"}

# Sequencer clock, 100 MHz
CLOCK_NS = 10

# Plots of about 600 x 400 pixels
FIGURE_INCHES = (6, 4)
FIGURE_DPI = 100

NOISE_PARTS = (("column_circuit", "column circuit"), ("column_ktc", "column sampling kT/C"),
               ("dds_transfer", "DDS transfer"), ("dds_release", "DDS at reset release"),
               ("amp_transfer", "amplifier transfer"), ("amp_reset", "amplifier reset"),
               ("amp_reset_ktc", "amplifier reset kT/C"))
NOISE_GROUPS = (("column", "column sampling"), ("dds", "DDS and slot switches"),
                ("amplifier", "amplifier reset and transfer"))

LEAK_FIGURES = ("dark_fa", "node_ff", "max_lines")
POWER_FIGURES = ("analog_mw", "drivers_logic_mw", "total_mw")
PTC_COLUMNS = ["mean_v", "variance_v2"]


class DatasheetError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def where_label(folder_name):
    """signoff's run folder name as the where of values.csv (typ_temp_60.0 is typ temp=60.0)."""
    return re.sub(r"_(vdd|temp)_(-?[0-9.]+)", r" \1=\2", folder_name)


def bench_runs(run, bench):
    """Corner folders of one bench in a signoff output folder, by their where label."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{relative(run)} holds no {bench} run (no {relative(folder)})")
    runs = {where_label(path.name): path for path in sorted(folder.iterdir()) if path.is_dir()}
    if not runs:
        raise DatasheetError(f"{relative(folder)} holds no corner")
    return runs


def printed_figures(path, names):
    """Figures that a run printed as 'name = value'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {relative(path)}: {error.strerror}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        name, field = match.groups()
        try:
            figures[name] = float(field)
        except ValueError:
            raise DatasheetError(f"{relative(path)}: {name} = {field!r} is not a number")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{relative(path)}: no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{relative(path)}: {name} is not finite")
    return figures


# Configuration rows

def load_specs(paths):
    """Every [[spec]] row of the configurations, following their includes."""
    specs = {}
    seen = set()

    def load(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {relative(path)}: {error}")
        if "include" in data:
            load(ROOT / data["include"])
        for spec in data.get("spec", []):
            specs.setdefault(spec["name"], spec)

    for path in paths:
        load(path)
    return specs


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def source_of(netlist, path):
    words = [word.strip() for word in netlist.split(",") if word.strip()]
    if not words:
        return "not run"
    try:
        return ", ".join(sorted({SOURCES[word] for word in words}))
    except KeyError as error:
        raise DatasheetError(f"{relative(path)}: unknown netlist {error.args[0]!r}")


EXTRACTION_MARK = "extracted by Magic"


def simulated_source(run, bench, source):
    """Correct a 'schematic' label where the bench's runs simulated an extraction.

    signoff labels every row of a configuration of kind models 'schematic',
    also where a listed layout put its extraction into the run's cells, so
    each run's cells.spice is read for the extraction's title line.
    """
    # "configured" (read as logic) is also what signoff says of a bench whose
    # listed cells all have layouts, so it too is checked for an extraction
    if source not in ("schematic", "logic"):
        return source
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    extracted = any(EXTRACTION_MARK in path.read_text() for path in cells)

    # Label the model bench's figures as the model's, with its block runs' netlist
    if bench == "model":
        return "model, from extracted block runs" if extracted else "model, from schematic block runs"
    return "extracted" if extracted else source


def run_values(run):
    """Rows of one run's own spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        return results_table.read_values(path)
    except (OSError, results_table.TableError) as error:
        raise DatasheetError(f"{relative(path)}: {error}")


def bench_source(run, bench, specs):
    """Netlist of a bench's rows in its run, as model, schematic or extracted."""
    sources = set()
    path = Path(run) / "spec" / "values.csv"
    for name, entry in run_values(run).items():
        spec = specs.get(name)
        if spec and spec["figure"].split(".")[0] == bench:
            for _, netlist in entry["corners"].values():
                if netlist:
                    sources.add(simulated_source(run, bench, source_of(netlist, path)))
    if not sources:
        raise DatasheetError(f"{relative(path)}: no row of the {bench} bench says its netlist")
    return ", ".join(sorted(sources))


def short(value):
    """A figure to five significant digits."""
    try:
        return f"{float(value):.5g}"
    except (TypeError, ValueError):
        return str(value)


def results_rows(values_paths, specs):
    """Markdown results table: every row at every corner, with its source and run."""
    lines = ["| Row | Limit | Unit | Figures by corner | Source | Run |", "|---|---|---|---|---|---|"]
    for path in values_paths:
        try:
            rows = results_table.read_values(path)
        except (OSError, results_table.TableError) as error:
            raise DatasheetError(f"{relative(path)}: {error}")
        run = relative(Path(path).parent.parent)
        for name, entry in rows.items():
            if name not in specs:
                raise DatasheetError(f"{relative(path)}: row {name} is in no configuration")
            spec = specs[name]
            figures = ", ".join(f"{where} {short(value)}" for where, (value, _) in entry["corners"].items())
            bench = spec["figure"].split(".")[0]
            sources = simulated_source(Path(path).parent.parent, bench,
                                       source_of(",".join(netlist for _, netlist in entry["corners"].values()), path))
            lines.append(f"| {name} | {limit_text(spec)} | {entry['unit']} | {figures} | {sources} "
                         f"| {bench} bench, `{run}` |")
    return "\n".join(lines)


# Operating conditions and timing

def corner_rows(limits_path):
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {relative(limits_path)}: {error}")
    corners = data.get("corner", [])
    if not corners:
        raise DatasheetError(f"{relative(limits_path)}: no corner")
    lines = ["| Corner | Process | VDDA (V) | vdd_logic (V) | Temperature (C) | Resistors, capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        try:
            parasitics = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} "
                         f"| {corner['params']['vdd_logic']:.2f} | {corner['temp']:g} | {parasitics} |")
        except (KeyError, TypeError) as error:
            raise DatasheetError(f"{relative(limits_path)}: corner without {error}")
    return "\n".join(lines)


def sequencer_constants(rtl_path):
    """Parameters and local parameters of the sequencer, evaluated in clocks."""
    try:
        text = Path(rtl_path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {relative(rtl_path)}: {error.strerror}")
    constants = {}
    for match in re.finditer(r"\b(?:localparam|parameter)\s+int\s+(\w+)\s*=\s*([^;,)\n]+)", text):
        name, expression = match.group(1), match.group(2).strip()
        # Leave out the widths, which call $clog2 and are not timing
        if not re.fullmatch(r"[\w\s+*-]+", expression):
            continue
        try:
            constants[name] = int(eval(expression, {"__builtins__": {}}, dict(constants)))
        except (NameError, SyntaxError) as error:
            raise DatasheetError(f"{relative(rtl_path)}: cannot evaluate {name} = {expression}: {error}")
    return constants


def timing_rows(rtl_path):
    constants = sequencer_constants(rtl_path)
    needed = ("LINE_TICKS", "SLOT_TICKS", "SLOTS", "SHS_ON", "SHS_OFF", "RST_ON", "RST_OFF", "SHUTTER_ON",
              "SHUTTER_OFF", "SHR_ON", "SHR_OFF", "ROW_OFF", "BPGND_ON", "BPGND_OFF", "SLOTS_ON",
              "SLOTS_OFF", "SEL_ON", "P1_ON", "P1_OFF", "P2_ON", "RESET_OFF", "CROWBAR_ON", "SAMPLE_ON")
    missing = [name for name in needed if name not in constants]
    if missing:
        raise DatasheetError(f"{relative(rtl_path)}: no {', '.join(missing)}")

    def us(ticks):
        return f"{ticks * CLOCK_NS / 1000:g}"

    c = constants
    line = ["| Line phase | From (us) | To (us) |", "|---|---|---|",
            f"| sel, ld_en, clamp | 0 | {us(c['ROW_OFF'])} |",
            f"| shs | {us(c['SHS_ON'])} | {us(c['SHS_OFF'])} |",
            f"| rst | {us(c['RST_ON'])} | {us(c['RST_OFF'])} |",
            f"| shutter, unless shutter_lines is 0 | {us(c['SHUTTER_ON'])} | {us(c['SHUTTER_OFF'])} |",
            f"| shr | {us(c['SHR_ON'])} | {us(c['SHR_OFF'])} |",
            f"| bpgnd | {us(c['BPGND_ON'])} | {us(c['BPGND_OFF'])} |",
            f"| {c['SLOTS']} column slots of {c['SLOT_TICKS']} clocks | {us(c['SLOTS_ON'])} "
            f"| {us(c['SLOTS_OFF'])} |",
            f"| line | 0 | {us(c['LINE_TICKS'])} |"]
    slot = ["| Slot clock | Event |", "|---|---|",
            "| 0 | previous col_sel and crowbar off, amp_rst on, cmfb_p2 off |",
            f"| {c['SEL_ON']} | col_sel on |",
            f"| {c['P1_ON']} to {c['P1_OFF']} | cmfb_p1 on |",
            f"| {c['P2_ON']} | cmfb_p2 on |",
            f"| {c['RESET_OFF']} | amp_rst off |",
            f"| {c['CROWBAR_ON']} | crowbar on |",
            f"| {c['SAMPLE_ON']} | sample |"]
    figures = {"line_us": c["LINE_TICKS"] * CLOCK_NS / 1000, "slot_ns": c["SLOT_TICKS"] * CLOCK_NS}
    return "\n".join(line), "\n".join(slot), figures


def port_names(channel_path, rtl_path):
    """Ports of midcol_channel and of midcol_seq."""
    try:
        spice = Path(channel_path).read_text()
        rtl = re.sub(r"//[^\n]*", "", Path(rtl_path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {error.filename}: {error.strerror}")
    match = re.search(r"^\.subckt midcol_channel\b(.*?)\n(?!\+)", spice, re.M | re.S)
    if not match:
        raise DatasheetError(f"{relative(channel_path)}: no .subckt midcol_channel")
    channel = match.group(1).replace("+", " ").split()
    match = re.search(r"module midcol_seq\s*#\s*\(.*?\)\s*\((.*?)\);", rtl, re.S)
    if not match:
        raise DatasheetError(f"{relative(rtl_path)}: no module midcol_seq")
    sequencer = re.findall(r"\b(\w+)\s*(?:,|$)", match.group(1), re.M)
    if not channel or not sequencer:
        raise DatasheetError("no ports found")
    return channel, sequencer


def undocumented_ports(ports, text):
    """Ports that no table row of the datasheet names in its first cell."""
    named = set()
    for line in text.splitlines():
        if line.startswith("|"):
            cell = line.split("|")[1]
            named.update(re.findall(r"\w+", cell))
    missing = []
    for port in ports:
        bus = re.sub(r"\d+$", "", port)
        if port not in named and f"{bus}0" not in named and bus not in named:
            missing.append(port)
    return missing


# Benches

def read_transfer(run):
    """Reads and ramp figures of each corner of a read run."""
    corners = {}
    for where, folder in bench_runs(run, "read").items():
        try:
            rows = measure.read_table(folder / "reads.txt", ["pixel_v", "output_v"])
            figures = measure.ramp(rows)
        except measure.MeasureError as error:
            raise DatasheetError(f"read at {where}: {error}")
        rows = sorted(rows)
        slope, intercept = measure.best_line([row[0] for row in rows], [row[1] for row in rows])
        full_scale = abs(rows[-1][1] - rows[0][1])
        inl = [100 * (output - (slope * pixel + intercept)) / full_scale for pixel, output in rows]
        corners[where] = {"rows": rows, "inl": inl, "figures": figures, "folder": folder}
    return corners


def transfer_table(corners):
    lines = ["| Corner | Ramp read | Gain (V/V) | INL (%FS) | Pixel span (V) | Output span (V) |",
             "|---|---|---|---|---|---|"]
    for where, corner in corners.items():
        figures = corner["figures"]
        lines.append(f"| {where} | {'pass' if figures['ramp_ok'] else 'fail'} | {figures['gain']:.4f} "
                     f"| {figures['inl_pct']:.3f} | {figures['pixel_span_v']:.3f} "
                     f"| {figures['output_span_v']:.3f} |")
    return "\n".join(lines)


def read_settling(run):
    corners = {}
    for where, folder in bench_runs(run, "settle").items():
        try:
            slots = measure.read_table(folder / "slots.txt", measure.SLOT_COLUMNS)
            wave = measure.read_wave(folder / "settle_wave.txt")
            figures = measure.slot_settling(slots, wave)
        except measure.MeasureError as error:
            raise DatasheetError(f"settle at {where}: {error}")
        traces = []
        for name, (start, end, final, pixel, final_pixel, dark) in zip(measure.SLOT_NAMES, slots):
            target = dark + (final - dark) * pixel / final_pixel
            traces.append((name, [(1e9 * (t - start), 1e3 * (v - target)) for t, v in wave
                                  if start <= t <= end], target))
        corners[where] = {"figures": figures, "traces": traces, "folder": folder}
    return corners


def settling_table(corners):
    lines = ["| Corner | Slot | Settled to 1 mV (ns) | Error at the sampling edge (mV) |", "|---|---|---|---|"]
    for where, corner in corners.items():
        figures = corner["figures"]
        for name in measure.SLOT_NAMES:
            time = f"{figures[f'settle_{name}_ns']:.1f}"
            if not figures[f"settled_{name}"]:
                time = f"more than {time}, never settled"
            lines.append(f"| {where} | {name.replace('_', ' ')} | {time} "
                         f"| {figures[f'edge_error_{name}_mv']:.3f} |")
    return "\n".join(lines)


def read_noise(run):
    names = ["gain", "input_uv", "output_uv"] + [f"{part}_uv" for part, _ in NOISE_PARTS] + \
        [f"{group}_{side}_uv" for group, _ in NOISE_GROUPS for side in ("out", "in")]
    corners = {}
    for where, folder in bench_runs(run, "noise").items():
        figures = printed_figures(folder / "command.log", names)
        if not figures["gain"] > 0:
            raise DatasheetError(f"noise at {where}: gain {figures['gain']}")
        corners[where] = {"figures": figures, "folder": folder}
    return corners


def noise_table(corners):
    lines = ["| Corner | Part | At the output (uV rms) | At the input (uV rms) |", "|---|---|---|---|"]
    for where, corner in corners.items():
        figures = corner["figures"]
        for group, title in NOISE_GROUPS:
            lines.append(f"| {where} | {title} | {figures[f'{group}_out_uv']:.1f} "
                         f"| {figures[f'{group}_in_uv']:.1f} |")
        lines.append(f"| {where} | root sum | {figures['output_uv']:.1f} | {figures['input_uv']:.1f} |")
    return "\n".join(lines)


def read_power(run):
    corners = {}
    for where, folder in bench_runs(run, "power").items():
        corners[where] = printed_figures(folder / "run.log", POWER_FIGURES)
    return corners


def power_table(corners):
    lines = ["| Corner | VDDA (mW) | vdd_logic (mW) | Total (mW) |", "|---|---|---|---|"]
    for where, figures in corners.items():
        lines.append(f"| {where} | {figures['analog_mw']:.3f} | {figures['drivers_logic_mw']:.4f} "
                     f"| {figures['total_mw']:.3f} |")
    return "\n".join(lines)


def deck_conditions(path):
    """Temperature and supply that signoff set in a run's deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {relative(path)}: {error.strerror}")
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temp or not vdd:
        raise DatasheetError(f"{relative(path)}: no .temp or vdd")
    try:
        return float(temp.group(1)), float(vdd.group(1))
    except ValueError:
        raise DatasheetError(f"{relative(path)}: cannot read .temp or vdd")


def read_leak(runs):
    points = []
    seen = set()
    for run in runs:
        for where, folder in bench_runs(run, "leak").items():
            figures = printed_figures(folder / "run.log", LEAK_FIGURES)
            temp, vdd = deck_conditions(folder / "run.sp")

            # Keep one point of each process, temperature and supply, since a sweep and a corner run can meet
            key = (where.split()[0], temp, vdd)
            if key in seen:
                continue
            seen.add(key)
            points.append({"where": where, "temp": temp, "vdd": vdd, "run": run, **figures})
    return points


def significant(value, digits=3):
    """A positive number to a few significant digits, without an exponent."""
    if value <= 0:
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(value)))
    return f"{value:.{decimals}f}"


def leak_table(points):
    lines = ["| Corner | Temperature (C) | VDDA (V) | Dark current (fA) | Node (fF) | Longest integration (lines) |",
             "|---|---|---|---|---|---|"]
    for point in sorted(points, key=lambda point: (point["temp"], point["vdd"], point["where"])):
        lines.append(f"| {point['where']} | {point['temp']:g} | {point['vdd']:.1f} | {significant(point['dark_fa'])} "
                     f"| {point['node_ff']:.2f} | {point['max_lines']:.0f} |")
    return "\n".join(lines)


def read_ptc(path):
    if not Path(path).is_file():
        raise DatasheetError(f"no photon transfer run, since {relative(path)} does not exist")
    try:
        rows = measure.read_table(path, PTC_COLUMNS)
    except measure.MeasureError as error:
        raise DatasheetError(f"photon transfer: {error}")
    if len(rows) < 2:
        raise DatasheetError(f"photon transfer: {len(rows)} points in {relative(path)}")
    return rows


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": SCRIPT})
    plt.close(figure)
    print(f"datasheet: wrote {relative(path)} ({Path(path).stat().st_size // 1024} kB)")


def plot_transfer(corners, source, run, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    for where, corner in corners.items():
        pixel = [row[0] for row in corner["rows"]]
        top.plot(pixel, [row[1] for row in corner["rows"]], marker="o", markersize=3, label=where)
        bottom.plot(pixel, corner["inl"], marker="o", markersize=3, label=where)
    top.set_ylabel("differential output (V)")
    top.set_title("Transfer curve")
    top.legend()
    bottom.set_xlabel("pixel-node difference, SHR less SHS (V)")
    bottom.set_ylabel("INL (%FS)")
    save(plt, figure, path, f"{source}, read bench, {run}")


def plot_settling(corners, source, run, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True)
    for where, corner in corners.items():
        for name, trace, target in corner["traces"]:
            label = f"{where}, {name.replace('_', ' ')}"
            top.plot([t for t, _ in trace], [target + v / 1e3 for _, v in trace], label=label)
            bottom.plot([t for t, _ in trace], [v for _, v in trace], label=label)
    for axes in (top, bottom):
        axes.axvline(200, color="0.4", linestyle="--", linewidth=0.8)
    bottom.axhspan(-1, 1, color="0.85")
    bottom.set_ylim(-5, 5)
    top.set_ylabel("differential output (V)")
    top.set_title("Settling of a full-scale read (dashed: sampling edge)")
    top.legend()
    bottom.set_xlabel("time from the slot start (ns)")
    bottom.set_ylabel("error (mV), 1 mV band")
    save(plt, figure, path, f"{source}, settle bench, {run}")


def plot_noise(corners, source, run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    width = 0.8 / len(corners)
    for index, (where, corner) in enumerate(corners.items()):
        figures = corner["figures"]
        values = [figures[f"{part}_uv"] / figures["gain"] for part, _ in NOISE_PARTS] + [figures["input_uv"]]
        positions = [position + index * width for position in range(len(values))]
        axes.barh(positions, values, height=width, label=where)
    labels = [title for _, title in NOISE_PARTS] + ["root sum"]
    axes.set_yticks([position + 0.4 - width / 2 for position in range(len(labels))], labels)
    axes.invert_yaxis()
    axes.set_xlabel("input-referred noise (uV rms)")
    axes.set_title("Read-noise breakdown, an estimate from .noise plus sampled kT/C")
    axes.legend()
    save(plt, figure, path, f"{source}, noise bench, {run}")


def plot_leak(points, source, runs, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True)
    # Draw the sweeps first, so that the single corner points stay visible on top
    processes = sorted({point["where"].split()[0] for point in points},
                       key=lambda process: -sum(point["where"].split()[0] == process for point in points))
    for process, marker in zip(processes, "o^svD" * len(processes)):
        mine = sorted((point for point in points if point["where"].split()[0] == process),
                      key=lambda point: (point["temp"], point["vdd"]))
        temps = [point["temp"] for point in mine]
        style = {"marker": marker, "markersize": 3 if len(mine) > 3 else 6, "label": process}
        top.semilogy(temps, [point["dark_fa"] for point in mine], **style)
        bottom.semilogy(temps, [point["max_lines"] for point in mine], **style)
    top.set_ylabel("dark current (fA)")
    top.set_title("Dark current and the longest integration for a 0.2 V dark drop")
    top.legend()
    ticks = [20, 50, 100, 200, 512]
    bottom.set_yticks(ticks, [str(tick) for tick in ticks])
    bottom.minorticks_off()
    bottom.set_ylim(15, 700)
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("6 us lines")
    save(plt, figure, path, f"{source}, leak bench, {', '.join(runs)}")


def plot_ptc(rows, run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3, linestyle="")
    axes.set_xlabel("mean signal (V)")
    axes.set_ylabel("variance (V^2)")
    axes.set_title("Photon transfer curve")
    save(plt, figure, path, f"model, photon transfer run, {run}")


# Datasheet sections

def begin_marker(name):
    return f"<!-- begin {name}: generated by {SCRIPT}; edit the script or its runs, not this section -->"


def end_marker(name):
    return f"<!-- end {name} -->"


def fill_sections(text, sections):
    """Replace each marked section of the datasheet, failing on a missing or doubled marker."""
    for name, body in sections.items():
        begin, end = begin_marker(name), end_marker(name)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise DatasheetError(f"the datasheet needs one '{begin}' and one '{end}'")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n{body}\n{end}{tail}"
    leftover = set(re.findall(r"<!-- begin (\w+):", text)) - set(sections)
    if leftover:
        raise DatasheetError(f"the datasheet has sections that nothing fills: {', '.join(sorted(leftover))}")
    return text


def build(arguments):
    """Fill every section and plot that its inputs allow, and return the failures."""
    specs = load_specs(arguments.config)
    datasheet = arguments.doc / "datasheet.md"
    try:
        text = datasheet.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {relative(datasheet)}: {error.strerror}")
    sections = {}
    failures = []

    # Check the pin tables against the netlist and the RTL
    channel, sequencer = port_names(arguments.channel, arguments.rtl)
    missing = undocumented_ports(channel + sequencer, text)
    if missing:
        failures.append(f"ports missing from the datasheet's tables: {', '.join(missing)}")

    # Tabulate conditions and timing
    sections["corners"] = corner_rows(arguments.limits)
    sections["line"], sections["slot"], _ = timing_rows(arguments.rtl)
    sections["results"] = results_rows(arguments.values, specs)
    layout = arguments.doc / "midcol_colproc.png"
    if not layout.is_file() or layout.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        failures.append(f"no layout plot at {relative(layout)}; make png draws it")

    # Read each bench's runs and plot them, leaving a failed one's section saying so
    def transfer():
        corners = read_transfer(arguments.read)
        source, run = bench_source(arguments.read, "read", specs), relative(arguments.read)
        plot_transfer(corners, source, run, arguments.doc / "datasheet_transfer.png")
        return (transfer_table(corners) + f"\n\nSource: {source}, read bench, `{run}`.\n\n"
                "![Transfer curve and INL](datasheet_transfer.png)")

    def settling():
        corners = read_settling(arguments.settle)
        source, run = bench_source(arguments.settle, "settle", specs), relative(arguments.settle)
        plot_settling(corners, source, run, arguments.doc / "datasheet_settling.png")
        return (settling_table(corners) + f"\n\nSource: {source}, settle bench, `{run}`.\n\n"
                "![Settling of a full-scale read](datasheet_settling.png)")

    def noise():
        corners = read_noise(arguments.noise)
        source, run = bench_source(arguments.noise, "noise", specs), relative(arguments.noise)
        plot_noise(corners, source, run, arguments.doc / "datasheet_noise.png")
        return (noise_table(corners) + f"\n\nSource: {source}, noise bench, `{run}`.\n\n"
                "![Read-noise breakdown](datasheet_noise.png)")

    def power():
        corners = read_power(arguments.power)
        source, run = bench_source(arguments.power, "power", specs), relative(arguments.power)
        return power_table(corners) + f"\n\nSource: {source}, power bench, `{run}`."

    def leak():
        points = read_leak(arguments.leak)
        source = ", ".join(sorted({bench_source(run, "leak", specs) for run in arguments.leak}))
        runs = [relative(run) for run in arguments.leak]
        plot_leak(points, source, runs, arguments.doc / "datasheet_leak.png")
        return (leak_table(points) + f"\n\nSource: {source}, leak bench, "
                + ", ".join(f"`{run}`" for run in runs) + ".\n\n"
                "![Longest integration against temperature](datasheet_leak.png)")

    def ptc():
        path = arguments.ptc / "ptc.txt"
        rows = read_ptc(path)
        plot_ptc(rows, relative(path), arguments.doc / "datasheet_ptc.png")
        return (f"Source: model, photon transfer run, `{relative(path)}`, {len(rows)} points.\n\n"
                "![Photon transfer curve](datasheet_ptc.png)")

    arguments.doc.mkdir(parents=True, exist_ok=True)
    for name, part in (("transfer", transfer), ("settling", settling), ("noise", noise),
                       ("power", power), ("leak", leak), ("ptc", ptc)):
        print(f"datasheet: {name}")
        try:
            sections[name] = part()
        except DatasheetError as error:
            failures.append(str(error))
            sections[name] = f"Not available: {error}."
    datasheet.write_text(fill_sections(text, sections))
    print(f"datasheet: filled {len(sections)} sections of {relative(datasheet)}")
    return failures


def parser():
    options = argparse.ArgumentParser(description="Write the datasheet's tables and plots from signoff runs.")
    options.add_argument("--values", type=Path, action="append", required=True,
                         help="a signoff spec/values.csv for the results table (repeat for each)")
    options.add_argument("--read", type=Path, required=True, help="signoff output folder with the read bench")
    options.add_argument("--settle", type=Path, required=True, help="signoff output folder with the settle bench")
    options.add_argument("--noise", type=Path, required=True, help="signoff output folder with the noise bench")
    options.add_argument("--power", type=Path, required=True, help="signoff output folder with the power bench")
    options.add_argument("--leak", type=Path, action="append", required=True,
                         help="signoff output folder with leak bench runs (repeat for each)")
    options.add_argument("--ptc", type=Path, required=True, help="folder of the photon transfer run (ptc.txt)")
    options.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of datasheet.md and the plots")
    options.add_argument("--config", type=Path, action="append",
                         help="configurations whose [[spec]] rows the tables name (default: those in signoff/)")
    options.add_argument("--limits", type=Path, default=ROOT / "signoff" / "midcol.limits.toml")
    options.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "midcol_seq.sv")
    options.add_argument("--channel", type=Path, default=ROOT / "spice" / "midcol_channel.spice")
    return options


def main(argv):
    arguments = parser().parse_args(argv)
    if not arguments.config:
        arguments.config = sorted(path for path in (ROOT / "signoff").glob("*.toml")
                                  if not path.name.endswith(".limits.toml"))
    try:
        failures = build(arguments)
    except DatasheetError as error:
        failures = [str(error)]
    for failure in failures:
        print(f"datasheet: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
