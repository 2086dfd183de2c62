# ==========================================================================================
# test_curves.py  tests of the datasheet curve readers
# ==========================================================================================

import tempfile
import unittest
from pathlib import Path

from scripts import curves

ZIN = """ frequency_hz      zin_ohm
 1.0000000000e+06  1.8403206302e+02
 1.0000000000e+08  2.1386000385e+02
"""

RECORDS = """# s-curve: code, share of samples with HIT high
scurve 15 1.000
scurve 16 0.170
scurve 17 0.000
# pulse height: pe, share of pulses that fire
height 0.50 0.07
height 0.55 1.00
bin 1.110 12
bin 1.120 30
mean_delay_ns = 1.1200
jitter_ps = 17.20
# etot: pe, ETOT width in ns, -1 for no pulse
etot 1 125.60
etot 500 172.90
etot 5000 682.70
# energy: ETOT width histogram in 5 ns bins, 2000 events, 694 in the photopeak (350 per mille assumed)
energy 207.5 5
energy 212.5 32
energy 572.5 208
photopeak_etot_ns = 574.35
photopeak_sigma_ns = 6.85
model/tb_records.sv:80: $finish called at 1000 (1ps)
"""

ENERGY_LOG = """baseline_code = 16
etot_width_1pe_ns = 125.449
dead_1pe_ns = 150.9
etot_width_2000pe_ns = 347.108
etot_width_500pe_ns = 173.134
etot_5000pe: 2 ETOT falls, width withheld
width_5000_ns = 680.536
"""


class Curves(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def test_columns_with_header(self):
        rows = curves.read_columns(self.write("zin_curve.txt", ZIN), ("frequency_hz", "zin_ohm"))
        self.assertEqual(rows, [(1e6, 184.03206302), (1e8, 213.86000385)])

    def test_columns_without_header(self):
        text = "# time_ns pa_mv\n0.0 0.0\n1.5 -66.7\n"
        rows = curves.read_columns(self.write("pa_pulse.txt", text), ("time_ns", "pa_mv"))
        self.assertEqual(rows, [(0.0, 0.0), (1.5, -66.7)])

    def test_swapped_header_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "header"):
            curves.read_columns(self.write("zin_curve.txt", ZIN), ("zin_ohm", "frequency_hz"))

    def test_short_line_fails(self):
        with self.assertRaisesRegex(curves.CurveError, ":3: expected 2 numbers"):
            curves.read_columns(self.write("zin_curve.txt", ZIN.replace(" 2.1386000385e+02", "")),
                                ("frequency_hz", "zin_ohm"))

    def test_nan_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_columns(self.write("zin_curve.txt", ZIN.replace("2.1386000385e+02", "nan")),
                                ("frequency_hz", "zin_ohm"))

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "0 data lines"):
            curves.read_columns(self.write("zin_curve.txt", " frequency_hz zin_ohm\n"), ("frequency_hz", "zin_ohm"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "zin_curve.txt"):
            curves.read_columns(self.folder / "zin_curve.txt", ("frequency_hz", "zin_ohm"))

    def test_records(self):
        records = curves.read_records(self.write("tt.txt", RECORDS))
        self.assertEqual(records["scurve"], [(15, 1.0), (16, 0.17), (17, 0.0)])
        self.assertEqual(records["height"], [(0.5, 0.07), (0.55, 1.0)])
        self.assertEqual(records["bin"], [(1.11, 12), (1.12, 30)])
        self.assertEqual(records["jitter_ps"], 17.2)
        self.assertEqual(records["mean_delay_ns"], 1.12)

    def test_records_energy(self):
        records = curves.read_records(self.write("tt.txt", RECORDS))
        self.assertEqual(records["etot"], [(1.0, 125.6), (500.0, 172.9), (5000.0, 682.7)])
        self.assertEqual(records["energy"], [(207.5, 5), (212.5, 32), (572.5, 208)])
        self.assertEqual(records["photopeak_etot_ns"], 574.35)

    def test_records_without_spectrum_fail(self):
        text = "".join(line + "\n" for line in RECORDS.splitlines() if not line.startswith("energy "))
        with self.assertRaisesRegex(curves.CurveError, "'energy'"):
            curves.read_records(self.write("tt.txt", text))

    def test_records_with_an_empty_spectrum_fail(self):
        text = RECORDS.replace("energy 207.5 5", "energy 207.5 0").replace("energy 212.5 32", "energy 212.5 0")
        with self.assertRaisesRegex(curves.CurveError, "energy spectrum"):
            curves.read_records(self.write("tt.txt", text.replace("energy 572.5 208", "energy 572.5 0")))

    def test_records_without_photopeak_fail(self):
        with self.assertRaisesRegex(curves.CurveError, "photopeak_etot_ns"):
            curves.read_records(self.write("tt.txt", RECORDS.replace("photopeak_etot_ns = 574.35\n", "")))

    def test_etot_widths_by_size(self):
        rows = curves.read_etot_widths(self.write("run.log", ENERGY_LOG))
        self.assertEqual(rows, [(1.0, 125.449), (500.0, 173.134), (2000.0, 347.108)])

    def test_etot_garbled_width_fails(self):
        with self.assertRaisesRegex(curves.CurveError, ":4: expected"):
            curves.read_etot_widths(self.write("run.log", ENERGY_LOG.replace("347.108", "347.1.08")))

    def test_etot_negative_width_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_etot_widths(self.write("run.log", ENERGY_LOG.replace("347.108", "-347.108")))

    def test_etot_width_printed_twice_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "twice"):
            curves.read_etot_widths(self.write("run.log", ENERGY_LOG + "etot_width_500pe_ns = 173.2\n"))

    def test_etot_single_width_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "1 ETOT widths"):
            curves.read_etot_widths(self.write("run.log", "etot_width_500pe_ns = 173.1\n"))

    def test_etot_reads_each_corner_with_its_records(self):
        for corner in curves.CORNERS:
            self.write(f"run/spec/energy/{corner}/run.log", ENERGY_LOG)
            self.write(f"records/{corner}.txt", RECORDS)
        data = curves.read_inputs(self.folder / "run", self.folder / "records", ["etot"])
        transistor, model = data["etot"]["ff_cold"]
        self.assertEqual(transistor[1], (500.0, 173.134))
        self.assertEqual(model[2], (5000.0, 682.7))

    def test_etot_missing_corner_fails(self):
        for corner in curves.CORNERS:
            self.write(f"records/{corner}.txt", RECORDS)
            if corner != "ss_hot":
                self.write(f"run/spec/energy/{corner}/run.log", ENERGY_LOG)
        with self.assertRaisesRegex(curves.CurveError, "ss_hot"):
            curves.read_inputs(self.folder / "run", self.folder / "records", ["etot"])

    def test_records_garbled_line_fails(self):
        with self.assertRaisesRegex(curves.CurveError, ":3: expected 'scurve X Y'"):
            curves.read_records(self.write("tt.txt", RECORDS.replace("scurve 16 0.170", "scurve 16")))

    def test_records_without_jitter_fail(self):
        with self.assertRaisesRegex(curves.CurveError, "jitter_ps"):
            curves.read_records(self.write("tt.txt", RECORDS.replace("jitter_ps = 17.20\n", "")))

    def test_records_without_histogram_fail(self):
        with self.assertRaisesRegex(curves.CurveError, "'bin'"):
            curves.read_records(self.write("tt.txt", RECORDS.replace("bin 1.120 30\n", "")))

    def test_records_with_an_empty_histogram_fail(self):
        empty = RECORDS.replace("bin 1.110 12\n", "bin 1.110 0\n").replace("bin 1.120 30\n", "bin 1.120 0\n")
        with self.assertRaises(curves.CurveError):
            curves.read_records(self.write("tt.txt", empty))

    def test_missing_corner_fails_before_drawing(self):
        for corner in ["tt", "ss_cold", "ss_hot"]:
            self.write(f"run/spec/zin/{corner}/zin_curve.txt", ZIN)
        out = self.folder / "curves"
        result = curves.main([str(self.folder / "run"), "--only", "zin", "--out", str(out)])
        self.assertEqual(result, 1)
        self.assertFalse(out.exists())

    def test_threshold_curve_reads_its_corner_folders(self):
        curve = "offset dc_pe pulse_pe\n2 0.11 0.14\n6 0.31 0.35\n"
        for corner in curves.CORNERS:
            self.write(f"run/spec/threshold/{corner}_curve_1.0/threshold_curve.txt", curve)
        data = curves.read_inputs(self.folder / "run", self.folder, ["threshold"])
        self.assertEqual(data["threshold"]["ss_hot"], [(2.0, 0.11, 0.14), (6.0, 0.31, 0.35)])

    def test_threshold_curve_in_a_plain_corner_folder_fails(self):
        curve = "offset dc_pe pulse_pe\n2 0.11 0.14\n6 0.31 0.35\n"
        for corner in curves.CORNERS:
            self.write(f"run/spec/threshold/{corner}/threshold_curve.txt", curve)
        with self.assertRaises(curves.CurveError):
            curves.read_inputs(self.folder / "run", self.folder, ["threshold"])


if __name__ == "__main__":
    unittest.main()
