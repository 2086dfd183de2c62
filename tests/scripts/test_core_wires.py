# ==========================================================================================
# test_core_wires.py  tests of the wire loads taken from the extraction
# ==========================================================================================

import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from scripts import core_wires

# Every coupling has its own value, so a cap counted on the wrong net or twice shows.
NETLIST = """* jd_core, extracted by Magic
.subckt jd_core vdd vss vssin in pa rep ref
X1 pa in vssin vssin sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5 nf=1
Cw0 in pa 10f
Cw1 in vss 5e-15
Cw2 pa vdd 20f
Cw3 pa xpa_xamp_src 40f
Cw4 rep xparep_gate 3f
Cw5 xparep_gate vssin 100f
Cw6 ref vss 7f
Cw7 gp vss 11f
Cw8 gn vdd 13f
Cw9 gn gp 2f
Cw10 c1p c1n 1f
Cw11 c1p vss 4f
Cw12 c1n vss 6f
Cw13 vdd vss 1000f
Cw14 xgs_cs vss 9f
.ends jd_core
"""

EXPECTED_FF = {
    ("jd_pa_wires.spice", "jd_pa_wires", "in"): 15,
    ("jd_pa_wires.spice", "jd_pa_wires", "pa"): 70,
    ("jd_parep_wires.spice", "jd_parep_wires", "rep"): 3,
    ("jd_parep_wires.spice", "jd_parep_gate_wires", "gate"): 103,
    ("jd_gs_wires.spice", "jd_gs_wires", "ref"): 7,
    ("jd_gs_wires.spice", "jd_gs_wires", "gp"): 13,
    ("jd_gs_wires.spice", "jd_gs_wires", "gn"): 15,
    ("jd_cmp_core_wires.spice", "jd_cmp_core_wires", "c1p"): 5,
    ("jd_cmp_core_wires.spice", "jd_cmp_core_wires", "c1n"): 7,
}


def netlist_lines(text=NETLIST):
    return text.splitlines(keepends=True)


def written_ff(text):
    """Capacitor values of a generated file in fF, by port."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            values[fields[1]] = round(core_wires.number(fields[3], line) * 1e15, 9)
    return values


class Extraction(unittest.TestCase):

    def test_known_totals(self):
        totals, couplings = core_wires.read_extraction(netlist_lines())
        found = {key: value * 1e15 for key, value in core_wires.loads(totals).items()}
        self.assertEqual(set(found), set(EXPECTED_FF))
        for key, value in EXPECTED_FF.items():
            self.assertAlmostEqual(found[key], value, places=9, msg=key)
        self.assertAlmostEqual(couplings["in", "pa"] * 1e15, 10, places=9)

    def test_generated_files(self):
        texts = core_wires.generate(netlist_lines())
        self.assertEqual(set(texts), {wire_file.name for wire_file in core_wires.FILES})
        for text in texts.values():
            self.assertEqual(text.splitlines()[0], core_wires.MARKER)
            self.assertTrue(all(len(line) <= core_wires.WIDTH for line in text.splitlines()))
        pa = texts["jd_pa_wires.spice"]
        self.assertIn(".subckt jd_pa_wires in pa vss\n", pa)
        self.assertIn("xpa_xamp_src", pa)
        self.assertEqual(written_ff(pa), {"in": 15, "pa": 70})
        self.assertEqual(written_ff(texts["jd_parep_wires.spice"]), {"rep": 3, "gate": 103})
        self.assertIn(".subckt jd_gs_wires vss ref gp gn\n", texts["jd_gs_wires.spice"])
        self.assertEqual(written_ff(texts["jd_gs_wires.spice"]), {"ref": 7, "gp": 13, "gn": 15})
        self.assertEqual(written_ff(texts["jd_cmp_core_wires.spice"]), {"c1p": 5, "c1n": 7})
        for line in pa.splitlines():
            if line.startswith("C"):
                self.assertEqual(line.split()[2], "vss")

    def test_continuation_and_suffixes(self):
        text = NETLIST.replace("Cw6 ref vss 7f\n", "Cw6 ref vss\n+ 0.007p\n")
        totals, _ = core_wires.read_extraction(netlist_lines(text))
        self.assertAlmostEqual(totals["ref"] * 1e15, 7, places=9)

    def test_other_cells_ignored(self):
        text = ".subckt other in vss\nCx in vss 1p\n.ends other\n" + NETLIST
        totals, _ = core_wires.read_extraction(netlist_lines(text))
        self.assertAlmostEqual(totals["in"] * 1e15, 15, places=9)

    def test_garbled_capacitor_fails(self):
        for line in ("Cw20 in vss abc\n", "Cw20 in 5f\n", "Cw20 in vss 5f m=2\n", "Cw20 in vss -5f\n"):
            with self.assertRaises(core_wires.WireError, msg=line):
                core_wires.read_extraction(netlist_lines(NETLIST.replace(".ends", line + ".ends")))

    def test_missing_net_fails(self):
        text = NETLIST.replace("Cw6 ref vss 7f\n", "")
        with self.assertRaisesRegex(core_wires.WireError, "net ref"):
            core_wires.generate(netlist_lines(text))

    def test_no_core_fails(self):
        with self.assertRaises(core_wires.WireError):
            core_wires.read_extraction([])
        with self.assertRaises(core_wires.WireError):
            core_wires.read_extraction(netlist_lines(NETLIST.replace("jd_core", "nokit")))
        with self.assertRaises(core_wires.WireError):
            core_wires.read_extraction([".subckt jd_core in vss\n", ".ends\n"])


class Check(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.extraction = self.folder / "jd_core.spice"
        self.extraction.write_text(NETLIST)
        self.wires = self.folder / "wires"
        self.wires.mkdir()

    def run_main(self, *argv, extraction=None):
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()) as errors:
            status = core_wires.main([str(extraction or self.extraction), "--into", str(self.wires), *argv])
        return status, errors.getvalue()

    def edit(self, name, old, new):
        path = self.wires / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_written_files_pass(self):
        self.assertEqual(self.run_main(), (0, ""))
        self.assertEqual(self.run_main("--check"), (0, ""))
        self.assertEqual(core_wires.check(netlist_lines(), self.wires), [])

    def test_values_inside_tolerance_pass(self):
        self.run_main()
        self.edit("jd_pa_wires.spice", " 70f", " 70.9f")
        self.edit("jd_cmp_core_wires.spice", " 5f", " 5.09f")
        self.edit("jd_gs_wires.spice", " 15f", " 14.8f")
        self.assertEqual(core_wires.check(netlist_lines(), self.wires), [])

    def test_value_too_high_or_too_low_fails(self):
        # 1 fF bounds the large net, 2 % the small one
        cases = (("jd_pa_wires.spice", " 70f", " 71.2f", "pa is 71.2 fF"),
                 ("jd_pa_wires.spice", " 70f", " 68.8f", "pa is 68.8 fF"),
                 ("jd_cmp_core_wires.spice", " 5f", " 5.15f", "c1p is 5.15 fF"),
                 ("jd_cmp_core_wires.spice", " 5f", " 4.85f", "c1p is 4.85 fF"))
        for name, old, new, message in cases:
            self.run_main()
            self.edit(name, old, new)
            problems = core_wires.check(netlist_lines(), self.wires)
            self.assertEqual(len(problems), 1, msg=new)
            self.assertIn(message, problems[0])
            status, errors = self.run_main("--check")
            self.assertEqual(status, 1)
            self.assertIn(message, errors)

    def test_extraction_moved_fails(self):
        self.run_main()
        self.extraction.write_text(NETLIST.replace("Cw3 pa xpa_xamp_src 40f", "Cw3 pa xpa_xamp_src 80f"))
        problems = core_wires.check(netlist_lines(self.extraction.read_text()), self.wires)
        self.assertEqual(len(problems), 1)
        self.assertIn("pa is 70 fF, the extraction gives 110 fF", problems[0])

    def test_hand_edited_structure_fails(self):
        self.run_main()
        self.edit("jd_gs_wires.spice", ".subckt jd_gs_wires vss ref gp gn", ".subckt jd_gs_wires vss gp ref gn")
        self.edit("jd_pa_wires.spice", ".ends jd_pa_wires", "Cextra  pa    vss   1f\n.ends jd_pa_wires")
        self.edit("jd_cmp_core_wires.spice", core_wires.MARKER, "* jd_cmp_core_wires.spice")
        self.edit("jd_parep_wires.spice", ".ends jd_parep_gate_wires\n",
                  ".ends jd_parep_gate_wires\n\n.subckt jd_extra_wires a vss\n.ends jd_extra_wires\n")
        problems = core_wires.check(netlist_lines(), self.wires)
        self.assertIn("jd_parep_wires.spice: '.subckt jd_extra_wires a vss' is not the generator's", problems)
        self.assertTrue(any("jd_gs_wires.spice: '.subckt jd_gs_wires vss gp ref gn'" in item for item in problems))
        self.assertTrue(any(item.startswith("jd_pa_wires.spice: 'Cextra") for item in problems))
        self.assertTrue(any("jd_cmp_core_wires.spice: first line" in item for item in problems))

    def test_missing_or_garbled_committed_file_fails(self):
        self.run_main()
        (self.wires / "jd_parep_wires.spice").unlink()
        self.edit("jd_gs_wires.spice", " 7f", " 7x")
        problems = core_wires.check(netlist_lines(), self.wires)
        self.assertEqual(len(problems), 2)
        self.assertTrue(any("jd_parep_wires.spice: cannot be read" in item for item in problems))
        self.assertTrue(any("jd_gs_wires.spice: unreadable value" in item for item in problems))

    def test_bad_extraction_fails_and_writes_nothing(self):
        status, errors = self.run_main(extraction=self.folder / "none.spice")
        self.assertEqual(status, 1)
        self.assertIn("none.spice", errors)
        self.extraction.write_text(NETLIST.replace("Cw6 ref vss 7f", "Cw6 ref vss 7q"))
        status, errors = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("not a number (7q)", errors)
        self.extraction.write_text(NETLIST.replace("Cw6 ref vss 7f\n", ""))
        status, errors = self.run_main("--check")
        self.assertEqual(status, 1)
        self.assertIn("net ref", errors)
        self.assertEqual(list(self.wires.iterdir()), [])


if __name__ == "__main__":
    unittest.main()
