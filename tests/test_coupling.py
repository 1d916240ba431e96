import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import coupling  # noqa: E402

NETLIST = """* test
X1 a b vss rhigh l=14u w=2u
C0 bus vss 2f
C1 vss bus 0.5f
C2 strobe bus 1.5e-16
C3 bus strobe 0.05p
C4 tap1 sub 3f
C5 tap1 a_12_34# 1f
C6 pbias pbias 9f
"""


class Capacitors(unittest.TestCase):
    def test_pairs_in_both_orders_add(self):
        pairs = coupling.read_capacitors(NETLIST)
        self.assertAlmostEqual(pairs[("bus", "vss")], 2.5e-15)
        self.assertAlmostEqual(pairs[("bus", "strobe")], 2.0e-16)

    def test_substrate_alias(self):
        pairs = coupling.read_capacitors(NETLIST, {"sub": "vss"})
        self.assertAlmostEqual(pairs[("tap1", "vss")], 3e-15)
        self.assertNotIn(("sub", "tap1"), pairs)

    def test_self_capacitance_dropped(self):
        self.assertNotIn(("pbias", "pbias"), coupling.read_capacitors(NETLIST))

    def test_garbled_value_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.read_capacitors("C0 bus vss 2ff\n")

    def test_short_line_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.read_capacitors("C0 bus vss\n")

    def test_no_capacitor_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.read_capacitors("* empty\n.end\n")


class Table(unittest.TestCase):
    def test_classify(self):
        pairs = coupling.read_capacitors(NETLIST, {"sub": "vss"})
        table = coupling.classify(pairs, coupling.NETS)
        self.assertAlmostEqual(table["bus"]["vss"], 2.5e-15)
        self.assertAlmostEqual(table["strobe"]["bus"], 2.0e-16)
        self.assertAlmostEqual(table["bus"]["strobe"], 2.0e-16)
        self.assertAlmostEqual(table["tap1"]["other"], 1e-15)

    def test_comparator_ports_per_instance(self):
        cell = {("inn", "inp"): 1e-16, ("inp", "vss"): 4e-16}
        second = coupling.rename(cell, {port: net.format(k=2) for port, net in coupling.COMP_PORTS.items()})
        self.assertEqual(second, {("bus", "tap2"): 1e-16, ("tap2", "vss"): 4e-16})

    def test_difference(self):
        total = {("bus", "vss"): 10e-15, ("bus", "tap1"): 1e-15}
        parts = [{("bus", "vss"): 3e-15}, {("bus", "vss"): 4e-15, ("bus", "tap1"): 0.25e-15}]
        result = coupling.difference(total, parts)
        self.assertAlmostEqual(result[("bus", "vss")], 3e-15)
        self.assertAlmostEqual(result[("bus", "tap1")], 0.75e-15)


class Magic(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def test_plate_overlap(self):
        # 20 um x 20 um of Metal3 over Metal2: 400 um^2 at 67.2 aF/um^2 is 26.9 fF, plus fringe
        cell = gdstk.Cell("plates")
        cell.add(gdstk.rectangle((0, 0), (20, 20), layer=10, datatype=0))
        cell.add(gdstk.rectangle((0, 0), (20, 20), layer=30, datatype=0))
        cell.add(gdstk.Label("bus", (10, 10), layer=10, texttype=25))
        cell.add(gdstk.Label("strobe", (10, 10), layer=30, texttype=25))
        library = gdstk.Library()
        library.add(cell)
        library.write_gds(str(self.folder / "plates.gds"))
        pairs = coupling.extract(self.folder / "plates.gds", "plates", self.folder / "run")
        self.assertGreater(pairs[("bus", "strobe")], 26e-15)
        self.assertLess(pairs[("bus", "strobe")], 35e-15)

    def test_missing_cell_fails(self):
        library = gdstk.Library()
        library.add(gdstk.Cell("other"))
        library.write_gds(str(self.folder / "other.gds"))
        with self.assertRaises(coupling.CouplingError):
            coupling.extract(self.folder / "other.gds", "plates", self.folder / "run")


if __name__ == "__main__":
    unittest.main()
