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
model/tb_records.sv:80: $finish called at 1000 (1ps)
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
