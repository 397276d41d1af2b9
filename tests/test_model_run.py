"""Model runner and the model's own checks"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import run  # noqa: E402
import spectrum  # noqa: E402


class IdealModel(unittest.TestCase):
    def test_levels_on_the_ideal_transfer(self):
        print("model run: DC levels of the ideal model against the ideal transfer")
        lsb = 2.4 / 1024
        levels = [1.2, -1.2, 1.3, -1.3, 1.2 - 0.5 * lsb, -1.2 + 0.5 * lsb, -0.7, 1.19, 0.5 * lsb, -0.5 * lsb]
        with tempfile.TemporaryDirectory() as folder:
            codes = run.convert_levels(run.ideal_parameters(), folder, levels, settle=4, noise=False)
        self.assertEqual(codes, [1023, 0, 1023, 0, 1023, 0, 213, 1019, 512, 511])

    def test_sine_of_the_ideal_model(self):
        print("model run: 2048-point tone of the ideal model, noise off")
        with tempfile.TemporaryDirectory() as folder:
            codes = run.convert_sine(run.ideal_parameters(), folder, noise=False)
        self.assertEqual(len(codes), 2048)
        result = spectrum.analyse(codes, 509)
        # An ideal 10-bit quantiser spans about 60.8 to 61.1 dB over the tone's phase
        self.assertGreater(result["sndr_db"], 60.7)
        self.assertLess(result["sndr_db"], 61.2)
        self.assertAlmostEqual(result["signal_dbfs"], -1.0, delta=0.02)

    def test_mismatch_scale(self):
        print("model run: mismatch scaling keeps the mean unit and scales each deviation")
        weights = [1.01, 2.0, 3.9, 8.1, 16.0, 32.2, 63.8, 128.0, 256.3]
        unit = sum(weights) / 511
        for scale in (0.0, 2.0, 6.0):
            scaled = run.mismatch_scaled(weights, scale)
            self.assertAlmostEqual(sum(scaled), sum(weights), places=9)
            for bit, (weight, new) in enumerate(zip(weights, scaled)):
                self.assertAlmostEqual(new - unit * 2 ** bit, scale * (weight - unit * 2 ** bit), places=9)


class BadInput(unittest.TestCase):
    def test_missing_and_garbled_parameters(self):
        print("model run: missing or garbled fields of fit.json fail before Icarus runs")
        cases = []
        parameters = run.ideal_parameters()
        del parameters["tau_s"]
        cases.append(parameters)
        parameters = run.ideal_parameters()
        parameters["vref"] = "1.2"
        cases.append(parameters)
        parameters = run.ideal_parameters()
        parameters["c_bit_f"]["n"] = parameters["c_bit_f"]["n"][:8]
        cases.append(parameters)
        parameters = run.ideal_parameters()
        parameters["pedestal_v"]["v"] = [0.0, 0.6, 0.3, 0.9, 1.2]
        cases.append(parameters)
        parameters = run.ideal_parameters()
        parameters["noise_rms_v"] = float("nan")
        cases.append(parameters)
        parameters = run.ideal_parameters()
        parameters["c_parasitic_f"]["p"] = [1e-15]
        cases.append(parameters)
        with tempfile.TemporaryDirectory() as folder:
            for parameters in cases:
                with self.assertRaises(run.ModelError):
                    run.convert_levels(parameters, folder, [0.1], settle=1)

    def test_model_refuses_bad_parameter_files(self):
        print("model run: the model stops on a truncated, incomplete or garbled parameter file")
        with tempfile.TemporaryDirectory() as folder:
            binary = run.compile_model(folder)
            levels = Path(folder) / "levels.txt"
            levels.write_text("0.1\n")
            for name in ("model_parameters_truncated.txt", "model_parameters_missing.txt",
                         "model_parameters_garbled.txt", "no_such_file.txt"):
                with self.assertRaises(run.ModelError, msg=name):
                    run.simulate(binary, CASES / name, 1, "levels", arguments=[f"+levels={levels}"])

    def test_garbled_or_short_output(self):
        print("model run: garbled, short or disordered model output fails")
        for name in ("model_output_garbled.log", "model_output_short.log", "model_output_order.log"):
            with self.assertRaises(run.ModelError, msg=name):
                run.parse_output((CASES / name).read_text(), 3)
        good = "conversion 0 code 512 chop_state 1 x 0.0\nrun: 1 conversions\n"
        self.assertEqual(run.parse_output(good, 1), [(512, 1, 0.0)])
        with self.assertRaises(run.ModelError):
            run.parse_output(good, 2)


if __name__ == "__main__":
    unittest.main()
