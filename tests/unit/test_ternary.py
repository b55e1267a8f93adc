import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import ternary  # noqa: E402


class MatchTable(unittest.TestCase):
    def test_table_two(self):
        # stored, BIT, NBIT, match
        for stored, bit, nbit, match in [("0", 0, 1, True), ("0", 1, 0, False), ("1", 1, 0, True),
                                         ("1", 0, 1, False), ("X", 0, 1, True), ("X", 1, 0, True)]:
            self.assertEqual(ternary.cell_matches(stored, bit, nbit), match, (stored, bit, nbit))

    def test_row_and_column_order(self):
        row = "0" * 15 + "1"
        self.assertTrue(ternary.row_matches(row, "X" * 15 + "1"))
        self.assertFalse(ternary.row_matches(row, "1" + "X" * 15))
        self.assertEqual(ternary.mismatch_count(row, "1" * 16), 15)

    def test_bad_word(self):
        for text in ("0" * 15, "0" * 15 + "2", ""):
            with self.assertRaises(ValueError):
                ternary.parse_word(text)


class ReadAndRefresh(unittest.TestCase):
    def test_read_encoding(self):
        # column 0 holds 1, column 1 holds 0, column 2 holds X
        data = ternary.read_outputs("X" * 13 + "X01")
        self.assertEqual(data[:3], [(1, 0), (0, 0), (0, 1)])

    def test_refresh_restores_every_trit(self):
        row = "10X10X10X10X10X1"
        self.assertEqual(ternary.refresh_word(row), row)


class TrimRule(unittest.TestCase):
    def test_middle_of_odd_run(self):
        self.assertEqual(ternary.chosen_code([0, 0, 1, 1, 1, 0, 0, 0]), (3, False))

    def test_upper_middle_of_even_run(self):
        self.assertEqual(ternary.chosen_code([0, 1, 1, 1, 1, 0, 0, 0]), (3, False))

    def test_longest_run_in_both_orders(self):
        self.assertEqual(ternary.chosen_code([1, 1, 0, 1, 1, 1, 0, 0]), (4, False))
        self.assertEqual(ternary.chosen_code([0, 1, 1, 1, 0, 1, 1, 0]), (2, False))

    def test_clipped_runs(self):
        self.assertEqual(ternary.chosen_code([1, 1, 1, 0, 0, 0, 0, 0]), (1, True))
        self.assertEqual(ternary.chosen_code([0, 0, 0, 0, 0, 1, 1, 1]), (6, True))

    def test_no_passing_code(self):
        self.assertEqual(ternary.chosen_code([0] * 8), (None, False))


class CaseFiles(unittest.TestCase):
    def test_pattern_holds_every_trit_in_every_column(self):
        rows = ternary.read_words(Path(__file__).resolve().parents[1] / "cases" / "pattern.txt", 16)
        for column in range(16):
            self.assertEqual({ternary.columns(r)[column] for r in rows}, set("01X"))

    def test_fill_spread_droop_case(self):
        cases = Path(__file__).resolve().parents[1] / "cases"
        rows = ternary.read_words(cases / "fill_spread.txt", 16)
        key = ternary.read_words(cases / "keys_fill.txt", 2)[0]
        self.assertEqual([ternary.mismatch_count(r, key) for r in rows], [0, 1] + [8] * 14)

    def test_short_file_fails(self):
        with self.assertRaises(ValueError):
            ternary.read_words(Path(__file__).resolve().parents[1] / "cases" / "keys_fill.txt", 16)


if __name__ == "__main__":
    unittest.main()
