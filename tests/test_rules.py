import contextlib
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, top="case"):
    """shapes: [(layer, (x1, y1, x2, y2) in um)], drawn in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


def figure(results, name):
    return next(result for result in results if result.figure == name)


def run(*paths):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = rules.main([str(path) for path in paths])
    return code, output.getvalue()


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.count = 0

    def measure(self, shapes):
        self.count += 1
        path = write_gds(Path(self.folder.name) / f"case{self.count}.gds", shapes)
        return rules.measure(path)


class LatchUp(Case):
    def test_diagonal_known_answer(self):
        # far corner (10, 13) lies (9, 12) from the tie's corner: 15 um, not 21 (Manhattan)
        results = self.measure(tie(0, 0, 1, 1) + [(ACTIV, (4, 5, 10, 13))])
        result = figure(results, "lu_b_worst_um")
        self.assertAlmostEqual(result.value, 15.0, delta=0.02)
        self.assertFalse(result.broken)

    def test_just_inside(self):
        result = figure(self.measure(tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 20.9, 1))]), "lu_b_worst_um")
        self.assertAlmostEqual(result.value, 19.9, delta=0.02)
        self.assertFalse(result.broken)

    def test_just_outside(self):
        result = figure(self.measure(tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 21.1, 1))]), "lu_b_worst_um")
        self.assertAlmostEqual(result.value, 20.1, delta=0.02)
        self.assertTrue(result.broken)

    def test_p_plus_far_away_is_not_n_plus(self):
        # a p+ area 40 um off must not count as N+, and the N+ beside the tie reads 5 um
        shapes = tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 6, 1))] + tie(40, 0, 41, 1)
        result = figure(self.measure(shapes), "lu_b_worst_um")
        self.assertAlmostEqual(result.value, 5.0, delta=0.02)

    def test_n_plus_in_nwell_is_exempt(self):
        shapes = tie(0, 0, 1, 1) + [(ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2))]
        result = figure(self.measure(shapes), "lu_b_worst_um")
        self.assertIsNone(result.value)
        self.assertFalse(result.broken)

    def test_no_tie(self):
        result = figure(self.measure([(ACTIV, (0, 0, 1, 1))]), "lu_b_worst_um")
        self.assertEqual(result.value, math.inf)
        self.assertTrue(result.broken)

    def test_worst_of_two_in_both_orders(self):
        near = (ACTIV, (3, 0, 11, 1))
        far = (ACTIV, (3, 3, 16, 4))
        first = figure(self.measure(tie(0, 0, 1, 4) + [near, far]), "lu_b_worst_um")
        second = figure(self.measure(tie(0, 0, 1, 4) + [far, near]), "lu_b_worst_um")
        self.assertAlmostEqual(first.value, 15.0, delta=0.02)
        self.assertAlmostEqual(second.value, 15.0, delta=0.02)


class WideSpace(Case):
    def space(self, shapes, name):
        return figure(self.measure(shapes), name)

    def test_metal1_just_inside(self):
        result = self.space([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.73, 0, 0.89, 5))], "m1_e_space_um")
        self.assertAlmostEqual(result.value, 0.23, places=4)
        self.assertFalse(result.broken)

    def test_metal1_just_outside(self):
        result = self.space([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.87, 5))], "m1_e_space_um")
        self.assertAlmostEqual(result.value, 0.21, places=4)
        self.assertTrue(result.broken)

    def test_width_must_exceed(self):
        at = self.space([(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.66, 5))], "m1_e_space_um")
        over = self.space([(METAL1, (0, 0, 0.31, 5)), (METAL1, (0.51, 0, 0.67, 5))], "m1_e_space_um")
        self.assertFalse(at.broken)
        self.assertTrue(over.broken)

    def test_run_must_exceed(self):
        short = self.space([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.86, 0.9))], "m1_e_space_um")
        long = self.space([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.86, 1.2))], "m1_e_space_um")
        self.assertFalse(short.broken)
        self.assertTrue(long.broken)
        self.assertAlmostEqual(long.value, 0.2, places=4)

    def test_two_wide_lines(self):
        # the kit's shielded check misses this pair
        result = self.space([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5))], "m1_e_space_um")
        self.assertTrue(result.broken)

    def test_least_of_two_in_both_orders(self):
        wide = (METAL1, (0, 0, 1, 5))
        near = (METAL1, (1.3, 0, 1.46, 5))
        far = (METAL1, (-0.66, 0, -0.5, 5))
        first = self.space([wide, near, far], "m1_e_space_um")
        second = self.space([far, near, wide], "m1_e_space_um")
        self.assertAlmostEqual(first.value, 0.3, places=4)
        self.assertAlmostEqual(second.value, 0.3, places=4)

    def test_line_with_via_pads(self):
        # A 0.2 um line 0.26 um from the wide one, with 0.29 um pads every 0.9 um that come to
        # 0.215 um. Each pad's edge runs 0.29 um and each stretch of line keeps 0.26 um, so
        # only the run of the whole neighbour shows the short space.
        def padded(length):
            pads = [(METAL2, (0.715, y, 1.005, y + 0.29)) for y in (0.2 + 0.9 * n for n in range(6)) if y + 0.29 <= length]
            return [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.76, 0, 0.96, length))] + pads

        long = self.space(padded(5), "m2_e_space_um")
        short = self.space(padded(0.9), "m2_e_space_um")
        self.assertAlmostEqual(long.value, 0.215, places=4)
        self.assertTrue(long.broken)
        self.assertFalse(short.broken)

    def test_pads_alone_are_not_a_run(self):
        pads = [(METAL2, (0.715, y, 1.005, y + 0.29)) for y in (0.2 + 0.9 * n for n in range(6))]
        result = self.space([(METAL2, (0, 0, 0.5, 5))] + pads, "m2_e_space_um")
        self.assertFalse(result.broken)

    def test_metal1_very_wide(self):
        inside = self.space([(METAL1, (0, 0, 10.5, 12)), (METAL1, (11.11, 0, 21.61, 12))], "m1_f_space_um")
        outside = self.space([(METAL1, (0, 0, 10.5, 12)), (METAL1, (11.09, 0, 21.59, 12))], "m1_f_space_um")
        self.assertAlmostEqual(inside.value, 0.61, places=4)
        self.assertFalse(inside.broken)
        self.assertAlmostEqual(outside.value, 0.59, places=4)
        self.assertTrue(outside.broken)

    def test_metal3(self):
        inside = self.space([(METAL3, (0, 0, 0.4, 5)), (METAL3, (0.65, 0, 0.85, 5))], "m3_e_space_um")
        outside = self.space([(METAL3, (0, 0, 0.4, 5)), (METAL3, (0.63, 0, 0.83, 5))], "m3_e_space_um")
        self.assertFalse(inside.broken)
        self.assertTrue(outside.broken)
        self.assertAlmostEqual(outside.value, 0.23, places=4)

    def test_topmetal2(self):
        inside = self.space([(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11.1, 0, 13.1, 60))], "tm2_br_space_um")
        outside = self.space([(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 12.9, 60))], "tm2_br_space_um")
        short = self.space([(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 12.9, 40))], "tm2_br_space_um")
        self.assertFalse(inside.broken)
        self.assertAlmostEqual(outside.value, 4.9, places=4)
        self.assertTrue(outside.broken)
        self.assertFalse(short.broken)


class Files(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.good = write_gds(self.folder / "good.gds", tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 6, 1))])
        self.bad = write_gds(self.folder / "bad.gds", tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 30, 1))])

    def test_good_file_passes(self):
        code, output = run(self.good)
        self.assertEqual(code, 0)
        self.assertIn("good.gds: lu_b_worst_um = 5.00", output)

    def test_broken_file_fails_in_both_orders(self):
        self.assertEqual(run(self.good, self.bad)[0], 1)
        self.assertEqual(run(self.bad, self.good)[0], 1)

    def test_missing_file_fails(self):
        code, output = run(self.good, self.folder / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertIn("absent.gds is missing", output)

    def test_garbled_file_fails(self):
        garbled = self.folder / "garbled.gds"
        garbled.write_bytes(bytes(range(256)) * 4)
        code, output = run(garbled)
        self.assertNotEqual(code, 0)
        self.assertIn("can't be read", output)

    def test_truncated_file_fails(self):
        truncated = self.folder / "truncated.gds"
        truncated.write_bytes(self.good.read_bytes()[:100])
        self.assertNotEqual(run(truncated)[0], 0)

    def test_empty_cell_fails(self):
        layout = db.Layout()
        layout.create_cell("empty")
        empty = self.folder / "empty.gds"
        layout.write(str(empty))
        code, output = run(empty)
        self.assertNotEqual(code, 0)
        self.assertIn("no shapes", output)

    def test_command_line(self):
        done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(self.bad)],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("BROKEN", done.stdout)


if __name__ == "__main__":
    unittest.main()
