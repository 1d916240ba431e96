import json
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import figures  # noqa: E402

# From a run of the router stopped after its second pass
REPORT = """violation type: Short
\tsrcs: net:net3 net:VSS
\tbbox = (32.0750, 48.9950) - (32.2750, 49.2850) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_012_ net:_028_
\tbbox = (42.7800, 47.1400) - (42.8200, 47.3200) on Layer Metal2
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def timing_log(setup, hold, derate=5):
    return (f"Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\nderate_pct = {derate}\n")


def power_json(internal, switching, leakage, total=None):
    total = internal + switching + leakage if total is None else total
    return json.dumps({"Sequential": {}, "Total": {"internal": internal, "switching": switching,
                                                   "leakage": leakage, "total": total}})


class RouteViolations(unittest.TestCase):
    def test_counts_records(self):
        self.assertEqual(figures.route_violations(REPORT, route_log(23, 2)), 2)

    def test_empty_report_is_clean(self):
        self.assertEqual(figures.route_violations("", route_log(1, 0)), 0)

    def test_disagreeing_log_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations("", route_log(0, 3))
        with self.assertRaises(figures.FigureError):
            figures.route_violations(REPORT, route_log(1))

    def test_missing_count_or_garbled_report_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations("", "detailed routing ended\n")
        with self.assertRaises(figures.FigureError):
            figures.route_violations(REPORT + "Segmentation fault\n", route_log(2))


class Timing(unittest.TestCase):
    def test_worst_is_setup_or_hold(self):
        self.assertEqual(figures.worst_slack(figures.corner_timing(timing_log(14.9, 0.46), "log")), 0.46)
        self.assertEqual(figures.worst_slack(figures.corner_timing(timing_log(0.46, 14.9), "log")), 0.46)
        self.assertEqual(figures.worst_slack(figures.corner_timing(timing_log(2.0, -0.1), "log")), -0.1)

    def test_untimed_or_missing_figure_fails(self):
        for text in (timing_log(1e30, 0.2), timing_log(0.3, -1e30), "setup_slack_ns = 1\nderate_pct = 5\n",
                     timing_log("nan", 0.2), timing_log(1, 0.2) + "hold_slack_ns = 0.1\n", timing_log(1, 0.2, 0)):
            with self.assertRaises(figures.FigureError, msg=text):
                figures.corner_timing(text, "log")

    def test_unannotated_nets_fail(self):
        for text in (timing_log(1, 1).replace("Found 0 unannotated", "Found 3 unannotated"),
                     timing_log(1, 1).replace("Found 0 partially unannotated drivers.\n", "")):
            with self.assertRaises(figures.FigureError):
                figures.corner_timing(text, "log")

    def test_derate_must_agree(self):
        slow, fast = (figures.corner_timing(timing_log(1, 1, derate), "log") for derate in (5, 10))
        self.assertEqual(figures.common_derate({"slow": slow, "fast": slow}), 5)
        with self.assertRaises(figures.FigureError):
            figures.common_derate({"slow": slow, "fast": fast})


class Power(unittest.TestCase):
    def test_known_current(self):
        power = figures.design_power(power_json(28.4e-6, 4.0e-6, 0.013e-6))
        volts = figures.nominal_voltage("library (x) {\n  nom_voltage : 1.2;\n}\n")
        self.assertAlmostEqual(power["total"] / volts * 1e6, 27.01, places=2)

    def test_garbled_report_fails(self):
        for text in ("", "{}", power_json(1e-6, 1e-6, 1e-9, total=4e-6), power_json(0, 0, 0),
                     power_json(-1e-6, 2e-6, 0), '{"Total": {"internal": "nan"}}'):
            with self.assertRaises(figures.FigureError, msg=text):
                figures.design_power(text)

    def test_voltage_must_be_one_value(self):
        with self.assertRaises(figures.FigureError):
            figures.nominal_voltage("library (x) { }")
        with self.assertRaises(figures.FigureError):
            figures.nominal_voltage("nom_voltage : 1.2;\nnom_voltage : 1.08;\n")


class Main(unittest.TestCase):
    def run_main(self, slow, fast, report=REPORT, log=route_log(2)):
        with tempfile.TemporaryDirectory() as folder:
            files = {"report": report, "log": log, "slow": slow, "fast": fast,
                     "power": power_json(24e-6, 0, 0), "lib": "nom_voltage : 1.2;\n"}
            paths = {}
            for name, text in files.items():
                if text is not None:
                    (Path(folder) / name).write_text(text)
                paths[name] = str(Path(folder) / name)
            output = StringIO()
            with redirect_stdout(output), redirect_stderr(StringIO()):
                status = figures.main(["--drc-report", paths["report"], "--route-log", paths["log"],
                                       "--timing", f"slow={paths['slow']}", "--timing", f"fast={paths['fast']}",
                                       "--power", paths["power"], "--power-liberty", paths["lib"]])
            return status, dict(line.split(" = ") for line in output.getvalue().splitlines())

    def test_figures(self):
        status, printed = self.run_main(timing_log(14.9, 0.46), timing_log(15.5, 0.19))
        self.assertEqual(status, 0)
        self.assertEqual(printed["drc_violations"], "2")
        self.assertEqual(printed["slack_slow_ns"], "0.4600")
        self.assertEqual(printed["slack_fast_ns"], "0.1900")
        self.assertEqual(printed["derate_pct"], "5")
        self.assertEqual(printed["idd_d_est_ua"], "20")

    def test_missing_file_fails_and_prints_nothing(self):
        status, printed = self.run_main(timing_log(14.9, 0.46), None)
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})
        status, printed = self.run_main(timing_log(14.9, 0.46), timing_log(1, 1), report=None)
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})


if __name__ == "__main__":
    unittest.main()
