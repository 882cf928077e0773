"""Known-answer tests of the model bench's measurement code and of the model's frequency."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import model  # noqa: E402
from test_measure import run  # noqa: E402


class ParseFigures(unittest.TestCase):
    def test_reads_named_lines(self):
        text = "noise\nvth = 9.13e-01\n td = 6.9e-09 \nother = 1\n"
        self.assertEqual(model.parse_figures(text, ["vth", "td"]), {"vth": 0.913, "td": 6.9e-9})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            model.parse_figures("vth = 0.913\n", ["vth", "td"])

    def test_garbled_figure_fails(self):
        for text in ("vth = 0.913\ntd = 6.9.1e-9\n", "vth = 0.913\ntd = nan\n", "vth = 0.913\ntd =\n"):
            with self.assertRaises(ValueError, msg=text):
                model.parse_figures(text, ["vth", "td"])


class Parameters(unittest.TestCase):
    blocks = {"id_0": 0.2e-6, "id_m200": -4.0e-6, "id_p200": 4.0e-6, "isum_0": 10.0e-6,
              "ichg_0": 10.1e-6, "ichg_m200": 6.0e-6, "ichg_p200": 10.0e-6, "c_vc1": 2.7e-12}

    def test_transconductor(self):
        figures = model.transconductor(self.blocks)
        self.assertAlmostEqual(figures["GM"], 20.0e-6, delta=1e-12)
        self.assertAlmostEqual(figures["VOS"], -0.01, delta=1e-9)
        self.assertAlmostEqual(figures["IS2"], 10.0e-6, delta=1e-12)

    def test_charge_path_at_zero_differential_current(self):
        figures = model.charge_path(self.blocks)
        self.assertAlmostEqual(figures["GAIN"], 0.5, delta=1e-9)
        self.assertAlmostEqual(figures["I0"], 10.0e-6, delta=1e-12)
        self.assertAlmostEqual(figures["C"], 2.7e-12, delta=1e-18)

    def test_swapped_input_fails(self):
        swapped = dict(self.blocks, id_m200=4.0e-6, id_p200=-4.0e-6)
        with self.assertRaises(ValueError):
            model.transconductor(swapped)

    def test_inductive_node_fails(self):
        with self.assertRaises(ValueError):
            model.charge_path(dict(self.blocks, c_vc1=-2.7e-12))

    def test_delay_resistor(self):
        figures = model.delay_resistor(self.blocks, {"vrd": 25.25e-3})
        self.assertAlmostEqual(figures["RD"], 2500.0, delta=1e-6)

    def test_delay_resistor_of_wrong_sign_fails(self):
        with self.assertRaises(ValueError):
            model.delay_resistor(self.blocks, {"vrd": -25.25e-3})
        with self.assertRaises(ValueError):
            model.delay_resistor(dict(self.blocks, ichg_0=-10.1e-6), {"vrd": -25.25e-3})

    def test_missing_or_garbled_drop_fails(self):
        # the first is the echo of a meas, which is not the printed figure
        for text in ("vrd                 =  2.6e-02 from=  3.0e-06 to=  3.1e-06\n",
                     "vrd = 2.6.7e-02\n", "vrd =\n", "vrd = nan\n", "vth = 0.913\n"):
            with self.assertRaises(ValueError, msg=text):
                model.parse_figures(text, model.RESISTOR_FIGURES)

    def test_delay_out_of_range_fails(self):
        for delay in (-1e-9, 0.0, 1e-6):
            with self.assertRaises(ValueError, msg=delay):
                model.comparator({"vth": 0.9, "td": delay})


class WorstError(unittest.TestCase):
    def test_worst_level_in_both_orders(self):
        transistors = {"f_m200": 1.0e6, "f_0": 2.0e6, "f_p200": 3.0e6}
        low = {"f_m200": 1.02e6, "f_0": 2.01e6, "f_p200": 3.0e6}
        high = {"f_m200": 1.0e6, "f_0": 2.01e6, "f_p200": 2.94e6}
        self.assertAlmostEqual(model.worst_error_pct(low, transistors), 2.0, delta=1e-9)
        self.assertAlmostEqual(model.worst_error_pct(high, transistors), 2.0, delta=1e-9)

    def test_missing_level_fails(self):
        with self.assertRaises(ValueError):
            model.worst_error_pct({"f_0": 2.0e6}, {"f_0": 2.0e6, "f_p200": 3.0e6})

    def test_stopped_oscillator_fails(self):
        with self.assertRaises(ValueError):
            model.worst_error_pct({"f_0": 0.0}, {"f_0": 2.0e6})


# KNOWN ANSWERS
# C = 2.5 pF, Vth = 0.9 V and td = 10 ns. With RD C = td (RD = 4 kOhm) the half-period is
# C Vth / Ichg, and every delay is a whole number of picoseconds.
BASE = {"C": 2.5e-12, "VTH": 0.9, "TD": 10e-9, "GAIN": 1.0, "VOS": 0.0, "RD": 0.0}
COMPENSATED = {**BASE, "GM": 20e-6, "IS2": 10e-6, "I0": 8e-6, "RD": 4000.0}
COMPENSATED_FREQUENCIES = {
    "model_f_m200": 4e-6 / 4.5e-12,
    "model_f_0": 8e-6 / 4.5e-12,
    "model_f_p200": 12e-6 / 4.5e-12,
    "model_f_p600": 18e-6 / 4.5e-12,     # clamped
    "model_f_m600": 0.0,                 # -2 uA, no edges
}


def run_verilator(parameters, folder):
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not on PATH")
    overrides = [f"-G{name}={value:.9e}" for name, value in parameters.items()]
    build = Path(folder) / "verilator"
    subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--top-module",
                    "vfc_model_tb", *overrides, "--Mdir", str(build),
                    str(model.DECKS / "vfc_model_tb.sv"), str(ROOT / "model" / "vfc_model.sv")],
                   check=True, capture_output=True)
    result = subprocess.run([str(build / "Vvfc_model_tb")], check=True, capture_output=True,
                            text=True)
    return model.parse_figures(result.stdout, list(COMPENSATED_FREQUENCIES))


class CompensatedFrequency:
    """Checks each period to 2 ps, one picosecond of rounding in each half-period."""

    def assert_compensated(self, figures):
        for name, expected in COMPENSATED_FREQUENCIES.items():
            if expected == 0.0:
                self.assertEqual(figures[name], 0.0, msg=name)
            else:
                self.assertGreater(figures[name], 0.0, msg=name)
                self.assertAlmostEqual(1.0 / figures[name], 1.0 / expected, delta=2e-12, msg=name)


class ModelFrequency(CompensatedFrequency, unittest.TestCase):
    """f = Ichg / (2 (C Vth + (td - RD C) Ichg))."""

    def frequencies(self, **parameters):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            return model.run_model({**BASE, **parameters}, Path(folder))

    def test_zero_input(self):
        figures = self.frequencies(GM=0.0, IS2=10e-6, I0=10e-6)
        self.assertAlmostEqual(figures["model_f_0"] / 2.127660e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["model_f_p200"] / 2.127660e6, 1.0, delta=1e-4)

    def test_input_gain_and_clamp(self):
        figures = self.frequencies(GM=20e-6, IS2=10e-6, I0=8e-6, GAIN=1.0)
        # +200 mV: 12 uA; +600 mV: clamped at 18 uA; -600 mV: -2 uA, no edges
        self.assertAlmostEqual(figures["model_f_p200"] / 2.531646e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["model_f_p600"] / 3.703704e6, 1.0, delta=1e-4)
        self.assertEqual(figures["model_f_m600"], 0.0)

    def test_delay_compensated(self):
        self.assert_compensated(self.frequencies(**COMPENSATED))

    def test_drop_above_threshold(self):
        # Ichg RD of 8 V meets the threshold at once, leaving td in each half-period
        figures = self.frequencies(GM=0.0, IS2=10e-6, I0=8e-6, RD=1e6)
        self.assertAlmostEqual(1.0 / figures["model_f_0"], 20e-9, delta=2e-12)


class ModelInVerilator(CompensatedFrequency, unittest.TestCase):
    def test_delay_compensated(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_compensated(run_verilator(COMPENSATED, folder))

    def test_same_frequencies_as_icarus(self):
        parameters = {"GM": 21e-6, "VOS": 1e-3, "IS2": 10e-6, "I0": 10.2e-6, "GAIN": 0.98,
                      "C": 2.7e-12, "VTH": 0.91, "TD": 7e-9, "RD": 2.6e3}
        with tempfile.TemporaryDirectory() as folder:
            icarus = model.run_model(parameters, Path(folder))
            verilated = run_verilator(parameters, folder)
        for name, frequency in icarus.items():
            self.assertGreater(frequency, 0.0, msg=name)
            self.assertAlmostEqual(verilated[name] / frequency, 1.0, delta=1e-6, msg=name)


class DeckMeasures(unittest.TestCase):
    def test_threshold_and_delay(self):
        figures, _ = run("threshold_delay.sp")
        self.assertAlmostEqual(figures["vth"], 0.913, delta=1e-4)
        self.assertAlmostEqual(figures["td_ns"], 5.0, delta=0.01)

    def test_swapped_latch_edge_fails(self):
        figures, log = run("threshold_delay_swapped.sp")
        self.assertNotIn("td_ns", figures)
        self.assertIn("Error", log)

    def test_capacitance(self):
        figures, _ = run("capacitance.sp")
        self.assertAlmostEqual(figures["c_pf"], 2.7, delta=1e-4)

    def test_missing_ac_analysis_fails(self):
        figures, log = run("capacitance_no_ac.sp")
        self.assertNotIn("c_pf", figures)
        self.assertIn("Error", log)

    def test_series_drop_after_kick(self):
        figures, _ = run("series_drop.sp")
        self.assertAlmostEqual(figures["vrd"], 22.727e-3, delta=1e-5)

    def test_short_ramp_fails_the_bench(self):
        figures, log = run("series_drop_short.sp")
        self.assertNotIn("vrd", figures)
        self.assertIn("Error", log)
        with self.assertRaises(ValueError):
            model.parse_figures(log, model.RESISTOR_FIGURES)


if __name__ == "__main__":
    unittest.main()
