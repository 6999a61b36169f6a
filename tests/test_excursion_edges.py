# -----------------------------------------------------------------------------
# test_excursion_edges.py : known-answer tests of excursion_edges.ctl
# -----------------------------------------------------------------------------
import unittest

from tests.test_measure import run_case


class ExcursionEdges(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.errors = run_case("excursion_edges_case")

    def test_runs_clean(self):
        self.assertEqual(self.errors, [])

    def test_rises_in_window(self):
        self.assertEqual(self.figures["rises"], 2)

    def test_worst_after_rises_only(self):
        # 200 mV of 1.2 V; the 300 mV dip after the fall and the 400 mV dip
        # 5 ns after a rise are not counted
        self.assertAlmostEqual(self.figures["worst"], 16.67, delta=0.05)

    def test_missing_node_fails(self):
        _, errors = run_case("excursion_edges_missing_case")
        self.assertNotEqual(errors, [])


if __name__ == "__main__":
    unittest.main()
