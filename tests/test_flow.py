"""Tests of the flow bench's report readers"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402


class RouteTest(unittest.TestCase):
    def test_last_count(self):
        print("flow: the router's last count is taken, not its first")
        self.assertEqual(flow.route_violations((CASES / "route.log").read_text(), ""), 0)

    def test_report_entries(self):
        print("flow: two entries in the router's report count over a clean log")
        log = (CASES / "route.log").read_text()
        self.assertEqual(flow.route_violations(log, (CASES / "route_drc.rpt").read_text()), 2)
        self.assertEqual(flow.route_violations(log + "Number of violations = 5.\n", ""), 5)

    def test_missing_count(self):
        print("flow: a router log without a count fails")
        with self.assertRaises(ValueError):
            flow.route_violations("[INFO DRT-0180] Post processing.\n", "")

    def test_antennas(self):
        print("flow: net and pin antenna counts add, the last check counts")
        log = (CASES / "route.log").read_text()
        self.assertEqual(flow.antenna_violations(log), 0)
        later = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
        self.assertEqual(flow.antenna_violations(log + later), 7)
        with self.assertRaises(ValueError):
            flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n")


# KLayout's report database with one m1.2 marker, and the same cut off before its items
DRC_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>sar_ctrl</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>sar_ctrl</name>
  </cell>
 </cells>
"""
DRC_ITEMS = """ <items>
  <item>
   <category>'m1.2'</category>
   <cell>sar_ctrl</cell>
   <values>
    <value>edge-pair: (10.2,4.1;10.6,4.1)|(10.6,4.2;10.2,4.2)</value>
   </values>
  </item>
 </items>
</report-database>
"""
DRC_ONE = DRC_HEAD + DRC_ITEMS
DRC_CUT = DRC_HEAD


class DrcTest(unittest.TestCase):
    def test_one_marker(self):
        print("flow: one marker in the database counts although the count file says 0")
        database = DRC_ONE
        self.assertEqual(flow.drc_violations("1\n", database), 1)
        self.assertEqual(flow.drc_violations("0\n", database), 1)
        self.assertEqual(flow.drc_violations("12\n", database), 12)

    def test_garbled(self):
        print("flow: a garbled count and a cut database fail")
        with self.assertRaises(ValueError):
            flow.drc_violations("DRC not supported on this platform\n", DRC_ONE)
        with self.assertRaises(ValueError):
            flow.drc_violations("", DRC_ONE)
        with self.assertRaises(ValueError):
            flow.drc_violations("0\n", DRC_CUT)


class TimingTest(unittest.TestCase):
    def test_figures(self):
        print("flow: a corner's figures are read with their signs")
        found = flow.timing_figures((CASES / "timing_fast.log").read_text())
        self.assertAlmostEqual(found["setup_slack_ns"], 0.2896)
        self.assertAlmostEqual(found["dec_hold_slack_ns"], 165.2304)
        negative = (CASES / "timing_fast.log").read_text().replace("hold_slack_ns = 0.1467", "hold_slack_ns = -0.1467")
        self.assertAlmostEqual(flow.timing_figures(negative)["hold_slack_ns"], -0.1467)

    def test_missing_and_garbled(self):
        print("flow: a missing, garbled or repeated figure fails")
        text = (CASES / "timing_fast.log").read_text()
        for broken in (text.replace("dec_slack_ns = 0.2896\n", ""),
                       text.replace("dec_slack_ns = 0.2896", "dec_slack_ns = INF"),
                       text + "setup_slack_ns = 0.5\n"):
            with self.assertRaises(ValueError):
                flow.timing_figures(broken)

    def test_worst_in_both_orders(self):
        print("flow: the least slack wins whichever corner holds it")
        for first, second in ((0.1, 0.3), (0.3, 0.1)):
            by_corner = {"slow": {"setup_slack_ns": first}, "fast": {"setup_slack_ns": second}}
            self.assertEqual(flow.worst(by_corner, "setup_slack_ns"),
                             (0.1, "slow" if first < second else "fast"))
        self.assertEqual(flow.worst({"slow": {"x": -0.2}, "fast": {"x": 0.1}}, "x"), (-0.2, "slow"))


class LoadsTest(unittest.TestCase):
    def test_loads(self):
        print("flow: dec drives one buffer, valid a clock pin and a gate input")
        netlist = (CASES / "netlist_small.v").read_text()
        self.assertEqual(flow.loads(netlist, "dec"), [("_110_", "sky130_fd_sc_hd__buf_6", "A")])
        self.assertEqual(flow.loads(netlist, "valid"), [("\\lsb_q$_DFFE_PN0P_", "sky130_fd_sc_hd__dfrtp_1", "CLK"),
                                                         ("_086_", "sky130_fd_sc_hd__a211o_1", "B1")])

    def test_inserted_buffer(self):
        print("flow: a hold buffer put on dec changes its loads")
        netlist = (CASES / "netlist_small.v").read_text()
        buffered = netlist.replace("_110_ (.A(dec)", "_110_ (.A(net90)").replace(
            "endmodule", " sky130_fd_sc_hd__dlygate4sd3_1 hold90 (.A(dec),\n    .X(net90));\nendmodule")
        self.assertNotEqual(flow.loads(netlist, "dec"), flow.loads(buffered, "dec"))
        self.assertEqual(flow.loads(buffered, "dec"), [("hold90", "sky130_fd_sc_hd__dlygate4sd3_1", "A")])


if __name__ == "__main__":
    unittest.main()
