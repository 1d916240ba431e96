import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import channel_code  # noqa: E402


def log(code0, code1, code2):
    return f"noise line\ncode0_v = {code0}\ncode1_v = {code1}\ncode2_v = {code2}\namp_v = 0.82\n"


class SpiceNumber(unittest.TestCase):
    def test_suffixes(self):
        self.assertEqual(channel_code.spice_number("17.5k"), 17500.0)
        self.assertEqual(channel_code.spice_number("1meg"), 1e6)
        self.assertEqual(channel_code.spice_number("120000"), 120000.0)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            channel_code.spice_number("k17")


class ExpectedCode(unittest.TestCase):
    def test_code_centres(self):
        centres = [5e3, 17.5e3, 32.5e3, 47.5e3, 62.5e3, 77.5e3, 92.5e3, 120e3]
        self.assertEqual([channel_code.expected_code(r) for r in centres], list(range(8)))

    def test_boundary_is_refused(self):
        with self.assertRaises(ValueError):
            channel_code.expected_code(55e3)


def decisions(rtissue, before=None, during=None, after=None, supply=1.2):
    """Lines of a run in which every comparator starts opposite to its decision, makes it and holds it."""
    lines = []
    for k, boundary in enumerate(channel_code.BOUNDARIES, start=1):
        decision = int(rtissue > boundary)
        levels = {"before": 1 - decision, "during": decision, "after": decision}
        for when, changed in (("before", before), ("during", during), ("after", after)):
            level = (changed or {}).get(k, levels[when])
            lines.append(f"d{k}_{when}_v = {level * supply}")
    return "\n".join(lines) + "\n"


class Decisions(unittest.TestCase):
    def test_known_answer(self):
        # 47.5 kOhm: comparators 1 to 3 go from 0 to 1, comparators 4 to 7 from 1 to 0
        text = (
            "d1_before_v = 0.01\nd2_before_v = 0\nd3_before_v = 0.02\nd4_before_v = 1.2\n"
            "d5_before_v = 1.19\nd6_before_v = 1.2\nd7_before_v = 1.2\n"
            "d1_during_v = 1.2\nd2_during_v = 1.19\nd3_during_v = 1.2\nd4_during_v = 0.01\n"
            "d5_during_v = 0\nd6_during_v = 0\nd7_during_v = 0.02\n"
            "d1_after_v = 1.2\nd2_after_v = 1.18\nd3_after_v = 1.2\nd4_after_v = 0\n"
            "d5_after_v = 0.03\nd6_after_v = 0\nd7_after_v = 0\n"
        )
        self.assertEqual(channel_code.decision_faults(text, 47.5e3, 1.2), [])

    def test_line_order_does_not_matter(self):
        lines = decisions(92.5e3).splitlines()
        self.assertEqual(channel_code.decision_faults("\n".join(reversed(lines)) + "\n", 92.5e3, 1.2), [])

    def test_every_centre(self):
        for rtissue in [5e3, 17.5e3, 32.5e3, 47.5e3, 62.5e3, 77.5e3, 92.5e3, 120e3]:
            self.assertEqual(channel_code.decision_faults(decisions(rtissue), rtissue, 1.2), [])

    def test_decision_already_there(self):
        # comparator 2 must rise at 47.5 kOhm and comparator 5 must fall
        faults = channel_code.decision_faults(decisions(47.5e3, before={2: 1, 5: 0}), 47.5e3, 1.2)
        self.assertEqual(faults, ["d2 was already 1 before the strobe", "d5 was already 0 before the strobe"])

    def test_decision_not_made(self):
        faults = channel_code.decision_faults(decisions(47.5e3, during={3: 0, 7: 1}, after={3: 0, 7: 1}), 47.5e3, 1.2)
        self.assertEqual(faults, [
            "d3 stayed at 0 through the strobe, where it must decide 1",
            "d7 stayed at 1 through the strobe, where it must decide 0",
        ])

    def test_decision_after_the_strobe_is_no_decision(self):
        # with strobe and strobe_b swapped at the bank, the comparators decide once the strobe falls
        late = {k: 0 for k in range(1, 8)}
        faults = channel_code.decision_faults(decisions(120e3, during=late), 120e3, 1.2)
        self.assertEqual(len(faults), 7)
        self.assertEqual(faults[0], "d1 stayed at 0 through the strobe, where it must decide 1")

    def test_decision_lost_when_the_strobe_falls(self):
        faults = channel_code.decision_faults(decisions(47.5e3, after={2: 0}), 47.5e3, 1.2)
        self.assertEqual(faults, ["d2 lost its decision 1 when the strobe fell"])

    def test_strobe_held_low(self):
        held = {k: 1 - int(5e3 > boundary) for k, boundary in enumerate(channel_code.BOUNDARIES, start=1)}
        self.assertEqual(len(channel_code.decision_faults(decisions(5e3, during=held, after=held), 5e3, 1.2)), 7)

    def test_mid_level_is_no_decision(self):
        text = decisions(47.5e3).replace("d1_after_v = 1.2", "d1_after_v = 0.6")
        faults = channel_code.decision_faults(text, 47.5e3, 1.2)
        self.assertEqual(len(faults), 1)
        self.assertIn("no logic level", faults[0])

    def test_missing_decision_fails(self):
        text = decisions(47.5e3).replace("d6_after_v", "d6_later_v")
        with self.assertRaisesRegex(ValueError, "d6_after_v"):
            channel_code.decision_faults(text, 47.5e3, 1.2)

    def test_garbled_decision_fails(self):
        text = decisions(47.5e3).replace("d4_before_v = 1.2", "d4_before_v = 1.2.3")
        with self.assertRaisesRegex(ValueError, "d4_before_v"):
            channel_code.decision_faults(text, 47.5e3, 1.2)


class CodeError(unittest.TestCase):
    def test_known_code(self):
        # 47.5 kOhm is code 3: bits 1, 1, 0 from code0 upwards
        code, error = channel_code.code_error(log(1.2, 1.19, 0.01), 47.5e3, 1.2)
        self.assertEqual((code, error), (3, 0))

    def test_distance_both_ways(self):
        self.assertEqual(channel_code.code_error(log(0, 0, 1.2), 47.5e3, 1.2), (4, 1))
        self.assertEqual(channel_code.code_error(log(1.2, 0, 0), 47.5e3, 1.2), (1, 2))

    def test_swapped_bits_are_seen(self):
        # code 6 read with its bit order reversed would be code 3
        self.assertEqual(channel_code.code_error(log(0, 1.2, 1.2), 92.5e3, 1.2), (6, 0))
        self.assertEqual(channel_code.code_error(log(1.2, 1.2, 0), 92.5e3, 1.2), (3, 3))

    def test_mid_level_fails(self):
        with self.assertRaises(ValueError):
            channel_code.code_error(log(0.6, 0, 0), 5e3, 1.2)

    def test_missing_bit_fails(self):
        with self.assertRaises(ValueError):
            channel_code.code_error("code0_v = 0\ncode1_v = 0\n", 5e3, 1.2)

    def test_repeated_bit_fails(self):
        with self.assertRaises(ValueError):
            channel_code.code_error(log(0, 0, 0) + "code0_v = 1.2\n", 5e3, 1.2)


class Post(unittest.TestCase):
    """The script as signoff runs it after each channel run."""

    def run_post(self, text, rtissue="47.5k"):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                (Path(folder) / "run.log").write_text(text)
            environment = os.environ | {"SIGNOFF_DIR": folder, "SIGNOFF_RTISSUE": rtissue, "SIGNOFF_VDD_D": "1.2"}
            script = Path(channel_code.__file__)
            return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)

    def test_code_with_its_decisions(self):
        done = self.run_post(decisions(47.5e3) + log(1.2, 1.2, 0))
        self.assertEqual(done.returncode, 0)
        self.assertEqual(done.stdout.splitlines(), ["code = 3", "code_err = 0"])

    def test_code_without_its_decisions_has_no_error_figure(self):
        done = self.run_post(decisions(47.5e3, during={4: 1}, after={4: 1}) + log(1.2, 1.2, 0))
        self.assertEqual(done.returncode, 0)
        self.assertNotIn("code_err", done.stdout)
        self.assertIn("no decision: d4 stayed at 1", done.stdout)

    def test_missing_log_exits_non_zero(self):
        done = self.run_post(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("channel_code:", done.stderr)


if __name__ == "__main__":
    unittest.main()
