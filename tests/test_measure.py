# -----------------------------------------------------------------------------
# test_measure.py : known-answer tests of the benches' measurement code
# -----------------------------------------------------------------------------
import re
import subprocess
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_case(name):
    """Run one case deck; return (figures, error lines)."""
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=CASES, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line)]
    if done.returncode != 0:
        errors.append(f"exit code {done.returncode}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures, errors


class Count(unittest.TestCase):

    def setUp(self):
        self.figures, errors = run_case("count_case")
        self.assertEqual(errors, [])

    def test_spikes_in_window_only(self):
        # the pulse that rises before the window and falls inside it is not one
        self.assertEqual(self.figures["spikes"], 6)

    def test_rate(self):
        self.assertAlmostEqual(self.figures["rate_mhz"], 5.0, delta=0.05)

    def test_count_wraps(self):
        self.assertEqual(self.figures["count"], 2)
        self.assertEqual(self.figures["miscount"], 0)

    def test_short_count_is_a_miscount(self):
        self.assertEqual(self.figures["short_miscount"], 1)

    def test_saturating_count_stops_at_255(self):
        # 252 and six spikes read as 2; saturating, 255 is expected instead
        self.assertEqual(self.figures["saturated_expect"], 255)
        self.assertEqual(self.figures["saturated_miscount"], 253)

    def test_width(self):
        self.assertAlmostEqual(self.figures["narrowest_ns"], 10.1, delta=0.05)


class Narrowest(unittest.TestCase):

    def test_either_order(self):
        figures, errors = run_case("narrowest_case")
        self.assertEqual(errors, [])
        self.assertEqual(figures["pulses"], 2)
        self.assertAlmostEqual(figures["wide_first_ns"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["narrow_first_ns"], 4.0, delta=0.05)


class Readout(unittest.TestCase):

    def test_word_and_wrong_bits(self):
        figures, errors = run_case("readout_case")
        self.assertEqual(errors, [])
        self.assertEqual(figures["wrong_same"], 0)
        self.assertEqual(figures["wrong_swapped"], 8)
        self.assertEqual(figures["wrong_inexact"], 0)
        self.assertEqual(figures["early_count"], 0x5A)


class ColumnSettle(unittest.TestCase):

    def test_longest_in_either_order(self):
        figures, errors = run_case("column_settle_case")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["a_then_b"], 30.0, delta=0.1)
        self.assertAlmostEqual(figures["b_then_a"], 30.0, delta=0.1)
        self.assertEqual(figures["quiet"], 0)

    def test_missing_column_fails(self):
        _, errors = run_case("column_settle_missing_case")
        self.assertNotEqual(errors, [])


class Excursion(unittest.TestCase):

    def test_worst_in_either_order(self):
        # 200 mV of 1.2 V; the 500 mV lift before the window is not counted
        figures, errors = run_case("excursion_case")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["larger_first"], 16.67, delta=0.05)
        self.assertAlmostEqual(figures["larger_second"], 16.67, delta=0.05)

    def test_overshoot_above_rail(self):
        figures, errors = run_case("excursion_case")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["overshoot"], 20.83, delta=0.05)


class DeadTime(unittest.TestCase):

    def test_crossing_to_release(self):
        # the crossing and reset before t_start are not taken
        figures, errors = run_case("deadtime_case")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["dead_ns"], 38.05, delta=0.05)
        self.assertAlmostEqual(figures["reset_ns"], 8.0, delta=0.05)
        self.assertAlmostEqual(figures["vc_error_mv"], 2.0, delta=0.05)

    def test_missing_reset_gate_fails(self):
        _, errors = run_case("deadtime_missing_case")
        self.assertNotEqual(errors, [])


class Missing(unittest.TestCase):

    def test_missing_column_fails(self):
        _, errors = run_case("missing_case")
        self.assertNotEqual(errors, [])


class Larger(unittest.TestCase):

    def test_either_order(self):
        figures, errors = run_case("larger_case")
        self.assertEqual(errors, [])
        self.assertEqual(figures["second_larger"], 65.9)
        self.assertEqual(figures["first_larger"], 65.9)
        self.assertEqual(figures["both_negative"], -3)

    def test_missing_figure_fails(self):
        _, errors = run_case("larger_missing_case")
        self.assertNotEqual(errors, [])


class Periods(unittest.TestCase):

    def test_known_trains(self):
        figures, errors = run_case("periods_case")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["a_first_ns"], 40.0, delta=0.2)
        # 190 against 200 ns, and 210 against 200 ns: 5% either way
        self.assertAlmostEqual(figures["a_error_pct"], 5.0, delta=0.1)
        self.assertAlmostEqual(figures["b_error_pct"], 5.0, delta=0.1)
        self.assertAlmostEqual(figures["b_second_ns"], 210.0, delta=0.2)
        # the same train 24 us later
        self.assertAlmostEqual(figures["c_first_ns"], 40.0, delta=0.2)
        self.assertAlmostEqual(figures["c_error_pct"], 5.0, delta=0.1)

    def test_too_few_pulses_fails(self):
        _, errors = run_case("periods_short_case")
        self.assertNotEqual(errors, [])


if __name__ == "__main__":
    unittest.main()
