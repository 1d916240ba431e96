import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import stress  # noqa: E402

NETLIST = """
* two levels of our own cells
.subckt inner a b vss
xm1 a b vss vss sg13_hv_nmos w=1u l=1u
xm2 a n1 vss
+ vss sg13_hv_pmos w=1u l=1u
xr a n1 vss rppd w=1u l=1u
.ends inner
.subckt outer p q vss params: k=1
xi p q vss inner
xj q p vss inner
.ends outer
xtop in out 0 outer
"""


def devices_of(text):
    top, subcircuits = stress.split_subcircuits(stress.logical_lines(text))
    return stress.flatten(top, subcircuits)


class Flatten(unittest.TestCase):
    def test_names_and_nodes(self):
        devices = {name: (model, terminals) for name, model, terminals in devices_of(NETLIST)}
        self.assertEqual(sorted(devices), ["xtop.xi.xm1", "xtop.xi.xm2", "xtop.xj.xm1", "xtop.xj.xm2"])
        self.assertEqual(devices["xtop.xi.xm1"], ("sg13_hv_nmos", {"d": "in", "g": "out", "s": "0", "b": "0"}))
        self.assertEqual(devices["xtop.xj.xm1"][1]["d"], "out")
        self.assertEqual(devices["xtop.xj.xm1"][1]["g"], "in")
        self.assertEqual(devices["xtop.xi.xm2"], ("sg13_hv_pmos", {"d": "in", "g": "xtop.xi.n1", "s": "0", "b": "0"}))

    def test_unknown_subcircuit(self):
        with self.assertRaises(ValueError):
            devices_of("xa a b c d mystery_device w=1u\n")

    def test_wrong_node_count(self):
        with self.assertRaises(ValueError):
            devices_of("xa a b c sg13_hv_nmos w=1u l=1u\n")
        with self.assertRaises(ValueError):
            devices_of(NETLIST.replace("xi p q vss inner", "xi p q inner"))

    def test_unclosed_subcircuit(self):
        with self.assertRaises(ValueError):
            devices_of(".subckt inner a b\nxm1 a b a a sg13_hv_nmos\n")


class ReadStress(unittest.TestCase):
    devices = [("x1", "sg13_hv_nmos", {}), ("x2", "sg13_hv_pmos", {})]

    def test_known_answer(self):
        text = "noise\nstress x1 3.6 1.2 2.4\nstress x2 0.5 3.9 3.4\n"
        self.assertEqual(stress.read_stress(text, self.devices), {"x1": (3.6, 1.2, 2.4), "x2": (0.5, 3.9, 3.4)})

    def test_missing_device(self):
        with self.assertRaises(ValueError):
            stress.read_stress("stress x1 3.6 1.2 2.4\n", self.devices)

    def test_garbled_and_duplicate(self):
        with self.assertRaises(ValueError):
            stress.read_stress("stress x1 3.6 1.2\nstress x2 0.5 3.9 3.4\n", self.devices)
        with self.assertRaises(ValueError):
            stress.read_stress("stress x1 3.6 nan 1\nstress x2 0.5 3.9 3.4\n", self.devices)
        with self.assertRaises(ValueError):
            stress.read_stress("stress x1 1 1 1\nstress x1 1 1 1\nstress x2 1 1 1\n", self.devices)

    def test_unknown_device(self):
        with self.assertRaises(ValueError):
            stress.read_stress("stress x1 1 1 1\nstress x2 1 1 1\nstress x3 1 1 1\n", self.devices)


class Worst(unittest.TestCase):
    def test_largest_pair_in_both_orders(self):
        self.assertEqual(stress.largest((3.6, 1.0, 2.0)), ("vgs", 3.6))
        self.assertEqual(stress.largest((1.0, 3.6, 2.0)), ("vgd", 3.6))
        self.assertEqual(stress.largest((1.0, 2.0, 3.6)), ("vds", 3.6))

    def test_over_rating_order(self):
        for stresses in ({"a": (3.4, 0, 0), "b": (0, 3.8, 0), "c": (1, 1, 1)},
                         {"b": (0, 3.8, 0), "c": (1, 1, 1), "a": (3.4, 0, 0)}):
            rows = stress.over_rating(stresses)
            self.assertEqual([row[0] for row in rows], ["b", "a"])
            self.assertEqual(rows[0][1:3], ("vgd", 3.8))


class Deck(unittest.TestCase):
    def test_control_goes_before_endc(self):
        deck = stress.stress_deck("title\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n", "h.spice", "n.spice",
                                  [("x1", "sg13_hv_nmos", {"d": "a", "g": "b", "s": "0", "b": "0"})])
        lines = deck.splitlines()
        self.assertLess(lines.index("tran 1n 1u"), lines.index('echo "stress x1 $&stress_vgs $&stress_vgd $&stress_vds"'))
        self.assertLess(lines.index('echo "stress x1 $&stress_vgs $&stress_vgd $&stress_vds"'), lines.index(".endc"))
        self.assertIn("let stress_vgs = vecmax(abs(v(b) - 0))", lines)

    def test_two_control_blocks_fail(self):
        with self.assertRaises(ValueError):
            stress.stress_deck("t\n.control\n.endc\n.control\n.endc\n", "h", "n", [])


class Simulated(unittest.TestCase):
    """The generated lines in ngspice on ramps with known largest differences."""

    def test_ramps(self):
        devices = [
            ("xa", "sg13_hv_nmos", {"d": "d", "g": "g", "s": "s", "b": "0"}),
            ("xb", "sg13_hv_pmos", {"d": "d", "g": "g", "s": "0", "b": "0"}),
        ]
        deck = "\n".join([
            "stress ramps",
            "vg g 0 pwl(0 0 1u 3)",
            "vs s 0 1",
            "vd d 0 pwl(0 2 1u -0.5)",
            ".control",
            "tran 10n 1u",
            *stress.control_lines(devices),
            ".endc",
            ".end",
            "",
        ])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ramps.sp"
            path.write_text(deck)
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                 env={**os.environ, "SPICE_USERINIT_DIR": folder})
        self.assertEqual(run.returncode, 0, run.stderr)
        found = stress.read_stress(run.stdout, devices)
        for value, expected in zip(found["xa"], (2.0, 3.5, 1.5)):
            self.assertAlmostEqual(value, expected, places=3)
        for value, expected in zip(found["xb"], (3.0, 3.5, 2.0)):
            self.assertAlmostEqual(value, expected, places=3)


if __name__ == "__main__":
    unittest.main()
