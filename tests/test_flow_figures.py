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


EMPTY_CHECKS = "".join(f"begin {check} violators\nend {check} violators\n" for check in figures.ELECTRICAL)

# From OpenSTA's report_check_types -max_slew -violators on the routed encoder with a tightened limit
SLEW_VIOLATORS = """begin max_slew violators
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
shift[0]$_DFFE_PN0P_/RESET_B            0.05    0.32   -0.27 (VIOLATED)
place25/X                               0.05    0.32   -0.27 (VIOLATED)

_077_/Y                                 0.05    0.22   -0.17 (VIOLATED)

end max_slew violators
"""

FANOUT_VIOLATOR = """begin max_fanout violators
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
input8/X                                  3      4        (VIOLATED)

end max_fanout violators
"""


def timing_log(setup, hold, underated=(15.0, 0.5), checks=EMPTY_CHECKS,
               liberty="liberty: /kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib\n"):
    return (f"{liberty}Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
            f"setup_slack_underated_ns = {underated[0]}\nhold_slack_underated_ns = {underated[1]}\n"
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n{checks}")


def written_sdc(*derates):
    """derates: set_timing_derate arguments, one a line"""
    return ("# Created by write_sdc\ncurrent_design clare_encoder\n"
            "create_clock -name clk -period 20.0000 [get_ports {clk}]\n"
            + "".join(f"set_timing_derate {line}\n" for line in derates)
            + "set_max_fanout 8.0000 [current_design]\n")


FIVE = written_sdc("-early 0.9500", "-late 1.0500")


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
        underated = figures.corner_timing(timing_log(1, 1, underated=(0.3, 0.9)), "log")
        self.assertEqual(figures.worst_slack(underated, "_underated"), 0.3)
        underated = figures.corner_timing(timing_log(1, 1, underated=(0.9, 0.3)), "log")
        self.assertEqual(figures.worst_slack(underated, "_underated"), 0.3)

    def test_untimed_or_missing_figure_fails(self):
        for text in (timing_log(1e30, 0.2), timing_log(0.3, -1e30), timing_log(1, 1, underated=(1e30, 1)),
                     "setup_slack_ns = 1\n", timing_log("nan", 0.2), timing_log(1, 0.2) + "hold_slack_ns = 0.1\n",
                     timing_log(1, 1).replace("hold_slack_underated_ns", "hold_slack_underrated_ns")):
            with self.assertRaises(figures.FigureError, msg=text):
                figures.corner_timing(text, "log")

    def test_unannotated_nets_fail(self):
        for text in (timing_log(1, 1).replace("Found 0 unannotated", "Found 3 unannotated"),
                     timing_log(1, 1).replace("Found 0 partially unannotated drivers.\n", "")):
            with self.assertRaises(figures.FigureError):
                figures.corner_timing(text, "log")

    def test_log_names_one_liberty(self):
        timing = figures.corner_timing(timing_log(1, 1), "log")
        self.assertEqual(timing["liberty"], "/kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib")
        for liberty in ("", "liberty: a.lib\nliberty: b.lib\n"):
            with self.assertRaises(figures.FigureError):
                figures.corner_timing(timing_log(1, 1, liberty=liberty), "log")


class Violators(unittest.TestCase):
    def test_known_count(self):
        checks = SLEW_VIOLATORS + "begin max_capacitance violators\nend max_capacitance violators\n" + FANOUT_VIOLATOR
        timing = figures.corner_timing(timing_log(1, 1, checks=checks), "log")
        self.assertEqual(timing["violators"], {"max_slew": 3, "max_capacitance": 0, "max_fanout": 1})

    def test_clean_lists(self):
        self.assertEqual(figures.corner_timing(timing_log(1, 1), "log")["violators"],
                         {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0})

    def test_missing_or_garbled_list_fails(self):
        missing = EMPTY_CHECKS.replace("begin max_fanout violators\nend max_fanout violators\n", "")
        unended = EMPTY_CHECKS.replace("end max_capacitance violators\n", "")
        twice = EMPTY_CHECKS + "begin max_slew violators\nend max_slew violators\n"
        others = EMPTY_CHECKS.replace("begin max_slew violators\nend max_slew violators\n", "")
        garbled = SLEW_VIOLATORS.replace("_077_/Y                                 0.05    0.22   -0.17 (VIOLATED)",
                                         "Error: max slew limit unknown") + others
        for checks in (missing, unended, twice, garbled, ""):
            with self.assertRaises(figures.FigureError, msg=checks):
                figures.corner_timing(timing_log(1, 1, checks=checks), "log")


class Derate(unittest.TestCase):
    def margin(self, sdc):
        return figures.derate_margin(figures.derate_factors(sdc, "sdc"))

    def test_known_answer(self):
        factors = figures.derate_factors(FIVE, "sdc")
        self.assertEqual(factors, {("cell", "early"): 0.95, ("cell", "late"): 1.05,
                                   ("net", "early"): 0.95, ("net", "late"): 1.05})
        self.assertEqual(figures.derate_margin(factors), 5)

    def test_smallest_margin_in_both_orders(self):
        lines = ["-cell_delay -early 0.9500", "-cell_delay -late 1.0500", "-net_delay -early 0.9700", "-net_delay -late 1.0800"]
        self.assertEqual(self.margin(written_sdc(*lines)), 3)
        self.assertEqual(self.margin(written_sdc(*reversed(lines))), 3)
        split = ["-early 0.9000", "-late 1.1000", "-cell_delay -clock -rise -early 0.9600"]
        self.assertEqual(self.margin(written_sdc(*split)), 4)
        self.assertEqual(self.margin(written_sdc(split[2], *split[:2])), 10)

    def test_swapped_early_and_late_show_the_real_figure(self):
        self.assertEqual(self.margin(written_sdc("-early 1.0500", "-late 0.9500")), -5)
        self.assertEqual(self.margin(written_sdc("-cell_delay -early 1.0500", "-cell_delay -late 0.9500",
                                                 "-net_delay -early 0.9500", "-net_delay -late 1.0500")), -5)

    def test_missing_part_reads_as_no_margin(self):
        self.assertEqual(self.margin(written_sdc("-cell_delay -early 0.9500", "-cell_delay -late 1.0500")), 0)
        self.assertEqual(self.margin(written_sdc("-early 0.9500", "-late -rise 1.0500")), 0)
        self.assertEqual(self.margin(written_sdc("-cell_check -early 0.9", "-cell_check -late 1.1")), 0)

    def test_missing_or_garbled_constraints_fail(self):
        for sdc in ("", written_sdc(), FIVE.replace("# Created by write_sdc\n", ""),
                    FIVE.replace("create_clock", "# create_clock"), written_sdc("-early", "-late 1.05"),
                    written_sdc("-early 0.95x", "-late 1.05"), written_sdc("0.95", "-late 1.05"),
                    written_sdc("-early -late 0.95"), written_sdc("-early 0.95 [get_cells {_053_}]", "-late 1.05"),
                    written_sdc("-early 0.95 -min", "-late 1.05")):
            with self.assertRaises(figures.FigureError, msg=sdc):
                figures.derate_factors(sdc, "sdc")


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
    def run_main(self, slow, fast, report=REPORT, log=route_log(2), slow_sdc=FIVE, fast_sdc=FIVE):
        with tempfile.TemporaryDirectory() as folder:
            files = {"report": report, "log": log, "slow": slow, "fast": fast, "slow_sdc": slow_sdc,
                     "fast_sdc": fast_sdc, "power": power_json(24e-6, 0, 0), "lib": "nom_voltage : 1.2;\n"}
            paths = {}
            for name, text in files.items():
                if text is not None:
                    (Path(folder) / name).write_text(text)
                paths[name] = str(Path(folder) / name)
            output = StringIO()
            with redirect_stdout(output), redirect_stderr(StringIO()):
                status = figures.main(["--drc-report", paths["report"], "--route-log", paths["log"],
                                       "--timing", f"slow={paths['slow']}", "--timing", f"fast={paths['fast']}",
                                       "--sdc", f"slow={paths['slow_sdc']}", "--sdc", f"fast={paths['fast_sdc']}",
                                       "--power", paths["power"], "--power-liberty", paths["lib"]])
            lines = [line for line in output.getvalue().splitlines() if " = " in line]
            return status, dict(line.split(" = ") for line in lines)

    def test_figures(self):
        status, printed = self.run_main(timing_log(14.9, 0.46, underated=(14.95, 0.48), checks=SLEW_VIOLATORS
                                                   + "begin max_capacitance violators\nend max_capacitance violators\n"
                                                   + FANOUT_VIOLATOR),
                                        timing_log(15.5, 0.19))
        self.assertEqual(status, 0)
        self.assertEqual(printed["drc_violations"], "2")
        self.assertEqual(printed["slack_slow_ns"], "0.4600")
        self.assertEqual(printed["slack_slow_underated_ns"], "0.4800")
        self.assertEqual(printed["slack_fast_ns"], "0.1900")
        self.assertEqual(printed["slack_fast_underated_ns"], "0.5000")
        self.assertEqual(printed["derate_pct"], "5")
        self.assertEqual(printed["derate_cell_early"], "0.9500")
        self.assertEqual(printed["derate_net_late"], "1.0500")
        self.assertEqual(printed["max_slew_violators"], "3")
        self.assertEqual(printed["electrical_violations"], "4")
        self.assertEqual(printed["idd_d_est_ua"], "20")

    def test_weaker_corner_sets_the_derate_in_both_orders(self):
        weak = written_sdc("-early 0.9700", "-late 1.0500")
        for slow_sdc, fast_sdc in ((FIVE, weak), (weak, FIVE)):
            status, printed = self.run_main(timing_log(1, 1), timing_log(1, 1), slow_sdc=slow_sdc, fast_sdc=fast_sdc)
            self.assertEqual(status, 0)
            self.assertEqual(printed["derate_pct"], "3")
            self.assertEqual(printed["derate_cell_early"], "0.9700")

    def test_swapped_derate_is_printed_as_it_is(self):
        swapped = written_sdc("-early 1.0500", "-late 0.9500")
        status, printed = self.run_main(timing_log(1, 1), timing_log(1, 1), slow_sdc=swapped, fast_sdc=swapped)
        self.assertEqual(status, 0)
        self.assertEqual(printed["derate_pct"], "-5")

    def test_missing_file_fails_and_prints_nothing(self):
        for arguments in ({"fast": None}, {"report": None}, {"slow_sdc": None}, {"fast_sdc": "garbled\n"}):
            files = {"slow": timing_log(14.9, 0.46), "fast": timing_log(1, 1)} | arguments
            status, printed = self.run_main(**files)
            self.assertEqual(status, 1, arguments)
            self.assertEqual(printed, {}, arguments)


if __name__ == "__main__":
    unittest.main()
