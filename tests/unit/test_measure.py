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


def search_case(cut_fall_ns, cut_n_rise_ns, trip_ns, match=None, lines=False, droop_v=0.3, sense=None):
    """One search at 2.5 ns: rows 0 and 1 single-trit mismatches whose sense
    nodes fall through the trip point at trip_ns, row 2 a full match that
    droops to 0.9 V at 3 ns; VDD 1.2 V. sense = (own_ns, miss_ns, close_ns)
    adds the first stage outputs of rows 0 and 1 rising through VDD/2 at
    own_ns, their MISS rising through VDD/2 at miss_ns (None: never) and PRE_N
    falling through VDD/2 at close_ns; a fourth entry resets MISS through
    VDD/2 at that time."""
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
    data["ml2"] = vdd - droop_v * np.exp(-((time - 3 * NS) / (0.2 * NS)) ** 2)
    if sense:
        own_ns, miss_ns, close_ns = sense[:3]
        reset_ns = sense[3] if len(sense) > 3 else None
        for row in range(16):
            data[f"detect{row}"] = np.zeros_like(time)
            data[f"miss{row}"] = np.zeros_like(time)
        for row in (0, 1):
            if own_ns[row] is not None:
                data[f"detect{row}"] = edge(own_ns[row], True)
            if miss_ns[row] is not None:
                data[f"miss{row}"] = edge(miss_ns[row], True)
                if reset_ns is not None:
                    data[f"miss{row}"] = np.minimum(data[f"miss{row}"], edge(reset_ns, False))
        data["pre_n"] = edge(close_ns, False)
    operation = {"kind": "search", "tag": "t", "edge_ns": 2.5, "match": match or expected, "mismatches": mismatches}
    if lines:
        # key 0 in column 0, X elsewhere: BIT0 falls through 0.6 V at 2.8 ns, the
        # held NBIT5 sags to 1.0 V at 3 ns, every other line stays at VDD
        operation["key"] = "X" * 15 + "0"
        for column in range(16):
            data[f"bit{column}"] = np.full_like(time, vdd)
            data[f"nbit{column}"] = np.full_like(time, vdd)
        data["bit0"] = np.clip(vdd - (time - 2.3 * NS) / NS * 1.2, 0, vdd)
        data["nbit5"] = vdd - 0.2 * np.exp(-((time - 3 * NS) / (0.2 * NS)) ** 2)
    schedule = {"period_ns": 5.0, "operations": [operation]}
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

    def test_stage_times(self):
        result = search_case(3.5, 3.6, (3.0, 3.2), lines=True)
        self.assertAlmostEqual(result["clock_to_line_ps"], 300, delta=3)
        self.assertAlmostEqual(result["line_to_trip_ps"], 400, delta=3)
        self.assertAlmostEqual(result["trip_to_cut_ps"], 300, delta=3)
        # MATCH of rows 0 and 1 settles at 3.84 ns, 340 ps after the earlier cut edge
        self.assertAlmostEqual(result["cut_to_match_ps"], 340, delta=10)
        self.assertAlmostEqual(result["held_sag_v"], 0.2, delta=0.005)

    def test_window_only_bounded_when_the_floor_is_not_reached(self):
        open_window = search_case(3.5, 3.5, (3.0, 3.1), lines=True)
        self.assertIsNone(open_window["window_ps"])
        # from the slowest crossing at 3.1 ns to the sample point 0.2 ns before the next edge
        self.assertAlmostEqual(open_window["window_min_ps"], 4200, delta=3)
        # a droop to 0.7 V crosses 0.8 V at 2.906 ns, 0.094 ns before its bottom at 3 ns
        closed = search_case(3.5, 3.5, (2.6, 2.6), lines=True, droop_v=0.5)
        self.assertAlmostEqual(closed["window_ps"], 305.5, delta=1)

    def test_lines_that_never_fall_give_no_line_times(self):
        flat = np.full(3, 1.2)
        waves_ = {"time": np.array([0.0, 1e-9, 2e-9]), **{f"{n}{c}": flat for n in ("bit", "nbit") for c in range(16)}}
        stages = outputs.stage_times(waves_, 1.2, {"key": "0" * 16}, 0, 1e-9, 1.5e-9, 1.8e-9, [], 2e-9)
        self.assertNotIn("clock_to_line_ps", stages)
        self.assertAlmostEqual(stages["trip_to_cut_ps"], 500, delta=1)

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            outputs.stage_times({"time": np.array([0.0, 1.0])}, 1.2, {"key": "0" * 16}, 0, 0, 0, 0, [], 1.0)

    def test_own_margin_to_the_slowest_switch_in_both_orders(self):
        for own in ((3.0, 3.3), (3.3, 3.0)):
            result = search_case(3.5, 3.6, (3.0, 3.1), sense=(own, (3.2, 3.4), 3.9))
            self.assertAlmostEqual(result["own_margin_ps"], 200, delta=2)
        # a row that never switches counts from the sample point, 7.3 ns
        never = search_case(3.5, 3.5, (3.0, 3.1), sense=((3.0, None), (3.2, 3.4), 3.9))
        self.assertAlmostEqual(never["own_margin_ps"], -3800, delta=2)

    def test_miss_lead_to_the_latest_miss_in_both_orders(self):
        # MISS is within 10% of VDD 40 ps after its mid-point with a 100 ps edge
        for miss, latest in (((3.2, 3.4), 1), ((3.4, 3.2), 0)):
            result = search_case(3.5, 3.5, (3.0, 3.1), sense=((3.0, 3.1), miss, 3.9))
            self.assertAlmostEqual(result["miss_lead_ps"], 460, delta=2)
            self.assertIn(f"(row {latest})", result["leads"][0])
        late = search_case(3.5, 3.5, (3.0, 3.1), sense=((3.0, 3.1), (3.2, 4.1), 3.9))
        self.assertAlmostEqual(late["miss_lead_ps"], -240, delta=2)
        never = search_case(3.5, 3.5, (3.0, 3.1), sense=((3.0, 3.1), (3.2, None), 3.9))
        self.assertAlmostEqual(never["miss_lead_ps"], -3400, delta=2)

    def test_miss_reset_after_the_latch_closes_keeps_its_lead(self):
        reset = search_case(3.5, 3.5, (3.0, 3.1), sense=((3.0, 3.1), (3.2, 3.4), 3.9, 4.2))
        self.assertAlmostEqual(reset["miss_lead_ps"], 460, delta=2)
        early = search_case(3.5, 3.5, (3.0, 3.1), sense=((3.0, 3.1), (3.2, 3.4), 3.9, 3.7))
        self.assertLess(early["miss_lead_ps"], -1000)

    def test_no_sense_vectors_give_no_sense_figures(self):
        result = search_case(3.5, 3.5, (3.0, 3.1))
        self.assertIsNone(result["own_margin_ps"])
        self.assertIsNone(result["miss_lead_ps"])

    def test_missing_sense_vector_fails(self):
        schedule = {"period_ns": 5.0, "operations": [
            {"kind": "search", "tag": "t", "edge_ns": 2.5, "match": [0, 0] + [1] * 14, "mismatches": [1, 1] + [0] * 14}]}
        time = np.linspace(0, 7.5 * NS, 751)
        flat = np.full_like(time, 1.2)
        base = {"time": time, "clk": np.clip((time - 2.45 * NS) / (0.1 * NS), 0, 1) * 1.2,
                "cut": 1.2 - np.clip((time - 3.45 * NS) / (0.1 * NS), 0, 1) * 1.2,
                "cut_n": np.clip((time - 3.45 * NS) / (0.1 * NS), 0, 1) * 1.2,
                **{f"match{r}": flat for r in range(16)}, **{f"miss{r}": flat for r in range(16)},
                **{f"sn{r}": flat for r in range(16)}, **{f"ml{r}": flat for r in range(16)}}
        # MISS saved without PRE_N, and row 1's first stage output missing
        with self.assertRaises(ValueError):
            outputs.evaluate(schedule, base, 1.2, 0.9)
        with self.assertRaises(ValueError):
            outputs.evaluate(schedule, {**base, "pre_n": flat, "detect0": flat}, 1.2, 0.9)

    def test_missing_vector_fails(self):
        with self.assertRaises(ValueError):
            outputs.evaluate({"period_ns": 5.0, "operations": [
                {"kind": "search", "tag": "t", "edge_ns": 2.5, "match": [1] * 16, "mismatches": [0] * 16}]},
                {"time": np.array([0.0, 1.0])}, 1.2, 0.9)


if __name__ == "__main__":
    unittest.main()
