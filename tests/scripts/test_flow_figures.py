# ==========================================================================================
# test_flow_figures.py  tests of the flow's slack and violation figures
# ==========================================================================================

import unittest

from flow import figures

TIMING = """setup_slack_slow_ns = 13.0111
hold_slack_slow_ns = 0.7963
setup_slack_fast_ns = 14.9104
hold_slack_fast_ns = 0.0709
antenna_violations = 0
"""

DRC = """violation type: Metal Spacing
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met3
violation type: Short
    srcs: net3 net4
"""


class FlowFigures(unittest.TestCase):

    def test_known_answer(self):
        result = figures.figures(TIMING, "")
        self.assertEqual(result["setup_slack_ns"], 13.0111)
        self.assertEqual(result["hold_slack_ns"], 0.0709)
        self.assertEqual(result["violations"], 0)

    def test_worst_in_either_order(self):
        slow_worse = TIMING.replace("hold_slack_slow_ns = 0.7963", "hold_slack_slow_ns = -0.2")
        fast_worse = TIMING.replace("setup_slack_fast_ns = 14.9104", "setup_slack_fast_ns = 2.5")
        self.assertEqual(figures.figures(slow_worse, "")["hold_slack_ns"], -0.2)
        self.assertEqual(figures.figures(fast_worse, "")["setup_slack_ns"], 2.5)

    def test_route_and_antenna_violations_add(self):
        result = figures.figures(TIMING.replace("antenna_violations = 0", "antenna_violations = 3"), DRC)
        self.assertEqual(result["route_violations"], 2)
        self.assertEqual(result["antenna_violations"], 3)
        self.assertEqual(result["violations"], 5)

    def test_missing_corner_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.figures(TIMING.replace("hold_slack_fast_ns = 0.0709\n", ""), "")

    def test_garbled_slack_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.figures(TIMING.replace("13.0111", "INF?"), "")

    def test_missing_antenna_count_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.figures(TIMING.replace("antenna_violations = 0\n", ""), "")

    def test_missing_file_fails(self):
        self.assertEqual(figures.main(["figures.py", "/nonexistent/timing.log", "/nonexistent/drc.rpt"]), 1)


if __name__ == "__main__":
    unittest.main()
