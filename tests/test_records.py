"""Sampler terms of the model's record against known answers"""

import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
import run  # noqa: E402


def parameters(tau_s=0.0, pedestal_p=0.0, pedestal_n=0.0, droop=0.0):
    result = run.ideal_parameters()
    grid = result["pedestal_v"]["v"]
    result["tau_s"] = {"v": [0.0, 1.2], "p": [tau_s, tau_s], "n": [tau_s, tau_s]}
    result["pedestal_v"] = {"v": grid, "p": [pedestal_p] * 5, "n": [pedestal_n] * 5}
    result["droop_v_per_s"] = {"v": grid, "p": [droop] * 5, "n": [droop] * 5}
    return result


def input_at(conversion):
    """Differential input and its slope at the sampling edge."""
    amplitude = records.fit.tone_amplitude_v(1.2)
    omega = 2 * math.pi * records.record_hz()
    moment = records.sample_time(conversion)
    return amplitude * math.sin(omega * moment), amplitude * omega * math.cos(omega * moment)


class ModelHeldTest(unittest.TestCase):
    def test_ideal_sampler_holds_the_input(self):
        print("records: an ideal sampler holds the input of the sampling edge")
        for conversion in (1, 7, 40):
            self.assertAlmostEqual(records.model_held(parameters(), conversion), input_at(conversion)[0], places=12)

    def test_tracking_lags_the_input(self):
        print("records: a 2 ns tau takes 2 ns of slope off the held value, not adds it")
        for conversion in (3, 20):
            level, slope = input_at(conversion)
            self.assertAlmostEqual(records.model_held(parameters(tau_s=2e-9), conversion), level - 2e-9 * slope,
                                   places=12)

    def test_pedestal_and_droop_signs(self):
        print("records: a pedestal on the p side raises and on the n side lowers the difference")
        level, _ = input_at(5)
        self.assertAlmostEqual(records.model_held(parameters(pedestal_p=1e-3), 5), level + 1e-3, places=12)
        self.assertAlmostEqual(records.model_held(parameters(pedestal_n=1e-3), 5), level - 1e-3, places=12)
        self.assertAlmostEqual(records.model_held(parameters(droop=100.0), 5), level, places=12)


if __name__ == "__main__":
    unittest.main()
