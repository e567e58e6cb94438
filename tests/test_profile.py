"""Tests of the run-time profile"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import profile_runs as run_profile  # noqa: E402


def make_run(folder, seconds, rusage=None):
    """A run folder whose deck was written seconds before its log."""
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    if rusage:
        target = folder / "rusage.txt"
        target.write_text(Path(rusage).read_text())
        os.utime(target, (1000.0 + seconds, 1000.0 + seconds))


class RusageTest(unittest.TestCase):
    def test_fpn_run_known_answer(self):
        print("profile: an fpn run's rusage report")
        figures = run_profile.read_rusage(CASES / "rusage_fpn.txt")
        self.assertEqual(figures["accepted"], 14518)
        self.assertEqual(figures["rejected"], 5588)
        self.assertEqual(figures["iterations"], 73995)
        self.assertAlmostEqual(figures["load_s"] / figures["analysis_s"], 206.268 / 270.326, places=6)

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(run_profile.ProfileError, "not a number"):
            run_profile.read_rusage(CASES / "rusage_garbled.txt")

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(run_profile.ProfileError, "no Transient load time"):
            run_profile.read_rusage(CASES / "rusage_cut.txt")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(run_profile.ProfileError, "cannot read"):
            run_profile.read_rusage(CASES / "no_such_rusage.txt")


class ProfileTest(unittest.TestCase):
    def test_benches_summed_and_ordered(self):
        print("profile: two benches, the dearer one first in either order")
        for first, second in ((600, 60), (60, 600)):
            with tempfile.TemporaryDirectory() as folder:
                spec = Path(folder)
                make_run(spec / "alpha" / "typ", first, CASES / "rusage_fpn.txt")
                make_run(spec / "beta" / "typ_sample_1", second)
                make_run(spec / "beta" / "typ_sample_2", second)
                benches = run_profile.profile(spec)
                self.assertAlmostEqual(benches["alpha"]["seconds"], first)
                self.assertAlmostEqual(benches["beta"]["seconds"], 2 * second)
                self.assertEqual(benches["beta"]["runs"], 2)
                self.assertEqual(benches["beta"]["profiled"], 0)
                rows = run_profile.table(benches).splitlines()[2:4]
                dearer = "alpha" if first > 2 * second else "beta"
                self.assertTrue(rows[0].startswith(f"| {dearer} "))
                self.assertIn("| 20106 | 28% | 3.68 | 76% |", run_profile.table(benches))

    def test_command_bench_timed_from_its_command_line(self):
        print("profile: a command bench's run, from command.log.cmd to its last file")
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "model" / "typ"
            run.mkdir(parents=True)
            command, log = run / "command.log.cmd", run / "command.log"
            command.write_text("python3 model/model_bench.py\n")
            log.write_text("log\n")
            os.utime(command, (1000.0, 1000.0))
            os.utime(log, (1780.0, 1780.0))
            benches = run_profile.profile(folder)
            self.assertAlmostEqual(benches["model"]["seconds"], 780.0)
            self.assertEqual(benches["model"]["profiled"], 0)

    def test_run_without_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "fpn" / "typ"
            run.mkdir(parents=True)
            (run / "run.log").write_text("log\n")
            with self.assertRaisesRegex(run_profile.ProfileError, "no start time"):
                run_profile.profile(folder)

    def test_empty_spec_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(run_profile.ProfileError, "no bench runs"):
                run_profile.profile(folder)


if __name__ == "__main__":
    unittest.main()
