import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import decision  # noqa: E402
import record_file  # noqa: E402

RUN = {"run": "records-2026-12-24-abc1234", "commit": "abc1234", "date": "2026-12-24"}
SUMMARY = "decision_overdrive ss_hot: decided=none, overdrive_mv=-100..100, t_decide_ns=6.0585..8.2896, wrong_decision_mv=-1"


def run_log(times):
    """The deck's printed lines, with a time for each overdrive or None for a wrong decision."""
    lines = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"]
    for overdrive, time in times:
        lines.append(f"overdrive_mv = {overdrive:g}")
        lines.append(f"t_decide_ns = {time:g}" if time is not None else f"wrong_decision_mv = {overdrive:g}")
    return "\n".join(lines) + "\n"


def every_overdrive(wrong=()):
    """Times that fall with the overdrive and are longer for the falling edge."""
    times = []
    for magnitude in decision.OVERDRIVES_MV:
        for sign in (1, -1):
            overdrive = sign * magnitude
            times.append((overdrive, None if overdrive in wrong else 9.0 - magnitude / 50 + (0.3 if sign < 0 else 0.0)))
    return times


class ReadDecisions(unittest.TestCase):
    def test_known_answer(self):
        decisions = decision.read_decisions(run_log(every_overdrive(wrong=(-1,))), "run.log")
        found = dict(decisions)
        self.assertEqual(len(decisions), 14)
        self.assertAlmostEqual(found[100], 7.0)
        self.assertAlmostEqual(found[-100], 7.3)
        self.assertAlmostEqual(found[5], 8.9)
        self.assertIsNone(found[-1])
        self.assertAlmostEqual(found[1], 8.98)

    def test_unordered_overdrives_keep_their_times(self):
        times = list(reversed(every_overdrive()))
        found = dict(decision.read_decisions(run_log(times), "run.log"))
        self.assertAlmostEqual(found[-50], 8.3)
        self.assertAlmostEqual(found[50], 8.0)

    def test_overdrive_without_outcome_fails(self):
        text = run_log(every_overdrive()).replace("overdrive_mv = 20\nt_decide_ns = 8.6\n", "overdrive_mv = 20\n")
        with self.assertRaises(ValueError):
            decision.read_decisions(text, "run.log")

    def test_missing_overdrive_fails(self):
        times = [entry for entry in every_overdrive() if entry[0] != -50]
        with self.assertRaises(ValueError):
            decision.read_decisions(run_log(times), "run.log")

    def test_garbled_time_fails(self):
        text = run_log(every_overdrive()).replace("t_decide_ns = 8.6", "t_decide_ns = 8.6ns")
        with self.assertRaises(ValueError):
            decision.read_decisions(text, "run.log")

    def test_negative_time_fails(self):
        text = run_log(every_overdrive()).replace("t_decide_ns = 8.6", "t_decide_ns = -8.6")
        with self.assertRaises(ValueError):
            decision.read_decisions(text, "run.log")

    def test_wrong_decision_under_another_overdrive_fails(self):
        text = run_log(every_overdrive(wrong=(-1,))).replace("wrong_decision_mv = -1", "wrong_decision_mv = 1")
        with self.assertRaises(ValueError):
            decision.read_decisions(text, "run.log")


class CheckLog(unittest.TestCase):
    def test_clean_log(self):
        decision.check_log(SUMMARY + "\nNot a sign-off. Configured netlists; runs in build\n", "ss_hot")

    def test_void_run_fails(self):
        text = "decision_overdrive ss_hot: the measure decided found nothing, and other figures rest on it; see run.log\n"
        with self.assertRaises(ValueError):
            decision.check_log(text, "ss_hot")

    def test_ngspice_error_fails(self):
        with self.assertRaises(ValueError):
            decision.check_log(SUMMARY + "\ndecision_overdrive ss_hot: ngspice: Error: timestep too small\n", "ss_hot")

    def test_no_summary_fails(self):
        for text in ("", SUMMARY.replace("ss_hot", "tt")):
            with self.subTest(text=text), self.assertRaises(ValueError):
                decision.check_log(text, "ss_hot")


class Main(unittest.TestCase):
    def test_record_written(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            run = folder / "run.toml"
            run.write_text("".join(f'{key} = "{value}"\n' for key, value in RUN.items()))
            (folder / "ss_hot.log").write_text(SUMMARY + "\n")
            log = folder / "ss_hot/spec/decision_overdrive/ss_hot/run.log"
            log.parent.mkdir(parents=True)
            log.write_text(run_log(every_overdrive(wrong=(-1,))))
            table = folder / "decision_overdrive.csv"
            self.assertEqual(decision.main(["--run", str(run), "--folder", str(folder), "--csv", str(table)]), 0)

            name, rows = record_file.read_table(table, decision.COLUMNS)
            self.assertEqual(name, RUN["run"])
            self.assertEqual([row["overdrive_mv"] for row in rows[:4]], ["1", "-1", "2", "-2"])
            self.assertEqual(rows[1]["outcome"], "wrong")
            self.assertEqual(rows[1]["t_decide_ns"], "")
            self.assertEqual(rows[3], {"corner": "ss_hot", "overdrive_mv": "-2", "outcome": "right", "t_decide_ns": "9.260"})


if __name__ == "__main__":
    unittest.main()
