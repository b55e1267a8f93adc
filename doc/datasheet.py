"""Figures table and plots of the datasheet, from one sign-off run folder.

Usage: python3 doc/datasheet.py RUN_FOLDER RUN_NAME
"""

import csv
import fnmatch
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402
import waves as w  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

DOC = ROOT / "doc"
MAX_PNG_BYTES = 100_000
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRIM_LINE = re.compile(r"^trim code (\d) early ([01]): (\d+) wrong outputs in (\d+) searches, "
                       r"margin (none|-?[\d.]+ ps), full-match line (none|-?[\d.]+ V)$")
VIEWS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "model": "model",
         "configured": "RTL"}
# Benches that simulate the whole core: their slices are the drawn, extracted ones and signoff
# calls such a mixed netlist a schematic.
DRAWN_SLICE_BENCHES = {"search", "read", "cutoff", "trimmed", "margin", "fills", "retention"}
LOGIC_VIEWS = {"logic": "RTL", "flow": "routed"}


class Missing(Exception):
    """A file, a section or a value that the datasheet needs is not in the run."""


def need(path):
    if not path.is_file():
        raise Missing(f"{path}: missing")
    return path


# run folder

def load_report(run):
    report = json.loads(need(run / "report.json").read_text())
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise Missing(f"report.json: no {key!r}")
    if "spec" not in report["checks"]:
        raise Missing("report.json: no spec check (was the run limited with --only?)")
    return report


def load_config(name):
    """Every [[spec]] row of the configuration and its corners by name, those
    of its included files first."""
    config = need(ROOT / "signoff" / f"{name}.toml")

    def read(path):
        data = tomllib.loads(need(path).read_text())
        include = data.get("include", [])
        rows, corners = [], {}
        for part in [include] if isinstance(include, str) else include:
            more_rows, more_corners = read(ROOT / part)
            rows += more_rows
            corners.update(more_corners)
        corners.update((corner["name"], corner) for corner in data.get("corner", []))
        return rows + data.get("spec", []), corners

    rows, corners = read(config)
    if not rows or not corners:
        raise Missing(f"{config}: no [[spec]] row or no corner")
    return rows, corners


def corner_vwl(corners, corner):
    """The wordline rail of a corner, as the table writes it."""
    if corner not in corners or "vwl" not in corners[corner].get("params", {}):
        raise Missing(f"configuration: no wordline rail at corner {corner}")
    return f"{corners[corner]['params']['vwl']:.2f}"


def load_table(run):
    """spec/table.md, as a dict from its Row text to its columns."""
    lines = [line for line in need(run / "spec" / "table.md").read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise Missing("spec/table.md: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != wanted:
        raise Missing(f"spec/table.md: columns {header}, expected {wanted}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise Missing(f"spec/table.md: unreadable row {line!r}")
        table[cells[0]] = dict(zip(header, cells))
    return table


def load_values(run):
    """spec/values.csv, as a dict from row name to its (where, value, unit, view) entries."""
    with open(need(run / "spec" / "values.csv"), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise Missing(f"spec/values.csv: columns {reader.fieldnames}")
        values = {}
        for entry in reader:
            if entry["netlist"] not in VIEWS:
                raise Missing(f"spec/values.csv: unknown netlist {entry['netlist']!r}")
            values.setdefault(entry["row"], []).append(entry)
    return values


def bench_figures(run, bench):
    """Figures each run folder of a bench printed, by folder name."""
    folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
    result = {}
    for folder in folders:
        printed = {}
        for log in ("run.log", "post.log", "command.log"):
            if (folder / log).is_file():
                for line in (folder / log).read_text().splitlines():
                    match = FIGURE_LINE.match(line)
                    if match:
                        printed[match.group(1)] = number(match.group(2))
        result[folder.name] = printed
    return result


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return None if math.isnan(value) else value


def load_pending():
    rows = []
    for line in need(ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def in_corners(folder, corners):
    return any(folder == corner or folder.startswith(corner + "_") for corner in corners)


def corner_order(folders, corners):
    """Run folder names in the order of the configuration's corners."""
    def place(folder):
        return next((i for i, corner in enumerate(corners) if in_corners(folder, [corner])), len(corners))
    return sorted(folders, key=lambda folder: (place(folder), folder))


# figures table

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def worst_logged(run, row, corners):
    """The worst value of a row's figure in its bench's logs at the row's
    corners, for rows that signoff did not judge; None where no log printed it."""
    bench, name = row["figure"].split(".", 1)
    corners = row.get("corners", corners)
    printed = {folder: figures.get(name) for folder, figures in bench_figures(run, bench).items()
               if in_corners(folder, corners)}
    printed = {folder: value for folder, value in printed.items() if value is not None}
    if not printed:
        return None
    pick = max if "max" in row else min
    folder = pick(printed, key=printed.get)
    return printed[folder], folder


def table_rows(run, name, rows, corners, table, values, items, notes, pending):
    lines = []
    for row in rows:
        key = row.get("about", row["name"])
        if key not in table:
            raise Missing(f"spec/table.md: no row for {row['name']}")
        entry = table[key]
        bench = row["figure"].split(".", 1)[0]
        stretch = row.get("stretch", False)
        if not stretch and row["name"] not in items:
            raise Missing(f"report.json: no spec item for {row['name']}")
        if stretch and not any(f"stretch row {row['name']}" in note for note in notes) and entry["Worst"]:
            raise Missing(f"report.json: no note on the stretch row {row['name']}")

        unit = row.get("unit", "")
        if entry["Worst"]:
            figure = f"{entry['Worst']} {unit}".rstrip()
            where = entry["Where"]
            if entry["Least"] != entry["Greatest"]:
                figure += f" ({entry['Least']} to {entry['Greatest']})"
            views = sorted({VIEWS[v["netlist"]] for v in values.get(row["name"], [])})
            if not views:
                raise Missing(f"spec/values.csv: no value of {row['name']}, which spec/table.md gives")
            view = " and ".join(views)
            if bench == "model":
                view = "model"
            elif bench in LOGIC_VIEWS:
                view = LOGIC_VIEWS[bench]
            elif bench in DRAWN_SLICE_BENCHES and view == "schematic":
                view = "extracted slices"
            # signoff calls every netlist that is not wholly drawn a schematic
            status = entry["Status"].replace(" on the schematic", "")
        else:
            logged = worst_logged(run, row, corners)
            if logged is None:
                figure, where, view = "none", "", ""
            else:
                figure = f"{logged[0]:.4g} {unit} (bench log, not judged)".replace("  ", " ")
                where = logged[1]
                view = "extracted slices" if bench in DRAWN_SLICE_BENCHES else "schematic"
            status = entry["Status"] or "not measured"
        if any(fnmatch.fnmatch(f"{name}:spec:{row['name']}", pattern) for pattern, _ in pending):
            status += ", listed"
        if stretch:
            status += " (stretch)" if "stretch" not in status else ""
        runs = f"{bench}, {row['samples']} samples" if "samples" in row else bench
        if "samples" in row and where and "vwl=" not in where:
            where = where.replace(" sample", f" vwl={corner_vwl(corners, where.split()[0])} sample", 1)
        lines.append([row["name"], limit_text(row), figure, where, view, runs, status])
    return lines


def rst_table(title, header, rows, widths):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for i, cell in enumerate(cells):
            text = str(cell)
            for special in ("\\", "*", "|", "`"):
                text = text.replace(special, "\\" + special)
            out.append(("   * - " if i == 0 else "     - ") + (text or " "))
    return out


STAGES = [("trip_v", "V", "sense trip point of match_sense (DC)"),
          ("clock_to_line_ps", "ps", "clock edge to the first pulled search line at VDD/2"),
          ("line_to_trip_ps", "ps", "that line to the slowest single-trit sense node at the trip point"),
          ("margin_ps", "ps", "trip point to the cut-off (margin)"),
          ("cut_to_match_ps", "ps", "cut-off to the last MATCH settled"),
          ("match_ml_v", "V", "lowest full-match match line up to the cut-off"),
          ("held_sag_v", "V", "deepest sag of a held search line before the cut-off"),
          ("window_ps", "ps", "slowest single-trit crossing to a full-match line at 0.8 V"),
          ("window_min_ps", "ps", "slowest single-trit crossing to the sample point (no full-match line "
                                  "reached 0.8 V)")]


def stage_rows(run):
    """Stage times of the window fills at tt, default code, from the cutoff bench."""
    printed = bench_figures(run, "cutoff").get("tt")
    if printed is None:
        raise Missing(f"{run / 'spec' / 'cutoff' / 'tt'}: missing")
    rows = []
    for name, unit, text in STAGES:
        if name in printed:
            if printed[name] is None:
                raise Missing(f"cutoff tt: {name} printed as nan")
            value = f"{printed[name]:.0f}" if unit == "ps" else f"{printed[name]:.3f}"
            rows.append([text, f"{value} {unit}"])
    for name in ("trip_v", "clock_to_line_ps", "line_to_trip_ps", "margin_ps", "cut_to_match_ps"):
        if name not in printed:
            raise Missing(f"cutoff tt: no {name} in the bench log")
    return rows


def write_table(out, run, run_name, report, rows, corners, table, values, pending):
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    notes = report["checks"]["spec"].get("notes", [])
    figures = table_rows(run, report["name"], rows, corners, table, values, items, notes, pending)
    where = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    lines = [f".. Generated by doc/datasheet.py from {run_name} ({where}); do not edit.", "",
             f".. |run| replace:: {run_name}", "", ".. begin stages", ""]
    lines += rst_table(f"Search stages at tt, default code, the worst of each over the window-fill searches "
                       f"(cutoff bench, {run_name})",
                       ["Stage", "Figure"], stage_rows(run), [70, 30])
    lines += ["", ".. end stages", "", ".. begin rows", ""]
    lines += rst_table(f"Rows of the specification in {run_name}, verdict {report['verdict']}",
                       ["Row", "Limit", "Figure", "Corner", "View", "Bench", "Status"],
                       figures, [16, 12, 18, 10, 9, 10, 14])
    lines += ["", ".. end rows", "", ".. begin misses", ""]
    lines += rst_table("Listed misses, from the pending list", ["Item", "Reason"],
                       [[key, reason] for key, reason in pending], [25, 75])
    lines += ["", ".. end misses"]
    path = out / "datasheet_figures.rst"
    path.write_text("\n".join(lines) + "\n")
    return path


# plots

def save(figure, path):
    figure.savefig(path, dpi=90)
    plt.close(figure)
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise SystemExit(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")
    return path


TITLES = {"column": "single fill, key with column 7 flipped (15 single-trit rows)",
          "spread": "spread fill, full-match key"}


def plot_cutoff(out, run, run_name):
    folder = run / "spec" / "cutoff" / "tt"
    waves = w.load(need(folder / "waves.txt"))
    replica = w.load(need(folder / "replica.txt"))
    printed = bench_figures(run, "cutoff").get("tt", {})
    trip = printed.get("trip_v")
    if trip is None:
        raise Missing(f"{folder}: no trip_v in the bench log")
    schedule = stimulus.window_fills().schedule()
    time = w.vector(waves, "time")
    vdd = float(np.max(w.vector(waves, "clk")))

    searches = [op for op in schedule["operations"] if op["kind"] == "search" and op["tag"] in ("column", "spread")]
    if len(searches) != 2:
        raise Missing("window fills: expected the column and spread searches")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, op in zip(axes, searches):
        edge = w.crossing(time, w.vector(waves, "clk"), vdd / 2, "rise",
                          (op["edge_ns"] - 0.5) * 1e-9, (op["edge_ns"] + 0.5) * 1e-9)
        if edge is None:
            raise Missing(f"cutoff waves: no clock edge near {op['edge_ns']} ns")
        span = (time > edge - 0.3e-9) & (time < edge + 4.7e-9)
        t = (time[span] - edge) * 1e9
        labelled = set()
        for row in range(16):
            count = op["mismatches"][row]
            kind = "full match" if count == 0 else "single-trit" if count == 1 else f"{count}-trit"
            style = {"full match": ("tab:blue", 1.6), "single-trit": ("tab:orange", 1.0)}.get(kind, ("0.7", 0.8))
            axis.plot(t, w.vector(waves, f"ml{row}")[span], color=style[0], lw=style[1],
                      label=None if kind in labelled else f"ML, {kind}")
            labelled.add(kind)
        rt = w.vector(replica, "time")
        rspan = (rt > edge - 0.3e-9) & (rt < edge + 4.7e-9)
        axis.plot((rt[rspan] - edge) * 1e9, w.vector(replica, "replica_ml")[rspan], color="tab:green",
                  lw=1.2, ls="--", label="replica ML")
        axis.plot(t, w.vector(waves, "cut")[span], color="k", lw=1.2, label="CUT")
        axis.axhline(trip, color="tab:red", lw=0.8, ls=":", label=f"trip {trip:.2f} V")
        axis.axhline(0.8, color="tab:purple", lw=0.8, ls="-.", label="0.8 V floor")
        axis.set_title(TITLES[op["tag"]], fontsize=9)
        axis.set_xlabel("ns after the clock edge")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"Cut-off at the default code, tt, extracted slices ({run_name})", fontsize=9)
    figure.tight_layout()
    return save(figure, out / "datasheet_cutoff.png")


def trim_runs(run):
    """Trim map, per-code margins and the chosen code of each trimmed run folder."""
    folders = sorted(path for path in (run / "spec" / "trimmed").glob("*") if path.is_dir())
    if not folders:
        raise Missing(f"{run / 'spec' / 'trimmed'}: no run folder")
    result = {}
    for folder in folders:
        text = need(folder / "command.log").read_text()
        found = re.search(r"^trim map: ([P.]{8}) ", text, re.M)
        if not found:
            raise Missing(f"{folder}: no trim map")
        codes = {}
        for line in text.splitlines():
            match = TRIM_LINE.match(line)
            if match:
                margin = None if match.group(5) == "none" else float(match.group(5).split()[0])
                level = None if match.group(6) == "none" else float(match.group(6).split()[0])
                codes[int(match.group(1)), int(match.group(2))] = (int(match.group(3)), margin, level)
        if len(codes) != 16:
            raise Missing(f"{folder}: {len(codes)} per-code trim lines, expected 16")
        chosen = re.search(r"^code = (\S+)$", text, re.M)
        if not chosen:
            raise Missing(f"{folder}: no chosen code")
        result[folder.name] = {"map": [c == "P" for c in found.group(1)], "codes": codes,
                               "chosen": number(chosen.group(1)),
                               "clipped": "touches code 0 or 7" in text}
    return result


def plot_trim(out, run, run_name, corners):
    # The trim search runs at the production condition whatever the folder's
    # supply and temperature, so each corner shows once, from its plain folder where there is one.
    runs = trim_runs(run)
    by_corner = {}
    for folder in corner_order(runs, corners):
        corner = next((c for c in corners if in_corners(folder, [c])), folder)
        if corner not in by_corner or folder == corner:
            by_corner[corner] = runs[folder]
    runs = by_corner
    names = list(runs)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2), gridspec_kw={"width_ratios": [3, 2]})
    for index, name in enumerate(names):
        trim = runs[name]
        colour = f"C{index}"
        for early, style in ((0, "-"), (1, "--")):
            points = [(code, trim["codes"][code, early][1]) for code in range(8)
                      if trim["codes"][code, early][1] is not None]
            if points:
                left.plot(*zip(*points), style, color=colour, marker="o", ms=3,
                          label=f"{name}" if early == 0 else None)
        if trim["chosen"] is not None:
            code = int(trim["chosen"])
            margin = trim["codes"][code, 0][1]
            if margin is not None:
                left.plot([code], [margin], marker="*", ms=11, color=colour)
    left.axhline(150, color="tab:red", lw=0.8, ls=":", label="150 ps")
    left.set_ylim(bottom=min(0, left.get_ylim()[0]))
    left.set_xlabel("trim code (dashed: EARLY = 1, star: chosen)")
    left.set_ylabel("margin, ps")
    left.set_xticks(range(8))
    left.grid(alpha=0.3)
    left.legend(fontsize=7)

    grid = np.array([[1.0 if ok else 0.0 for ok in runs[name]["map"]] for name in names])
    right.imshow(grid, cmap="RdYlGn", vmin=0, vmax=1, aspect="auto")
    for row, name in enumerate(names):
        trim = runs[name]
        if trim["chosen"] is not None:
            right.text(int(trim["chosen"]), row, "chosen", ha="center", va="center", fontsize=7)
        if trim["clipped"]:
            right.text(7.6, row, "clipped", ha="left", va="center", fontsize=7)
        elif trim["chosen"] is None:
            right.text(7.6, row, "no code", ha="left", va="center", fontsize=7)
    right.set_xticks(range(8))
    right.set_yticks(range(len(names)), names, fontsize=8)
    right.set_xlim(-0.5, 9.5)
    right.set_xlabel("trim code (green: passes)")
    right.set_title("trim map", fontsize=9)
    figure.suptitle(f"Trim search at 1.20 V, 27 C, window fills, extracted slices ({run_name})", fontsize=9)
    figure.tight_layout()
    return save(figure, out / "datasheet_trim.png")


ENERGY_PARTS = [("keepers", "energy_keepers_pj"), ("line precharge", "energy_line_precharge_pj"),
                ("column drivers, rest", None), ("control", "energy_control_pj"), ("array", "energy_array_pj"),
                ("VWL rail", "energy_vwl_pj"), ("trim", "energy_trim_pj"), ("latches", "energy_latches_pj"),
                ("replica driver", "energy_replica_pj"), ("wordline drivers", "energy_wordline_pj"),
                ("decoder", "energy_decoder_pj"), ("read path", "energy_read_pj")]


def energy_split(printed, folder):
    parts = {}
    for label, name in ENERGY_PARTS:
        if name is None:
            continue
        if printed.get(name) is None:
            raise Missing(f"search {folder}: no {name} in the bench log")
        parts[label] = printed[name]
    if printed.get("energy_columns_pj") is None or printed.get("energy_pj") is None:
        raise Missing(f"search {folder}: no energy_columns_pj or energy_pj in the bench log")
    parts["column drivers, rest"] = printed["energy_columns_pj"] - parts["keepers"] - parts["line precharge"]
    return parts, printed["energy_pj"]


def plot_delay_energy(out, run, run_name, rows, corners):
    delays = {folder: figures.get("delay_ns") for folder, figures in bench_figures(run, "trimmed").items()}
    if not delays:
        raise Missing("trimmed: no run folder")
    energies = {folder: energy_split(figures, folder)
                for folder, figures in bench_figures(run, "search").items()}
    if not energies:
        raise Missing("search: no run folder")
    limits = {row["name"]: row.get("max") for row in rows}
    places = {row["name"]: row.get("corners") for row in rows}

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2), gridspec_kw={"width_ratios": [3, 2]})
    names = corner_order(delays, corners)
    for index, name in enumerate(names):
        if delays[name] is None:
            left.text(index, 0.1, "no figure", rotation=90, ha="center", va="bottom", fontsize=7)
        else:
            left.bar(index, delays[name], color="tab:blue")
            left.text(index, delays[name], f"{delays[name]:.2f}", ha="center", va="bottom", fontsize=7)
    for row, style in (("search_delay", ":"), ("search_delay_stretch", "-.")):
        if limits.get(row) is not None:
            where = ", ".join(places.get(row) or corners)
            left.axhline(limits[row], color="tab:red", lw=0.8, ls=style, label=f"{row}, {limits[row]:g} ns at {where}")
    left.set_xticks(range(len(names)), names, fontsize=7, rotation=20)
    left.set_ylabel("clock edge to last MATCH, ns")
    left.set_title("search delay after trim (trimmed bench)", fontsize=9)
    left.legend(fontsize=7, loc="upper left")
    left.grid(axis="y", alpha=0.3)

    names = corner_order(energies, corners)
    for index, name in enumerate(names):
        parts, total = energies[name]
        bottom = 0.0
        for part, (label, _) in enumerate(ENERGY_PARTS):
            right.bar(index, parts[label], bottom=bottom, color=f"C{part % 10}",
                      hatch="//" if part >= 10 else None, label=label if index == 0 else None)
            bottom += parts[label]
        right.text(index, total, f"{total:.2f}", ha="center", va="bottom", fontsize=7)
    if limits.get("energy") is not None:
        right.axhline(limits["energy"], color="tab:red", lw=0.8, ls=":", label=f"{limits['energy']:g} pJ")
    right.set_xticks(range(len(names)), names, fontsize=7)
    right.set_xlim(-0.6, len(names) + 1.6)
    right.set_ylabel("pJ per search")
    right.set_title("energy by block group (search bench)", fontsize=9)
    right.legend(fontsize=6, loc="upper right")
    figure.suptitle(f"Search delay and energy, extracted slices ({run_name})", fontsize=9)
    figure.tight_layout()
    return save(figure, out / "datasheet_delay_energy.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/datasheet.py RUN_FOLDER RUN_NAME")
    run, run_name = Path(sys.argv[1]).resolve(), sys.argv[2]
    if not run.is_dir():
        raise SystemExit(f"{run}: no run folder")

    # everything is written to a scratch folder first, so a run that fails half-way leaves doc/ alone
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch)
        try:
            report = load_report(run)
            rows, corners = load_config(report["name"])
            table, values, pending = load_table(run), load_values(run), load_pending()
            written = [plot_cutoff(out, run, run_name), plot_trim(out, run, run_name, corners),
                       plot_delay_energy(out, run, run_name, rows, corners),
                       write_table(out, run, run_name, report, rows, corners, table, values, pending)]
        except (Missing, ValueError) as error:
            raise SystemExit(f"datasheet: {error}")
        for path in written:
            shutil.move(path, DOC / path.name)
            print(f"doc/{path.name}: {(DOC / path.name).stat().st_size} bytes")


if __name__ == "__main__":
    main()
