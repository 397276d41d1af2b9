"""Block fits of the model against figures of known content"""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import fit  # noqa: E402
import levels  # noqa: E402
import spicerun  # noqa: E402

UNIT_F = 13e-15
VREF = 1.2


def charge_figures(capacitance, kick_v=-0.5e-3):
    """Charge-run figures for known bit capacitances, each step kicking VCM and the plates still on it."""
    found = {}
    plates = [VREF / 2] * fit.BITS
    vcm = VREF / 2
    for step in range(fit.BITS + 1):
        for bit in range(fit.BITS):
            found[f"at{step}_botp{bit}"] = plates[bit]
            found[f"at{step}_botn{bit}"] = plates[bit]
        found[f"at{step}_vcm"] = vcm
        if step == fit.BITS:
            break
        before = list(plates) + [vcm]
        vcm += kick_v
        plates = [VREF if bit <= step else vcm for bit in range(fit.BITS)]
        moves = [after - start for after, start in zip(plates + [vcm], before)]

        # the dummy unit on VCM counts as one bit-0 unit
        charge = sum(c * move for c, move in zip(capacitance, moves)) + capacitance[0] * moves[-1]
        found[f"q_p{step}"] = charge
        found[f"q_n{step}"] = charge
    return found


class BitFitTest(unittest.TestCase):
    def test_known_weights(self):
        print("fit: bit capacitances come back from their charges despite the VCM kicks")
        capacitance = [UNIT_F * 2 ** bit * (1 + 0.003 * (-1) ** bit) for bit in range(fit.BITS)]
        bits, vcm = fit.bits_from(charge_figures(capacitance))
        for side in "pn":
            for got, wanted in zip(bits[side], capacitance):
                self.assertAlmostEqual(got / wanted, 1.0, places=9)
        self.assertAlmostEqual(vcm, VREF / 2, places=12)

    def test_unequal_weights_keep_their_order(self):
        print("fit: a larger bit 7 than bit 8 is returned as such, not sorted")
        capacitance = [UNIT_F * 2 ** bit for bit in range(fit.BITS)]
        capacitance[7], capacitance[8] = capacitance[8], capacitance[7]
        bits, _ = fit.bits_from(charge_figures(capacitance))
        self.assertGreater(bits["p"][7], bits["p"][8])

    def test_missing_charge_fails(self):
        print("fit: a missing charge figure fails the fit")
        found = charge_figures([UNIT_F * 2 ** bit for bit in range(fit.BITS)])
        del found["q_n4"]
        with self.assertRaises(RuntimeError):
            fit.bits_from(found)

    def test_plate_that_did_not_move_fails(self):
        print("fit: a bottom plate that never switched fails the fit")
        found = charge_figures([UNIT_F * 2 ** bit for bit in range(fit.BITS)])
        for step in range(3, fit.BITS + 1):
            found[f"at{step}_botp2"] = VREF / 2
        with self.assertRaises(RuntimeError):
            fit.bits_from(found)


class TrackingFitTest(unittest.TestCase):
    def test_known_tau(self):
        print("fit: a tau rising from 1.5 to 2.5 ns across the swing comes back within 1%")
        moment = np.linspace(0, 1 / fit.tone_hz(), 4001)
        omega = 2 * np.pi * fit.tone_hz()
        level = 0.6 + 0.5 * np.sin(omega * moment)
        rate = 0.5 * omega * np.cos(omega * moment)
        tau = 2e-9 + 2e-9 * (level - 0.6)
        error = -tau * rate + 0.3e-3 * (level - 0.6) ** 2
        grid = list(np.linspace(0.15, 1.05, 7))
        taus = fit.tau_on_grid(level, rate, error, grid)
        for centre, got in zip(grid, taus):
            self.assertAlmostEqual(got / (2e-9 + 2e-9 * (centre - 0.6)), 1.0, delta=0.01)

    def test_too_few_points_fail(self):
        print("fit: a grid point that the record never reaches fails")
        level = np.linspace(0.5, 0.7, 50)
        with self.assertRaises(RuntimeError):
            fit.tau_on_grid(level, np.ones(50), np.zeros(50), [0.1, 0.6])


class HoldFitTest(unittest.TestCase):
    def figures(self, pedestal_p, pedestal_n, droop):
        found = {}
        span = fit.benchdeck.edge_time(1, 11, falling=True) - fit.benchdeck.edge_time(1, 2, falling=True)
        for conversion, level in enumerate(fit.pedestal_levels(VREF), start=1):
            for side, sign, pedestal in (("p", 1, pedestal_p), ("n", -1, pedestal_n)):
                source = VREF / 2 + sign * level / 2
                found[f"first_{side}{conversion}"] = source + pedestal(source)
                found[f"last_{side}{conversion}"] = source + pedestal(source) + droop * span
        return found

    def test_each_side_under_its_own_voltage(self):
        print("fit: pedestals that differ between the sides are filed under each side's voltage")
        pedestal, droop = fit.hold_from(self.figures(lambda v: 1e-3 * v, lambda v: -2e-3 + 1e-3 * v, 50.0), VREF)
        for level, p_value, n_value in zip(pedestal["v"], pedestal["p"], pedestal["n"]):
            self.assertAlmostEqual(p_value, 1e-3 * level, places=9)
            self.assertAlmostEqual(n_value, -2e-3 + 1e-3 * level, places=9)
        self.assertTrue(all(abs(value - 50.0) < 1e-3 for value in droop["p"] + droop["n"]))
        self.assertEqual(pedestal["v"], sorted(pedestal["v"]))

    def test_missing_level_fails(self):
        print("fit: a missing held value fails the fit")
        found = self.figures(lambda v: 0.0, lambda v: 0.0, 0.0)
        del found["last_n3"]
        with self.assertRaises(RuntimeError):
            fit.hold_from(found, VREF)


class ParasiticFitTest(unittest.TestCase):
    def test_sides_and_subtraction(self):
        print("fit: the n side's sweep point at vref - v is filed under v, and the bits are taken off")
        bits = {"p": [1e-12], "n": [2e-12]}
        found = {}
        for index, level in enumerate(fit.PARASITIC_GRID_V):
            found[f"ctop_p{index}"] = 1e-12 + 100e-15 + 10e-15 * level
            found[f"ctop_n{index}"] = 2e-12 + 200e-15 + 10e-15 * (VREF - level)
        result = fit.parasitic_from(found, bits, VREF)
        for level, p_value, n_value in zip(result["v"], result["p"], result["n"]):
            self.assertAlmostEqual(p_value, 100e-15 + 10e-15 * level, places=20)
            self.assertAlmostEqual(n_value, 200e-15 + 10e-15 * level, places=20)

    def test_negative_parasitic_fails(self):
        print("fit: bits larger than the whole top plate fail the fit")
        found = {f"ctop_{side}{index}": 1e-12 for side in "pn" for index in range(len(fit.PARASITIC_GRID_V))}
        with self.assertRaises(RuntimeError):
            fit.parasitic_from(found, {"p": [2e-12], "n": [0.5e-12]}, VREF)


class ComparatorFitTest(unittest.TestCase):
    def test_offset_signs(self):
        print("fit: thresholds of -1 and +2 mV are offsets of +1 mV (chop low) and -2 mV (chop high)")
        offsets = fit.offsets_from(spicerun.figures((CASES / "fit_offset.log").read_text()))
        self.assertAlmostEqual(offsets[-1], 1e-3, places=12)
        self.assertAlmostEqual(offsets[1], -2e-3, places=12)

    def test_garbled_offset_log_fails(self):
        print("fit: an offset log without its crossing check fails")
        with self.assertRaises(RuntimeError):
            fit.offsets_from(spicerun.figures((CASES / "fit_offset_garbled.log").read_text()))

    def test_no_crossing_fails(self):
        print("fit: a preamplifier output that does not change sign fails")
        found = spicerun.figures((CASES / "fit_offset.log").read_text())
        found["out_lo_high"] = 0.2
        with self.assertRaises(RuntimeError):
            fit.offsets_from(found)

    def test_loop_figures(self):
        print("fit: loop factor and noise come through, in volts")
        loop_factor, noise = fit.loop_from({"loop_factor": 0.35, "comparator_uv": 100.0})
        self.assertEqual(loop_factor, 0.35)
        self.assertAlmostEqual(noise, 100e-6, places=15)
        with self.assertRaises(RuntimeError):
            fit.loop_from({"loop_factor": 0.35})
        with self.assertRaises(RuntimeError):
            fit.loop_from({"loop_factor": -0.2, "comparator_uv": 100.0})


class AgreementTest(unittest.TestCase):
    def test_largest_difference_in_either_order(self):
        print("levels: the model's largest code difference is found wherever it lies, of either sign")
        self.assertEqual(levels.code_error([10, 20, 33], [12, 20, 30]), 3)
        self.assertEqual(levels.code_error([13, 20, 30], [10, 20, 32]), 3)
        self.assertEqual(levels.code_error([5, 6], [5, 6]), 0)

    def test_count_mismatch_fails(self):
        print("levels: a missing model code fails the comparison")
        with self.assertRaises(ValueError):
            levels.code_error([1, 2], [1, 2, 3])


if __name__ == "__main__":
    unittest.main()
