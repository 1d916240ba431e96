import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import decision  # noqa: E402
import plots  # noqa: E402
import record_file  # noqa: E402
import sigmas  # noqa: E402
from test_model_records import write_model_records  # noqa: E402

RUN = {"run": "records-2026-12-24-abc1234", "commit": "abc1234", "date": "2026-12-24"}


def write_offsets(folder, corners=sigmas.CORNERS, count=30, garble=None):
    rows = []
    for index, corner in enumerate(corners):
        for sample in range(1, count + 1):
            rows.append([corner, sample, f"{sample / 10 + index:g}", f"{-sample / 10:g}", f"{sample / 5:g}", f"{sample:g}"])
    if garble:
        rows[garble[0]][garble[1]] = garble[2]
    path = Path(folder) / "offset_samples.csv"
    record_file.write_table(path, record_file.header(RUN, "make records"), sigmas.COLUMNS, rows)
    return path


def write_decisions(folder, rows=None):
    rows = rows or [["ss_hot", "1", "right", "8.241"], ["ss_hot", "-1", "wrong", ""],
                    ["ss_hot", "100", "right", "6.285"], ["ss_hot", "-100", "right", "6.059"]]
    path = Path(folder) / "decision_overdrive.csv"
    record_file.write_table(path, record_file.header(RUN, "make records"), decision.COLUMNS, rows)
    return path


def png_size(path):
    with open(path, "rb") as file:
        head = file.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG")
    return struct.unpack(">II", head[16:24])


class ReadOffsets(unittest.TestCase):
    def test_known_values(self):
        with tempfile.TemporaryDirectory() as folder:
            run, offsets = plots.read_offsets(write_offsets(folder))
        self.assertEqual(run, RUN["run"])
        self.assertEqual(sorted(offsets), sorted(sigmas.CORNERS))
        self.assertEqual(offsets["ss_hot"]["vos_t1_mv"][:2], [1.1, 1.2])
        self.assertEqual(offsets["tt"]["vos_t4_mv"][2], -0.3)
        self.assertEqual(offsets["ff_cold"]["vos_t7_mv"][29], 6.0)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                plots.read_offsets(write_offsets(folder, corners=sigmas.CORNERS[1:]))

    def test_too_few_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                plots.read_offsets(write_offsets(folder, count=29))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                plots.read_offsets(write_offsets(folder, garble=(40, 4, "3.1mV")))


class ReadDecisions(unittest.TestCase):
    def test_known_values(self):
        with tempfile.TemporaryDirectory() as folder:
            run, corner, decisions = plots.read_decisions(write_decisions(folder))
        self.assertEqual((run, corner), (RUN["run"], "ss_hot"))
        self.assertEqual(decisions, [(1.0, 8.241), (-1.0, None), (100.0, 6.285), (-100.0, 6.059)])

    def test_inconsistent_outcomes_fail(self):
        for row in (["ss_hot", "5", "right", ""], ["ss_hot", "5", "wrong", "7.7"], ["ss_hot", "5", "maybe", "7.7"]):
            with self.subTest(row=row), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError):
                    plots.read_decisions(write_decisions(folder, [row]))

    def test_two_corners_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_decisions(folder, [["ss_hot", "5", "right", "7.7"], ["tt", "5", "right", "5.1"]])
            with self.assertRaises(ValueError):
                plots.read_decisions(path)


class Draw(unittest.TestCase):
    def test_every_plot(self):
        with tempfile.TemporaryDirectory() as folder:
            write_offsets(folder)
            write_decisions(folder)
            write_model_records(folder)
            self.assertEqual(plots.main(["--records", folder, "--out", folder]), 0)
            for name in plots.PLOTS:
                path = Path(folder) / f"{name}.png"
                self.assertEqual(png_size(path), (600, 400))
                self.assertLess(path.stat().st_size, plots.MAXIMUM_BYTES)

    def test_unknown_plot_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                plots.main(["--records", folder, "--out", folder, "eye_diagram"])

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                plots.main(["--records", folder, "--out", folder, "decision_overdrive"])


if __name__ == "__main__":
    unittest.main()
