# ==========================================================================================
# test_fit.py  tests of the model fit's measurements
# ==========================================================================================

import math
import tempfile
import unittest
from pathlib import Path

from model import fit


def ramp_then_decay(peak=100.0, rise_end=10.0, tau=4.0, step=0.01, end=60.0):
    """Linear rise from 0 at t=0 to peak at rise_end, then exponential decay."""
    times, values = [], []
    count = int(end / step)
    for index in range(count):
        now = index * step
        times.append(now)
        values.append(peak * now / rise_end if now <= rise_end else peak * math.exp(-(now - rise_end) / tau))
    return times, values


class ParseFigures(unittest.TestCase):

    def test_known_values(self):
        text = "noise\nalpha = 1.5\n beta =  -2e-3 \nalpha_extra = 9\n"
        self.assertEqual(fit.parse_figures(text, ["alpha", "beta"]), {"alpha": 1.5, "beta": -0.002})

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("alpha = 1\n", ["alpha", "beta"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("alpha = 1.2.3\n", ["alpha"])

    def test_not_finite_fails(self):
        with self.assertRaises(fit.FitError):
            fit.parse_figures("alpha = nan\n", ["alpha"])


class ReadColumns(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_two_columns(self):
        path = self.write("".join(f"{index * 1e-9:e} {index * 0.1:e}\n" for index in range(20)))
        times, values = fit.read_columns(path)
        self.assertEqual(len(times), 20)
        self.assertAlmostEqual(values[3], 0.3)

    def test_one_column_fails(self):
        path = self.write("".join(f"{index}\n" for index in range(20)))
        with self.assertRaises(fit.FitError):
            fit.read_columns(path)

    def test_garbled_number_fails(self):
        path = self.write("".join(f"{index} x{index}\n" for index in range(20)))
        with self.assertRaises(fit.FitError):
            fit.read_columns(path)

    def test_time_going_back_fails(self):
        path = self.write("".join(f"{20 - index} {index}\n" for index in range(20)))
        with self.assertRaises(fit.FitError):
            fit.read_columns(path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            fit.read_columns("/nonexistent/pa.txt")


class Crossing(unittest.TestCase):

    def test_rising_known_answer(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 10.0, 20.0, 30.0]
        self.assertAlmostEqual(fit.crossing(times, values, 25.0, rising=True), 2.5)

    def test_falling_edge_is_not_taken_for_rising(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [30.0, 20.0, 10.0, 20.0, 30.0]
        self.assertAlmostEqual(fit.crossing(times, values, 15.0, rising=False), 1.5)
        self.assertAlmostEqual(fit.crossing(times, values, 15.0, rising=True), 2.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(fit.FitError):
            fit.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 5.0, rising=True)


class PulseShape(unittest.TestCase):

    def test_known_answer(self):
        peak, rise, decay, half = fit.pulse_shape(*ramp_then_decay())
        self.assertAlmostEqual(peak, 100.0, places=6)
        self.assertAlmostEqual(rise, 8.0, places=2)
        self.assertAlmostEqual(decay, 4.0, places=2)
        self.assertAlmostEqual(half, 5.0, places=2)

    def test_larger_peak_wins_in_either_order(self):
        times = [float(index) for index in range(9)]
        first_small = [0.0, 5.0, 0.0, 0.0, 0.0, 9.0, 4.0, 2.0, 0.0]
        first_large = [0.0, 9.0, 4.0, 2.0, 0.0, 5.0, 0.0, 0.0, 0.0]
        self.assertEqual(fit.pulse_shape(times, first_small)[0], 9.0)
        self.assertEqual(fit.pulse_shape(times, first_large)[0], 9.0)

    def test_flat_input_fails(self):
        with self.assertRaises(fit.FitError):
            fit.pulse_shape([0.0, 1.0, 2.0], [0.0, 0.0, 0.0])


class FitShape(unittest.TestCase):

    def test_recovers_its_own_poles(self):
        times, response = fit.model_pulse(0.8, 5.0)
        _, _, decay, half = fit.pulse_shape(times, response)
        tau_rise, tau_decay = fit.fit_shape(half, decay)
        self.assertAlmostEqual(tau_rise, 0.8, delta=0.01)
        self.assertAlmostEqual(tau_decay, 5.0, delta=0.05)

    def test_unreachable_target_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_shape(100.0, 5.0)


if __name__ == "__main__":
    unittest.main()
