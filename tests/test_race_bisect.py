# -----------------------------------------------------------------------------
# test_race_bisect.py : decision search and figure reading of race_bisect.py
# -----------------------------------------------------------------------------
import importlib.util
import sys
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "race_bisect.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("race_bisect", SCRIPT)
race_bisect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(race_bisect)


def step_at(point_ps, before, after):
    """A synthetic race whose count moves by after from point_ps on."""
    calls = []

    def probe(edge_ps):
        calls.append(edge_ps)
        moves = after if edge_ps >= point_ps else before
        return {"errors": 0, "moves": moves, "runts": 0, "spikes": moves, "nominal_ns": 9.3}
    return probe, calls


class Search(unittest.TestCase):

    coarse = [-40000, -30000, -20000, -10000, -5000, 0, 2000, 5000, 10000]

    def check(self, point_ps, before, after, jobs):
        probe, calls = step_at(point_ps, before, after)
        low, high, results = race_bisect.find_decision(probe, self.coarse, 10, jobs)
        self.assertLessEqual(high - low, 10)
        self.assertLess(low, point_ps)
        self.assertGreaterEqual(high, point_ps)
        self.assertEqual(results[low]["moves"], before)
        self.assertEqual(results[high]["moves"], after)
        self.assertEqual(len(calls), len(set(calls)))
        return calls

    def test_spike_side_late(self):
        self.check(-11217, 0, 1, jobs=1)

    def test_spike_side_early(self):
        self.check(-11217, 1, 0, jobs=1)

    def test_two_points_per_round(self):
        one = self.check(-6543, 0, 1, jobs=1)
        two = self.check(-6543, 0, 1, jobs=2)
        # 5 ns to 10 ps: 9 halvings, or 6 rounds of two points
        self.assertEqual(len(one), 9 + 9)
        self.assertLessEqual(len(two), 9 + 12)

    def test_no_step_in_bracket(self):
        probe, _ = step_at(50000, 0, 1)
        results = race_bisect.sweep(probe, self.coarse, 1, {})
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.narrow(probe, None, None, results, 10, 1)

    def test_no_step_in_given_bracket(self):
        probe, _ = step_at(-11217, 0, 1)
        results = race_bisect.sweep(probe, self.coarse, 1, {})
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.narrow(probe, -40000, -20000, results, 10, 1)

    def test_two_steps_fail(self):
        def probe(edge_ps):
            moves = 1 if -20000 <= edge_ps < 0 else 0
            return {"errors": 0, "moves": moves, "runts": 0, "spikes": moves, "nominal_ns": 9.3}
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.find_decision(probe, self.coarse, 10, 1)


class Figures(unittest.TestCase):

    def output(self, name):
        return (CASES / name).read_text()

    def test_spiked_run(self):
        values = race_bisect.judge(race_bisect.read_figures(self.output("race_spiked.txt")))
        self.assertEqual(values["moves"], 1)
        self.assertAlmostEqual(values["delay_ns"], 0.3793)
        self.assertAlmostEqual(values["phase_w_ns"], 6.7238)

    def test_quiet_run_needs_no_width(self):
        values = race_bisect.judge(race_bisect.read_figures(self.output("race_quiet.txt")))
        self.assertEqual(values["moves"], 0)
        self.assertNotIn("delay_ns", values)

    def test_missing_figure_fails(self):
        text = self.output("race_spiked.txt").replace("moves=1, ", "")
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.judge(race_bisect.read_figures(text))

    def test_missing_width_after_spike_fails(self):
        text = self.output("race_spiked.txt").replace(", phase_w_ns=6.7238", "")
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.judge(race_bisect.read_figures(text))

    def test_garbled_figure_fails(self):
        text = self.output("race_spiked.txt").replace("moves=1", "moves=1..2")
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.judge(race_bisect.read_figures(text))

    def test_count_moved_by_two_fails(self):
        text = self.output("race_spiked.txt").replace("moves=1", "moves=2")
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.judge(race_bisect.read_figures(text))

    def test_no_result_line_fails(self):
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.read_figures("Not a sign-off.\n")


class Runs(unittest.TestCase):

    def test_failed_run_fails(self):
        fake = (sys.executable, "-c", "import sys; print('mode_race slow: errors=0'); sys.exit(1)")
        with self.assertRaises(race_bisect.RaceError):
            race_bisect.simulate("slow", 0, -5000, "/tmp", signoff=fake)

    def test_run_reads_its_figures(self):
        text = (CASES / "race_spiked.txt").read_text()
        fake = (sys.executable, "-c", f"print({text!r})")
        values = race_bisect.simulate("slow", 0, -5000, "/tmp", signoff=fake)
        self.assertEqual(values["moves"], 1)


if __name__ == "__main__":
    unittest.main()
