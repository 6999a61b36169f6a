# -----------------------------------------------------------------------------
# test_drift_edges.py : known-answer tests of drift_edges.ctl
# -----------------------------------------------------------------------------
import unittest

from tests.test_measure import run_case


class DriftEdges(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.errors = run_case("drift_edges_case")

    def test_runs_clean(self):
        self.assertEqual(self.errors, [])

    def test_floats_in_window(self):
        self.assertEqual(self.figures["floats"], 2)

    def test_worst_inside_floats_only(self):
        # 90 mV of 1.2 V; the 300 mV sag with phase_a high and the 400 mV
        # step after the rise are not counted
        self.assertAlmostEqual(self.figures["worst"], 7.5, delta=0.05)

    def test_either_order(self):
        figures, errors = run_case("drift_edges_swapped_case")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["worst"], 7.5, delta=0.05)

    def test_missing_node_fails(self):
        _, errors = run_case("drift_edges_missing_case")
        self.assertNotEqual(errors, [])


if __name__ == "__main__":
    unittest.main()
