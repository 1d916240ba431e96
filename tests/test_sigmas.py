import math
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import record_file  # noqa: E402
import sigmas  # noqa: E402

RUN = {"run": "records-2026-12-24-abc1234", "commit": "abc1234", "date": "2026-12-24"}
ROWS = {"vos_t1_mv": "latch_offset_t1", "vos_t4_mv": "latch_offset_t4", "vos_t7_mv": "latch_offset_t7", "ia_offset_mv": "ia_offset_sigma"}

# mean and half swing of each figure; samples alternate mean + swing, mean - swing
SWINGS = {"vos_t1_mv": (2.0, 1.0), "vos_t4_mv": (-1.0, 3.0), "vos_t7_mv": (5.0, 2.0), "ia_offset_mv": (-4.0, 15.0)}


def value(figure, sample):
    mean, swing = SWINGS[figure]
    return mean + swing if sample % 2 else mean - swing


def sample_sigma(figure, count):
    """n - 1 sigma of the alternating samples, count even."""
    return SWINGS[figure][1] * math.sqrt(count / (count - 1))


def write_corner(folder, corner, count=30, row_sigmas=None, row_count=None, extra_log=""):
    """A signoff sim folder and its printed log, as make records leaves them."""
    spec = Path(folder) / corner / "spec"
    for number in range(1, count + 1):
        for bench, names in sigmas.FIGURES.items():
            run = spec / bench / f"{corner}_sample_{number}"
            run.mkdir(parents=True)
            lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
            lines += [f"{name} = {value(name, number):g}" for name in names]
            lines.append("Total analysis time (seconds) = 1.2")
            (run / "run.log").write_text("\n".join(lines) + "\n")
    log = [f"comp_offset {corner} mismatch: vos_mv=1..2(sigma 1)"]
    for figure, row in ROWS.items():
        sigma = (row_sigmas or {}).get(row, sample_sigma(figure, count))
        log.append(f"row {row}, met: {sigma:.7g} mV (at most 10) at {corner}, sigma of {row_count or count} samples")
    log.append(extra_log)
    log.append(f"Not a sign-off. Schematic of clare_ia, clare_mux; runs in {spec}")
    (Path(folder) / f"{corner}.log").write_text("\n".join(log) + "\n")


class Statistics(unittest.TestCase):
    def test_sample_sigma_is_n_minus_1(self):
        mean, sigma = sigmas.mean_and_sigma([1.0, 3.0])
        self.assertAlmostEqual(mean, 2.0)
        self.assertAlmostEqual(sigma, math.sqrt(2.0))

    def test_one_sample_fails(self):
        with self.assertRaises(ValueError):
            sigmas.mean_and_sigma([1.0])


class ReadFigures(unittest.TestCase):
    NAMES = ("vos_t1_mv", "vos_t4_mv")

    def test_known_figures(self):
        found = sigmas.read_figures("vos_t4_mv = -2.5\nother = 1\nvos_t1_mv = 1.55\n", self.NAMES, "run.log")
        self.assertEqual(found, {"vos_t1_mv": 1.55, "vos_t4_mv": -2.5})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            sigmas.read_figures("vos_t1_mv = 1.55\n", self.NAMES, "run.log")

    def test_garbled_figures_fail(self):
        for text in ("vos_t1_mv = 1.55\nvos_t4_mv = abc\n", "vos_t1_mv = 1.55\nvos_t4_mv = nan\n", "vos_t1_mv = 1.55\nvos_t4_mv =\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                sigmas.read_figures(text, self.NAMES, "run.log")

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(ValueError):
            sigmas.read_figures("vos_t1_mv = 1\nvos_t4_mv = 2\nvos_t1_mv = 3\n", self.NAMES, "run.log")


class Corner(unittest.TestCase):
    def test_known_sigmas_and_means(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "ss_hot")
            samples = sigmas.read_corner(folder, "ss_hot", 30)
            values = sigmas.summary(samples)
        self.assertEqual(values["samples"], 30)
        self.assertAlmostEqual(values["comp_offset_sigma_t4_mv"], 3.0 * math.sqrt(30 / 29), places=6)
        self.assertAlmostEqual(values["comp_offset_mean_t4_mv"], -1.0, places=6)
        self.assertAlmostEqual(values["comp_offset_sigma_t1_mv"], 1.0 * math.sqrt(30 / 29), places=6)
        self.assertAlmostEqual(values["comp_offset_mean_t7_mv"], 5.0, places=6)
        self.assertAlmostEqual(values["ia_offset_sigma_mv"], 15.0 * math.sqrt(30 / 29), places=6)
        self.assertAlmostEqual(values["ia_offset_mean_mv"], -4.0, places=6)
        self.assertEqual(samples[0], {"vos_t1_mv": 3.0, "vos_t4_mv": 2.0, "vos_t7_mv": 7.0, "ia_offset_mv": 11.0})

    def test_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt")
            (Path(folder) / "tt/spec/comp_offset/tt_sample_17/run.log").unlink()
            with self.assertRaises(OSError):
                sigmas.read_corner(folder, "tt", 30)

    def test_gap_in_samples_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt", count=31)
            path = Path(folder) / "tt/spec/ia_offset"
            (path / "tt_sample_12").rename(path / "tt_sample_40")
            with self.assertRaises(ValueError):
                sigmas.read_corner(folder, "tt", 31)

    def test_garbled_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt")
            log = Path(folder) / "tt/spec/ia_offset/tt_sample_3/run.log"
            log.write_text(log.read_text().replace("ia_offset_mv = ", "ia_offset_mv = x"))
            with self.assertRaises(ValueError):
                sigmas.read_corner(folder, "tt", 30)

    def test_fewer_than_30_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt", count=29)
            for wanted in (29, 30):
                with self.subTest(wanted=wanted), self.assertRaises(ValueError):
                    sigmas.read_corner(folder, "tt", wanted)

    def test_row_disagreeing_with_samples_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt", row_sigmas={"latch_offset_t4": 3.0})
            with self.assertRaises(ValueError):
                sigmas.read_corner(folder, "tt", 30)

    def test_row_counting_other_samples_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt", row_count=29)
            with self.assertRaises(ValueError):
                sigmas.read_corner(folder, "tt", 30)

    def test_failed_run_in_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt", extra_log="row latch_offset_t1, not measured: 1 of 30 runs gave no value: at tt sample 11")
            with self.assertRaises(ValueError):
                sigmas.read_corner(folder, "tt", 30)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_corner(folder, "tt")
            (Path(folder) / "tt.log").unlink()
            with self.assertRaises(OSError):
                sigmas.read_corner(folder, "tt", 30)


class Main(unittest.TestCase):
    def run_main(self, folder, *extra):
        run = Path(folder) / "run.toml"
        run.write_text("".join(f'{key} = "{value}"\n' for key, value in RUN.items()))
        toml = Path(folder) / "sigmas.toml"
        table = Path(folder) / "offset_samples.csv"
        sigmas.main(["--run", str(run), "--folder", str(folder), "--toml", str(toml), "--csv", str(table), *extra])
        return toml, table

    def test_records_written(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in sigmas.CORNERS:
                write_corner(folder, corner)
            toml, table = self.run_main(folder)
            self.assertEqual(record_file.run_of(toml), RUN["run"])
            with open(toml, "rb") as file:
                record = tomllib.load(file)
            self.assertEqual(record["run"], RUN["run"])
            self.assertEqual(sorted(key for key in record if key != "run"), sorted(sigmas.CORNERS))
            self.assertAlmostEqual(record["ff_cold"]["comp_offset_sigma_t7_mv"], 2.0 * math.sqrt(30 / 29), places=4)
            self.assertAlmostEqual(record["tt"]["comp_offset_mean_t4_mv"], -1.0, places=4)
            self.assertIn("n - 1", toml.read_text())

            run, rows = record_file.read_table(table, sigmas.COLUMNS)
            self.assertEqual(run, RUN["run"])
            self.assertEqual(len(rows), 4 * 30)
            self.assertEqual(rows[31], {"corner": "ss_hot", "sample": "2", "vos_t1_mv": "1", "vos_t4_mv": "-4", "vos_t7_mv": "3", "ia_offset_mv": "-19"})

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in sigmas.CORNERS[:-1]:
                write_corner(folder, corner)
            run = Path(folder) / "run.toml"
            run.write_text("".join(f'{key} = "{value}"\n' for key, value in RUN.items()))
            script = Path(__file__).resolve().parent.parent / "records" / "sigmas.py"
            result = subprocess.run(
                [sys.executable, str(script), "--run", str(run), "--folder", folder,
                 "--toml", f"{folder}/sigmas.toml", "--csv", f"{folder}/offset_samples.csv"],
                capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("ff_cold", result.stderr)
            self.assertFalse((Path(folder) / "sigmas.toml").exists())

    def test_too_few_samples_asked_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                self.run_main(folder, "--samples", "10")


if __name__ == "__main__":
    unittest.main()
