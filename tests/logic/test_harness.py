"""Tests of the logic bench's own measurements"""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "logic"))

import run  # noqa: E402
from measure import (decode_phase, highest_accepted, lowest_accepted,  # noqa: E402
                     range_margins_pct, toward)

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


class HighestAccepted(unittest.TestCase):
    def test_known_threshold(self):
        self.assertEqual(highest_accepted(lambda hz: hz <= 100_000_000, 50_000_000,
                                          1_000_000_000), 100_000_000)
        self.assertEqual(highest_accepted(lambda hz: hz <= 50_000_000, 50_000_000,
                                          1_000_000_000), 50_000_000)
        self.assertEqual(highest_accepted(lambda hz: hz < 999_999_999, 50_000_000,
                                          1_000_000_000), 999_999_998)

    def test_no_change_fails(self):
        with self.assertRaises(ValueError):
            highest_accepted(lambda hz: True, 50_000_000, 1_000_000_000)
        with self.assertRaises(ValueError):
            highest_accepted(lambda hz: False, 50_000_000, 1_000_000_000)


class RangeMargins(unittest.TestCase):
    def test_known_answers(self):
        # 50 MHz: 75 * 800 / (800.5 * 1.01) - 1 = 73.211 MHz against 72.75, and
        # 100 * 800 / (799.5 * 0.99) + 1 = 102.073 MHz against 103
        low, high = range_margins_pct(800)
        self.assertAlmostEqual(low, 0.634, places=3)
        self.assertAlmostEqual(high, 0.900, places=3)

    def test_count_error_and_clock_error_each_take_guard(self):
        low, high = range_margins_pct(800, clock_error=0.0, count_error=0)
        self.assertAlmostEqual(low, 100 * (75 * 800 / 800.5 / 72.75 - 1), places=9)
        self.assertGreater(low, range_margins_pct(800, clock_error=0.0)[0])
        self.assertGreater(high, range_margins_pct(800, count_error=0)[1])

    def test_short_window_has_less_guard(self):
        self.assertLess(min(range_margins_pct(135)), min(range_margins_pct(128)))

    def test_no_window_fails(self):
        with self.assertRaises(ValueError):
            range_margins_pct(0)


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
        self.write('{"case": "drift", "cases_held": 1}\n{"case": \n')
        with self.assertRaises(RuntimeError):
            run.read_figures(self.path)


class ModelFigures(unittest.TestCase):
    @staticmethod
    def figures(lowest, highest, locks, false_locks=(0, 0, 0), loops=(0.3, 0.3, 0.3)):
        result = {f"presets_{mhz}": {"lock_time_lowest_pclk_us": low,
                                     "lock_time_highest_pclk_us": high,
                                     "loop_lock_time_us": loop, "preset_locks": count,
                                     "false_locks": wrong, "lowest_pclk_mhz": 12.0,
                                     "highest_pclk_mhz": 100.0}
                  for mhz, low, high, count, wrong, loop in zip((600, 700, 800), lowest, highest,
                                                               locks, false_locks, loops)}
        result["drift"] = {"cases_held": 3, "cases": 6, "worst_error_ps": 3.0}
        return result

    def test_worst_in_both_orders(self):
        first = run.model_figures(self.figures((3.4, 3.6, 3.3), (2.5, 2.4, 2.6), (16, 15, 16),
                                               (0, 1, 2), (0.3, 0.5, 0.4)))
        second = run.model_figures(self.figures((3.6, 3.3, 3.4), (2.6, 2.5, 2.4), (15, 16, 16),
                                                (2, 0, 1), (0.5, 0.4, 0.3)))
        for figures in (first, second):
            self.assertEqual(figures["lock_time_lowest_pclk_us"], 3.6)
            self.assertEqual(figures["lock_time_highest_pclk_us"], 2.6)
            self.assertEqual(figures["lock_time_us"], 3.6)
            self.assertEqual(figures["loop_lock_time_us"], 0.5)
            self.assertEqual(figures["preset_locks"], 15)
            self.assertEqual(figures["false_locks"], 3)
            self.assertEqual(figures["drift_cases_held"], 3)

    def test_lock_time_takes_the_worse_clock(self):
        figures = run.model_figures(self.figures((2.0, 2.1, 2.2), (3.9, 2.4, 2.6), (16, 16, 16)))
        self.assertEqual(figures["lock_time_us"], 3.9)
        self.assertEqual(figures["lock_time_600_us"], 3.9)
        self.assertEqual(figures["lock_time_800_us"], 2.6)

    def test_missing_frequency_or_drift_fails(self):
        figures = self.figures((2.9, 3.6, 2.8), (2.5, 2.4, 2.6), (16, 16, 16))
        del figures["presets_700"]
        with self.assertRaises(RuntimeError):
            run.model_figures(figures)
        figures = self.figures((2.9, 3.6, 2.8), (2.5, 2.4, 2.6), (16, 16, 16))
        del figures["drift"]
        with self.assertRaises(RuntimeError):
            run.model_figures(figures)

    def test_missing_figure_fails(self):
        figures = self.figures((2.9, 3.6, 2.8), (2.5, 2.4, 2.6), (16, 16, 16))
        del figures["presets_800"]["lock_time_highest_pclk_us"]
        with self.assertRaises(KeyError):
            run.model_figures(figures)
        figures = self.figures((2.9, 3.6, 2.8), (2.5, 2.4, 2.6), (16, 16, 16))
        del figures["drift"]["cases_held"]
        with self.assertRaises(KeyError):
            run.model_figures(figures)


class RangeLimits(unittest.TestCase):
    def test_every_frequency_word(self):
        with tempfile.TemporaryDirectory() as folder:
            image = os.path.join(folder, "range_limits_test.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "range_limits_test",
                            os.path.join(ROOT, "tests", "logic", "range_limits_test.sv"),
                            os.path.join(ROOT, "rtl", "range_limits.sv")], check=True)
            done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        self.assertEqual(figures.get("range_limit_values"), "4096")
        self.assertEqual(figures.get("range_limit_errors"), "0")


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
