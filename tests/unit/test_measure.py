import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import outputs  # noqa: E402
import waves  # noqa: E402

NS = 1e-9


class Crossing(unittest.TestCase):
    time = np.linspace(0, 10 * NS, 1001)
    ramp = np.clip((time - 2 * NS) / (2 * NS), 0, 1)   # 0 to 1 from 2 ns to 4 ns

    def test_known_times(self):
        self.assertAlmostEqual(waves.crossing(self.time, self.ramp, 0.5, "rise") / NS, 3.0, places=6)
        self.assertAlmostEqual(waves.crossing(self.time, self.ramp, 0.25, "rise") / NS, 2.5, places=6)
        self.assertIsNone(waves.crossing(self.time, self.ramp, 0.5, "fall"))
        self.assertAlmostEqual(waves.crossing(self.time, 1 - self.ramp, 0.5, "fall") / NS, 3.0, places=6)

    def test_window(self):
        self.assertIsNone(waves.crossing(self.time, self.ramp, 0.5, "rise", start=3.5 * NS))
        self.assertIsNone(waves.crossing(self.time, self.ramp, 0.5, "rise", stop=2.9 * NS))

    def test_minimum_and_settling(self):
        dip = 1 - 0.3 * np.exp(-((self.time - 5 * NS) / NS) ** 2)
        self.assertAlmostEqual(waves.minimum(self.time, dip, 0, 10 * NS), 0.7, places=3)
        self.assertGreater(waves.minimum(self.time, dip, 0, 3 * NS), 0.9)
        done = waves.settled(self.time, self.ramp, 1.0, 0.1, 0, 10 * NS)
        self.assertAlmostEqual(done / NS, 3.8, places=6)

    def test_bad_direction(self):
        with self.assertRaises(ValueError):
            waves.crossing(self.time, self.ramp, 0.5, "up")


class Load(unittest.TestCase):
    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "w.txt"
            with self.assertRaises(ValueError):
                waves.load(path)
            path.write_text("time v(a)\n0 1\n1e-9 oops\n")
            with self.assertRaises(ValueError):
                waves.load(path)
            path.write_text("time v(a)\n0 1\n1e-9\n")
            with self.assertRaises(ValueError):
                waves.load(path)
            path.write_text("time v(a)\n0 1\n1e-9 2\n")
            self.assertEqual(list(waves.load(path)["a"]), [1.0, 2.0])


def search_case(cut_fall_ns, cut_n_rise_ns, trip_ns, match=None):
    """One search at 2.5 ns: rows 0 and 1 single-trit mismatches whose sense
    nodes fall through the trip point at trip_ns, row 2 a full match that
    droops to 0.9 V at 3 ns; VDD 1.2 V."""
    vdd = 1.2
    time = np.linspace(0, 7.5 * NS, 7501)

    def edge(at, rising):
        step = np.clip((time - at * NS) / (0.1 * NS) + 0.5, 0, 1)
        return vdd * (step if rising else 1 - step)

    data = {"time": time, "clk": edge(2.5, True), "cut": edge(cut_fall_ns, False),
            "cut_n": edge(cut_n_rise_ns, True)}
    expected = [1] * 16
    mismatches = [0] * 16
    for row in range(16):
        data[f"ml{row}"] = np.full_like(time, vdd)
        data[f"sn{row}"] = np.full_like(time, vdd)
        data[f"match{row}"] = np.full_like(time, vdd)
    for row, at in ((0, trip_ns[0]), (1, trip_ns[1])):
        # falls at 1 V/ns, through 0.9 V at the given time
        level = np.clip(vdd - (time - (at - 0.3) * NS) / NS * 1.0, 0, vdd)
        level[time < (at - 0.3) * NS] = vdd
        data[f"sn{row}"] = level
        data[f"ml{row}"] = level
        data[f"match{row}"] = edge(cut_fall_ns + 0.3, False)
        expected[row], mismatches[row] = 0, 1
    data["ml2"] = vdd - 0.3 * np.exp(-((time - 3 * NS) / (0.2 * NS)) ** 2)
    schedule = {"period_ns": 5.0, "operations": [
        {"kind": "search", "tag": "t", "edge_ns": 2.5, "match": match or expected, "mismatches": mismatches}]}
    return outputs.evaluate(schedule, data, vdd, 0.9)


class Evaluate(unittest.TestCase):
    def test_margin_to_earlier_cut_edge(self):
        result = search_case(3.6, 3.5, (3.0, 3.1))
        self.assertAlmostEqual(result["margin_ps"], 400, delta=2)
        result = search_case(3.5, 3.6, (3.0, 3.1))
        self.assertAlmostEqual(result["margin_ps"], 400, delta=2)

    def test_slowest_mismatch_in_both_orders(self):
        self.assertAlmostEqual(search_case(3.5, 3.5, (3.2, 3.0))["margin_ps"], 300, delta=2)
        self.assertAlmostEqual(search_case(3.5, 3.5, (3.0, 3.2))["margin_ps"], 300, delta=2)

    def test_match_level_held_to_later_cut_edge(self):
        # the droop bottoms at 3 ns: seen when isolation ends after it, missed when before
        self.assertAlmostEqual(search_case(2.7, 3.5, (2.6, 2.6))["match_ml_v"], 0.9, delta=0.005)
        self.assertGreater(search_case(2.7, 2.7, (2.6, 2.6))["match_ml_v"], 1.0)

    def test_errors_and_delay(self):
        result = search_case(3.5, 3.5, (3.0, 3.1))
        self.assertEqual(result["errors"], 0)
        # MATCH of rows 0 and 1 falls through 10% of VDD near 3.84 ns, 1.34 ns after the edge
        self.assertAlmostEqual(result["delay_ns"], 1.34, delta=0.01)
        wrong = search_case(3.5, 3.5, (3.0, 3.1), match=[1] * 16)
        self.assertEqual(wrong["errors"], 2)

    def test_missing_vector_fails(self):
        with self.assertRaises(ValueError):
            outputs.evaluate({"period_ns": 5.0, "operations": [
                {"kind": "search", "tag": "t", "edge_ns": 2.5, "match": [1] * 16, "mismatches": [0] * 16}]},
                {"time": np.array([0.0, 1.0])}, 1.2, 0.9)


if __name__ == "__main__":
    unittest.main()
