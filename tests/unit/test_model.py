import json
import math
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import fit  # noqa: E402
import parameters  # noqa: E402
import search  # noqa: E402
import windows  # noqa: E402

NS = 1e-9
PS = 1e-12


def example(corner="tt"):
    """Round numbers near the tt block runs."""
    return search.Parameters(
        corner=corner, vdd=1.2, temp_c=27.0, trip_v=0.75, match_line_f=40e-15, storage_f=3e-15,
        stored_high_v=1.1, stored_search_v=1.0, replica_line_v=0.2, single_line_v=0.25,
        compare_a=30e-6, compare_slope_a_per_v=200e-6, leakage_a=0.3e-12,
        clock_to_line_s=300 * PS, sense_s=300 * PS, trim_s=500 * PS, trim_code=4, trim_step_s=25 * PS,
        guard_low_s=160 * PS, guard_high_s=80 * PS, cut_s=100 * PS, cut_early_s=60 * PS,
        cut_to_match_s=240 * PS, droop_s=3 * NS, held_cell_a=35e-6)


class Discharge(unittest.TestCase):
    def test_known_fall(self):
        # 40 fF from 1.2 V to 0.75 V at 30 uA: 600 ps, and 300 ps through the
        # replica's two compare paths
        self.assertAlmostEqual(search.match_line_fall(40e-15, 1.2, 0.75, 30e-6) / PS, 600.0, places=6)
        self.assertAlmostEqual(search.replica_fall(example()) / PS, 300.0, places=6)

    def test_higher_line_is_slower(self):
        p = example()
        # 50 mV higher line at 200 uA/V: 20 uA, so 40 fF x 0.45 V / 20 uA = 900 ps
        self.assertAlmostEqual(search.compare_current(p, 0.25) / 1e-6, 20.0, places=6)
        self.assertAlmostEqual(search.single_trit_fall(p) / PS, 900.0, places=6)
        lower = replace(p, single_line_v=0.15)
        self.assertLess(search.single_trit_fall(lower), search.single_trit_fall(p))

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            search.match_line_fall(40e-15, 1.2, 0.75, 0.0)
        with self.assertRaises(ValueError):
            search.match_line_fall(40e-15, 1.2, 1.3, 30e-6)


class Delay(unittest.TestCase):
    def test_sum_of_stages(self):
        # 300 line + 300 replica fall + 300 sense + 500 trim + 100 cut + 240 latch
        self.assertAlmostEqual(search.search_delay(example(), 4) / PS, 1740.0, places=6)
        self.assertAlmostEqual(search.search_delay(example(), 7) / PS, 1815.0, places=6)

    def test_trim_and_guard(self):
        p = example()
        self.assertAlmostEqual(search.trim_delay(p, 0) / PS, 400.0, places=6)
        self.assertAlmostEqual(search.trim_delay(p, 0, early=True) / PS, 240.0, places=6)
        self.assertAlmostEqual(search.trim_delay(p, 7, early=True) / PS, 575.0 - 80.0, places=6)
        with self.assertRaises(ValueError):
            search.trim_delay(p, 8)


class Margin(unittest.TestCase):
    def test_known_margin(self):
        p = example()
        # cut early edge 300+300+300+500+60 = 1460, single crossing 300+900 = 1200
        self.assertAlmostEqual(search.margin(p, 4) / PS, 260.0, places=6)
        self.assertAlmostEqual(search.margin(p, 4, offset_s=100 * PS) / PS, 160.0, places=6)
        self.assertAlmostEqual(search.margin(p, 4, early=True) / PS, 260.0 - 160 + 80 * 4 / 7, places=6)

    def test_spread_grows_with_slope(self):
        p = example()
        self.assertGreater(search.crossing_spread(replace(p, compare_slope_a_per_v=400e-6)),
                           search.crossing_spread(p))
        self.assertGreater(search.crossing_spread(p), 0)

    def test_trim_map_edges(self):
        p = example()
        self.assertEqual(search.map_text(search.trim_map(p)), "PPPPPPPP")
        # a slow single-trit line closes the low codes
        slow = replace(p, single_line_v=0.26)
        self.assertEqual(search.map_text(search.trim_map(slow)), "...PPPPP")
        # an early droop closes the high codes
        # the late edge at code 3 is at 1475 ps, the window top at 1490 ps
        drooping = replace(p, droop_s=1.19 * NS)
        self.assertEqual(search.map_text(search.trim_map(drooping)), "PPPP....")


class Storage(unittest.TestCase):
    def test_kt_over_c(self):
        # kT/C at 300.15 K on 3 fF: 1.1756 mV
        self.assertAlmostEqual(search.kt_over_c_v(example()) * 1e3, 1.1756, places=3)

    def test_retention_scales_with_leakage(self):
        p = example()
        once = search.retention(p)
        twice = search.retention(replace(p, leakage_a=2 * p.leakage_a))
        self.assertAlmostEqual(once / twice, 2.0, places=6)
        self.assertEqual(search.retention(replace(p, leakage_a=0.0)), math.inf)


class Energy(unittest.TestCase):
    def test_known_energy(self):
        p = example()
        # one row, one trit: 525 uA held in series with 30 uA pulled, from the
        # fall at 900 ps to DONE at 1400 ps, at 1.2 V
        expected = 1 / (1 / 525e-6 + 1 / 30e-6) * (1400 - 900) * PS * 1.2
        self.assertAlmostEqual(search.keeper_energy(p, [1]) / expected, 1.0, places=6)
        self.assertEqual(search.keeper_energy(p, [0, 16]), 0.0)
        # eight trits: 280 uA held against 240 uA pulled
        self.assertAlmostEqual(search.row_current(p, 8) / 1e-6, 280 * 240 / 520, places=6)
        self.assertGreater(search.keeper_energy(p, [1, 2]), search.keeper_energy(p, [1]))
        with self.assertRaises(ValueError):
            search.keeper_energy(p, [17])


class ParameterFiles(unittest.TestCase):
    def test_garbled_entries_fail(self):
        values = example().to_dict()
        self.assertEqual(search.Parameters.from_dict(values), example())
        for broken in ({**values, "compare_a": "fast"}, {**values, "compare_a": float("nan")},
                       {k: v for k, v in values.items() if k != "sense_s"}, {**values, "extra": 1.0},
                       {**values, "corner": ""}, {**values, "trip_v": True}):
            with self.assertRaises(ValueError):
                search.Parameters.from_dict(broken)

    def test_collect_load_and_windows(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            runs = []
            for name in parameters.CORNERS:
                run = folder / f"{name}.json"
                run.write_text(json.dumps(example(name).to_dict()))
                runs.append(run)
            target = folder / "parameters.json"
            with self.assertRaises(ValueError):
                parameters.collect(runs[:-1], target)
            with self.assertRaises(ValueError):
                parameters.collect(runs + runs[:1], target)
            parameters.collect(runs, target)
            self.assertIn("make model-parameters", json.loads(target.read_text())["generated"])
            self.assertEqual(windows.lines(target)[1], "ss_cold PPPPPPPP")

            data = json.loads(target.read_text())
            del data["corners"]["fs_hot"]
            target.write_text(json.dumps(data))
            with self.assertRaises(ValueError):
                parameters.load(target)
            target.write_text("{not json")
            with self.assertRaises(ValueError):
                parameters.load(target)
            with self.assertRaises(ValueError):
                parameters.load(folder / "missing.json")


def path_waves(vdd=1.2, trip=0.75, match_settles=True):
    """A search edge at 7.5 ns and the replica chain after it, every stage
    100 ps apart but the match line (600 ps) and the trim (500 ps)."""
    time = np.linspace(0, 12.5 * NS, 25001)

    def step(at, rising, width=20e-12):
        level = np.clip((time - at) / width + 0.5, 0, 1)
        return vdd * (level if rising else 1 - level)

    waves = {"time": time, "clk": step(7.5 * NS, True), "rsl": np.maximum(step(7.6 * NS, False), 0.2)}
    line = vdd - (vdd - trip) * np.clip((time - 7.6 * NS) / (600e-12), 0, None)
    waves["xreplica.ml"] = np.maximum(line, 0.3)
    waves["fire"] = step(8.3 * NS, True)
    waves["done"] = step(8.8 * NS, True)
    waves["cut"] = step(8.9 * NS, False)
    waves["cut_n"] = step(8.95 * NS, True)
    waves["match"] = step(9.2 * NS, False) if match_settles else np.full_like(time, vdd)
    return waves


class PathMeasures(unittest.TestCase):
    def test_stage_times(self):
        times = fit.path_times(path_waves(), 1.2, 0.75)
        self.assertAlmostEqual(times["clock_to_line_s"] / PS, 100.0, delta=1)
        self.assertAlmostEqual(times["replica_fall_s"] / PS, 600.0, delta=1)
        self.assertAlmostEqual(times["sense_s"] / PS, 100.0, delta=1)
        self.assertAlmostEqual(times["trim_s"] / PS, 500.0, delta=1)
        # the later of CUT and CUT_N ends the cut-off, in either order
        self.assertAlmostEqual(times["cut_s"] / PS, 150.0, delta=1)
        self.assertAlmostEqual(times["cut_early_s"] / PS, 100.0, delta=1)
        swapped = path_waves()
        swapped["cut"] = path_waves()["cut"]
        swapped["cut"] = 1.2 - np.clip((swapped["time"] - 8.95 * NS) / 20e-12 + 0.5, 0, 1) * 1.2
        swapped["cut_n"] = np.clip((swapped["time"] - 8.9 * NS) / 20e-12 + 0.5, 0, 1) * 1.2
        times = fit.path_times(swapped, 1.2, 0.75)
        self.assertAlmostEqual(times["cut_s"] / PS, 150.0, delta=1)
        self.assertAlmostEqual(times["cut_early_s"] / PS, 100.0, delta=1)

    def test_missing_edges_fail(self):
        waves = path_waves()
        waves["fire"] = np.zeros_like(waves["time"])
        with self.assertRaises(ValueError):
            fit.path_times(waves, 1.2, 0.75)
        with self.assertRaises(ValueError):
            fit.path_times(path_waves(match_settles=False), 1.2, 0.75)
        waves = path_waves()
        del waves["rsl"]
        with self.assertRaises(ValueError):
            fit.path_times(waves, 1.2, 0.75)


class CapacitanceMeasure(unittest.TestCase):
    def test_known_capacitance(self):
        # 20 uA into 40 fF: 0.5 V/ns from 1.2 V after 2.1 ns
        time = np.linspace(0, 5 * NS, 5001)
        line = 1.2 - 0.5e9 * np.clip(time - 2.1 * NS, 0, None)
        capacitance = fit.match_line_capacitance({"time": time, "xrow.ml": line}, 0.75, 20e-6)
        self.assertAlmostEqual(capacitance / 1e-15, 40.0, places=3)
        with self.assertRaises(ValueError):
            fit.match_line_capacitance({"time": time, "xrow.ml": np.full_like(time, 1.2)}, 0.75, 20e-6)


if __name__ == "__main__":
    unittest.main()
