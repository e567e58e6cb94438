#!/usr/bin/env python3
"""midcol read-noise estimate"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import netlist

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"

BOLTZMANN = 1.380649e-23

# SHS closes 1.2 us and SHR 2.49 us after the line start
SAMPLE_SPACING_S = 1.29e-6

# Noise below this is common to the reset release and the sample 135 ns later
RELEASE_CUT_HZ = 1e6

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

LOG_FAULTS = ("Error", "error:", "checkvalid", "aborted", "Too many iterations",
              "singular", "Timestep too small", "stepping failed")

# Gates of the switches that the estimate replaces by sampled kT/C or by probes, in each
# block's own net names, so that a switch is found alike in a schematic and an extraction
SAMPLE_GATES = {"shs", "shr", "shs_b", "shr_b", "clamp", "bpgnd"}
LOAD_GATES = {"ld_en"}
SLOT_GATES = {"crowbar", "crowbar_b"}
SELECT_GATES = {"col_sel", "col_sel_b"}
BUSES = {"bus_s", "bus_r"}
AMPLIFIER_GATES = {"amp_rst", "amp_rst_b", "rst_early_b", "rst_late", "xfer", "xfer_b",
                   "cmfb_p1", "cmfb_p2", "p1_b", "p2_b", "p1_late", "p2_late"}
AMPLIFIER = r"^[a-z]\.xamp\."
PROBE = r"^rprobe_([a-z]+)$"

# Part that each probed switch belongs to in each phase
# The reference switches' noise at the release is already in the kT/C of the input node, so it is
# left out there.
PROBES = {
    "reset": {"cb": "dds", "gr": "dds", "gs": "dds", "sr": "dds", "ss": "dds",
              "xp": "amplifier", "xn": "amplifier", "fp": None, "fn": None},
    "transfer": {"cb": "dds", "gr": "dds", "gs": "dds", "sr": "dds", "ss": "dds",
                 "xp": "amplifier", "xn": "amplifier", "fp": "amplifier", "fn": "amplifier"},
}

COLUMN_VALUES = ("col_dark", "sampled_s", "bottom_s", "load_ua", "c_s", "c_r", "a_px", "noise_total")
READOUT_VALUES = (("reset_ocm", "reset_op_ocm", "open_ocm", "open_diff", "open_vref", "hold_set",
                   "hold_r", "hold_s", "c_f", "a_hold", "a_bus", "a_sf", "noise_gain", "observer_in",
                   "observer_bus", "reset_check_ocm", "probe_ohms", "reset_total", "transfer_ocm",
                   "transfer_diff", "transfer_vref", "follower_r_ua", "follower_s_ua", "transfer_total")
                  + tuple(f"{phase}_g_{probe}" for phase in PROBES for probe in PROBES[phase]))


# Quantities that the decks read from devices found by their nets: the sum over every
# device (or drawn finger) that matches, so that schematic and extraction read alike
QUERIES = {
    "pixel_id": ("id", "xcol.xpixel", {"pd"}, {"drain", "col"}),
    "c_s": ("capacitance", "xcol.xproc", ("hold_s", "bot_s")),
    "c_r": ("capacitance", "xcol.xproc", ("hold_r", "bot_r")),
    "c_f": ("capacitance", "xamp", ("in_r", "fb_p")),
    "g_cb": ("gds", "xproc", SLOT_GATES - {"crowbar_b"}, {"hold_r", "hold_s"}),
    "g_gr": ("gds", "xproc", {"bpgnd"}, {"bot_r", "vss"}),
    "g_gs": ("gds", "xproc", {"bpgnd"}, {"bot_s", "vss"}),
    "g_sr": ("gds", "xproc", SELECT_GATES, {"src_r", "bus_r"}),
    "g_ss": ("gds", "xproc", SELECT_GATES, {"src_s", "bus_s"}),
    "g_xp": ("gds", "xamp", {"xfer", "xfer_b"}, {"out_p", "fb_p"}),
    "g_xn": ("gds", "xamp", {"xfer", "xfer_b"}, {"out_n", "fb_n"}),
    "g_fp": ("gds", "xamp", {"rst_late"}, {"fb_p", "vref"}),
    "g_fn": ("gds", "xamp", {"rst_late"}, {"fb_n", "vref"}),
    "follower_r_id": ("id", "xproc", {"hold_r"}, {"src_r", "vss"}),
    "follower_s_id": ("id", "xproc", {"hold_s"}, {"src_s", "vss"}),
}


class NoiseError(Exception):
    pass


def query(circuit, name):
    """ngspice expression of a quantity of QUERIES in this netlist."""
    kind, path, *nets = QUERIES[name]
    try:
        if kind == "capacitance":
            terms = circuit.capacitors(path, nets[0])
        else:
            terms = [netlist.vector(device, element, kind)
                     for device, element in circuit.mos(path, nets[0], nets[1])]
    except netlist.NetlistError as error:
        raise NoiseError(f"{name}: {error}")
    if not terms:
        raise NoiseError(f"{name}: no device under {path} matches")
    return "(" + " + ".join(terms) + ")"


def fill(text, circuit):
    """Replace the net and quantity markers of a rendered deck."""
    def net(match):
        try:
            return circuit.net(match.group(1))
        except netlist.NetlistError as error:
            raise NoiseError(str(error))

    def quantity(match):
        if match.group(1) not in QUERIES:
            raise NoiseError(f"unknown quantity {match.group(1)}")
        return query(circuit, match.group(1))

    text = re.sub(r"\$NET\{([a-z0-9_.]+)\}", net, text)
    text = re.sub(r"\$Q\{([a-z0-9_]+)\}", quantity, text)
    if "$NET{" in text or "$Q{" in text:
        raise NoiseError("a net or quantity marker is left unreplaced")
    return text


def read_raw(path):
    """Frequency and vectors of a real ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if "Variables:" not in lines or "Values:" not in lines:
        raise NoiseError(f"{path}: not an ngspice raw file")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: cannot parse variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or names[0] != "frequency":
        raise NoiseError(f"{path}: expected {count} variables starting with frequency")
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        numbers = [float(token) for token in tokens]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number")
    rows = [numbers[point * (count + 1) + 1:(point + 1) * (count + 1)] for point in range(points)]
    for point, row in enumerate(rows):
        if numbers[point * (count + 1)] != point:
            raise NoiseError(f"{path}: point {point} is out of order")
        if not all(math.isfinite(value) for value in row):
            bad = [name for name, value in zip(names, row) if not math.isfinite(value)]
            raise NoiseError(f"{path}: not finite at point {point}: {', '.join(bad[:3])}")
    vectors = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    frequency = vectors.pop("frequency")
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not rise from above zero")
    return frequency, vectors


def device_spectra(vectors, path="noise"):
    """Each device's output noise density, checked against the total.

    ngspice lists a device's total and then its parts under the same name with a suffix, so a
    vector whose name extends another's is a part and is skipped.
    """
    if "onoise_spectrum" not in vectors:
        raise NoiseError(f"{path}: no onoise_spectrum")
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = [name for name in sorted(names)
              if not any(name[:index] in names for index, char in enumerate(name) if char in "._")]
    devices = {name[len("onoise") + 1:]: vectors[name] for name in totals}
    if not devices:
        raise NoiseError(f"{path}: no device noise")
    total = vectors["onoise_spectrum"]
    for index, value in enumerate(total):
        parts = [spectrum[index] for spectrum in devices.values()]
        if abs(sum(parts) - value) > 1e-6 * sum(abs(part) for part in parts) + 1e-40:
            raise NoiseError(f"{path}: devices do not add up to the total at point {index}")
    return devices


def cds_weight(frequency, spacing=SAMPLE_SPACING_S):
    """Weight of the difference of two samples taken spacing apart.

    From 1/(4 spacing) up the weight is taken as its average of 2, since a log grid cannot follow
    the ripple of 4 sin^2 there.
    """
    if frequency >= 0.25 / spacing:
        return 2.0
    return 4 * math.sin(math.pi * frequency * spacing) ** 2


def integrate(frequency, density, low=0.0, weight=None):
    """Integral of a density over frequency, trapezoidal in log frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise NoiseError("a spectrum needs two points or more, one per frequency")
    if low > frequency[0] * 1.000001 and not any(abs(f / low - 1) < 1e-6 for f in frequency):
        raise NoiseError(f"the grid has no point at {low:g} Hz")
    total = 0.0
    pairs = list(zip(frequency, density))
    for (f0, s0), (f1, s1) in zip(pairs, pairs[1:]):
        if f0 < low * 0.999999:
            continue
        w0 = weight(f0) if weight else 1.0
        w1 = weight(f1) if weight else 1.0
        total += 0.5 * (s0 * f0 * w0 + s1 * f1 * w1) * math.log(f1 / f0)
    return total


def ktc(kelvin, capacitance):
    return BOLTZMANN * kelvin / capacitance


class Switches:
    """Which noise sources of a deck are switches, judged by each MOS device's gate and channel."""

    def __init__(self, circuit):
        self.circuit = circuit

    def gate_and_channel(self, device):
        path, _ = netlist.instance_of(device)
        if path is None:
            return None, None
        try:
            element = self.circuit.element(path)
        except netlist.NetlistError as error:
            raise NoiseError(f"noise source {device}: {error}")
        nets = [netlist.normalise(node) for node in element.nodes]
        return nets[1], {nets[0], nets[2]}

    def column(self, device):
        """Sampling switches and inverters, and the load's enable, in the column's SHS noise."""
        gate, _ = self.gate_and_channel(device)
        if gate is None:
            return False
        if device.startswith("m.xcol.xproc."):
            return gate in SAMPLE_GATES
        return re.match(r"^m\.(xcol\.xload|xref\d+)\.", device) is not None and gate in LOAD_GATES

    def readout(self, device):
        """Switches and their logic in the slot: the amplifier's, the crowbar, the selects and the sample-and-hold."""
        gate, channel = self.gate_and_channel(device)
        if gate is None:
            return False
        if device.startswith("m.xamp."):
            return gate in AMPLIFIER_GATES
        if device.startswith("m.xproc."):
            return (gate in SAMPLE_GATES or gate in SLOT_GATES
                    or (gate in SELECT_GATES and bool(channel & BUSES)))
        return False


def classify(device, is_switch, phase=None):
    """Part of a device: column, dds, amplifier, a probe key, or None when replaced."""
    probe = re.match(PROBE, device)
    if probe:
        return ("probe", probe.group(1))
    if is_switch(device):
        return None
    if phase is None:
        return "column"
    if re.search(AMPLIFIER, device):
        return "amplifier"
    return "dds"


def split_parts(frequency, devices, is_switch, phase=None, low=0.0, weight=None,
                conductance=None, probe_ohms=None):
    """Integrated noise of each part, with probes scaled to their switch's channel noise."""
    parts = {}
    kept = {}
    seen = set()
    for device, density in devices.items():
        part = classify(device, is_switch, phase)
        if part is None:
            continue
        value = integrate(frequency, density, low, weight)
        if isinstance(part, tuple):
            probe = part[1]
            if phase is None or probe not in PROBES[phase]:
                raise NoiseError(f"unknown probe {device}")
            seen.add(probe)
            part = PROBES[phase][probe]
            if part is None:
                continue
            value *= probe_ohms * conductance[probe]
        elif value < -1e-14:
            raise NoiseError(f"{device} gives negative noise ({value:.3g} V^2); treat it as a switch")
        parts[part] = parts.get(part, 0.0) + value
        kept[device] = value
    if phase is not None and seen != set(PROBES[phase]):
        raise NoiseError(f"probes missing in the {phase} noise: {sorted(set(PROBES[phase]) - seen)}")
    return parts, kept


def read_values(text, names, source="ngspice"):
    """Figures echoed by a deck as 'noise_value NAME NUMBER', after checking the log."""
    for line in text.splitlines():
        if any(fault in line for fault in LOG_FAULTS):
            raise NoiseError(f"{source}: {line.strip()}")
    if "Using SPARSE" not in text or "KLU" in text:
        raise NoiseError(f"{source}: the run did not use the Sparse solver")
    values = {}
    for match in re.finditer(r"^noise_value (\w+) (\S*)\s*$", text, re.M):
        name, field = match.groups()
        if name in values:
            raise NoiseError(f"{source}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"{source}: {name} = {field!r} is not a number")
        if not math.isfinite(value):
            raise NoiseError(f"{source}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"{source}: missing {', '.join(missing)}")
    return values


def check_column(values, vdd):
    """Problems with the column's operating point in SHS."""
    problems = []
    if not 12 <= values["load_ua"] <= 20:
        problems.append(f"pixel follower at {values['load_ua']:.2f} uA, expected 16")
    if not 0.5 <= values["col_dark"] <= vdd - 0.2:
        problems.append(f"column at {values['col_dark']:.3f} V")
    if abs(values["sampled_s"] - values["col_dark"]) > 1e-3:
        problems.append("C_S does not follow the column")
    if abs(values["bottom_s"] - 1.1) > 1e-3:
        problems.append("C_S bottom plate is not on the clamp level")
    if not 0.5 <= values["a_px"] <= 1.0:
        problems.append(f"pixel-to-column gain {values['a_px']:.3f}")
    return problems


def check_readout(values):
    """Problems with the slot's operating points, judged as in the amplifier's own benches."""
    problems = []
    reference = values["reset_ocm"]
    for phase in ("reset_op", "reset_check"):
        if abs(values[f"{phase}_ocm"] - reference) > 0.015:
            problems.append(f"{phase} common mode {values[f'{phase}_ocm']:.4f} V, "
                            f"transient {reference:.4f} V")
    for phase in ("open", "transfer"):
        ocm = values[f"{phase}_ocm"]
        if abs(ocm - values[f"{phase}_vref"]) > 0.03:
            problems.append(f"{phase} common mode {ocm:.4f} V against vref {values[f'{phase}_vref']:.4f} V")
        if abs(values[f"{phase}_diff"]) > 0.01:
            problems.append(f"{phase} differential output {values[f'{phase}_diff']:.4f} V")
        if abs(ocm - reference) > 0.015:
            problems.append(f"{phase} common mode moved {1e3 * (ocm - reference):.1f} mV "
                            "from the reset phase")
    for side in ("r", "s"):
        if not 80 <= values[f"follower_{side}_ua"] <= 130:
            problems.append(f"follower {side} at {values[f'follower_{side}_ua']:.1f} uA, expected 100")
        if abs(values[f"hold_{side}"] - values["hold_set"]) > 0.02:
            problems.append(f"hold_{side} at {values[f'hold_{side}']:.4f} V, "
                            f"set to {values['hold_set']:.4f} V")
    if abs(values["observer_in"] / values["noise_gain"] - 1) > 1e-3:
        problems.append("the release observer did not take the noise gain")
    if abs(values["observer_bus"] / values["a_bus"] - 1) > 1e-3:
        problems.append("the release observer did not take the bus gain")
    if not 0.9 <= values["a_hold"] <= 1.5 or not 1.5 <= values["noise_gain"] <= 3.5:
        problems.append(f"hold-to-output gain {values['a_hold']:.3f}, noise gain {values['noise_gain']:.3f}")
    return problems


def check_total(kind, mine, ngspice):
    """Compare an unweighted integral with ngspice's own."""
    if ngspice <= 0 or abs(mine / ngspice - 1) > 0.05:
        raise NoiseError(f"{kind} noise integrates to {mine:.4g} V^2 here and {ngspice:.4g} V^2 in ngspice")


def estimate(column, reset, transfer, values, kelvin, column_switches, readout_switches):
    """Parts of the read noise at the output and the input-referred total.

    column, reset and transfer are (frequency, devices) pairs; values holds the figures that
    both decks echoed; the switch tests say which devices each phase replaces.
    """
    frequency, devices = column
    parts, _ = split_parts(frequency, devices, column_switches, weight=cds_weight)
    column_circuit = parts.get("column", 0.0)
    column_ktc = ktc(kelvin, values["c_s"]) + ktc(kelvin, values["c_r"])

    probe_ohms = values["probe_ohms"]
    noise = {}
    for phase, (frequency, devices) in (("reset", reset), ("transfer", transfer)):
        conductance = {probe: values[f"{phase}_g_{probe}"] for probe in PROBES[phase]}
        noise[phase], _ = split_parts(frequency, devices, readout_switches, phase, RELEASE_CUT_HZ,
                                      conductance=conductance, probe_ohms=probe_ohms)
    amplifier_ktc = 2 * values["noise_gain"] * ktc(kelvin, values["c_f"])

    gain = values["a_px"] * values["a_hold"]
    variance = {
        "column_circuit": column_circuit * values["a_hold"] ** 2,
        "column_ktc": column_ktc * values["a_hold"] ** 2,
        "dds_transfer": noise["transfer"].get("dds", 0.0),
        "dds_release": noise["reset"].get("dds", 0.0),
        "amp_transfer": noise["transfer"].get("amplifier", 0.0),
        "amp_reset": noise["reset"].get("amplifier", 0.0),
        "amp_reset_ktc": amplifier_ktc,
    }
    groups = {
        "column": ("column_circuit", "column_ktc"),
        "dds": ("dds_transfer", "dds_release"),
        "amplifier": ("amp_transfer", "amp_reset", "amp_reset_ktc"),
    }
    figures = {"gain": gain, "a_px": values["a_px"], "a_hold": values["a_hold"],
               "a_sf": values["a_sf"], "a_bus": values["a_bus"]}
    for name, value in variance.items():
        if not value > 0:
            raise NoiseError(f"{name} noise is {value:.3g} V^2")
        figures[f"{name}_uv"] = 1e6 * math.sqrt(value)
    total = 0.0
    for group, members in groups.items():
        output = sum(variance[member] for member in members)
        figures[f"{group}_out_uv"] = 1e6 * math.sqrt(output)
        figures[f"{group}_in_uv"] = 1e6 * math.sqrt(output) / gain
        total += output
    figures["output_uv"] = 1e6 * math.sqrt(total)
    figures["input_uv"] = 1e6 * math.sqrt(total) / gain
    return figures


def run_deck(template, folder, name, replacements, outputs):
    """Write a deck from its template, run ngspice on it and return its log and netlist."""
    text = (DECKS / template).read_text()
    for marker, value in replacements.items():
        text = text.replace(marker, value)
    try:
        circuit = netlist.Netlist.from_deck(text, skip={replacements["$SIGNOFF_HEADER"]})
    except netlist.NetlistError as error:
        raise NoiseError(f"{name}: {error}")
    text = fill(text, circuit)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"

    # Clear earlier outputs so that a run that writes none cannot pass
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.monotonic()
    # Leave the run's bound to signoff's own limit, so that a slow machine is no failure
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log.open("w"),
                                stderr=subprocess.STDOUT)
    except OSError as error:
        raise NoiseError(f"{name}: ngspice did not finish: {error}")
    text = log.read_text()
    if result.returncode != 0:
        raise NoiseError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise NoiseError(f"{name}: ngspice wrote no {', '.join(missing)}")
    print(f"noise: {name} ran in {time.monotonic() - started:.1f} s")
    return text, circuit


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        replacements = {"$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
                        "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
                        "$ROOT": str(ROOT)}
    except (KeyError, ValueError) as error:
        print(f"noise: run through signoff, which sets SIGNOFF_*: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        # Take the column processor from the netlist when it is listed there
        try:
            cells = Path(replacements["$SIGNOFF_NETLIST"]).read_text().lower()
        except OSError as error:
            raise NoiseError(f"cannot read the netlist: {error}")
        drawn = [cell for cell in ("midcol_colproc", "midcol_chargeamp", "midcol_pixel", "midcol_colload",
                                   "midcol_clip") if f"* {cell}, extracted" in cells]
        if ".subckt midcol_colproc " in cells:
            replacements["$COLPROC_INCLUDE"] = ""
        else:
            replacements["$COLPROC_INCLUDE"] = f".include {ROOT}/spice/midcol_colproc.spice"
        print(f"noise: corner {corner}; extracted: {', '.join(drawn) or 'none'}; the figure is an estimate "
              "from .noise plus sampled kT/C, since ngspice has no periodic noise analysis")

        # Run the column in SHS
        log, circuit = run_deck("column.sp", folder, "column", replacements, ["column_noise.raw"])
        column_switches = Switches(circuit).column
        values = read_values(log, COLUMN_VALUES, "column")
        problems = check_column(values, vdd)
        if problems:
            raise NoiseError("column operating point off: " + "; ".join(problems))
        column = read_raw(folder / "column_noise.raw")
        column_devices = device_spectra(column[1], "column_noise.raw")
        check_total("column", integrate(column[0], column[1]["onoise_spectrum"]), values["noise_total"])

        # Run the slot at the column's dark level
        replacements["$COL_DARK"] = f"{values['col_dark']:.6f}"
        log, circuit = run_deck("transfer.sp", folder, "transfer", replacements,
                                ["reset_noise.raw", "transfer_noise.raw"])
        readout_switches = Switches(circuit).readout
        readout = read_values(log, READOUT_VALUES, "transfer")
        problems = check_readout(readout)
        if problems:
            raise NoiseError("slot operating point off: " + "; ".join(problems))
        spectra = {}
        for phase in ("reset", "transfer"):
            frequency, vectors = read_raw(folder / f"{phase}_noise.raw")
            spectra[phase] = (frequency, device_spectra(vectors, f"{phase}_noise.raw"))
            check_total(phase, integrate(frequency, vectors["onoise_spectrum"]), readout[f"{phase}_total"])

        # Combine the parts
        values.update(readout)
        figures = estimate((column[0], column_devices), spectra["reset"], spectra["transfer"], values, kelvin,
                           column_switches, readout_switches)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # Report the parts
    print(f"noise: gain {figures['gain']:.4f} V/V = pixel to C_S {figures['a_px']:.4f} "
          f"x hold to output {figures['a_hold']:.4f} (followers {figures['a_sf']:.4f}, "
          f"bus to output {figures['a_bus']:.4f})")
    print(f"noise: {'part':<28}{'output uV':>10}{'input uV':>10}")
    for group, title in (("column", "column sampling"), ("dds", "DDS and slot switches"),
                         ("amplifier", "amplifier reset and transfer")):
        print(f"noise: {title:<28}{figures[f'{group}_out_uv']:>10.1f}{figures[f'{group}_in_uv']:>10.1f}")
    print(f"noise: {'root sum':<28}{figures['output_uv']:>10.1f}{figures['input_uv']:>10.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
