"""Tests of the logic bench's own measurements"""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "logic"))

import run  # noqa: E402
from measure import decode_phase, lowest_accepted, toward  # noqa: E402

RESULTS = """<testsuites><testsuite name="cases">
<testcase name="bringup_600" classname="cases"/>
<testcase name="below_range_550" classname="cases"><failure message="reason 0"/></testcase>
</testsuite></testsuites>"""


class DecodePhase(unittest.TestCase):
    def test_single_phases(self):
        self.assertEqual(decode_phase(0, 0, 0x00), 0)
        self.assertEqual(decode_phase(2, 1, 0x00), 32)
        self.assertEqual(decode_phase(1, 0, 0xFF), 8)
        self.assertEqual(decode_phase(3, 3, 0xFF), 56)

    def test_mixed_phases(self):
        self.assertEqual(decode_phase(0, 0, 0x7F), 7)
        self.assertEqual(decode_phase(1, 0, 0x01), 15)
        self.assertEqual(decode_phase(0, 3, 0x01), 63)
        self.assertEqual(decode_phase(2, 2, 0x03), 34)

    def test_torn_settings(self):
        self.assertIsNone(decode_phase(0, 0, 0x05))
        self.assertIsNone(decode_phase(2, 0, 0x0F))
        self.assertIsNone(decode_phase(0, 2, 0x0F))


class Toward(unittest.TestCase):
    def test_directions(self):
        self.assertEqual(toward(0, 1), 1)
        self.assertEqual(toward(1, 0), -1)
        self.assertEqual(toward(5, 5), 0)

    def test_wrap_and_tie(self):
        self.assertEqual(toward(63, 0), 1)
        self.assertEqual(toward(0, 63), -1)
        self.assertEqual(toward(0, 32), 1)
        self.assertEqual(toward(0, 33), -1)


class LowestAccepted(unittest.TestCase):
    def test_known_threshold(self):
        self.assertEqual(lowest_accepted(lambda hz: hz >= 7968750, 1, 50_000_000), 7968750)
        self.assertEqual(lowest_accepted(lambda hz: hz >= 2, 1, 50_000_000), 2)
        self.assertEqual(lowest_accepted(lambda hz: hz >= 50_000_000, 1, 50_000_000), 50_000_000)

    def test_no_change_fails(self):
        with self.assertRaises(ValueError):
            lowest_accepted(lambda hz: True, 1, 50_000_000)
        with self.assertRaises(ValueError):
            lowest_accepted(lambda hz: False, 1, 50_000_000)


class RangeReported(unittest.TestCase):
    def test_each_side_in_both_orders(self):
        figures = {"below_range_550": {"reported": 1}, "above_range_850": {"reported": 1}}
        first = run.range_reported({"below_range_550": True, "above_range_850": False}, figures)
        second = run.range_reported({"below_range_550": False, "above_range_850": True}, figures)
        self.assertEqual(first, {"below_range_reported": 1, "above_range_reported": 0})
        self.assertEqual(second, {"below_range_reported": 0, "above_range_reported": 1})

    def test_missing_case_or_figure_reads_zero(self):
        self.assertEqual(run.range_reported({}, {}),
                         {"below_range_reported": 0, "above_range_reported": 0})
        passed = {"below_range_550": True, "above_range_850": True}
        figures = {"below_range_550": {"reason": 2}, "above_range_850": {"reported": 0}}
        self.assertEqual(run.range_reported(passed, figures),
                         {"below_range_reported": 0, "above_range_reported": 0})


class Results(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "results.xml")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as out:
            out.write(text)

    def test_pass_and_fail(self):
        self.write(RESULTS)
        passed = run.read_results(self.path, ["bringup_600", "below_range_550"])
        self.assertEqual(passed, {"bringup_600": True, "below_range_550": False})

    def test_missing_case_fails(self):
        self.write(RESULTS)
        with self.assertRaises(RuntimeError):
            run.read_results(self.path, ["bringup_600", "no_reference"])

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaises(RuntimeError):
            run.read_results(self.path, ["bringup_600"])
        self.write(RESULTS[:80])
        with self.assertRaises(RuntimeError):
            run.read_results(self.path, ["bringup_600"])

    def test_garbled_figures_fail(self):
        self.write('{"case": "drift", "drift_holds": 1}\n{"case": \n')
        with self.assertRaises(RuntimeError):
            run.read_figures(self.path)


class ModelFigures(unittest.TestCase):
    @staticmethod
    def figures(lock_times, locks, false_locks=(0, 0, 0)):
        result = {f"presets_{mhz}": {"lock_time_us": time, "preset_locks": count,
                                     "false_locks": wrong}
                  for mhz, time, count, wrong in zip((600, 700, 800), lock_times, locks,
                                                     false_locks)}
        result["drift"] = {"drift_holds": 1, "worst_error_ps": 3.0}
        return result

    def test_worst_in_both_orders(self):
        first = run.model_figures(self.figures((2.9, 3.6, 2.8), (16, 15, 16), (0, 1, 2)))
        second = run.model_figures(self.figures((3.6, 2.8, 2.9), (15, 16, 16), (2, 0, 1)))
        for figures in (first, second):
            self.assertEqual(figures["lock_time_us"], 3.6)
            self.assertEqual(figures["preset_locks"], 15)
            self.assertEqual(figures["false_locks"], 3)

    def test_missing_frequency_or_drift_fails(self):
        figures = self.figures((2.9, 3.6, 2.8), (16, 16, 16))
        del figures["presets_700"]
        with self.assertRaises(RuntimeError):
            run.model_figures(figures)
        figures = self.figures((2.9, 3.6, 2.8), (16, 16, 16))
        del figures["drift"]
        with self.assertRaises(RuntimeError):
            run.model_figures(figures)


class CommandBench(unittest.TestCase):
    def test_refuses_a_missing_header(self):
        environment = {key: value for key, value in os.environ.items()
                       if key != "SIGNOFF_HEADER"}
        done = subprocess.run(["tclsh", os.path.join(ROOT, "bench", "logic.tcl")],
                              env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_refuses_an_unreadable_header(self):
        environment = dict(os.environ, SIGNOFF_HEADER="/nonexistent/header.spice")
        done = subprocess.run(["tclsh", os.path.join(ROOT, "bench", "logic.tcl")],
                              env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
