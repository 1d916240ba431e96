import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import row_table  # noqa: E402

GAIN = "row ia_gain, met on the schematic: 8.00274 V/V (at least 7.6, at most 8.4) at fast_hot_2v7; 2 values from 8.0012 to 8.0027"
HOLD = "row decision_hold, missed on the schematic: 2 (at most 0) at fast_hot_2v7"
SIGMA = "row ia_offset_sigma, missed on the schematic: 22.4028 mV (at most 20) at tt, sigma of 30 samples"
AT = "row lvlup_crossing, met on the schematic: 1.7716 ns (at most 5) at fast_hot_2v7 vdd=3.6; 3 values from 0.82234 to 1.7716"


class ReadLog(unittest.TestCase):
    def test_known_rows(self):
        rows, failures = row_table.read_log(f"ia_step fast_hot_2v7: gain=8.0012..8.0027\n{GAIN}\n{HOLD}\n", "fast_hot_2v7")
        self.assertEqual(failures, [])
        self.assertEqual([row["row"] for row in rows], ["ia_gain", "decision_hold"])
        self.assertAlmostEqual(rows[0]["value"], 8.00274)
        self.assertEqual(rows[0]["unit"], "V/V")
        self.assertEqual(rows[0]["limit"], "at least 7.6, at most 8.4")
        self.assertEqual(rows[1]["status"], "missed")
        self.assertEqual(rows[1]["unit"], "")

    def test_sample_and_at_rows(self):
        rows, _ = row_table.read_log(SIGMA, "tt")
        self.assertEqual(rows[0]["where"], "tt, sigma of 30 samples")
        self.assertAlmostEqual(rows[0]["value"], 22.4028)
        rows, _ = row_table.read_log(AT, "fast_hot_2v7")
        self.assertEqual(rows[0]["where"], "fast_hot_2v7 vdd=3.6")

    def test_negative_value(self):
        line = "row x, met on the schematic: -1.5e-3 V (at most 0) at tt"
        rows, _ = row_table.read_log(line, "tt")
        self.assertEqual(rows[0]["value"], -1.5e-3)

    def test_failed_run(self):
        text = "ia_step tt: ngspice: Error: no such vector as vin.; see run.log\nNot a sign-off.\n"
        rows, failures = row_table.read_log(text, "tt")
        self.assertEqual(rows, [])
        self.assertEqual(len(failures), 1)

    def test_not_measured(self):
        text = "row latch_offset_t1, not measured: 1 of 30 runs gave no value: at ff_cold sample 11\n"
        _, failures = row_table.read_log(text, "ff_cold")
        self.assertEqual(len(failures), 1)

    def test_figure_names_are_no_failure(self):
        text = "lvlup tt: delay_ns=1.2, switch_errors=0\n" + HOLD.replace("fast_hot_2v7", "tt")
        _, failures = row_table.read_log(text, "tt")
        self.assertEqual(failures, [])

    def test_empty_log_fails(self):
        _, failures = row_table.read_log("", "tt")
        self.assertEqual(failures, ["no row was judged"])

    def test_garbled_row_fails(self):
        _, failures = row_table.read_log("row ia_gain, met on the schematic: lots (at most 1) at tt", "tt")
        self.assertEqual(len(failures), 1)

    def test_other_corner_fails(self):
        _, failures = row_table.read_log(GAIN, "tt")
        self.assertEqual(len(failures), 1)


class Table(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.write_text(text)
        return str(path)

    def test_met_and_missed_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            good = self.write(folder, "ia_step.fast_hot_2v7.log", GAIN)
            bad = self.write(folder, "comp_decision.fast_hot_2v7.log", HOLD)
            for paths in ([good, bad], [bad, good]):
                lines, met, ran = row_table.table(paths)
                self.assertFalse(met)
                self.assertTrue(ran)
                self.assertEqual(len(lines), 3)
            self.assertEqual(row_table.main([good]), 0)
            self.assertEqual(row_table.main([good, bad]), 1)
            self.assertEqual(row_table.main(["--allow-missed", good, bad]), 0)

    def test_failure_fails_even_when_missed_is_allowed(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = self.write(folder, "ia_step.tt.log", "ia_step tt: ngspice: Error: timestep too small\n")
            self.assertEqual(row_table.main(["--allow-missed", broken]), 1)

    def test_missing_log(self):
        with self.assertRaises(OSError):
            row_table.table(["/nonexistent/ia_step.tt.log"])

    def test_bad_name(self):
        with self.assertRaises(ValueError):
            row_table.bench_and_corner("ia_step_tt.log")


if __name__ == "__main__":
    unittest.main()
