# ==========================================================================================
# test_merge_fingers.py  tests of the finger merge of extracted netlists
# ==========================================================================================

import os
import tempfile
import unittest
from unittest import mock

from scripts import merge_fingers

HEADER = ".subckt cell a b c vss\n"
FOOTER = ".ends cell\n"


def run(body):
    return "".join(merge_fingers.merge((HEADER + body + FOOTER).splitlines(keepends=True)))


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


class MergeFingers(unittest.TestCase):

    def test_parallel_fingers_become_one_device(self):
        text = run("X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15\n"
                   "X2 c b a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=2 l=0.15\n")
        rows = devices(text)
        self.assertEqual(len(rows), 1)
        row = rows[0]
        fields = dict(item.split("=") for item in row[6:])
        self.assertEqual(row[1:5], ["a", "b", "c", "vss"])
        self.assertEqual(fields["nf"], "2")
        self.assertAlmostEqual(float(fields["w"]), 4.0)
        self.assertAlmostEqual(float(fields["l"]), 0.15)
        # X2 is turned round, so its as adds to ad and its ad to as
        self.assertAlmostEqual(float(fields["ad"]), 1 + 5)
        self.assertAlmostEqual(float(fields["as"]), 2 + 3)
        self.assertAlmostEqual(float(fields["pd"]), 4 + 12)
        self.assertAlmostEqual(float(fields["ps"]), 6 + 8)

    def test_devices_on_other_nets_or_sizes_stay_apart(self):
        text = run("X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n"
                   "X2 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n"
                   "X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15\n"
                   "X4 a b c vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n")
        self.assertEqual(len(devices(text)), 4)

    def test_shorted_dummy_dropped_and_well_dummy_kept(self):
        text = run("X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=48.8 ps=1.19k w=2 l=0.15\n"
                   "X2 a a a vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n")
        rows = devices(text)
        self.assertEqual([row[0] for row in rows], ["X2"])

    def test_other_lines_pass_unchanged(self):
        text = run("C1 a vss 1.5e-15\nX9 a b vss sky130_fd_pr__res_high_po w=1 l=9\n")
        self.assertIn("C1 a vss 1.5e-15\n", text)
        self.assertIn("X9 a b vss sky130_fd_pr__res_high_po w=1 l=9\n", text)
        self.assertTrue(text.rstrip().endswith(".ends cell"))

    def test_spice_suffixes(self):
        self.assertAlmostEqual(merge_fingers.number("1.19684k", ""), 1196.84)
        self.assertAlmostEqual(merge_fingers.number("2meg", ""), 2e6)
        self.assertAlmostEqual(merge_fingers.number("3f", ""), 3e-15)

    def test_garbled_device_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            run("X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.15\n")
        with self.assertRaises(merge_fingers.MergeError):
            run("X1 a b c vss sky130_fd_pr__nfet_01v8 ad=x pd=4 as=1 ps=4 w=2 l=0.15\n")
        with self.assertRaises(merge_fingers.MergeError):
            run("X1 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2\n")

    def test_missing_or_empty_input_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge([])
        folder = tempfile.mkdtemp()
        missing = os.path.join(folder, "none.spice")
        self.assertEqual(merge_fingers.main(["merge_fingers.py", missing, os.path.join(folder, "out")]), 1)
        binary = os.path.join(folder, "binary.spice")
        with open(binary, "wb") as handle:
            handle.write(b".subckt cell a\n\xff\xfe\n.ends\n")
        self.assertEqual(merge_fingers.main(["merge_fingers.py", binary, os.path.join(folder, "out")]), 1)
        self.assertEqual(merge_fingers.main(["merge_fingers.py"]), 2)


def lines(body):
    return (HEADER + body + FOOTER).splitlines(keepends=True)


FINGERS = lines("X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=6 l=0.15\n"
                "X2 c b a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=6 l=0.15\n"
                "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n")


def merged(width, nf, nets="a b c vss", extra=""):
    return lines(f"X1 {nets} sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=2 ps=8 w={width} l=0.15 nf={nf}\n" + extra)


class CheckMerge(unittest.TestCase):

    def test_merged_total_width_passes(self):
        self.assertEqual(merge_fingers.check(FINGERS, merged(12, 2)), [])
        self.assertEqual(merge_fingers.check(FINGERS, merged(12, 2, nets="c b a vss")), [])
        self.assertEqual(merge_fingers.check(FINGERS, merged(12.000001, 2)), [])
        self.assertEqual(merge_fingers.check(FINGERS, merge_fingers.merge(FINGERS)), [])

    def test_lost_or_doubled_width_fails(self):
        for width, nf in ((6, 1), (24, 2), (12.0001, 2)):
            problems = merge_fingers.check(FINGERS, merged(width, nf))
            self.assertEqual(len(problems), 1)
            self.assertIn("sky130_fd_pr__nfet_01v8 l=0.15 d/s=a,c g=b b=vss in cell", problems[0])
            self.assertIn(f"merged w={width:g}", problems[0])
        self.assertEqual(len(merge_fingers.check(merged(24, 2), FINGERS)), 1)

    def test_device_on_one_side_fails(self):
        problems = merge_fingers.check(FINGERS, merged(12, 2, nets="a vss c vss"))
        self.assertEqual(len(problems), 2)
        self.assertTrue(any("g=b b=vss in cell: extracted w=12, none merged" in item for item in problems))
        self.assertTrue(any("g=vss b=vss in cell: merged w=12, none extracted" in item for item in problems))
        extra = "X2 b b b b sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1\n"
        self.assertEqual(merge_fingers.check(FINGERS, merged(12, 2, extra=extra)), [])

    def test_garbled_mos_line_fails(self):
        for line in ("X1 a b c sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2\n",
                     "X1 a b c vss sky130_fd_pr__nfet_01v8 w=1x2 l=0.15 nf=2\n",
                     "X1 a b c vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2\n",
                     "X1 a b c vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf 2\n"):
            with self.assertRaises(merge_fingers.MergeError):
                merge_fingers.check(FINGERS, lines(line))

    def test_failed_check_leaves_no_merged_file(self):
        folder = tempfile.mkdtemp()
        extracted = os.path.join(folder, "extracted.spice")
        target = os.path.join(folder, "merged.spice")
        with open(extracted, "w") as handle:
            handle.writelines(FINGERS)
        self.assertEqual(merge_fingers.main(["merge_fingers.py", extracted, target]), 0)
        self.assertTrue(os.path.exists(target))
        with mock.patch.object(merge_fingers, "merge", lambda netlist: [HEADER, FOOTER]):
            self.assertEqual(merge_fingers.main(["merge_fingers.py", extracted, target]), 1)
        self.assertEqual(os.listdir(folder), ["extracted.spice"])


if __name__ == "__main__":
    unittest.main()
