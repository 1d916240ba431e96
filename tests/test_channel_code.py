import sys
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


if __name__ == "__main__":
    unittest.main()
