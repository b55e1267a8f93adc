"""Icarus bench of the trim search, with the corner windows of the Python model and the review's cases."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ternary  # noqa: E402

CODES = 8
POSITIONS = CODES + 1
WINDOWS_SCRIPT = ROOT / "model" / "windows.py"
LIMITS = ROOT / "signoff" / "globalsearch.limits.toml"
SOURCES = [ROOT / "rtl" / "trim_search.sv", HERE / "globalsearch_model.sv", HERE / "trim_search_tb.sv"]
SECONDS = 120

# pass maps, code 000 first
REVIEW_CASES = [
    ("codes_5_to_7", ".....PPP"),
    ("codes_0_to_2", "PPP....."),
    ("three_codes", "..PPP..."),
    ("even_run", ".PPPP..."),
    ("no_code", "........"),
    ("every_code", "PPPPPPPP"),
    ("single_code", "...P...."),
    ("pair_at_top", "......PP"),
    ("first_of_equal_runs", "PP...PP."),
    ("longer_second_run", "P..PPP.."),
]

# A window of one cut-off position is narrower than the guard, so every code
# fails either with or without EARLY.
NARROW_WINDOW = ("narrow_window", tuple(position == 4 for position in range(POSITIONS)))


def parse_map(text):
    if len(text) != CODES or set(text) - {"P", "."}:
        raise ValueError(f"not a map of {CODES} codes: {text!r}")
    return tuple(mark == "P" for mark in text)


def parse_windows(text):
    """CORNER MAP lines of model/windows.py, in order."""
    windows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"not a CORNER MAP line: {line!r}")
        windows.append((fields[0], parse_map(fields[1])))
    if not windows:
        raise ValueError("no corner windows")
    return windows


def passing_from_window(window):
    """Code c searches right at cut-off position c + 1 without EARLY and c with it."""
    return tuple(window[code] and window[code + 1] for code in range(CODES))


def window_from_map(passing):
    """The cut-off positions that give this pass map: each passing code's two positions."""
    window = tuple((position < CODES and passing[position]) or (position > 0 and passing[position - 1])
                   for position in range(POSITIONS))
    if passing_from_window(window) != tuple(passing):
        raise ValueError(f"no single cut-off window gives the map {format_map(passing)}")
    return window


def format_map(passing):
    return "".join("P" if ok else "." for ok in passing)


def expected(window):
    """Pass map, code, fail and clipped flags that the trim rule gives for a window."""
    passing = passing_from_window(window)
    code, clipped = ternary.chosen_code(passing)
    if code is None:
        return passing, 4, True, False
    return passing, code, False, clipped


def bits(values):
    """A Verilog binary literal, index 0 as the lowest bit."""
    return "".join("1" if value else "0" for value in reversed(values))


def corner_names():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def model_windows(output_path):
    if output_path:
        return Path(output_path).read_text()
    if not WINDOWS_SCRIPT.exists():
        raise SystemExit(f"{WINDOWS_SCRIPT.relative_to(ROOT)} is missing: the corner windows come from it")
    result = subprocess.run([sys.executable, str(WINDOWS_SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            timeout=SECONDS)
    if result.returncode != 0:
        raise SystemExit(f"model/windows.py failed ({result.returncode}):\n{result.stderr}")
    return result.stdout


def cases(windows_text):
    windows = parse_windows(windows_text)
    corners = [corner for corner, _ in windows]
    if sorted(corners) != sorted(corner_names()):
        raise ValueError(f"windows for corners {corners}, the limits have {corner_names()}")
    result = [(f"corner_{corner}", window_from_map(passing)) for corner, passing in windows]
    result += [(name, window_from_map(parse_map(text))) for name, text in REVIEW_CASES]
    result.append(NARROW_WINDOW)
    return result


def case_lines(all_cases):
    lines = []
    for name, window in all_cases:
        passing, code, fail, clipped = expected(window)
        lines.append(f"{name} {bits(window)} {bits(passing)} {code:03b} {int(fail)} {int(clipped)}")
    return "\n".join(lines) + "\n"


def fill_lines():
    """Both fills and the two keys as binary words; the logic writes no X."""
    words = ternary.read_words(ROOT / "tests/cases/fill_single.txt", 16)
    words += ternary.read_words(ROOT / "tests/cases/fill_spread.txt", 16)
    words += ternary.read_words(ROOT / "tests/cases/keys_fill.txt", 2)
    if any("X" in word for word in words):
        raise ValueError("a window fill or fill key holds X, which trim_search cannot write")
    return "\n".join(words) + "\n"


def figures(log, case_count):
    """The bench's counts, after checking that it ran every case."""
    found = {}
    for name in ("cases", "failures", "unknown_outputs"):
        values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"the bench printed {len(values)} lines of {name}")
        found[name] = int(values[0])
    if found["cases"] != case_count:
        raise ValueError(f"the bench ran {found['cases']} cases of {case_count}")
    return found["failures"], found["unknown_outputs"]


def run(work, windows_text):
    work.mkdir(parents=True, exist_ok=True)
    all_cases = cases(windows_text)
    (work / "cases.txt").write_text(case_lines(all_cases))
    (work / "fills.txt").write_text(fill_lines())

    compiled = work / "trim_search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trim_search_tb", "-o", str(compiled),
                    *map(str, SOURCES)], check=True, timeout=SECONDS)
    result = subprocess.run(["vvp", "-n", str(compiled), f"+cases={work / 'cases.txt'}",
                             f"+fills={work / 'fills.txt'}"], capture_output=True, text=True, timeout=SECONDS)
    (work / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")

    failures, unknown = figures(result.stdout, len(all_cases))
    for line in result.stdout.splitlines():
        if not re.match(r"^(cases|failures|unknown_outputs) = ", line):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--windows-output", help="a file in the output format of model/windows.py, "
                                                 "used in its place to try the bench by hand")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    run(work, model_windows(args.windows_output))


if __name__ == "__main__":
    main()
