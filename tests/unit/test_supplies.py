import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import supplies  # noqa: E402

CORE = """* two levels
.subckt search_core VDD VWL VSS A
+ B
Xcontrol A B VDD VSS timing_control
Xcolumn0 A B VDD VSS column_driver
Cwire A VSS 10f
.ends search_core
.subckt globalsearch A B VDD VWL VSS
Xcore VDD VWL VSS A B search_core
Xsense0 A VDD VSS sense_amp
.ends globalsearch
.subckt other X VDD
R1 X VDD 1k
.ends other
"""


class Split(unittest.TestCase):
    def test_each_block_gets_its_group_net(self):
        text, groups = supplies.split(CORE)
        self.assertIn("columns", groups)
        lines = supplies.logical_lines(text)
        self.assertIn("Xcontrol A B VDD_control VSS timing_control", lines)
        self.assertIn("Xcolumn0 A B VDD_columns VSS column_driver", lines)
        self.assertIn("Xsense0 A VDD_read VSS sense_amp", lines)
        self.assertIn("Cwire A VSS 10f", lines)
        # the inner level passes every group net on, at the end of its nodes
        core = next(line for line in lines if line.startswith("Xcore"))
        self.assertTrue(core.startswith("Xcore VDD VWL VSS A B VDD_array VDD_columns"))
        self.assertTrue(core.endswith("VDD_wordline search_core"))
        self.assertTrue(lines[1].startswith(".subckt search_core VDD VWL VSS A B VDD_array"))
        self.assertNotIn("other", text)

    def test_continuation_lines_are_joined(self):
        self.assertEqual(supplies.logical_lines("a\n+ b\nc"), ["a b", "c"])

    def test_unknown_block_or_missing_level_fails(self):
        with self.assertRaises(ValueError):
            supplies.split(CORE.replace("column_driver", "mystery_block"))
        with self.assertRaises(ValueError):
            supplies.split(".subckt other X VDD\n.ends\n")


if __name__ == "__main__":
    unittest.main()
