"""Block runs for the search model at the corner, the model's search delay and
the transistors' delay on a reduced search_core deck."""

import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_run as m  # noqa: E402
import outputs  # noqa: E402
import stimulus  # noqa: E402
import waves as w  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import search  # noqa: E402

LEVELS = ["spice/match_row.sp", "spice/replica_row.sp"]
PULL_A = 20e-6


def block_deck(run_dir, template, parameters):
    """A block deck from its template under benches/, with the run's models,
    cells and the hand-written levels."""
    title, body = (ROOT / "benches" / template).read_text().split("\n", 1)
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in m.levels(os.environ["SIGNOFF_NETLIST"], LEVELS)]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()))
    deck = Path(run_dir) / template
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def simulate(deck, table, marker):
    """Run one deck in batch mode; any ngspice error, a missing marker or a
    missing table fails the bench."""
    table = deck.parent / table
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / f"{deck.stem}.log").write_text(log)
    bad = [line for line in log.splitlines() if m.FAILURE.search(line)]
    if result.returncode != 0 or bad or marker not in log:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise RuntimeError(f"{deck.name}: {reason}")
    return w.load(table)


def block_runs(run_dir, condition, code):
    """Every block run at the corner, fitted into the model's parameters."""
    vdd, temp = condition["vdd"], condition["temp"]
    trip = outputs.trip_point(run_dir, Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                              os.environ["SIGNOFF_NETLIST"], vdd, temp)

    # replica chain and the trim ends
    bits = {f"trim_b{bit}": (code >> bit) & 1 for bit in range(3)}
    path = simulate(block_deck(run_dir, "model_path.sp", bits), "path.txt", "model path run done")
    times = fit.path_times(path, vdd, trip)
    trim = fit.trim_ends(path, vdd)

    # cell, match line and storage node, on the replica line's level
    cell = simulate(block_deck(run_dir, "model_cell.sp", {"ipull": PULL_A, "vline": times["replica_line_v"]}),
                    "cell.txt", "model cell run done")
    figures = fit.cell_figures(cell, vdd, trip)
    figures["match_line_f"] = fit.match_line_capacitance(cell, trip, PULL_A)

    # the slowest single-trit line and the held line under sneak rows
    deck = block_deck(run_dir, "model_column.sp", {"cml": figures["match_line_f"]})
    column = fit.column_figures(simulate(deck, "column.txt", "model column run done"), vdd, trip)

    values = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "temp_c": temp, "trip_v": trip,
              "trim_code": code}
    names = search.Parameters.__dataclass_fields__
    for source in (times, trim, figures, column):
        values.update({name: value for name, value in source.items() if name in names})
    measured = {"replica_fall_s": times["replica_fall_s"], "single_fall_s": column["single_fall_s"],
                "path_delay_s": times["delay_s"], "droop_bounded": column["droop_bounded"]}
    return search.Parameters.from_dict(values), measured


def transistor_delay(run_dir, condition, code):
    """Clock edge to the last settled MATCH on search_core: the single-trit
    fill written, then searched with the full-match key and with column 7
    flipped, so every MATCH output moves."""
    program = stimulus.Program(code=code, core=True)
    program.idle()
    program.write_fill(stimulus.case("fill_single", 16))
    full, flipped = stimulus.case("keys_fill", 2)
    program.search(full, tag="single")
    program.search(flipped, tag="column")
    session = m.Session(Path(run_dir) / "reduced", [("reduced", program)])
    try:
        result = session.run("reduced", condition).evaluate()
    finally:
        session.close()
    for line in result["misses"]:
        print("miss:", line)
    if result["delay_ns"] is None:
        raise RuntimeError("no delay from the reduced deck")
    return result["delay_ns"] * 1e-9, result


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    condition = m.corner()
    code = search.DEFAULT_CODE
    parameters, measured = block_runs(run_dir, condition, code)
    (run_dir / "parameters.json").write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")

    # the model's figures
    model_delay = search.search_delay(parameters, code)
    m.figure("clock_to_line_ps", parameters.clock_to_line_s * 1e12)
    m.figure("replica_fall_ps", search.replica_fall(parameters) * 1e12)
    m.figure("replica_fall_block_ps", measured["replica_fall_s"] * 1e12)
    m.figure("single_fall_ps", search.single_trit_fall(parameters) * 1e12)
    m.figure("single_fall_block_ps", measured["single_fall_s"] * 1e12)
    m.figure("sense_ps", parameters.sense_s * 1e12)
    m.figure("trim_ps", search.trim_delay(parameters, code) * 1e12)
    m.figure("trim_step_ps", parameters.trim_step_s * 1e12)
    m.figure("guard_ps", min(parameters.guard_low_s, parameters.guard_high_s) * 1e12)
    m.figure("cut_to_match_ps", parameters.cut_to_match_s * 1e12)
    m.figure("match_line_ff", parameters.match_line_f * 1e15)
    m.figure("storage_ff", parameters.storage_f * 1e15)
    m.figure("compare_ua", parameters.compare_a * 1e6)
    m.figure("margin_ps", search.margin(parameters, code) * 1e12)
    m.figure("margin_sigma_ps", search.crossing_spread(parameters) * 1e12)
    m.figure("window_top_ns", search.window_top(parameters) * 1e9)
    print(("window top: beyond the column run, " if measured["droop_bounded"] else "window top: ")
          + f"the full-match line {'stays above' if measured['droop_bounded'] else 'falls to'} the trip point")
    print("trim map: " + search.map_text(search.trim_map(parameters)) + " (code 0 first, model)")
    m.figure("kt_over_c_mv", search.kt_over_c_v(parameters) * 1e3)
    m.figure("retention_us", search.retention(parameters) * 1e6)
    m.figure("keeper_spread_pj", search.keeper_energy(parameters, [0, 1] + [8] * 14, code) * 1e12)
    m.figure("block_delay_ns", measured["path_delay_s"] * 1e9)
    m.figure("delay_ns", model_delay * 1e9)

    # the transistors on the reduced deck
    transistors, _ = transistor_delay(run_dir, condition, code)
    m.figure("transistor_delay_ns", transistors * 1e9)
    m.figure("delay_error_pct", abs(model_delay - transistors) / transistors * 100)


if __name__ == "__main__":
    main()
