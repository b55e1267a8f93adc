"""Model parameters from the waveforms of the block runs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import waves as w  # noqa: E402

NS = 1e-9
SEARCH_EDGE_S = 7.5 * NS
TRIM_START_S = 1.4 * NS


def _crossing(waves, name, level, direction, start, stop):
    time = w.vector(waves, "time")
    found = w.crossing(time, w.vector(waves, name), level, direction, start, stop)
    if found is None:
        raise ValueError(f"{name} never {direction}s through {level:.3f} V between "
                         f"{start / NS:.2f} and {stop / NS:.2f} ns")
    return found


def path_times(waves, vdd, trip_v):
    """Stage times of the replica chain in the search cycle of the path run."""
    half = vdd / 2
    start, stop = SEARCH_EDGE_S - 0.3 * NS, SEARCH_EDGE_S + 4.9 * NS
    clock = _crossing(waves, "clk", half, "rise", start, stop)
    line = _crossing(waves, "rsl", half, "fall", clock, stop)
    match_line = _crossing(waves, "xreplica.ml", trip_v, "fall", line, stop)
    fire = _crossing(waves, "fire", half, "rise", match_line, stop)
    done = _crossing(waves, "done", half, "rise", fire, stop)
    cut_fall = _crossing(waves, "cut", half, "fall", fire, stop)
    cut_rise = _crossing(waves, "cut_n", half, "rise", fire, stop)
    early, late = min(cut_fall, cut_rise), max(cut_fall, cut_rise)
    time = w.vector(waves, "time")
    settled = w.settled(time, w.vector(waves, "match"), 0.0, 0.1 * vdd, late, stop)
    if settled is None or settled <= late and w.value_at(time, w.vector(waves, "match"), late) > 0.1 * vdd:
        raise ValueError("MATCH did not settle low after the cut-off")
    return {
        "clock_to_line_s": line - clock,
        "replica_fall_s": match_line - line,
        "sense_s": fire - match_line,
        "trim_s": done - fire,
        "cut_s": late - done,
        "cut_early_s": early - done,
        "cut_to_match_s": settled - late,
        "replica_line_v": _mean(time, w.vector(waves, "rsl"), line, match_line),
        "delay_s": settled - clock,
    }


def _mean(time, values, start, stop):
    """Time average of values from start to stop."""
    if stop <= start:
        raise ValueError("empty interval")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def trim_ends(waves, vdd):
    """FIRE-to-DONE delays of the side instances at codes 0 and 7, with and
    without EARLY; the step and the guard at both ends of the code range."""
    half = vdd / 2
    start, stop = TRIM_START_S, TRIM_START_S + 2.6 * NS
    delay = {}
    for name in ("c0e0", "c7e0", "c0e1", "c7e1"):
        fire = _crossing(waves, f"in_{name}", half, "rise", start, stop)
        delay[name] = _crossing(waves, f"out_{name}", half, "rise", fire, stop) - fire
    step = (delay["c7e0"] - delay["c0e0"]) / 7
    if step <= 0:
        raise ValueError("trim delay does not grow with the code")
    return {"trim_step_s": step,
            "guard_low_s": delay["c0e0"] - delay["c0e1"],
            "guard_high_s": delay["c7e0"] - delay["c7e1"],
            "trim_delays_s": delay}


def match_line_capacitance(waves, trip_v, pull_a, start_s=2.1 * NS):
    """C = I dt / dV of the match line pulled by a known current, from its
    level at start_s down to the trip point."""
    time = w.vector(waves, "time")
    line = w.vector(waves, "xrow.ml")
    begin = w.value_at(time, line, start_s)
    if begin <= trip_v:
        raise ValueError("match line already below the trip point when the pull starts")
    reached = _crossing(waves, "xrow.ml", trip_v, "fall", start_s, time[-1])
    return pull_a * (reached - start_s) / (begin - trip_v)


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def cell_figures(waves, vdd, trip_v):
    """Storage capacitance, stored high, compare current and its slope, and
    the leakage of the stored high with its bit line low."""
    time = w.vector(waves, "time")
    stored = w.vector(waves, "xcell.sb1")

    # charge drawn by the bit-line step, wordline high against wordline low
    drawn = -charge(time, w.vector(waves, "i(vbit)"), 0.95 * NS, 2.4 * NS)
    reference = -charge(time, w.vector(waves, "i(vrefbit)"), 0.95 * NS, 2.4 * NS)
    swing = w.value_at(time, stored, 2.4 * NS) - w.value_at(time, stored, 0.95 * NS)
    if swing < 0.5 * vdd:
        raise ValueError(f"storage node swung only {swing:.3f} V in the write")
    storage = (drawn - reference) / swing

    # compare current over the match line's swing from VDD to the trip point
    match_line = w.vector(waves, "mlc")
    current = -w.vector(waves, "i(vmlc)")
    sweep = (time >= 4.5 * NS) & (time <= 6.5 * NS) & (match_line >= trip_v) & (match_line <= vdd)
    if np.count_nonzero(sweep) < 5:
        raise ValueError("too few points in the compare-current sweep")
    compare = float(np.mean(current[sweep]))
    low = w.value_at(time, current, 6.95 * NS)
    raised = w.value_at(time, current, 7.45 * NS)
    slope = (low - raised) / 0.05
    if compare <= 0 or slope <= 0:
        raise ValueError("compare device does not conduct against key 0")

    # leakage: the stored high's slope over the hold with the bit line low
    hold = (time >= 10 * NS) & (time <= time[-1])
    if np.count_nonzero(hold) < 5:
        raise ValueError("no hold in the cell run")
    rate = -np.polyfit(time[hold], stored[hold], 1)[0]
    return {"storage_f": storage,
            "stored_high_v": w.value_at(time, stored, 3.45 * NS),
            "stored_search_v": w.value_at(time, stored, 4.4 * NS),
            "compare_a": compare,
            "compare_slope_a_per_v": slope,
            "leakage_a": max(float(rate), 0.0) * storage}


def column_figures(waves, vdd, trip_v, cells=14, edge_s=3.0 * NS):
    """The slowest single-trit line (15 rows discharging into one line), the
    full-match droop beside sneak rows on the held line, and the current that
    each sneak cell draws from the held line."""
    time = w.vector(waves, "time")
    stop = time[-1]
    half = vdd / 2
    line = _crossing(waves, "bit_a", half, "fall", edge_s, stop)
    single = _crossing(waves, "mla0", trip_v, "fall", line, stop)
    single_line = _mean(time, w.vector(waves, "bit_a"), line, single)

    spread_line = _crossing(waves, "bit_b", half, "fall", edge_s, stop)
    droop = w.crossing(time, w.vector(waves, "mlf"), trip_v, "fall", spread_line, stop)
    bounded = droop is None
    if bounded:
        droop = stop
    held_cell = _mean(time, w.vector(waves, "i(vsneak)"), spread_line + 0.2 * NS, spread_line + 1.0 * NS) / cells
    if held_cell <= 0:
        raise ValueError("no sneak current from the held line")
    return {"single_line_v": single_line,
            "single_fall_s": single - line,
            "droop_s": droop - spread_line,
            "droop_bounded": bounded,
            "held_cell_a": held_cell}
