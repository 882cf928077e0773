"""Known-answer tests of the measurement code in benches/measure, run in ngspice."""

import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(case):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", str(CASES / case)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


class Settle(unittest.TestCase):
    def test_exponential(self):
        figures, _ = run("settle_exponential.sp")
        self.assertAlmostEqual(figures["settle_ns"], 460.5, delta=2.0)

    def test_falling_step(self):
        figures, _ = run("settle_falling.sp")
        self.assertAlmostEqual(figures["settle_ns"], 460.5, delta=2.0)

    def test_last_excursion_wins_in_both_orders(self):
        for case in ("settle_late_small.sp", "settle_late_large.sp"):
            figures, _ = run(case)
            self.assertAlmostEqual(figures["settle_ns"], 600.0, delta=2.0, msg=case)

    def test_missing_signal_fails(self):
        figures, log = run("settle_missing.sp")
        self.assertNotIn("settle_ns", figures)
        self.assertIn("Error", log)


class Endpoint(unittest.TestCase):
    def test_parabola(self):
        figures, _ = run("endpoint_parabola.sp")
        self.assertAlmostEqual(figures["nonlinearity_pct"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["slope"], 1.0, delta=1e-3)

    def test_worst_bump_in_both_orders(self):
        for case in ("endpoint_bump_low.sp", "endpoint_bump_high.sp"):
            figures, _ = run(case)
            self.assertAlmostEqual(figures["nonlinearity_pct"], 0.5, delta=0.005, msg=case)
            self.assertAlmostEqual(figures["slope"], 2.0, delta=1e-3, msg=case)

    def test_missing_endpoint_fails(self):
        figures, log = run("endpoint_missing.sp")
        self.assertNotIn("nonlinearity_pct", figures)
        self.assertIn("Error", log)


class Levels(unittest.TestCase):
    def check(self, case, low, high):
        figures, _ = run(case)
        self.assertAlmostEqual(figures["f0_mhz"], 2.0, delta=0.005)
        self.assertAlmostEqual(figures["fm200"], 1.2, delta=0.005)
        self.assertAlmostEqual(figures["fm100"], low, delta=0.005)
        self.assertAlmostEqual(figures["fp100"], high, delta=0.005)
        self.assertAlmostEqual(figures["fp200"], 2.8, delta=0.005)
        self.assertAlmostEqual(figures["sensitivity_mhz_per_v"], 4.0, delta=0.02)
        self.assertAlmostEqual(figures["linearity_pct"], 6.25, delta=0.1)

    def test_bow_above_zero(self):
        self.check("levels_high_bow.sp", 1.6, 2.5)

    def test_bow_below_zero(self):
        self.check("levels_low_bow.sp", 1.5, 2.4)

    def test_stopped_output_gives_no_figure(self):
        figures, log = run("levels_stopped.sp")
        self.assertNotIn("linearity_pct", figures)
        self.assertNotIn("sensitivity_mhz_per_v", figures)
        self.assertIn("failed", log)


class LoopGain(unittest.TestCase):
    def test_wide_second_pole(self):
        figures, _ = run("loop_two_pole_wide.sp")
        self.assertAlmostEqual(figures["dc_gain_db"], 60.0, delta=0.05)
        self.assertAlmostEqual(figures["crossover_mhz"], 0.786, delta=0.005)
        self.assertAlmostEqual(figures["phase_margin_deg"], 51.9, delta=0.3)

    def test_close_second_pole(self):
        figures, _ = run("loop_two_pole_close.sp")
        self.assertAlmostEqual(figures["crossover_mhz"], 0.508, delta=0.005)
        self.assertAlmostEqual(figures["phase_margin_deg"], 30.6, delta=0.3)

    def test_missing_return_fails(self):
        figures, log = run("loop_missing.sp")
        self.assertNotIn("phase_margin_deg", figures)
        self.assertIn("Error", log)


class StaticLevels(unittest.TestCase):
    def test_delay_law(self):
        figures, _ = run("static_delay.sp")
        self.assertAlmostEqual(figures["delay_ns"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["linearity_pct"], 0.392, delta=0.005)
        self.assertAlmostEqual(figures["sensitivity_mhz_per_v"], 3.845, delta=0.002)
        self.assertAlmostEqual(figures["f0_mhz"], 1.9608, delta=0.0005)

    def test_negative_delay_with_cubic(self):
        figures, _ = run("static_cubic.sp")
        self.assertAlmostEqual(figures["delay_ns"], -2.0, delta=0.05)
        self.assertAlmostEqual(figures["linearity_pct"], 3.282, delta=0.01)

    def test_worst_level_in_both_orders(self):
        for case in ("static_bump_low.sp", "static_bump_high.sp"):
            figures, _ = run(case)
            self.assertAlmostEqual(figures["linearity_pct"], 1.25, delta=0.01, msg=case)
            self.assertAlmostEqual(figures["delay_ns"], 0.0, delta=0.05, msg=case)

    def test_stopped_output_gives_no_figure(self):
        figures, log = run("static_stopped.sp")
        self.assertNotIn("linearity_pct", figures)
        self.assertNotIn("delay_ns", figures)
        self.assertIn("failed", log)


class Symmetry(unittest.TestCase):
    def test_bow_and_s(self):
        figures, _ = run("symmetry_bow_and_s.sp")
        self.assertAlmostEqual(figures["bow_pct"], 0.1, delta=1e-4)
        self.assertAlmostEqual(figures["s_pct"], 0.3, delta=1e-4)

    def test_s_alone(self):
        figures, _ = run("symmetry_s_only.sp")
        self.assertAlmostEqual(figures["bow_pct"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["s_pct"], 0.077, delta=5e-4)

    def test_missing_curve_fails(self):
        figures, log = run("symmetry_missing.sp")
        self.assertNotIn("bow_pct", figures)
        self.assertNotIn("s_pct", figures)
        self.assertIn("Error", log)


if __name__ == "__main__":
    unittest.main()
