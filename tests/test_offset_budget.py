"""Known-answer tests of the device grouping in the offset budget bench."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset_budget  # noqa: E402

NETLIST = """* extracted core and two schematic cells
.subckt vfc_gm VDD VSS VINP VINN IOUTP IOUTN VCM VBN VBNC VBP VBPCF VBPCS
X0 s VINP da s sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=3
X1 s s s s sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0 ps=0 w=6 l=3
X2 dc gc s s sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=3
X3 IOUTP ga da s sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=2
X4 gb ga da s sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=2
X5 dc gb gb s sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=2
X6 px VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=6
X7 gb VBPCF px VDD sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X8 s tb VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X9 das VINP ss ss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=6
C0 s VSS 1f
.ends vfc_gm
.subckt vfc_bias VDD VSS IREF VBN VBNC VBP VBPC EN
XMNR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ mult=1 m=1
.ends
.subckt vfc_relax VDD VSS IOUTP IOUTN VCM
XMSP NS IOUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=30 nf=2 mult=1 m=1
.ends
"""

GROUPS = ["m1ab", "dummy", "m1c", "m2", "m3", "m4", "sources", "source_cascodes", "gm_other",
          "slow_set", "bias", "relax"]


class Groups(unittest.TestCase):
    def test_each_device_in_its_group(self):
        tagged = offset_budget.devices(NETLIST)
        self.assertEqual([name for _, name in tagged if name is not None], GROUPS)

    def test_continuation_joined(self):
        lines = [line for line, name in offset_budget.devices(NETLIST) if name == "bias"]
        self.assertIn("mult=1 m=1", lines[0])

    def test_only_the_kept_group_keeps_its_mismatch(self):
        text = offset_budget.quieted(offset_budget.devices(NETLIST), "m3")
        devices = [line for line in text.splitlines() if line.startswith("X")]
        quiet = [line for line in devices if line.endswith(f"mult={offset_budget.QUIET}")]
        self.assertEqual(len(devices) - len(quiet), 1)
        self.assertTrue(all(line.count("mult=") == 1 for line in quiet))
        self.assertIn("X4 gb ga da s", [line for line in devices if line not in quiet][0])

    def test_none_keeps_every_group(self):
        text = offset_budget.quieted(offset_budget.devices(NETLIST), None)
        self.assertNotIn(offset_budget.QUIET, text)


if __name__ == "__main__":
    unittest.main()
