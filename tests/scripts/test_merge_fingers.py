# ==========================================================================================
# test_merge_fingers.py  tests of the finger merge of extracted netlists
# ==========================================================================================

import os
import tempfile
import unittest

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
        self.assertEqual(merge_fingers.main(["merge_fingers.py"]), 2)


if __name__ == "__main__":
    unittest.main()
