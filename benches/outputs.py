"""Search and read results of a macro run against the model's expectations,
with the delay, cut-off margin and match-line level of each search."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves as w  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import ternary  # noqa: E402

ROWS = 16
SAMPLE_BEFORE_EDGE_NS = 0.2
FULL_MATCH_FLOOR_V = 0.8
STROBE_LEAD_NS = 0.05
NS = 1e-9
STAGES = ("clock_to_line_ps", "line_to_trip_ps", "trip_to_cut_ps", "cut_to_match_ps", "window_ps",
          "window_min_ps", "held_sag_v")


def cut_times(waves, vdd, start, stop):
    """Earlier and later of the CUT fall and CUT_N rise through VDD/2 at the
    match_sense pins. Isolation needs both devices of the gate off, so the
    margin ends at the earlier and the match level is held to the later."""
    time = w.vector(waves, "time")
    fall = w.crossing(time, w.vector(waves, "cut"), vdd / 2, "fall", start, stop)
    rise = w.crossing(time, w.vector(waves, "cut_n"), vdd / 2, "rise", start, stop)
    if fall is None or rise is None:
        return None, None
    return min(fall, rise), max(fall, rise)


def evaluate(schedule, waves, vdd, trip_v=None, select=None):
    """Errors over every operation, or those that select(operation) accepts;
    op_errors holds the wrong outputs of each search and read by index."""
    time = w.vector(waves, "time")
    clock = w.vector(waves, "clk")
    period = schedule["period_ns"] * NS
    result = {"errors": 0, "read_errors": 0, "searches": 0, "reads": 0,
              "delay_ns": None, "margin_ps": None, "match_ml_v": None, "own_margin_ps": None,
              "miss_lead_ps": None, "misses": [], "leads": [], "op_errors": {}}
    result.update(dict.fromkeys(STAGES))

    for index, operation in enumerate(schedule["operations"]):
        if select is not None and not select(operation):
            continue
        if operation["kind"] not in ("search", "read"):
            continue
        errors_before = result["errors"] + result["read_errors"]
        edge = operation["edge_ns"] * NS
        sample = edge + period - SAMPLE_BEFORE_EDGE_NS * NS
        kind = operation["kind"]

        if kind == "read":
            result["reads"] += 1
            for column, (q, qm) in enumerate(operation["data"]):
                got = (w.value_at(time, w.vector(waves, f"q{column}"), sample) > vdd / 2,
                       w.value_at(time, w.vector(waves, f"qm{column}"), sample) > vdd / 2)
                if got != (bool(q), bool(qm)):
                    result["read_errors"] += 1
                    result["misses"].append(f"read {index} row {operation['row']} column {column}: "
                                            f"Q QM {int(got[0])}{int(got[1])}, expected {q}{qm}")
            result["op_errors"][index] = result["read_errors"] + result["errors"] - errors_before
            continue

        result["searches"] += 1
        for row in range(ROWS):
            got = w.value_at(time, w.vector(waves, f"match{row}"), sample) > vdd / 2
            if got != bool(operation["match"][row]):
                result["errors"] += 1
                result["misses"].append(f"search {index} ({operation['tag']}) row {row}: "
                                        f"MATCH {int(got)}, expected {operation['match'][row]}")
        result["op_errors"][index] = result["errors"] + result["read_errors"] - errors_before

        clock_edge = w.crossing(time, clock, vdd / 2, "rise", edge - 0.5 * NS, edge + 0.5 * NS)
        if clock_edge is None:
            raise ValueError(f"search {index}: no clock edge")
        early, late = cut_times(waves, vdd, clock_edge, clock_edge + period)

        # delay: last MATCH settled within 10% of its final level, never before the cut-off
        if early is not None:
            last = late
            for row in range(ROWS):
                values = w.vector(waves, f"match{row}")
                final = vdd if operation["match"][row] else 0.0
                done = w.settled(time, values, final, 0.1 * vdd, clock_edge, sample)
                last = max(last, done if done is not None else sample)
            delay = (last - clock_edge) / NS
            result["delay_ns"] = delay if result["delay_ns"] is None else max(result["delay_ns"], delay)

        if early is not None and "miss0" in waves:
            lead = miss_lead(waves, vdd, operation, clock_edge, early, sample)
            if lead is not None:
                keep_lowest(result, "miss_lead_ps", lead[0])
                result["leads"].append(f"search {index} ({operation['tag']}): the last MISS (row {lead[1]}) "
                                       f"settles {lead[0]:.1f} ps before the match latches close")

        # margin and match level where the search has a single-trit mismatch
        if trip_v is None or "sn0" not in waves:
            continue
        singles = [r for r in range(ROWS) if operation["mismatches"][r] == 1]
        fulls = [r for r in range(ROWS) if operation["match"][r]]
        if not singles:
            continue
        own = "detect0" in waves
        if early is None:
            margin = -period / NS * 1e3
            if own:
                keep_lowest(result, "own_margin_ps", margin)
        else:
            if own:
                keep_lowest(result, "own_margin_ps", own_margin(waves, vdd, singles, clock_edge, early, sample))
            slowest = clock_edge
            for row in singles:
                crossed = w.crossing(time, w.vector(waves, f"sn{row}"), trip_v, "fall", clock_edge, sample)
                if crossed is None:
                    crossed = w.crossing(time, w.vector(waves, f"ml{row}"), trip_v, "fall", clock_edge, sample)
                slowest = max(slowest, crossed if crossed is not None else sample)
            margin = (early - slowest) / NS * 1e3
        keep_lowest(result, "margin_ps", margin)
        stop = late if late is not None else sample
        for row in fulls:
            level = w.minimum(time, w.vector(waves, f"ml{row}"), clock_edge, stop)
            keep_lowest(result, "match_ml_v", level)
        if "bit0" in waves and early is not None:
            stages = stage_times(waves, vdd, operation, clock_edge, slowest, early, last, fulls, sample)
            worst(result, stages)
    return result


def keep_lowest(result, name, value):
    if value is not None:
        result[name] = value if result[name] is None else min(result[name], value)


def own_margin(waves, vdd, singles, clock_edge, cut, sample):
    """Cut-off margin in ps against each single-trit row's own threshold: the
    moment its first sense stage output (detect) rises through VDD/2, which
    is when its sense node passes that stage's own switching point, mismatch
    included. A row that never switches counts from the sample point."""
    time = w.vector(waves, "time")
    slowest = clock_edge
    for row in singles:
        switched = w.crossing(time, w.vector(waves, f"detect{row}"), vdd / 2, "rise", clock_edge, sample)
        slowest = max(slowest, switched if switched is not None else sample)
    return (cut - slowest) / NS * 1e3


def miss_lead(waves, vdd, operation, clock_edge, cut, sample):
    """Least time in ps from a mismatching row's MISS settling within 10% of
    VDD to the match latches closing, which is PRE_N falling through VDD/2
    after the cut-off, with that row. MISS only has to stay there until the
    latch closes, since the precharge resets it afterwards. A MISS not yet
    settled at the close counts from its later rise through 0.9 VDD, or from
    the sample point, and so does a latch that never closes. None where
    every row matches."""
    time = w.vector(waves, "time")
    close = w.crossing(time, w.vector(waves, "pre_n"), vdd / 2, "fall", cut, sample)
    close = sample if close is None else close
    leads = []
    for row in range(ROWS):
        if operation["match"][row]:
            continue
        miss = w.vector(waves, f"miss{row}")
        settled = w.settled(time, miss, vdd, 0.1 * vdd, clock_edge, close)
        if settled is None:
            settled = w.crossing(time, miss, 0.9 * vdd, "rise", close, sample)
        leads.append(((close - (sample if settled is None else settled)) / NS * 1e3, row))
    return min(leads) if leads else None


def stage_times(waves, vdd, operation, clock_edge, slowest, early, settled_at, fulls, sample):
    """Where the time of one search goes, from the clock edge to the last
    settled MATCH, and how close the full-match lines came to the floor.

    The pulled line is the first line of the key to cross VDD/2; where none
    does, the search has no line times. The window
    runs from the slowest single-trit crossing to the first full-match line
    through FULL_MATCH_FLOOR_V; where none gets there before the next edge
    the window is only bounded below, by the time to the sample point."""
    time = w.vector(waves, "time")
    pulled, held = [], []
    for column, (bit, nbit) in enumerate(ternary.lines(operation["key"])):
        (held if bit else pulled).append(f"bit{column}")
        (held if nbit else pulled).append(f"nbit{column}")
    falls = [w.crossing(time, w.vector(waves, line), vdd / 2, "fall", clock_edge, sample) for line in pulled]
    falls = [t for t in falls if t is not None]
    line_fall = min(falls) if falls else None

    floor = [w.crossing(time, w.vector(waves, f"ml{row}"), FULL_MATCH_FLOOR_V, "fall", clock_edge, sample)
             for row in fulls]
    floor = [t for t in floor if t is not None]
    sags = [vdd - w.minimum(time, w.vector(waves, line), clock_edge, early) for line in held]
    if pulled and line_fall is None:
        # a search whose lines never fell has no line times; its wrong outputs count as errors
        stages = {}
    elif line_fall is None:
        stages = {"clock_to_line_ps": None, "line_to_trip_ps": None}
    else:
        stages = {"clock_to_line_ps": (line_fall - clock_edge) / NS * 1e3,
                  "line_to_trip_ps": (slowest - line_fall) / NS * 1e3}
    stages.update({"trip_to_cut_ps": (early - slowest) / NS * 1e3,
                   "cut_to_match_ps": (settled_at - early) / NS * 1e3,
                   "held_sag_v": max(sags) if sags else None})
    if floor:
        stages["window_ps"] = (min(floor) - slowest) / NS * 1e3
    else:
        stages["window_min_ps"] = (sample - slowest) / NS * 1e3
    return stages


def worst(result, stages):
    """Keep the worst case of each stage over the searches: the longest
    times, the narrowest window and the deepest sag."""
    for name, value in stages.items():
        if value is None:
            continue
        old = result[name]
        if old is None:
            result[name] = value
        elif name.startswith("window"):
            result[name] = min(old, value)
        else:
            result[name] = max(old, value)


def read_levels(schedule, waves, vdd):
    """Worst lines of all reads just before SAE rises: the highest discharged
    line, the lowest undischarged one, and the smallest margin each way
    against VREF at the same moment. The sense amplifiers kick VREF on the
    SAE edge itself, so the sample is taken 50 ps before SAE reaches 10% of
    VDD."""
    time = w.vector(waves, "time")
    period = schedule["period_ns"] * NS
    levels = {"discharged_max_v": None, "undischarged_min_v": None, "vref_v": None,
              "discharged_margin_v": None, "undischarged_margin_v": None}

    def keep(name, value, pick):
        levels[name] = value if levels[name] is None else pick(levels[name], value)

    for operation in schedule["operations"]:
        if operation["kind"] != "read":
            continue
        edge = operation["edge_ns"] * NS
        strobe = w.crossing(time, w.vector(waves, "sae"), 0.1 * vdd, "rise", edge, edge + period)
        if strobe is None:
            raise ValueError(f"read at {operation['edge_ns']} ns: no SAE")
        strobe -= STROBE_LEAD_NS * NS
        vref = w.value_at(time, w.vector(waves, "vref"), strobe)
        keep("vref_v", vref, min)
        for column, (q, qm) in enumerate(operation["data"]):
            bit = w.value_at(time, w.vector(waves, f"bit{column}"), strobe)
            nbit = w.value_at(time, w.vector(waves, f"nbit{column}"), strobe)
            discharged = [bit] if q else [] if qm else [nbit]
            kept = [nbit] if q else [bit, nbit] if qm else [bit]
            for level in discharged:
                keep("discharged_max_v", level, max)
                keep("discharged_margin_v", vref - level, min)
            for level in kept:
                keep("undischarged_min_v", level, min)
                keep("undischarged_margin_v", level - vref, min)
    return levels


def figure(name, value):
    print(f"{name} = {value:.6g}" if value is not None else f"{name} = nan")


TRIP_DECK = """* sense inverter trip point
{header}
.include {cells}
.param vdd={vdd}
.temp {temp}
Xtrip ML VDD 0 VDD 0 MISS VDD 0 match_sense
VDD VDD 0 {vdd}
Vml ML 0 0
.control
dc Vml 0 {vdd} 1m
meas dc trip when v(miss)={half} cross=1
print trip
.endc
.end
"""


def subcircuits(netlist):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))


def trip_point(run_dir, header, cells, vdd, temp):
    """DC input level where a match_sense inverter's output crosses VDD/2,
    from a deck of that cell alone with the run's models."""
    models = [line for line in header.splitlines()
              if not re.match(r"\s*\.(param|temp|include\s+cells)", line, re.I)]
    # With the slices drawn, the run's cells hold match_sense only inside the
    # flat extraction. Its trip point is a DC figure, so the schematic serves.
    if "match_sense" not in subcircuits(cells):
        cells = Path(__file__).resolve().parent.parent / "build" / "xschem" / "match_sense.spice"
        if not cells.is_file():
            raise ValueError(f"no match_sense netlist: {cells} is not built")
    deck = Path(run_dir) / "trip.sp"
    deck.write_text(TRIP_DECK.format(header="\n".join(models), cells=cells, vdd=vdd, temp=temp, half=vdd / 2))
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True).stdout
    found = re.findall(r"^trip\s*=\s*(\S+)", output, re.M)
    if not found:
        raise ValueError("no trip point from the sense inverter deck")
    return float(found[-1])


def main():
    schedule_path, = sys.argv[1:]
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = json.loads(Path(schedule_path).read_text())
    waves = w.load(run / "waves.txt")
    trip = None
    if "sn0" in waves:
        header = (run / "run.sp").read_text().split(".include cells.spice")[0]
        trip = trip_point(run, header, run / "cells.spice", vdd, float(os.environ["SIGNOFF_TEMP"]))
    result = evaluate(schedule, waves, vdd, trip)
    for line in result["misses"]:
        print("miss:", line)
    if result["searches"]:
        figure("errors", result["errors"])
    if result["reads"]:
        figure("read_errors", result["read_errors"])
    if result["reads"] and "sae" in waves and "bit0" in waves:
        for name, value in read_levels(schedule, waves, vdd).items():
            figure(name, value)
    if trip is not None and schedule.get("margins"):
        # one margin figure for each tagged search, as named by the program
        figure("trip_v", trip)
        for name, tag in schedule["margins"].items():
            tagged = evaluate(schedule, waves, vdd, trip, lambda op, tag=tag: op.get("tag") == tag)
            if not tagged["searches"]:
                raise ValueError(f"no search tagged {tag!r}")
            figure(name, tagged["margin_ps"])
    elif trip is not None:
        figure("trip_v", trip)
        figure("margin_ps", result["margin_ps"])
        figure("match_ml_v", result["match_ml_v"])
        for name in STAGES:
            if result[name] is not None:
                figure(name, result[name])
    else:
        figure("delay_ns", result["delay_ns"])


if __name__ == "__main__":
    main()
