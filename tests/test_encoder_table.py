import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))

import encoder_table  # noqa: E402


def thermometer(level):
    return (1 << level) - 1


def bits(value):
    return [(value >> k) & 1 for k in range(7)]


class Table(unittest.TestCase):
    def test_committed_table_is_current(self):
        self.assertEqual(encoder_table.TABLE.read_text(), encoder_table.table())

    def test_check_fails_on_a_changed_or_missing_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.mem"
            self.assertEqual(encoder_table.main(["--out", str(path)]), 0)
            self.assertEqual(encoder_table.main(["--out", str(path), "--check"]), 0)
            path.write_text(path.read_text().replace("1110111_111", "1110111_000"))
            self.assertEqual(encoder_table.main(["--out", str(path), "--check"]), 1)
            path.unlink()
            self.assertEqual(encoder_table.main(["--out", str(path), "--check"]), 1)

    def test_one_line_a_value_in_order(self):
        lines = [line for line in encoder_table.table().splitlines() if not line.startswith("//")]
        self.assertEqual([int(line.split("_")[0], 2) for line in lines], list(range(128)))


class Codes(unittest.TestCase):
    def test_known_answers(self):
        # t written comparator 7 first
        for value, code in (("0000000", 0), ("1111111", 7), ("0000111", 3), ("1110111", 7),
                            ("0010111", 4), ("0001000", 0), ("1000000", 0), ("0000001", 1),
                            ("0001100", 7), ("1100111", 0), ("1101011", 0)):
            self.assertEqual(encoder_table.code(int(value, 2)), code, value)

    def test_clean_thermometers(self):
        for level in range(8):
            self.assertEqual(encoder_table.code(thermometer(level)), level)

    def test_single_bubbles_stay_within_one(self):
        for level in range(8):
            for k in range(7):
                value = thermometer(level) ^ (1 << k)
                self.assertLessEqual(abs(encoder_table.code(value) - level), 1, f"{value:07b}")

    def test_gray_edges(self):
        # T1 and not T3 or T5 and not T7; T2 and not T6; T4 (no T8 above the bank)
        self.assertEqual([encoder_table.gray_terms(bit) for bit in range(3)],
                         [[(1, 3), (5, 7)], [(2, 6)], [(4, 8)]])

    def test_gray_round_trip(self):
        for level in range(8):
            gray = encoder_table.to_gray(level)
            self.assertEqual(encoder_table.from_gray(gray), level)
            if level:
                self.assertEqual(bin(gray ^ encoder_table.to_gray(level - 1)).count("1"), 1)

    def test_shift_order(self):
        self.assertEqual(encoder_table.shifted_out(0b1100101), [1, 1, 0, 0, 1, 0, 1])
        self.assertEqual(encoder_table.shifted_out(0b0000001), [0, 0, 0, 0, 0, 0, 1])


if __name__ == "__main__":
    unittest.main()
