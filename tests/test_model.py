"""Known-answer tests of the model bench's measurement code and of the model's frequency."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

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


class ModelFrequency(unittest.TestCase):
    """f = Ichg / (2 (C Vth + td Ichg)) with C = 2.5 pF, Vth = 0.9 V, td = 10 ns."""

    def frequencies(self, **parameters):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        base = {"C": 2.5e-12, "VTH": 0.9, "TD": 10e-9, "GAIN": 1.0, "VOS": 0.0}
        with tempfile.TemporaryDirectory() as folder:
            return model.run_model({**base, **parameters}, Path(folder))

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


class ModelInVerilator(unittest.TestCase):
    def test_same_frequencies_as_icarus(self):
        if shutil.which("verilator") is None:
            raise RuntimeError("verilator is not on PATH")
        parameters = {"GM": 21e-6, "VOS": 1e-3, "IS2": 10e-6, "I0": 10.2e-6, "GAIN": 0.98,
                      "C": 2.7e-12, "VTH": 0.91, "TD": 7e-9}
        with tempfile.TemporaryDirectory() as folder:
            icarus = model.run_model(parameters, Path(folder))
            overrides = [f"-G{name}={value:.9e}" for name, value in parameters.items()]
            subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--top-module",
                            "vfc_model_tb", *overrides, "--Mdir", str(Path(folder) / "verilator"),
                            str(model.DECKS / "vfc_model_tb.sv"), str(ROOT / "model" / "vfc_model.sv")],
                           check=True, capture_output=True)
            result = subprocess.run([str(Path(folder) / "verilator" / "Vvfc_model_tb")],
                                    check=True, capture_output=True, text=True)
        verilated = model.parse_figures(result.stdout, list(icarus))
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


if __name__ == "__main__":
    unittest.main()
