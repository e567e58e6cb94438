"""Tests of the bench measurements"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def ramp_rows(gain, bow=0.0, offset=0.0, reads=8, top=1.0):
    pixel = [top * k / (reads - 1) for k in range(reads)]
    return [[x, offset + gain * x + bow * x * (x - top)] for x in pixel]


class RampTest(unittest.TestCase):

    def test_linear_ramp_has_its_gain(self):
        figures = measure.ramp(ramp_rows(1.02))
        self.assertAlmostEqual(figures["gain"], 1.02, places=9)
        self.assertLess(figures["inl_pct"], 1e-9)
        self.assertEqual(figures["ramp_ok"], 1)

    def test_doubled_gain_reads_double(self):
        figures = measure.ramp(ramp_rows(2.0))
        self.assertAlmostEqual(figures["gain"], 2.0, places=9)

    def test_swapped_sign_fails_the_ramp(self):
        figures = measure.ramp(ramp_rows(-1.0))
        self.assertEqual(figures["ramp_ok"], 0)
        self.assertAlmostEqual(figures["gain"], -1.0, places=9)

    def test_low_gain_fails_the_ramp(self):
        self.assertEqual(measure.ramp(ramp_rows(0.84))["ramp_ok"], 0)
        self.assertEqual(measure.ramp(ramp_rows(0.86))["ramp_ok"], 1)

    def test_bow_gives_known_inl(self):
        # A parabola x (x - 1) peaks at 0.25 in the middle; the best line
        # through eight even points leaves known residuals.
        rows = ramp_rows(1.0, bow=0.08)
        figures = measure.ramp(rows)
        xs = [row[0] for row in rows]
        ys = [row[1] for row in rows]
        n = len(xs)
        mx, my = sum(xs) / n, sum(ys) / n
        slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
        worst = max(abs(y - my - slope * (x - mx)) for x, y in zip(xs, ys))
        expected = 100 * worst / (ys[-1] - ys[0])
        self.assertAlmostEqual(figures["inl_pct"], expected, places=9)
        self.assertGreater(figures["inl_pct"], 0.5)

    def test_order_of_reads_does_not_matter(self):
        rows = ramp_rows(0.97, bow=0.03)
        forward = measure.ramp(rows)
        backward = measure.ramp(list(reversed(rows)))
        self.assertEqual(forward, backward)

    def test_one_falling_read_fails_the_ramp(self):
        rows = ramp_rows(1.0)
        rows[4][1] = rows[3][1] - 0.001
        self.assertEqual(measure.ramp(rows)["ramp_ok"], 0)

    def test_wrong_count_is_an_error(self):
        with self.assertRaises(measure.MeasureError):
            measure.ramp(ramp_rows(1.0, reads=7))

    def test_flat_pixel_is_an_error(self):
        with self.assertRaises(measure.MeasureError):
            measure.ramp([[0.5, k * 0.1] for k in range(8)])


class TableTest(unittest.TestCase):

    def test_case_file_reads(self):
        rows = measure.read_table(os.path.join(CASES, "ramp_linear.txt"), ["pixel_v", "output_v"])
        self.assertEqual(len(rows), 8)
        self.assertEqual(measure.ramp(rows)["ramp_ok"], 1)

    def test_garbled_file_is_an_error(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "ramp_garbled.txt"), ["pixel_v", "output_v"])

    def test_missing_file_is_an_error(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, "no_such_file.txt"), ["pixel_v", "output_v"])

    def test_nan_is_an_error(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("read pixel_v output_v\nread 0.1 nan\n")
        try:
            with self.assertRaises(measure.MeasureError):
                measure.read_table(handle.name, ["pixel_v", "output_v"])
        finally:
            os.unlink(handle.name)

    def test_command_fails_on_missing_file(self):
        script = os.path.join(HERE, "..", "benches", "measure.py")
        result = subprocess.run([sys.executable, script, "ramp", os.path.join(CASES, "no_such_file.txt")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("ramp_ok", result.stdout)

    def test_command_prints_figures(self):
        script = os.path.join(HERE, "..", "benches", "measure.py")
        result = subprocess.run([sys.executable, script, "ramp", os.path.join(CASES, "ramp_linear.txt")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertIn("ramp_ok = 1", result.stdout)
        self.assertIn("gain = 1", result.stdout)


class SettleTest(unittest.TestCase):

    def exponential(self, tau, start=0.0, step=1.0, final=0.5, length=400e-9, points=4001):
        rows = []
        for k in range(points):
            t = start + length * k / (points - 1)
            rows.append((t, final - step * math.exp(-(t - start) / tau)))
        return rows

    def test_exponential_has_known_time(self):
        tau = 10e-9
        rows = self.exponential(tau)
        expected = tau * math.log(1.0 / 1e-3)
        self.assertEqual(measure.settle(rows, 0.5, 0.0), (measure.settle(rows, 0.5, 0.0)[0], True))
        self.assertAlmostEqual(measure.settle(rows, 0.5, 0.0)[0], expected, delta=0.2e-9)

    def test_doubled_time_constant_doubles(self):
        one = measure.settle(self.exponential(10e-9), 0.5, 0.0)[0]
        two = measure.settle(self.exponential(20e-9), 0.5, 0.0)[0]
        self.assertAlmostEqual(two / one, 2.0, places=2)

    def test_start_is_subtracted(self):
        rows = self.exponential(10e-9, start=1e-6)
        self.assertAlmostEqual(measure.settle(rows, 0.5, 1e-6)[0], 10e-9 * math.log(1e3), delta=0.2e-9)

    def test_late_excursion_counts(self):
        rows = self.exponential(5e-9)
        rows = [(t, v + (0.005 if 150e-9 < t < 160e-9 else 0.0)) for t, v in rows]
        self.assertGreater(measure.settle(rows, 0.5, 0.0)[0], 159e-9)

    def test_falling_and_rising_steps_agree(self):
        rising = measure.settle(self.exponential(8e-9, step=1.0), 0.5, 0.0)[0]
        falling = measure.settle(self.exponential(8e-9, step=-1.0), 0.5, 0.0)[0]
        self.assertAlmostEqual(rising, falling, delta=1e-12)

    def test_never_settled_gives_the_record_as_a_bound(self):
        rows = self.exponential(200e-9)
        time, settled = measure.settle(rows, 0.5, 0.0)
        self.assertFalse(settled)
        self.assertAlmostEqual(time, 400e-9, delta=1e-12)

    def test_offset_final_value_never_settles(self):
        rows = self.exponential(5e-9)
        time, settled = measure.settle(rows, 0.5 + 2e-3, 0.0)
        self.assertFalse(settled)

    def test_time_going_back_is_an_error(self):
        rows = self.exponential(10e-9)
        rows[10], rows[11] = rows[11], rows[10]
        with self.assertRaises(measure.MeasureError):
            measure.settle(rows, 0.5, 0.0)


class SlotSettlingTest(unittest.TestCase):

    def wave(self, slots):
        rows = []
        for start, tau, final in slots:
            for k in range(2000):
                t = start + 0.1e-9 + 499.9e-9 * k / 1999
                rows.append((t, final - final * math.exp(-(t - start) / tau)))
        return rows

    def test_known_times_and_worst(self):
        wave = self.wave([(1e-6, 10e-9, 1.0), (1.5e-6, 15e-9, 1.0)])
        slots = [[1e-6, 1.5e-6, 1.0, 1.0, 1.0, 0.0], [1.5e-6, 2.0e-6, 1.0, 1.0, 1.0, 0.0]]
        figures = measure.slot_settling(slots, wave)
        self.assertAlmostEqual(figures["settle_after_dark_ns"], 10 * math.log(1e3), delta=0.2)
        self.assertAlmostEqual(figures["settle_after_full_ns"], 15 * math.log(1e3), delta=0.2)
        self.assertEqual(figures["settle_ns"], figures["settle_after_full_ns"])

    def test_worst_in_the_other_order(self):
        wave = self.wave([(1e-6, 15e-9, 1.0), (1.5e-6, 10e-9, 1.0)])
        slots = [[1e-6, 1.5e-6, 1.0, 1.0, 1.0, 0.0], [1.5e-6, 2.0e-6, 1.0, 1.0, 1.0, 0.0]]
        figures = measure.slot_settling(slots, wave)
        self.assertEqual(figures["settle_ns"], figures["settle_after_dark_ns"])
        self.assertAlmostEqual(figures["settle_ns"], 15 * math.log(1e3), delta=0.2)

    def test_final_value_follows_the_pixel_step(self):
        # The held read saw a 1 % larger step, so its final value is scaled
        # down to this read's step; unscaled, the slot would never settle.
        wave = self.wave([(1e-6, 10e-9, 1.0), (1.5e-6, 10e-9, 1.0)])
        slots = [[1e-6, 1.5e-6, 1.01, 0.99, 1.0, 0.0], [1.5e-6, 2.0e-6, 1.0, 1.0, 1.0, 0.0]]
        figures = measure.slot_settling(slots, wave)
        self.assertLess(abs(figures["edge_error_after_dark_mv"]), 0.2)
        self.assertEqual(figures["settled_after_dark"], 1)
        slots[0][4] = 0.99
        figures = measure.slot_settling(slots, wave)
        self.assertEqual(figures["settled_after_dark"], 0)
        self.assertAlmostEqual(figures["edge_error_after_dark_mv"], -10.1, delta=0.2)
        self.assertAlmostEqual(figures["edge_error_after_dark_abs_mv"], 10.1, delta=0.2)
        self.assertGreater(figures["settle_ns"], 499)

    def test_slot_shorter_than_the_sampling_edge_is_an_error(self):
        wave = self.wave([(1e-6, 10e-9, 1.0), (1.5e-6, 10e-9, 1.0)])
        slots = [[1e-6, 1.1e-6, 1.0, 1.0, 1.0, 0.0], [1.5e-6, 2.0e-6, 1.0, 1.0, 1.0, 0.0]]
        with self.assertRaises(measure.MeasureError):
            measure.slot_settling(slots, wave)

    def test_missing_slot_is_an_error(self):
        wave = self.wave([(1e-6, 10e-9, 1.0)])
        with self.assertRaises(measure.MeasureError):
            measure.slot_settling([[1e-6, 1.5e-6, 1.0, 1.0, 1.0, 0.0]], wave)

    def test_garbled_wave_is_an_error(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("1e-9 0.5\n2e-9 zero\n")
        try:
            with self.assertRaises(measure.MeasureError):
                measure.read_wave(handle.name)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
