# -----------------------------------------------------------------------------
# test_model.py : known-answer tests of the model and its figures
# -----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_measure import (linearity_pct, log_currents, period_error_pct,  # noqa: E402
                           read_periods, read_values, worst_period_error_pct)

CURRENTS = log_currents(300e-12, 5e-9, 13)


def pulse_rates(charge, dead):
    return [current / (charge + current * dead) for current in CURRENTS]


# Linearity
class Linearity(unittest.TestCase):
    def test_known_answer(self):
        # 9 fC and 60 ns give 4.24% by the definition of the figure
        figure, _ = linearity_pct(CURRENTS, pulse_rates(9e-15, 60e-9))
        self.assertAlmostEqual(figure, 4.24, delta=0.01)

    def test_dead_time_doubled(self):
        figure, _ = linearity_pct(CURRENTS, pulse_rates(9e-15, 120e-9))
        self.assertAlmostEqual(figure, 7.85, delta=0.01)

    def test_straight_line(self):
        figure, fitted = linearity_pct(CURRENTS, [2e17 * current + 5e3 for current in CURRENTS])
        self.assertLess(figure, 1e-9)
        self.assertAlmostEqual(fitted[0], 2e17 * CURRENTS[0] + 5e3, delta=1e-6)

    def test_either_order(self):
        rates = pulse_rates(9e-15, 60e-9)
        forward, _ = linearity_pct(CURRENTS, rates)
        backward, _ = linearity_pct(CURRENTS[::-1], rates[::-1])
        shuffled = [6, 0, 12, 3, 9, 1, 11, 4, 7, 2, 10, 5, 8]
        mixed, _ = linearity_pct([CURRENTS[i] for i in shuffled], [rates[i] for i in shuffled])
        self.assertAlmostEqual(forward, backward, places=9)
        self.assertAlmostEqual(forward, mixed, places=9)

    def test_log_spacing(self):
        self.assertAlmostEqual(CURRENTS[0], 300e-12, delta=1e-18)
        self.assertAlmostEqual(CURRENTS[-1], 5e-9, delta=1e-18)
        self.assertAlmostEqual(CURRENTS[1] / CURRENTS[0], CURRENTS[12] / CURRENTS[11], places=12)

    def test_bad_points(self):
        rates = pulse_rates(9e-15, 60e-9)
        with self.assertRaises(ValueError):
            linearity_pct(CURRENTS, rates[:-1])
        with self.assertRaises(ValueError):
            linearity_pct(CURRENTS[:2], rates[:2])
        with self.assertRaises(ValueError):
            linearity_pct(CURRENTS, rates[:-1] + [float("nan")])
        with self.assertRaises(ValueError):
            linearity_pct(CURRENTS, rates[:-1] + [-rates[-1]])
        with self.assertRaises(ValueError):
            linearity_pct([1e-9] * 13, rates)


# Agreement
class Agreement(unittest.TestCase):
    def test_sign(self):
        self.assertAlmostEqual(period_error_pct(1010.0, 1000.0), 1.0, places=9)
        self.assertAlmostEqual(period_error_pct(1000.0, 1010.0), -0.990099, places=5)

    def test_factor_of_two(self):
        self.assertAlmostEqual(period_error_pct(2000.0, 1000.0), 100.0, places=9)
        self.assertAlmostEqual(period_error_pct(1000.0, 2000.0), -50.0, places=9)

    def test_worst_either_order(self):
        self.assertAlmostEqual(worst_period_error_pct(1010.0, [1000.0, 1020.0]), 1.0, places=9)
        self.assertAlmostEqual(worst_period_error_pct(1010.0, [1020.0, 1000.0]), 1.0, places=9)
        self.assertAlmostEqual(worst_period_error_pct(1000.0, [990.0, 1030.0]), 2.912621, places=5)
        self.assertAlmostEqual(worst_period_error_pct(1000.0, [1030.0, 990.0]), 2.912621, places=5)

    def test_bad_periods(self):
        with self.assertRaises(ValueError):
            worst_period_error_pct(1000.0, [])
        with self.assertRaises(ValueError):
            period_error_pct(1000.0, 0.0)
        with self.assertRaises(ValueError):
            period_error_pct(float("nan"), 1000.0)


# Reading logs
class Reading(unittest.TestCase):
    def test_values(self):
        log = "junk\ntrip_v = 0.649\nleak_pa = -1.5e-1\nother = x\n"
        self.assertEqual(read_values(log, ["trip_v", "leak_pa"]), {"trip_v": 0.649, "leak_pa": -0.15})

    def test_missing_value(self):
        with self.assertRaises(ValueError):
            read_values("trip_v = 0.649\n", ["trip_v", "leak_pa"])

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            read_values("trip_v = 0.6.49\n", ["trip_v"])
        with self.assertRaises(ValueError):
            read_values("trip_v = nan\n", ["trip_v"])

    def test_periods(self):
        log = "period current_a=1.0e-09 period_ns=9060.0\ndone\n"
        self.assertEqual(read_periods(log), [(1e-9, 9060.0)])

    def test_unfinished_or_garbled_periods(self):
        with self.assertRaises(ValueError):
            read_periods("period current_a=1.0e-09 period_ns=9060.0\n")
        with self.assertRaises(ValueError):
            read_periods("period current_a=1.0e-09 period_ns=\ndone\n")
        with self.assertRaises(ValueError):
            read_periods("done\n")


# The model's own equations, through Icarus
PARAMETERS = """charge_fc 9.0
vc_v 0.95
trip_v 0.65
leak_pa {leak}
dead_300pa_ns 60
dead_1na_ns 60
dead_5na_ns 60
reset_ns 8
wake_ns 78
run_na 2500
powerdown_na 45
"""


class ModelEquations(unittest.TestCase):
    def periods(self, parameters, currents):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "params.txt").write_text(parameters)
            (folder / "currents.txt").write_text("".join(f"{current:.6e}\n" for current in currents))
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "rates.vvp"),
                            str(ROOT / "model/toktally_model.sv"), str(ROOT / "model/rates_tb.sv")],
                           check=True)
            done = subprocess.run(["vvp", "-n", str(folder / "rates.vvp"),
                                   f"+model_params={folder / 'params.txt'}",
                                   f"+currents={folder / 'currents.txt'}"],
                                  capture_output=True, text=True)
            return done.returncode, done.stdout

    def test_period(self):
        _, text = self.periods(PARAMETERS.format(leak=0), [1e-9, 5e-9])
        periods = read_periods(text)
        self.assertAlmostEqual(periods[0][1], 9000.0 + 60.0, places=3)
        self.assertAlmostEqual(periods[1][1], 1800.0 + 60.0, places=3)

    def test_leakage_charges_the_node(self):
        # 100 pA towards VC leaves 0.9 nA to discharge the node
        _, text = self.periods(PARAMETERS.format(leak=100), [1e-9])
        self.assertAlmostEqual(read_periods(text)[0][1], 10000.0 + 60.0, places=3)

    def test_held_node_starts_at_vc(self):
        # 10 nA for 1 us with gr low must not count: the first spike comes
        # a whole ramp (900 ns) plus the dead time less the spike (52 ns)
        # after gr rises
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "params.txt").write_text(PARAMETERS.format(leak=0))
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "gap.vvp"),
                            str(ROOT / "model/toktally_model.sv"),
                            str(ROOT / "tests/cases/model_gap_tb.sv")], check=True)
            done = subprocess.run(["vvp", "-n", str(folder / "gap.vvp"),
                                   f"+model_params={folder / 'params.txt'}"],
                                  capture_output=True, text=True)
        times = [float(line.split("=")[1]) for line in done.stdout.splitlines()
                 if line.startswith("first_spike_ns")]
        self.assertEqual(len(times), 2)
        for time in times:
            self.assertAlmostEqual(time, 952.0, places=3)

    def test_missing_parameter(self):
        text = PARAMETERS.format(leak=0).replace("wake_ns 78\n", "")
        code, output = self.periods(text, [1e-9])
        self.assertIn("FATAL", output)
        with self.assertRaises(ValueError):
            read_periods(output)

    def test_garbled_parameter(self):
        text = PARAMETERS.format(leak=0).replace("wake_ns 78", "wake_ns 7x8")
        code, output = self.periods(text, [1e-9])
        self.assertIn("FATAL", output)


if __name__ == "__main__":
    unittest.main()


# Deck assembly of the model's block runs
class Decks(unittest.TestCase):
    def test_inner_names(self):
        from model_bench import extracted_names
        text = ".ic v(xdut.xrcm.xslice0.b)=0 v(xdut.spike)=0\nsave v(xdut.xrst.reset_b) v(xdut2.x.y)\n"
        self.assertEqual(extracted_names(text),
                         ".ic v(xdut.xrcm_xslice0_b)=0 v(xdut.spike)=0\nsave v(xdut.xrst_reset_b) v(xdut2.x.y)\n")

    def test_nested_includes(self):
        from model_bench import inline
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "inner").mkdir()
            (folder / "inner" / "leaf.spice").write_text("r1 a b 1k\n")
            (folder / "inner" / "middle.spice").write_text('.include "leaf.spice"\nc1 b 0 1p\n')
            (folder / "deck.sp").write_text("* deck\n.include inner/middle.spice\n.end\n")
            self.assertEqual(inline(folder / "deck.sp"), "* deck\nr1 a b 1k\nc1 b 0 1p\n.end\n")

    def test_missing_include_fails(self):
        from model_bench import BenchError, inline
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text(".include absent.spice\n")
            with self.assertRaises(BenchError):
                inline(deck)
