"""Sampler, CDAC and comparator terms of the model against known answers"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402

LSB = 2.4 / 1024
HALF_PERIOD_S = 83.333333e-9


def mid_code(code):
    """Differential level in the middle of a code of the ideal transfer."""
    return (code - 512 + 0.5) * LSB


def flat(value, grid=(0.0, 1.2)):
    return list(grid), [value] * len(grid)


def with_table(parameters, table, p_value, n_value):
    grid, p_values = flat(p_value)
    parameters[table] = {"v": grid, "p": p_values, "n": flat(n_value)[1]}
    return parameters


def levels(parameters, values, noise=False, seed=1):
    with tempfile.TemporaryDirectory() as folder:
        return run.convert_levels(parameters, folder, values, settle=2, noise=noise, seed=seed)


class ModelTerms(unittest.TestCase):
    def test_pedestal_moves_its_side(self):
        print("model terms: a pedestal of +2 LSB on the p side raises every code by 2")
        codes = [300, 511, 800]
        for side, sign in (("p", 1), ("n", -1)):
            parameters = run.ideal_parameters()
            parameters["pedestal_v"] = {"v": [0.0, 1.2], "p": [0.0, 0.0], "n": [0.0, 0.0]}
            parameters["pedestal_v"][side] = [2 * LSB, 2 * LSB]
            self.assertEqual(levels(parameters, [mid_code(code) for code in codes]),
                             [code + 2 * sign for code in codes])

    def test_parasitic_capacitance_sets_the_gain(self):
        print("model terms: 16 units of extra top-plate capacitance raise the gain by 16/512")
        parameters = run.ideal_parameters()
        unit = parameters["c_bit_f"]["p"][0]
        with_table(parameters, "c_parasitic_f", 17 * unit, 17 * unit)
        steps = [256, -150, 330]
        values = [(step + 0.5) * LSB * 512 / 528 for step in steps]
        self.assertEqual(levels(parameters, values), [512 + step for step in steps])
        # Without the extra units the same levels read 3% lower
        self.assertEqual(levels(run.ideal_parameters(), values), [512 + math.floor(value / LSB) for value in values])

    def test_voltage_dependent_parasitic(self):
        print("model terms: a parasitic rising with voltage gives the codes of charge conservation")
        parameters = run.ideal_parameters()
        unit = parameters["c_bit_f"]["p"][0]
        parameters["c_parasitic_f"] = {"v": [0.0, 1.2], "p": [unit, 41 * unit], "n": [unit, 61 * unit]}
        slopes = {"p": 40 * unit / 1.2, "n": 60 * unit / 1.2}
        weights = [unit * 2 ** bit for bit in range(9)]

        def charge(side, v, bottoms):
            bits = sum(weight * (v - bottom) for weight, bottom in zip(weights, bottoms))
            return bits + unit * v + 0.5 * slopes[side] * v * v

        def top_plate(side, held, bottoms):
            target = charge(side, held, [0.6] * 9)
            low, high = -3.0, 4.0
            for _ in range(200):
                middle = (low + high) / 2
                low, high = (middle, high) if charge(side, middle, bottoms) < target else (low, middle)
            return low

        # Search as the converter does, p plates down for a one, n plates up
        def code_of(level):
            held_p, held_n = 0.6 + level / 2, 0.6 - level / 2
            bottoms_p, bottoms_n, code = [0.6] * 9, [0.6] * 9, 0
            for bit in range(9, -1, -1):
                one = top_plate("p", held_p, bottoms_p) > top_plate("n", held_n, bottoms_n)
                code = 2 * code + one
                if bit:
                    bottoms_p[bit - 1] = 0.0 if one else 1.2
                    bottoms_n[bit - 1] = 1.2 if one else 0.0
            return code

        values = [-1.05, -0.61, -0.2, 0.13, 0.55, 0.97]
        expected = [code_of(value) for value in values]
        self.assertEqual(levels(parameters, values), expected)
        self.assertNotEqual(expected, [512 + math.floor(value / LSB) for value in values])

    def test_tracking_term_sign(self):
        print("model terms: a 50 ns tracking constant lags the held sine by 50 ns")
        tau = 50e-9
        parameters = with_table(run.ideal_parameters(), "tau_s", tau, tau)
        amplitude = 1.2 * 10 ** (-1 / 20)
        with tempfile.TemporaryDirectory() as folder:
            codes = run.convert_sine(parameters, folder, points=256, signal_bin=63, discard=8, noise=False)

        # Sample k is taken at the rising clock edge 7 + 24 k half periods from the start
        index = np.arange(8, 8 + 256)
        time_s = (7 + 24 * index) * HALF_PERIOD_S
        omega = 2 * np.pi * 63 / (256 * 24 * HALF_PERIOD_S)
        held = amplitude * np.sin(omega * time_s) - tau * amplitude * omega * np.cos(omega * time_s)
        expected = np.clip(np.floor(held / LSB) + 512, 0, 1023)
        near_tie = np.abs(held / LSB - np.round(held / LSB)) < 1e-6
        mismatched = (np.asarray(codes) != expected) & ~near_tie
        self.assertEqual(int(mismatched.sum()), 0)

    def test_droop_sign(self):
        print("model terms: droop on the p side pulls the late decisions up, on the n side down")
        values = [mid_code(code) for code in range(600, 640)]
        # About 0.7 LSB of droop by the last decision, 9.5 clock periods after sampling
        rate = 0.7 * LSB / (19 * HALF_PERIOD_S)
        baseline = np.array(levels(run.ideal_parameters(), values))
        for side, sign in (("p", 1), ("n", -1)):
            parameters = run.ideal_parameters()
            parameters["droop_v_per_s"] = {"v": [0.0, 1.2], "p": [0.0, 0.0], "n": [0.0, 0.0]}
            parameters["droop_v_per_s"][side] = [rate, rate]
            shift = np.array(levels(parameters, values)) - baseline
            self.assertGreater(sign * shift.mean(), 0.4)
            self.assertTrue(np.all(sign * shift >= 0))

    def test_offset_sum_sign(self):
        print("model terms: a half-sum of +-2.25 LSB, loop off, moves mid-code levels by 2 codes")
        codes = [200, 512, 900]
        for offset, shift in ((2.25, 2), (-2.25, -2)):
            parameters = run.ideal_parameters()
            parameters.update(offset_sum_v=offset * LSB, loop_factor=0.0)
            self.assertEqual(levels(parameters, [mid_code(code) for code in codes]), [code + shift for code in codes])

    def test_comparator_noise_size(self):
        print("model terms: 2 mV of comparator noise, a fresh draw each decision, spreads a mid-code level")
        sigma = 2e-3
        parameters = run.ideal_parameters()
        parameters.update(noise_rms_v=sigma, loop_factor=0.0)
        codes = np.array(levels(parameters, [mid_code(700)] * 400, noise=True, seed=5))

        # Binary search of an ideal SAR with its own draw at each of the ten decisions
        draws = np.random.default_rng(1).normal(0, sigma / LSB, (20000, 10))
        expected = np.zeros(20000)
        for step, weight in enumerate(2 ** np.arange(9, -1, -1)):
            expected += weight * (700.5 + draws[:, step] > expected + weight)
        self.assertAlmostEqual(np.std(codes) / np.std(expected), 1.0, delta=0.15)
        self.assertAlmostEqual(np.mean(codes) - 700, np.mean(expected) - 700, delta=0.2)


if __name__ == "__main__":
    unittest.main()
