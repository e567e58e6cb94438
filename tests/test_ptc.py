"""Tests of the photon transfer run on the model"""

import contextlib
import io
import math
import random
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import ptc  # noqa: E402

PARAMS = CASES / "ptc_params.txt"


def synthetic(gain_v_per_e, columns=4, frames=64, levels=(0.1, 0.3, 0.5, 0.9), offsets=None):
    """Frames whose every set has exactly the variance gain * mean signal."""
    offsets = offsets or [0.002 * k - 0.003 for k in range(columns)]
    records = []
    for column in range(columns):
        for frame in range(frames):
            records.append((0, column, frame, offsets[column]))
        for level, signal in enumerate(levels, start=1):
            spread = math.sqrt(gain_v_per_e * signal * (frames - 1) / frames)
            for frame in range(frames):
                sign = 1 if frame % 2 else -1
                records.append((level, column, frame, offsets[column] + signal + sign * spread))
    return records


def run_ptc(*arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = ptc.main(["ptc.py", *arguments])
    return status, output.getvalue()


class TransferTest(unittest.TestCase):
    def test_known_gain(self):
        print("ptc: known-answer slope")
        gain, _, _ = ptc.transfer(synthetic(9.5e-6))
        self.assertAlmostEqual(gain / 9.5e-6, 1.0, places=9)

    def test_factor_of_two_is_seen(self):
        gain, _, _ = ptc.transfer(synthetic(19e-6))
        self.assertAlmostEqual(gain / 9.5e-6, 2.0, places=9)

    def test_column_offsets_drop_out(self):
        rising = ptc.transfer(synthetic(9.5e-6, offsets=[-0.01, 0.0, 0.01, 0.02]))[0]
        falling = ptc.transfer(synthetic(9.5e-6, offsets=[0.02, 0.01, 0.0, -0.01]))[0]
        self.assertAlmostEqual(rising / falling, 1.0, places=9)

    def test_short_frame_set_fails(self):
        print("ptc: a set cut to 63 frames")
        records = [r for r in synthetic(9.5e-6) if not (r[0] == 2 and r[1] == 1 and r[2] == 63)]
        with self.assertRaisesRegex(ptc.PtcError, "level 2 column 1 has 63 frames, expected 64"):
            ptc.transfer(records)

    def test_missing_column_fails(self):
        records = [r for r in synthetic(9.5e-6) if not (r[0] == 3 and r[1] == 2)]
        with self.assertRaisesRegex(ptc.PtcError, "no frames for column 2"):
            ptc.transfer(records)

    def test_repeated_frame_fails(self):
        records = synthetic(9.5e-6)
        records.append(records[-1])
        with self.assertRaisesRegex(ptc.PtcError, "twice"):
            ptc.transfer(records)

    def test_garbled_output_fails(self):
        with self.assertRaisesRegex(ptc.PtcError, "not a number"):
            ptc.read_outputs(CASES / "ptc_outputs_garbled.txt")

    def test_missing_output_fails(self):
        with self.assertRaisesRegex(ptc.PtcError, "cannot read"):
            ptc.read_outputs(CASES / "ptc_no_such_file.txt")

    def test_linear_model_has_no_bias(self):
        parameters = {"gain": 1.05, "a2": 0.0, "a3": 0.0, "node_f": 17e-15}
        bias = ptc.nonlinearity_bias(parameters, ptc.level_means(17e-15))
        self.assertLess(abs(bias), 1e-12)


class PoissonTest(unittest.TestCase):
    def check(self, mean, draws):
        generator = random.Random(7)
        values = [ptc.poisson(generator, mean) for _ in range(draws)]
        sample_mean = sum(values) / draws
        variance = sum((v - sample_mean) ** 2 for v in values) / (draws - 1)
        self.assertLess(abs(sample_mean - mean), 5 * math.sqrt(mean / draws))
        self.assertLess(abs(variance / mean - 1), 5 * math.sqrt(2 / draws))

    def test_small_mean(self):
        print("ptc: Poisson draws at 3 and 50000 e-")
        self.check(3.0, 20000)

    def test_large_mean(self):
        self.check(5e4, 20000)


class ModelRunTest(unittest.TestCase):
    def setUp(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("Icarus Verilog is needed for the model runs")
        self.work = Path(tempfile.mkdtemp(prefix="ptc_test_"))

    def tearDown(self):
        shutil.rmtree(self.work, ignore_errors=True)

    def test_model_passes(self):
        print("ptc: model from tests/cases/ptc_params.txt")
        status, output = run_ptc("--params", str(PARAMS), "--work", str(self.work / "run"))
        self.assertEqual(status, 0, output)
        self.assertIn("ptc: PASS", output)

    def test_doubled_gain_is_caught(self):
        print("ptc: model patched to double its gain")
        shutil.copytree(ROOT / "model", self.work / "model")
        result = subprocess.run(["patch", "-p1", "-d", str(self.work), "-i",
                                 str(CASES / "ptc_double_gain.patch")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        status, output = run_ptc("--params", str(PARAMS), "--work", str(self.work / "run"),
                                 "--model-dir", str(self.work / "model"))
        self.assertEqual(status, 1, output)
        self.assertIn("outside the bound", output)

    def test_truncated_frames_fail(self):
        print("ptc: 40 frames drawn in place of 64")
        status, output = run_ptc("--params", str(PARAMS), "--work", str(self.work / "run"),
                                 "--frames", "40")
        self.assertEqual(status, 1, output)
        self.assertIn("has 40 frames, expected 64", output)

    def test_garbled_parameters_fail(self):
        broken = self.work / "params.txt"
        broken.write_text(PARAMS.read_text().replace("gain ", "gain x"))
        status, output = run_ptc("--params", str(broken), "--work", str(self.work / "run"))
        self.assertEqual(status, 1, output)


if __name__ == "__main__":
    unittest.main()
