import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import ia_breakdown  # noqa: E402

CELL = """* amplifier
.subckt clare_ia a b vss
xcore a b vss clare_ia_core
.ends clare_ia
.subckt clare_ia_core a b vss
* bias
xmpb  b b vdd vdd sg13_hv_pmos w=4u l=6u
xmfp  a b x x sg13_hv_pmos w=60u l=2u
xmfn  b a x x sg13_hv_pmos w=60u l=2u
xmsp  x b vdd vdd sg13_hv_pmos w=28u l=6u
xmsn  x b vdd vdd sg13_hv_pmos w=28u l=6u
xmkp  a b vss vss sg13_hv_nmos w=8u l=16u
xmkn  a b vss vss sg13_hv_nmos w=8u l=16u
xmns  b b vss vss sg13_hv_nmos w=4u l=16u
xmhp  a b vss vss sg13_hv_nmos w=64u l=6u
xmhpc a b vss vss sg13_hv_nmos w=64u l=2u
xmhn  a b vss vss sg13_hv_nmos w=64u l=6u
xmhnc a b vss vss sg13_hv_nmos w=64u l=2u
xmcp  a b vss vss sg13_hv_nmos w=64u l=6u
xmcpc a b vss vss sg13_hv_nmos w=64u l=2u
xmcn  a b vss vss sg13_hv_nmos w=64u l=6u
xmcnc a b vss vss sg13_hv_nmos w=64u l=2u
xmfa  a b vdd vdd sg13_hv_pmos w=40u l=4u
xmfac a b vdd vdd sg13_hv_pmos w=40u l=1u
xmfb  a b vdd vdd sg13_hv_pmos w=40u l=4u
xmfbc a b vdd vdd sg13_hv_pmos w=40u l=1u
xr1a a m vss rppd w=1u l=97u
xr1b m b vss rppd w=1u l=97u
""" + "".join(f"xrg{number} a b vss rppd w=1u l=97u\n" for number in range(1, 9)) + """xrd1 vss vss vss rppd w=1u l=97u
xrd2 vss vss vss rppd w=1u l=97u
xcpb  b vdd cap_cmim w=25.8u l=25.8u
cw_a a vss 5f
.ends clare_ia_core
"""

BENCH = """IA offset bench
vdd vdd 0 3.3
xdut vin_p vin_n vref amp ibias pbias vdd 0 clare_ia
.end
"""


class Groups(unittest.TestCase):
    def test_devices_are_mos_and_rppd_only(self):
        names = ia_breakdown.devices(CELL)
        self.assertEqual(len(names), 32)
        self.assertNotIn("xcpb", names)
        self.assertNotIn("xcore", names)

    def test_bias_is_the_rest(self):
        groups = ia_breakdown.groups_of(ia_breakdown.devices(CELL))
        self.assertEqual(groups["bias"], ("xmpb",))
        self.assertEqual(groups["none"], ())
        self.assertEqual(len(groups["all"]), 32)

    def test_missing_device_fails(self):
        with self.assertRaises(ValueError):
            ia_breakdown.groups_of(ia_breakdown.devices(CELL.replace("xmfbc", "xmfbx")))

    def test_continued_device_line_fails(self):
        with self.assertRaises(ValueError):
            ia_breakdown.devices(CELL.replace("xmfp  a b x x sg13_hv_pmos w=60u l=2u", "xmfp  a b x x sg13_hv_pmos w=60u\n+ l=2u"))


class Copies(unittest.TestCase):
    def test_only_the_group_keeps_its_mismatch(self):
        text = ia_breakdown.cell_copy(CELL, {"xmfp", "xmfn"})
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
        self.assertFalse(lines["xmfp"].endswith("mm_ok=0"))
        self.assertFalse(lines["xmfn"].endswith("mm_ok=0"))
        self.assertTrue(lines["xmhp"].endswith("mm_ok=0"))
        self.assertTrue(lines["xrg8"].endswith("mm_ok=0"))
        self.assertFalse(lines["xcpb"].endswith("mm_ok=0"))
        self.assertEqual(lines["xcore"].split()[-1], "clare_ia_breakdown_core")
        self.assertIn(".subckt clare_ia_breakdown a b vss", text)
        self.assertNotIn("clare_ia ", text)

    def test_deck_uses_the_copy(self):
        deck = ia_breakdown.deck_copy(BENCH, "clare_ia_followers.sp")
        lines = deck.splitlines()
        self.assertTrue(lines[0].startswith("IA offset bench"))
        self.assertEqual(lines[1], ".include clare_ia_followers.sp")
        self.assertIn("xdut vin_p vin_n vref amp ibias pbias vdd 0 clare_ia_breakdown", lines)

    def test_deck_without_the_amplifier_fails(self):
        with self.assertRaises(ValueError):
            ia_breakdown.deck_copy(BENCH.replace("clare_ia", "clare_mux"), "clare_ia_all.sp")


class Shares(unittest.TestCase):
    def test_share_is_variance_over_the_whole(self):
        offsets = {"all": [4.0, -4.0, 4.0, -4.0], "followers": [2.0, -2.0, 2.0, -2.0], "sinks": [1.0, 1.0, -1.0, -1.0]}
        table = ia_breakdown.shares(offsets)
        self.assertAlmostEqual(table["all"]["share"], 1.0)
        self.assertAlmostEqual(table["followers"]["share"], 0.25)
        self.assertAlmostEqual(table["sinks"]["share"], 1 / 16)
        self.assertAlmostEqual(table["followers"]["sigma"], 2.0 * math.sqrt(4 / 3))

    def test_share_order_does_not_matter(self):
        first = ia_breakdown.shares({"all": [3.0, -1.0, 2.0], "sinks": [0.5, 0.0, -0.5]})
        second = ia_breakdown.shares({"sinks": [0.5, 0.0, -0.5], "all": [3.0, -1.0, 2.0]})
        self.assertAlmostEqual(first["sinks"]["share"], second["sinks"]["share"])


if __name__ == "__main__":
    unittest.main()
