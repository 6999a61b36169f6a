# -----------------------------------------------------------------------------
# test_widest.py : known-answer tests of widest.ctl
# -----------------------------------------------------------------------------
import unittest

from tests.test_measure import run_case


class Widest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.errors = run_case("widest_case")

    def test_runs_clean(self):
        self.assertEqual(self.errors, [])

    def test_either_order(self):
        # the 30 ns pulse that rises before the window is not one
        self.assertEqual(self.figures["pulses"], 2)
        self.assertAlmostEqual(self.figures["wide_first_ns"], 10.0, delta=0.05)
        self.assertAlmostEqual(self.figures["narrow_first_ns"], 10.0, delta=0.05)

    def test_wide_count(self):
        self.assertEqual(self.figures["wide_first_wide"], 1)
        self.assertEqual(self.figures["narrow_first_wide"], 1)

    def test_stuck_pulse_ends_at_window(self):
        # rises at 200.05 ns and never falls; the window ends at 290 ns
        self.assertEqual(self.figures["stuck_pulses"], 2)
        self.assertAlmostEqual(self.figures["stuck_ns"], 89.95, delta=0.05)


class WidestMissing(unittest.TestCase):

    def test_missing_net_fails(self):
        _, errors = run_case("widest_missing_case")
        self.assertNotEqual(errors, [])


if __name__ == "__main__":
    unittest.main()
