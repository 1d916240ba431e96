import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import coupling_shift  # noqa: E402


def log(bench, trip1, trip7):
    return f"noise\n{bench} tt: trip1_v={trip1}, trip7_v={trip7}\nrow nothing\n"


class ReadTrips(unittest.TestCase):
    def test_known_values(self):
        self.assertEqual(coupling_shift.read_trips(log("trip_coupled", 1.1257, 0.40155)),
                         {"trip1_v": 1.1257, "trip7_v": 0.40155})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            coupling_shift.read_trips("trip_coupled tt: trip1_v=1.12\n")

    def test_no_line_or_two_lines_fail(self):
        with self.assertRaises(ValueError):
            coupling_shift.read_trips("trip_coupled failed to run\n")
        with self.assertRaises(ValueError):
            coupling_shift.read_trips(log("trip_coupled", 1, 0.4) + log("trip_coupled", 1, 0.4))


class Verdict(unittest.TestCase):
    def run_main(self, coupled, uncoupled):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, trips in (("coupled", coupled), ("uncoupled", uncoupled)):
                path = Path(folder) / f"{name}.log"
                path.write_text(log(f"trip_{name}", *trips))
                paths.append(str(path))
            return coupling_shift.main(paths)

    def test_shift_sign_and_size(self):
        shifts = coupling_shift.shifts_mv({"trip1_v": 1.1230, "trip7_v": 0.4000}, {"trip1_v": 1.1200, "trip7_v": 0.4015})
        self.assertAlmostEqual(shifts["trip1_v"], 3.0, places=6)
        self.assertAlmostEqual(shifts["trip7_v"], -1.5, places=6)

    def test_worst_in_both_orders(self):
        self.assertEqual(self.run_main((1.1230, 0.4000), (1.1200, 0.4000)), 1)
        self.assertEqual(self.run_main((1.1200, 0.4030), (1.1200, 0.4000)), 1)
        self.assertEqual(self.run_main((1.1210, 0.4005), (1.1200, 0.4000)), 0)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            coupling_shift.main(["/nonexistent/a.log", "/nonexistent/b.log"])


if __name__ == "__main__":
    unittest.main()
