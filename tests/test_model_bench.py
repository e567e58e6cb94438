"""Tests of the model bench's fits"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402


class FitTest(unittest.TestCase):
    def test_cubic_known_answer(self):
        print("model: cubic fit through the origin")
        xs = [0.01 * k for k in range(1, 111)]
        ys = [0.87 * x - 0.02 * x * x + 0.005 * x ** 3 for x in xs]
        c1, c2, c3 = model_bench.fit_odd_cubic(xs, ys)
        self.assertAlmostEqual(c1, 0.87, places=9)
        self.assertAlmostEqual(c2, -0.02, places=9)
        self.assertAlmostEqual(c3, 0.005, places=9)

    def test_repeated_point_fails(self):
        # One pixel level read five times cannot fix three coefficients
        with self.assertRaisesRegex(model_bench.ModelError, "singular"):
            model_bench.fit_odd_cubic([0.5] * 5, [0.43] * 5)

    def test_column_transfer_from_reset(self):
        # The sweep falls from the reset level, so the difference is taken from its top point
        rows = [(3.28 - 0.01 * k, 2.62 - 0.87 * 0.01 * k) for k in range(111)]
        c1, c2, c3 = model_bench.column_transfer(list(reversed(rows)))
        self.assertAlmostEqual(c1, 0.87, places=6)
        self.assertLess(abs(c2) + abs(c3), 1e-6)

    def test_short_column_sweep_fails(self):
        rows = [(3.28 - 0.01 * k, 2.62 - 0.0087 * k) for k in range(50)]
        with self.assertRaisesRegex(model_bench.ModelError, "reaches only"):
            model_bench.column_transfer(rows)

    def test_compose_multiplies_gains(self):
        print("model: blocks composed into G, a2 and a3")
        gain, a2, a3 = model_bench.compose([0.87, 0.0, 0.0], [0.965, 0.0, 0.0], 1.2457)
        self.assertAlmostEqual(gain, 0.87 * 0.965 * 1.2457, places=9)
        self.assertLess(abs(a2) + abs(a3), 1e-9)
        gain, a2, _ = model_bench.compose([0.87, 0.87 * 0.01, 0.0], [1.0, 0.0, 0.0], 1.0)
        self.assertAlmostEqual(a2, 0.01, places=9)

    def test_readout_needs_zero_point(self):
        rows = [(0.1 + 0.01 * k, 0.1 + 0.0096 * k) for k in range(20)]
        with self.assertRaisesRegex(model_bench.ModelError, "no point at zero"):
            model_bench.readout_transfer(rows)

    def test_offsets_in_both_orders(self):
        first = model_bench.offsets([-0.2, 0.1, 0.0, 0.3], 1.25)
        second = model_bench.offsets([0.3, 0.0, 0.1, -0.2], 1.25)
        self.assertAlmostEqual(first[0], 1e-3 * 1.25 * 0.05, places=12)
        self.assertAlmostEqual(first[0], second[0], places=12)
        self.assertAlmostEqual(first[1], second[1], places=12)
        self.assertGreater(first[1], 0)


class DarkReadTest(unittest.TestCase):
    def test_dark_reads_known_answer(self):
        print("model: dark reads of the model and the chain")
        model_rows = [(0.0, -0.0081), (0.05, 0.0442), (0.1, 0.0966)]
        chain_rows = [(0.4712, 0.4849), (-0.0026, -0.0107), (0.9431, 0.9790)]
        self.assertEqual(model_bench.dark_reads(model_rows, chain_rows), (-0.0081, -0.0107))
        self.assertEqual(model_bench.dark_reads(list(reversed(model_rows)), list(reversed(chain_rows))),
                         (-0.0081, -0.0107))

    def test_no_dark_read_fails(self):
        with self.assertRaisesRegex(model_bench.ModelError, "chain has 0 dark reads"):
            model_bench.dark_reads([(0.0, -0.008)], [(0.47, 0.48), (0.94, 0.97)])

    def test_two_dark_reads_fail(self):
        with self.assertRaisesRegex(model_bench.ModelError, "model has 2 dark reads"):
            model_bench.dark_reads([(0.0, -0.008), (0.01, 0.002)], [(0.0, -0.01)])


class DarkDeckTest(unittest.TestCase):
    def test_fpn_deck_becomes_a_block_run(self):
        print("model: the fpn deck set up as the dark block run")
        text = model_bench.dark_deck({"$COLPROC_INCLUDE": "", "$ROOT": "/root", "$SIGNOFF_HEADER": "h.spice",
                                      "$SIGNOFF_NETLIST": "n.spice"})
        lines = text.splitlines()
        self.assertEqual(lines[0], model_bench.FPN_DECK.read_text().splitlines()[0])
        self.assertEqual(lines[2:4], [".include h.spice", ".include n.spice"])
        self.assertIn(".include control.spice", lines)
        self.assertIn(".include chain.inc", lines)
        self.assertNotIn("$ROOT", text)
        self.assertNotIn("midcol_colproc.spice", text)

    def test_figures_read_once(self):
        values = model_bench.read_figures("pixel_mv = -2.6\ndark_mv = -10.7\n", ("dark_mv", "pixel_mv"), "case")
        self.assertEqual(values, {"dark_mv": -10.7, "pixel_mv": -2.6})

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaisesRegex(model_bench.ModelError, "printed 0 times"):
            model_bench.read_figures("pixel_mv = -2.6\n", ("dark_mv",), "case")
        with self.assertRaisesRegex(model_bench.ModelError, "not a number"):
            model_bench.read_figures("dark_mv = -1o.7\n", ("dark_mv",), "case")
        with self.assertRaisesRegex(model_bench.ModelError, "failed!"):
            model_bench.read_figures("Error: measure  t_sample  failed!\ndark_mv = -10.7\n", ("dark_mv",), "case")


class LogTest(unittest.TestCase):
    def test_values_parsed(self):
        values = model_bench.read_values("model_value a_bus 1.24574\nmodel_value node_ff 17.3\n",
                                         ("a_bus", "node_ff"), "case")
        self.assertEqual(values["a_bus"], 1.24574)

    def test_not_finite_fails(self):
        text = (CASES / "model_values_nan.log").read_text()
        with self.assertRaisesRegex(model_bench.ModelError, "not finite"):
            model_bench.read_values(text, ("col_dark_v", "node_ff"), "case")

    def test_failed_measure_fails(self):
        text = (CASES / "model_values_failed.log").read_text()
        with self.assertRaisesRegex(model_bench.ModelError, "failed!"):
            model_bench.read_values(text, ("col_dark_v", "node_ff"), "case")

    def test_missing_value_fails(self):
        with self.assertRaisesRegex(model_bench.ModelError, "missing node_ff"):
            model_bench.read_values("model_value col_dark_v 2.6\n", ("col_dark_v", "node_ff"), "case")

    def test_outside_signoff_fails(self):
        with self.assertRaisesRegex(model_bench.ModelError, "SIGNOFF"):
            saved = dict(model_bench.os.environ)
            try:
                model_bench.os.environ.pop("SIGNOFF_DIR", None)
                model_bench.environment()
            finally:
                model_bench.os.environ.clear()
                model_bench.os.environ.update(saved)


class ParameterFileTest(unittest.TestCase):
    def test_written_file_reads_back(self):
        import tempfile
        sys.path.insert(0, str(ROOT / "model"))
        import ptc
        parameters = {"gain": 1.046, "a2": 0.004, "a3": -0.003, "offset_v": -2e-5,
                      "column_sigma_v": 8e-5, "node_f": 1.73e-14, "seed": 1}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_bench.write_parameters(path, parameters)
            self.assertEqual(ptc.read_parameters(path)["gain"], 1.046)


if __name__ == "__main__":
    unittest.main()
