"""Results and crossings tables"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings_table  # noqa: E402
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


class ResultsTableTest(unittest.TestCase):

    def test_rows_keep_corners_and_netlists(self):
        text = results_table.table([CASES / "values_two_rows.csv"])
        print(text)
        self.assertIn("| gain | V/V | typ 1.048, slow_cold 1.051 | layout, schematic |", text)
        self.assertIn("| dark_offset | mV | fast_hot -0.258 | layout |", text)

    def test_garbled_file_fails(self):
        with self.assertRaises(results_table.TableError):
            results_table.table([CASES / "values_garbled.csv"])

    def test_missing_file_fails(self):
        self.assertEqual(results_table.main([str(CASES / "no_such_values.csv")]), 1)


class CrossingsTableTest(unittest.TestCase):

    def test_figures_by_corner(self):
        text = crossings_table.table([(CASES / "crossings_loop.log", ["pm_deg", "cm_pm_deg"])])
        print(text)
        self.assertIn("| fast_hot_3v0 | 98.0 | 91.1 |", text)
        self.assertIn("| slow_cold_3v6 | 102.4 | missing |", text)
        self.assertIn("- row phase_margin, met on the schematic", text)

    def test_log_without_figures_fails(self):
        with self.assertRaises(crossings_table.TableError):
            crossings_table.table([(CASES / "values_garbled.csv", ["pm_deg"])])


if __name__ == "__main__":
    unittest.main()
