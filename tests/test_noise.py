"""Tests of the read-noise estimate"""

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import noise  # noqa: E402

CASES = os.path.join(HERE, "cases")

TOP = "xcol pd rst_b sel_b col_sel ibias_sf bus_s bus_r vdda 0 midcol_column\n" \
      "xproc col shs shr clamp bpgnd vclamp col_sel col_sel_b crowbar crowbar_b ibias_sf bus_s bus_r vdda 0 midcol_colproc\n" \
      "xamp bus_s bus_r amp_rst amp_rst_b cmfb_p1 cmfb_p2 ibias out_p out_n vdda 0 midcol_chargeamp\n"


def circuit(extracted=False):
    """The test cells with the deck's top-level instances, with or without the extracted core."""
    with open(os.path.join(CASES, "noise_cells.spice")) as handle:
        texts = [handle.read()]
    if extracted:
        with open(os.path.join(CASES, "noise_extracted.spice")) as handle:
            texts.append(handle.read())
    return noise.netlist.Netlist(texts + [TOP])


def case(name):
    return os.path.join(CASES, name)


# Column spectra of a known answer: white densities in V^2/Hz, with a
# negative switch as the kit gives a fully-on switch
COLUMN_SPECTRA = [
    ("onoise.m.xcol.xpixel.xmsf.msky130_fd_pr__nfet_05v0_nvt", 4e-16),
    ("onoise.m.xcol.xpixel.xmsf.msky130_fd_pr__nfet_05v0_nvt.1overf", 0.0),
    ("onoise.m.xcol.xpixel.xmsf.msky130_fd_pr__nfet_05v0_nvt.id", 4e-16),
    ("onoise.m.xcol.xproc.xsh.xmnsamp_s.msky130_fd_pr__nfet_g5v0d10v5", -3e-16),
    ("onoise.m.xcol.xproc.xsh.xmnsamp_s.msky130_fd_pr__nfet_g5v0d10v5.id", -3e-16),
    ("onoise_r.xcol.rline1", 1e-16),
    ("onoise_r.xcol.rline1_1overf", 0.0),
    ("onoise_r.xcol.rline1_thermal", 1e-16),
    ("onoise_r.xcol.rline10", 0.5e-16),
]


def write_raw(path, total=2.5e-16, missing_values=0):
    """Write the column spectra as an ngspice ASCII raw file, 1 to 100 MHz."""
    frequency = grid(1e6, 1e8)
    names = [name for name, _ in COLUMN_SPECTRA] + ["onoise_spectrum"]
    densities = [density for _, density in COLUMN_SPECTRA] + [total]
    lines = ["Title: midcol read noise, column sampling",
             "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
             "Flags: real",
             f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(frequency)}",
             "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        lines.append(f" {point}\t{f:.15e}")
        lines += [f"\t{density:.15e}" for density in densities]
    if missing_values:
        lines = lines[:-missing_values]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def grid(low, high, per_decade=20):
    decades = round(math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]


def white(frequency, density):
    return [density] * len(frequency)


def readout_values():
    values = {"a_px": 0.8, "a_hold": 1.5, "a_sf": 0.96, "a_bus": 1.5625, "c_s": 2e-12, "c_r": 2e-12,
              "c_f": 1.6e-12, "noise_gain": 2.0, "probe_ohms": 1e9}
    for phase in noise.PROBES:
        for probe in noise.PROBES[phase]:
            values[f"{phase}_g_{probe}"] = 1e-3
    return values


def readout_devices(frequency, probe_density=0.0):
    devices = {
        "m.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5": white(frequency, 3e-16),
        "m.xamp.xmr1.msky130_fd_pr__nfet_g5v0d10v5": white(frequency, -2e-16),
        "m.xproc.xdds.xmpsf_r.msky130_fd_pr__pfet_g5v0d10v5": white(frequency, 1e-16),
        "m.xproc.xdds.xmncb.msky130_fd_pr__nfet_g5v0d10v5": white(frequency, -5e-16),
    }
    for probe in noise.PROBES["transfer"]:
        devices[f"rprobe_{probe}"] = white(frequency, probe_density)
    return devices


class IntegralTest(unittest.TestCase):

    def test_single_pole_integrates_to_its_noise_bandwidth(self):
        print("\nnoise: single pole against pi/2 S0 fc")
        corner = 1e7
        frequency = grid(corner * 1e-4, corner * 1e4)
        density = [1e-16 / (1 + (f / corner) ** 2) for f in frequency]
        result = noise.integrate(frequency, density)
        self.assertAlmostEqual(result / (math.pi / 2 * 1e-16 * corner), 1, delta=0.01)

    def test_lower_limit_cuts_the_band(self):
        frequency = grid(1e5, 1e9)
        result = noise.integrate(frequency, white(frequency, 1e-16), low=1e6)
        self.assertAlmostEqual(result / (1e-16 * (1e9 - 1e6)), 1, delta=0.005)

    def test_lower_limit_off_the_grid_fails(self):
        frequency = grid(1e5, 1e9)
        with self.assertRaises(noise.NoiseError):
            noise.integrate(frequency, white(frequency, 1e-16), low=1.5e6)

    def test_kt_over_c_of_two_picofarads(self):
        print("noise: kT/C on 2 pF at 300 K")
        self.assertAlmostEqual(1e6 * math.sqrt(noise.ktc(300.0, 2e-12)), 45.51, delta=0.01)

    def test_two_samples_double_white_noise(self):
        print("noise: weight of the difference of two samples")
        spacing = noise.SAMPLE_SPACING_S
        self.assertEqual(noise.cds_weight(0.0), 0.0)
        self.assertAlmostEqual(noise.cds_weight(1 / (6 * spacing)), 1.0, places=12)
        self.assertAlmostEqual(noise.cds_weight(1 / (4 * spacing)), 2.0, places=12)
        self.assertEqual(noise.cds_weight(1e9), 2.0)


class RawFileTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def raw(self, name, **options):
        return write_raw(os.path.join(self.folder.name, name), **options)

    def test_column_case_has_known_noise(self):
        print("noise: column case, white noise with a negative switch")
        frequency, vectors = noise.read_raw(self.raw("column.raw"))
        devices = noise.device_spectra(vectors)
        self.assertEqual(len(devices), 4)
        parts, _ = noise.split_parts(frequency, devices, noise.Switches(circuit()).column, weight=noise.cds_weight)
        expected = 2 * (4e-16 + 1e-16 + 0.5e-16) * (1e8 - 1e6)
        self.assertAlmostEqual(parts["column"] / expected, 1, delta=0.005)

    def test_truncated_raw_fails(self):
        print("noise: truncated and unbalanced raw files")
        with self.assertRaises(noise.NoiseError):
            noise.read_raw(self.raw("truncated.raw", missing_values=3))

    def test_devices_that_miss_the_total_fail(self):
        frequency, vectors = noise.read_raw(self.raw("unbalanced.raw", total=5e-16))
        with self.assertRaises(noise.NoiseError):
            noise.device_spectra(vectors)

    def test_missing_raw_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_raw(os.path.join(self.folder.name, "absent.raw"))


class LogTest(unittest.TestCase):

    def read(self, name):
        with open(case(name)) as handle:
            return handle.read()

    def test_values_are_read(self):
        print("noise: figures echoed by a deck")
        values = noise.read_values(self.read("noise_column.log"), noise.COLUMN_VALUES)
        self.assertAlmostEqual(values["a_px"], 0.869457)
        self.assertEqual(noise.check_column(values, 3.3), [])

    def test_error_in_log_fails(self):
        print("noise: failed, not finite and missing figures")
        with self.assertRaises(noise.NoiseError):
            noise.read_values(self.read("noise_failed.log"), noise.COLUMN_VALUES)

    def test_nan_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_values(self.read("noise_nan.log"), noise.COLUMN_VALUES)

    def test_missing_figure_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_values(self.read("noise_column.log"), noise.COLUMN_VALUES + ("a_hold",))

    def test_other_solver_fails(self):
        text = self.read("noise_column.log").replace("Using SPARSE 1.3", "Using KLU")
        with self.assertRaises(noise.NoiseError):
            noise.read_values(text, noise.COLUMN_VALUES)

    def test_column_off_its_load_current_is_reported(self):
        values = noise.read_values(self.read("noise_column.log"), noise.COLUMN_VALUES)
        values["load_ua"] = 8.0
        self.assertEqual(len(noise.check_column(values, 3.3)), 1)


class EstimateTest(unittest.TestCase):

    def setUp(self):
        self.kelvin = 300.0
        self.low = grid(1e6, 1e8)
        self.column = (self.low, {"m.xcol.xpixel.xmsf.msky130_fd_pr__nfet_05v0_nvt": white(self.low, 1e-16)})
        self.values = readout_values()

    def band(self, density):
        return density * (1e8 - 1e6)

    def test_parts_add_to_known_answer(self):
        print("noise: estimate from known parts")
        readout = (self.low, readout_devices(self.low, probe_density=1e-22))
        switches = noise.Switches(circuit())
        figures = noise.estimate(self.column, readout, readout, self.values, self.kelvin,
                                 switches.column, switches.readout)

        # Column: two samples of white noise and kT/C on both capacitors, through a_hold
        column = 2 * self.band(1e-16) + 2 * noise.ktc(self.kelvin, 2e-12)
        self.assertAlmostEqual(figures["column_out_uv"] / (1e6 * math.sqrt(column) * 1.5), 1, delta=0.005)

        # Probes scale to 4kT g: here 1e9 x 1e-3 times their own density
        probe = 1e6 * self.band(1e-22)
        dds = 2 * (self.band(1e-16) + 5 * probe)
        self.assertAlmostEqual(figures["dds_out_uv"] / (1e6 * math.sqrt(dds)), 1, delta=0.005)

        # Amplifier: the reference switches' probes count in transfer only
        amplifier = 2 * self.band(3e-16) + 6 * probe + 2 * 2.0 * noise.ktc(self.kelvin, 1.6e-12)
        self.assertAlmostEqual(figures["amplifier_out_uv"] / (1e6 * math.sqrt(amplifier)), 1, delta=0.005)

        total = column * 1.5 ** 2 + dds + amplifier
        self.assertAlmostEqual(figures["gain"], 1.2, places=12)
        self.assertAlmostEqual(figures["input_uv"] / (1e6 * math.sqrt(total) / 1.2), 1, delta=0.005)
        self.assertAlmostEqual(figures["input_uv"] * 1.2, figures["output_uv"], places=9)

    def test_missing_probe_fails(self):
        devices = readout_devices(self.low)
        del devices["rprobe_cb"]
        with self.assertRaises(noise.NoiseError):
            switches = noise.Switches(circuit())
            noise.estimate(self.column, (self.low, devices), (self.low, devices), self.values, self.kelvin,
                           switches.column, switches.readout)

    def test_negative_kept_device_fails(self):
        print("noise: a kept device with negative noise")
        devices = readout_devices(self.low)
        devices["m.xproc.xdds.xmpcs_r.msky130_fd_pr__pfet_g5v0d10v5"] = white(self.low, -1e-16)
        with self.assertRaises(noise.NoiseError):
            switches = noise.Switches(circuit())
            noise.estimate(self.column, (self.low, devices), (self.low, devices), self.values, self.kelvin,
                           switches.column, switches.readout)

    def test_operating_point_off_is_reported(self):
        values = {"reset_ocm": 1.52, "reset_op_ocm": 1.52, "reset_check_ocm": 1.52,
                  "open_ocm": 1.52, "open_vref": 1.52, "open_diff": 0.0,
                  "transfer_ocm": 1.52, "transfer_vref": 1.52, "transfer_diff": 0.0,
                  "follower_r_ua": 103.0, "follower_s_ua": 103.0, "hold_set": 1.52,
                  "hold_r": 1.516, "hold_s": 1.516, "noise_gain": 2.25, "observer_in": 2.25,
                  "a_bus": 1.25, "observer_bus": 1.25, "a_hold": 1.2}
        self.assertEqual(noise.check_readout(values), [])
        values["transfer_ocm"] = 1.56
        self.assertEqual(len(noise.check_readout(values)), 2)


class NetlistTest(unittest.TestCase):

    def test_switches_found_by_gate_in_schematic_and_extraction(self):
        print("noise: switches by their gates, schematic and extracted core")
        schematic = noise.Switches(circuit())
        self.assertTrue(schematic.readout("m.xproc.xdds.xmncb.msky130_fd_pr__nfet_g5v0d10v5"))
        self.assertTrue(schematic.readout("m.xproc.xdds.xmpsel_r.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertFalse(schematic.readout("m.xproc.xdds.xmpen_r.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertFalse(schematic.readout("m.xproc.xdds.xmpsf_r.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertTrue(schematic.readout("m.xamp.xmx2.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertFalse(schematic.readout("m.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5"))
        self.assertTrue(schematic.column("m.xcol.xproc.xsh.xmnsamp_s.msky130_fd_pr__nfet_g5v0d10v5"))
        self.assertFalse(schematic.column("m.xcol.xpixel.xmsf.msky130_fd_pr__nfet_05v0_nvt"))
        extracted = noise.Switches(circuit(extracted=True))
        self.assertTrue(extracted.readout("m.xproc.x3.msky130_fd_pr__nfet_g5v0d10v5"))
        self.assertTrue(extracted.readout("m.xproc.x6.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertTrue(extracted.readout("m.xproc.x7.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertFalse(extracted.readout("m.xproc.x5.msky130_fd_pr__pfet_g5v0d10v5"))
        self.assertFalse(extracted.readout("m.xproc.x4.msky130_fd_pr__pfet_g5v0d10v5"))

    def test_unknown_device_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.Switches(circuit()).readout("m.xproc.xdds.xmnone.msky130_fd_pr__nfet_g5v0d10v5")

    def test_quantities_sum_every_finger(self):
        print("noise: device quantities from nets, one finger or several")
        self.assertEqual(noise.query(circuit(), "g_cb"),
                         "(@m.xproc.xdds.xmncb.msky130_fd_pr__nfet_g5v0d10v5[gds])")
        self.assertEqual(noise.query(circuit(extracted=True), "g_cb"),
                         "(@m.xproc.x2.msky130_fd_pr__nfet_g5v0d10v5[gds] + "
                         "@m.xproc.x3.msky130_fd_pr__nfet_g5v0d10v5[gds])")
        self.assertEqual(noise.query(circuit(), "c_f"),
                         "(@c.xamp.xcf1.c1[capacitance] + @c.xamp.xcf2.c1[capacitance])")
        self.assertEqual(noise.query(circuit(extracted=True), "c_s"),
                         "(@c.xcol.xproc.x0.c1[capacitance] + @c.xcol.xproc.x1.c1[capacitance] + "
                         "@c.xcol.xproc.c0[capacitance])")
        self.assertEqual(noise.fill("rprobe_gr $NET{xproc.xsh.bot_r} 0 1g", circuit()),
                         "rprobe_gr xproc.xsh.bot_r 0 1g")
        self.assertEqual(noise.fill("v($NET{xcol.xproc.xsh.bot_s})", circuit(extracted=True)),
                         "v(xcol.xproc.xsh_bot_s)")

    def test_missing_device_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "no device"):
            noise.query(circuit(), "g_fp")
        with self.assertRaisesRegex(noise.NoiseError, "no net"):
            noise.fill("$NET{xproc.xsh.bot_q}", circuit())


if __name__ == "__main__":
    unittest.main()
