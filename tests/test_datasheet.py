"""Datasheet tables and plots"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = CASES / "ds_run"
SPECS = datasheet.load_specs([CASES / "ds_config.toml"])


def arguments(doc, **changes):
    """Command line of a whole run on the test cases, with some options changed."""
    options = {"--values": RUN / "spec" / "values.csv", "--read": RUN, "--settle": RUN, "--noise": RUN,
               "--power": RUN, "--leak": RUN, "--ptc": CASES / "ds_ptc", "--doc": doc,
               "--config": CASES / "ds_config.toml", "--limits": CASES / "ds_limits.toml",
               "--rtl": CASES / "ds_seq.sv", "--channel": CASES / "ds_channel.spice"}
    options.update({f"--{name}": value for name, value in changes.items()})
    line = []
    for name, value in options.items():
        line += [name, str(value)]
    return line


class ResultsTest(unittest.TestCase):

    def test_extraction_in_the_cells_overrides_a_schematic_label(self):
        run = CASES / "ds_extracted"
        self.assertEqual(datasheet.simulated_source(run, "read", "schematic"), "extracted")
        self.assertEqual(datasheet.simulated_source(run, "leak", "schematic"), "schematic")
        self.assertEqual(datasheet.simulated_source(run, "noise", "schematic"), "schematic")
        self.assertEqual(datasheet.simulated_source(run, "leak", "extracted"), "extracted")
        self.assertEqual(datasheet.simulated_source(run, "model", "schematic"), "model, from extracted block runs")
        self.assertEqual(datasheet.source_of("configured", run), "logic")

    def test_rows_name_limit_source_and_run(self):
        text = datasheet.results_rows([RUN / "spec" / "values.csv"], SPECS)
        print(text)
        self.assertIn("| gain | 0.85 to 1.15 | V/V | typ 1.05, slow_cold 1.051 | extracted, schematic "
                      "| read bench, `tests/cases/ds_run` |", text)
        self.assertIn("| dark_integration | at least 33 | lines | typ 512, fast_hot vdd=3.0 42 | schematic "
                      "| leak bench, `tests/cases/ds_run` |", text)
        self.assertIn("| settling | at most 200 | ns | slow_cold 207.2 |", text)

    def test_garbled_values_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.results_rows([CASES / "values_garbled.csv"], SPECS)

    def test_missing_values_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.results_rows([CASES / "ds_no_such_values.csv"], SPECS)

    def test_row_outside_the_configuration_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.results_rows([CASES / "values_two_rows.csv"], SPECS)

    def test_unknown_netlist_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.source_of("gds", "values.csv")


class BenchTest(unittest.TestCase):

    def test_transfer_gain_and_inl(self):
        # The fifth of eight reads on x/7 is 10 mV high, which leaves 8.69 mV of a 1.05 V span
        corners = datasheet.read_transfer(RUN)
        typ = corners["typ"]
        self.assertAlmostEqual(typ["figures"]["gain"], 1.05083, places=4)
        self.assertAlmostEqual(typ["inl"][4], 0.8276, places=3)
        self.assertLess(typ["inl"][0], 0)
        self.assertAlmostEqual(max(abs(value) for value in corners["slow_cold"]["inl"]), 0, places=3)
        text = datasheet.transfer_table(corners)
        print(text)
        self.assertIn("| typ | pass | 1.0508 | 0.828 | 1.000 | 1.050 |", text)

    def test_settling_keeps_each_slot(self):
        # Time constants of 20 ns and 30 ns reach 1 mV of a 1 V step after 138.2 ns and 207.2 ns
        corners = datasheet.read_settling(RUN)
        text = datasheet.settling_table(corners)
        print(text)
        self.assertIn("| slow_cold | after dark | 138.2 |", text)
        self.assertIn("| slow_cold | after full | 207.2 |", text)
        name, trace, target = corners["slow_cold"]["traces"][0]
        self.assertEqual(name, "after_dark")
        self.assertAlmostEqual(trace[0][1], -1000, places=3)
        self.assertAlmostEqual(target, 1.0)

    def test_noise_breakdown(self):
        text = datasheet.noise_table(datasheet.read_noise(RUN))
        print(text)
        self.assertIn("| typ | amplifier reset and transfer | 186.3 | 178.3 |", text)
        self.assertIn("| typ | root sum | 228.5 | 218.7 |", text)

    def test_leak_takes_temperature_and_supply_from_the_deck(self):
        points = datasheet.read_leak([RUN])
        text = datasheet.leak_table(points)
        print(text)
        self.assertIn("| fast_hot vdd=3.0 | 85 | 3.0 | 11872 | 15.21 | 42 |", text)
        self.assertIn("| typ | 27 | 3.3 | 35.5 | 16.52 | 512 |", text)
        self.assertLess(text.index("| typ |"), text.index("| fast_hot"))

    def test_power_by_supply(self):
        text = datasheet.power_table(datasheet.read_power(RUN))
        self.assertIn("| typ | 3.379 | 0.0021 | 3.381 |", text)

    def test_source_of_a_bench(self):
        self.assertEqual(datasheet.bench_source(RUN, "read", SPECS), "extracted, schematic")
        self.assertEqual(datasheet.bench_source(RUN, "noise", SPECS), "schematic")

    def test_bench_missing_from_a_run_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_transfer(CASES / "ds_ptc")

    def test_figure_missing_from_a_log_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.printed_figures(RUN / "spec" / "power" / "typ" / "run.log", ["total_mw", "idle_mw"])


class SourceTest(unittest.TestCase):

    def test_timing_in_microseconds(self):
        line, slot, figures = datasheet.timing_rows(CASES / "ds_seq.sv")
        print(line)
        self.assertIn("| shs | 0.2 | 1.2 |", line)
        self.assertIn("| bpgnd | 2.52 | 5.85 |", line)
        self.assertIn("| 16 column slots of 20 clocks | 2.6 | 5.8 |", line)
        self.assertIn("| 9 | amp_rst off |", slot)
        self.assertIn("| 19 | sample |", slot)
        self.assertEqual(figures, {"line_us": 6.0, "slot_ns": 200})

    def test_timing_without_a_phase_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.timing_rows(CASES / "ds_channel.spice")

    def test_ports_against_the_tables(self):
        channel, sequencer = datasheet.port_names(CASES / "ds_channel.spice", CASES / "ds_seq.sv")
        self.assertEqual(channel, ["pd0", "pd1", "rst_b", "sel_b", "cs0", "cs1", "out_p", "out_n", "vdda", "vss"])
        self.assertEqual(sequencer, ["clk", "rst_n", "col_sel", "shutter"])
        text = (CASES / "ds_datasheet.md").read_text()
        self.assertEqual(datasheet.undocumented_ports(channel + sequencer, text), [])
        self.assertEqual(datasheet.undocumented_ports(channel, text.replace("| out_p, out_n |", "| out |")),
                         ["out_p", "out_n"])

    def test_corners(self):
        text = datasheet.corner_rows(CASES / "ds_limits.toml")
        self.assertIn("| slow_cold | ss | 3.0 | 1.60 | -20 | high, high |", text)
        self.assertIn("| typ | tt | 3.3 | 1.80 | 27 | typical, typical |", text)

    def test_missing_marker_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.fill_sections("no markers here", {"results": "| a |"})

    def test_unfilled_marker_fails(self):
        text = (CASES / "ds_datasheet.md").read_text()
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.fill_sections(text, {"results": "| a |"})


class WholeRunTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="ds_"))
        shutil.copy(CASES / "ds_datasheet.md", self.folder / "datasheet.md")
        (self.folder / "midcol_colproc.png").write_bytes(b"\x89PNG\r\n\x1a\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_every_section_and_plot(self):
        self.assertEqual(datasheet.main(arguments(self.folder)), 0)
        text = (self.folder / "datasheet.md").read_text()
        self.assertNotIn("Not available", text)
        self.assertIn("| typ | root sum | 228.5 | 218.7 |", text)
        self.assertIn("Source: extracted, schematic, read bench, `tests/cases/ds_run`.", text)
        for name in ("transfer", "settling", "noise", "leak", "ptc"):
            plot = self.folder / f"datasheet_{name}.png"
            print(f"{plot.name}: {plot.stat().st_size} bytes")
            self.assertLess(plot.stat().st_size, 60000)

        # Run again to check that the sections are replaced, not repeated
        self.assertEqual(datasheet.main(arguments(self.folder)), 0)
        self.assertEqual((self.folder / "datasheet.md").read_text(), text)

    def test_missing_run_fails(self):
        self.assertEqual(datasheet.main(arguments(self.folder, ptc=CASES / "ds_no_such_run")), 1)
        text = (self.folder / "datasheet.md").read_text()
        self.assertIn("Not available: no photon transfer run", text)
        self.assertIn("| typ | root sum |", text)

    def test_garbled_reads_fail(self):
        run = self.folder / "run"
        shutil.copytree(RUN, run)
        reads = run / "spec" / "read" / "typ" / "reads.txt"
        reads.write_text(reads.read_text().replace("0.428571", "0.4x8571"))
        self.assertEqual(datasheet.main(arguments(self.folder, read=run)), 1)
        self.assertIn("Not available: read at typ", (self.folder / "datasheet.md").read_text())

    def test_garbled_values_fail(self):
        self.assertEqual(datasheet.main(arguments(self.folder, values=CASES / "values_garbled.csv")), 1)


if __name__ == "__main__":
    unittest.main()
