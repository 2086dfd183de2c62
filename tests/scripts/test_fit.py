# ==========================================================================================
# test_fit.py  tests of the model fit's measurements
# ==========================================================================================

import math
import shutil
import subprocess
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


class PrintedFigures(unittest.TestCase):

    def test_missing_left_out(self):
        text = "delay_0 = 2.5\ndelay_2 = 1.5\n"
        self.assertEqual(fit.printed_figures(text, {0.8: "delay_0", 1.0: "delay_1", 2.0: "delay_2"}),
                         {0.8: 2.5, 2.0: 1.5})

    def test_garbled_fails(self):
        with self.assertRaises(fit.FitError):
            fit.printed_figures("delay_0 = 2.5x\n", {0.8: "delay_0"})

    def test_nan_fails(self):
        with self.assertRaises(fit.FitError):
            fit.printed_figures("delay_0 = nan\n", {0.8: "delay_0"})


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
        times, response, _ = fit.model_pulse(0.8, 5.0)
        _, _, decay, half = fit.pulse_shape(times, response)
        tau_rise, tau_decay = fit.fit_shape(half, decay)
        self.assertAlmostEqual(tau_rise, 0.8, delta=0.01)
        self.assertAlmostEqual(tau_decay, 5.0, delta=0.05)

    def test_unreachable_target_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_shape(100.0, 5.0)


class Swing(unittest.TestCase):

    def test_drop_stops_at_the_swing(self):
        _, response, drop = fit.model_pulse(1.0, 5.0, npe=50.0, scale=20.0, swing=200.0, tau_slow=50.0)
        self.assertAlmostEqual(max(drop), 200.0)
        self.assertGreater(max(response), 400.0)

    def test_no_swing_is_linear(self):
        _, small, _ = fit.model_pulse(1.0, 5.0, npe=1.0)
        _, large, drop = fit.model_pulse(1.0, 5.0, npe=3.0)
        self.assertAlmostEqual(max(large), 3.0 * max(small), places=9)
        self.assertEqual(large, drop)

    def test_unit_scale_sets_the_peak(self):
        scale = fit.unit_scale(1.0, 5.0, 66.0)
        _, response, _ = fit.model_pulse(1.0, 5.0, scale=scale)
        self.assertAlmostEqual(max(response), 66.0, places=6)


class TimeBelow(unittest.TestCase):

    def test_known_answer(self):
        times = [float(index) for index in range(10)]
        drop = [0.0, 0.0, 10.0, 10.0, 10.0, 10.0, 0.0, 0.0, 0.0, 0.0]
        self.assertAlmostEqual(fit.time_below(times, drop, 5.0), 4.0)

    def test_never_back_fails(self):
        with self.assertRaises(fit.FitError):
            fit.time_below([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 10.0, 10.0], 5.0)


class FitRecovery(unittest.TestCase):

    def below(self, npe, tau_slow, clamp):
        scale = fit.unit_scale(1.0, 5.0, 60.0)
        times, _, drop = fit.model_pulse(1.0, 5.0, step=0.02, end=600.0, npe=npe, scale=scale,
                                         swing=500.0, tau_slow=tau_slow, clamp=clamp)
        return fit.time_below(times, drop, 30.0)

    def test_recovers_its_own_slow_time_and_clamp(self):
        slow = (30.0, self.below(30.0, 40.0, 2500.0))
        clamped = (100.0, self.below(100.0, 40.0, 2500.0))
        tau_slow, clamp, model_slow, model_clamped = fit.fit_recovery(1.0, 5.0, 60.0, 500.0, slow, clamped)
        self.assertAlmostEqual(tau_slow, 40.0, delta=2.0)
        self.assertAlmostEqual(clamp, 2500.0, delta=100.0)
        self.assertAlmostEqual(model_slow, slow[1], delta=0.2)
        self.assertAlmostEqual(model_clamped, clamped[1], delta=0.2)

    def test_clamp_shortens_the_time_below(self):
        self.assertLess(self.below(100.0, 40.0, 2000.0), self.below(100.0, 40.0, 5000.0))

    def test_slower_pulse_gives_longer_slow_time(self):
        fast = fit.fit_recovery(1.0, 5.0, 60.0, 500.0, (30.0, 28.0), (100.0, 45.0))[0]
        slow = fit.fit_recovery(1.0, 5.0, 60.0, 500.0, (30.0, 32.0), (100.0, 45.0))[0]
        self.assertLess(fast, slow)


class Solve(unittest.TestCase):

    def test_root_inside(self):
        self.assertAlmostEqual(fit.solve(lambda x: x - 1.7, 0.0, 5.0), 1.7, places=4)

    def test_root_beyond_either_end_takes_that_end(self):
        self.assertEqual(fit.solve(lambda x: x - 7.0, 0.0, 5.0), 5.0)
        self.assertEqual(fit.solve(lambda x: x + 1.0, 0.0, 5.0), 0.0)


class BalanceAndStep(unittest.TestCase):

    codes = list(range(0, 41, 2))

    def test_known_answer(self):
        ref = [57.0 - 3.5 * code for code in self.codes]
        balance, step = fit.balance_and_step(self.codes, ref, 0.0)
        self.assertAlmostEqual(balance, 57.0 / 3.5)
        self.assertAlmostEqual(step, 3.5)

    def test_trip_offset_moves_the_balance_only(self):
        ref = [57.0 - 3.5 * code for code in self.codes]
        balance, step = fit.balance_and_step(self.codes, ref, 7.0)
        self.assertAlmostEqual(balance, 50.0 / 3.5)
        self.assertAlmostEqual(step, 3.5)

    def test_order_of_codes_does_not_matter(self):
        ref = [57.0 - 3.5 * code for code in self.codes]
        forward = fit.balance_and_step(self.codes, ref, 0.0)
        backward = fit.balance_and_step(self.codes[::-1], ref[::-1], 0.0)
        self.assertEqual(forward, backward)

    def test_rising_ref_fails(self):
        ref = [-57.0 + 3.5 * code for code in self.codes]
        with self.assertRaises(fit.FitError):
            fit.balance_and_step(self.codes, ref, 0.0)

    def test_trip_out_of_range_fails(self):
        ref = [57.0 - 3.5 * code for code in self.codes]
        with self.assertRaises(fit.FitError):
            fit.balance_and_step(self.codes, ref, 100.0)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(fit.FitError):
            fit.balance_and_step(self.codes, [1.0, 0.0], 0.5)


class SearchStep(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(fit.search_step(12.0, 10.25, 3.5), 0.5)

    def test_swapped_runs_fail(self):
        with self.assertRaises(fit.FitError):
            fit.search_step(10.25, 12.0, 3.5)

    def test_a_whole_step_fails(self):
        with self.assertRaises(fit.FitError):
            fit.search_step(12.0, 5.0, 3.5)

    def test_no_step_fails(self):
        with self.assertRaises(fit.FitError):
            fit.search_step(12.0, 10.25, 0.0)


class Replay(unittest.TestCase):

    def test_unit_peak_at_the_pulse(self):
        times = [0.1 * index for index in range(800)]
        drop = [66.0 if 20.0 <= time <= 21.0 else 0.0 for time in times]
        text = fit.replay_text(times, drop, 66.0)
        points = [line.split() for line in text.splitlines() if line.startswith("+ ") and line != "+ )"]
        values = {float(time.rstrip("n")): float(value) for _, time, value in points}
        self.assertAlmostEqual(values[20.5], 1.0)
        self.assertAlmostEqual(values[10.0], 0.0)
        self.assertIn(".csparam pe_peak = 0.066", text)


class LineFit(unittest.TestCase):

    def test_known_answer(self):
        slope, intercept = fit.line_fit([100.0, 300.0, 500.0], [132.0, 146.0, 160.0])
        self.assertAlmostEqual(slope, 0.07)
        self.assertAlmostEqual(intercept, 125.0)

    def test_falling_line_keeps_its_sign(self):
        slope, intercept = fit.line_fit([0.0, 1.0, 2.0], [5.0, 3.0, 1.0])
        self.assertAlmostEqual(slope, -2.0)
        self.assertAlmostEqual(intercept, 5.0)

    def test_one_point_fails(self):
        with self.assertRaises(fit.FitError):
            fit.line_fit([1.0], [2.0])

    def test_one_abscissa_fails(self):
        with self.assertRaises(fit.FitError):
            fit.line_fit([3.0, 3.0], [1.0, 2.0])

    def test_departure_known_answer(self):
        self.assertAlmostEqual(fit.largest_departure([0.0, 1.0, 2.0], [0.0, 3.0, 4.0], 2.0, 0.0), 1.0)
        self.assertAlmostEqual(fit.largest_departure([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 2.0, 0.0), 1.0)


class ShareTable(unittest.TestCase):

    charges = [0.05, 0.22, 0.63, 1.08, 1.78, 2.98, 4.19, 6.62, 9.05, 11.46]

    def test_known_answer(self):
        sizes, charges = fit.share_table(self.charges)
        self.assertEqual(sizes, [200.0, 300.0, 500.0, 700.0, 1000.0, 1500.0, 2000.0, 3000.0, 4000.0, 5000.0])
        self.assertEqual(charges[6], 4.19)

    def test_charge_falling_with_size_fails(self):
        with self.assertRaisesRegex(fit.FitError, "does not rise"):
            fit.share_table(self.charges[:6] + [2.5] + self.charges[7:])

    def test_negative_charge_fails(self):
        with self.assertRaises(fit.FitError):
            fit.share_table([-0.05] + self.charges[1:])

    def test_missing_size_fails(self):
        with self.assertRaises(fit.FitError):
            fit.share_table(self.charges[:-1])


class ConversionTable(unittest.TestCase):

    # 125 ns at no HIT, 0.07 ns a ns of HIT and 50 ns a pC
    @staticmethod
    def width(charge, hit):
        return 125.0 + 0.07 * hit + 50.0 * charge

    def runs(self, charges=(0, 1, 2, 4, 6, 8, 10, 13), hit=300.0):
        runs = [(float(charge), hit, self.width(charge, hit)) for charge in charges]
        return runs + [(0.0, 100.0, self.width(0, 100.0)), (0.0, 500.0, self.width(0, 500.0))]

    def test_known_answer(self):
        slope, reference, charges, widths = fit.conversion_table(self.runs())
        self.assertAlmostEqual(slope, 0.07)
        self.assertAlmostEqual(reference, 300.0)
        self.assertEqual(charges, [0.0, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 13.0])
        self.assertAlmostEqual(widths[0], 146.0)
        self.assertAlmostEqual(widths[3], 346.0)

    def test_charged_runs_are_moved_to_the_reference(self):
        runs = self.runs()
        runs[2] = (2.0, 302.0, self.width(2, 302.0))
        slope, reference, _, widths = fit.conversion_table(runs)
        self.assertAlmostEqual(reference, 300.0 + 2.0 / 7)
        self.assertAlmostEqual(widths[2], self.width(2, reference))

    def test_order_of_runs_does_not_matter(self):
        self.assertEqual(fit.conversion_table(self.runs()), fit.conversion_table(self.runs()[::-1]))

    def test_width_falling_with_charge_fails(self):
        runs = self.runs()
        runs[3] = (4.0, 300.0, self.width(1.5, 300.0))
        with self.assertRaisesRegex(fit.FitError, "does not rise"):
            fit.conversion_table(runs)

    def test_one_pedestal_length_fails(self):
        runs = [run for run in self.runs() if run[1] == 300.0]
        with self.assertRaisesRegex(fit.FitError, "two HIT lengths"):
            fit.conversion_table(runs)

    def test_charged_runs_at_two_lengths_fail(self):
        runs = self.runs()
        runs[5] = (8.0, 250.0, self.width(8, 250.0))
        with self.assertRaisesRegex(fit.FitError, "one HIT length"):
            fit.conversion_table(runs)


class PercentError(unittest.TestCase):

    def test_known_answer_either_side(self):
        self.assertAlmostEqual(fit.percent_error(357.0, 350.0), 2.0)
        self.assertAlmostEqual(fit.percent_error(343.0, 350.0), 2.0)

    def test_no_transistor_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.percent_error(350.0, 0.0)


# ---- model's ETOT --------------------------------------------------------------------------------
# The model at tt's front-end parameters, with a share of 2 fC a pe and a conversion of 100 ns
# plus 50 ns a pC. With no HIT term the width of an event is the table's alone.
CONVERTER = """channel.share_pe[{index}] = {size};
channel.share_pc[{index}] = {charge};
"""
TABLE = """channel.tot_charge_pc[{index}] = {charge};
channel.tot_width_ns[{index}] = {width};
"""


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus Verilog")
class ModelEtot(unittest.TestCase):

    def run_model(self, hit_slope=0.0, *arguments):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        text = (fit.ROOT / "model/params/tt.svh").read_text()
        text += "".join(CONVERTER.format(index=index, size=size, charge=0.002 * size)
                        for index, size in enumerate(fit.SHARE_PE))
        text += "".join(TABLE.format(index=index, charge=2.0 * index, width=100.0 + 100.0 * index)
                        for index in range(fit.TOT_POINTS))
        text += f"channel.tot_hit_ns = 300;\nchannel.hit_slope = {hit_slope};\nchannel.etot_delay_ns = 20;\n"
        (folder / "params.svh").write_text(text)
        binary = folder / "tb_delay"
        subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                        str(fit.ROOT / "model/tb_delay.sv"), str(fit.ROOT / "model/jd_channel_model.sv")],
                       check=True, capture_output=True)
        result = subprocess.run(["vvp", "-n", str(binary), "+code=26", *arguments],
                                check=True, capture_output=True, text=True)
        return fit.parse_figures(result.stdout, ["model_etot_ns", "model_etot_start_ns"])

    def test_width_of_the_table(self):
        figures = self.run_model(0.0, "+event=2000")
        self.assertAlmostEqual(figures["model_etot_ns"], 100.0 + 50.0 * 4.0, delta=0.05)

    def test_width_between_sizes(self):
        # 2500 pe lies between 2000 and 3000 pe at ln(1.25)/ln(1.5) of the way
        figures = self.run_model(0.0, "+event=2500")
        charge = 4.0 + 2.0 * math.log(1.25) / math.log(1.5)
        self.assertAlmostEqual(figures["model_etot_ns"], 100.0 + 50.0 * charge, delta=0.05)

    def test_hit_term_follows_the_reference(self):
        # The width at the reference HIT length is the table's, so a HIT of its own length
        # t adds hit_slope * (t - 300) to it; t is ETOT's start after TRIG less the delay.
        figures = self.run_model(0.1, "+event=2000")
        hit = figures["model_etot_start_ns"] - 20.0
        self.assertAlmostEqual(figures["model_etot_ns"], 300.0 + 0.1 * (hit - 300.0), delta=0.1)


if __name__ == "__main__":
    unittest.main()
