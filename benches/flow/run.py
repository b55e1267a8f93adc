"""The trim search logic through the kit's OpenROAD flow, then timed at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_search"
CORNERS = ("slow", "fast")
THREADS = 2
MINUTES = 20


def fail(text):
    raise SystemExit(f"flow: {text}")


def worst_slack(report, check):
    """The lower slack of the two corners, in ns."""
    if not re.search(r"^\s*time 1ns$", report, re.MULTILINE):
        fail("the timing report is not in ns")
    slacks = []
    for corner in CORNERS:
        match = re.search(rf"^{check}_slack {corner} (\S+)$", report, re.MULTILINE)
        if not match:
            fail(f"no {check} slack at the {corner} corner in the timing report")
        try:
            slack = float(match.group(1))
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            fail(f"{check} slack at the {corner} corner is {match.group(1)!r}")
        slacks.append(slack)
    return min(slacks)


def route_violations(metrics_path, report_path):
    """Detailed-route DRC errors and antenna violations from the flow's metrics, with the
    DRC count checked against the router's own report."""
    for path in (metrics_path, report_path):
        if not path.exists():
            fail(f"{path} is missing")
    metrics = json.loads(metrics_path.read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int) or metrics[key] < 0:
            fail(f"{metrics_path} has no count {key}")
        counts[key] = metrics[key]
    reported = len(re.findall(r"^violation type", report_path.read_text(), re.MULTILINE))
    if reported != counts["detailedroute__route__drc_errors"]:
        fail(f"{report_path} lists {reported} violations, the metrics "
             f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM

    work = Path(os.environ.get("SIGNOFF_DIR") or HERE.parents[1] / "build" / "flow").resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    logs, results, reports = (work / folder / PLATFORM / DESIGN / "base" for folder in ("logs", "results", "reports"))

    # every stage up to the final report; the GDS is not needed for the figures
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", str(logs / "6_report.log")]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(make, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    if result.returncode != 0:
        sys.stdout.write((work / "make.log").read_text()[-4000:])
        fail(f"make stopped with status {result.returncode}; log in {work / 'make.log'}")

    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.exists():
            fail(f"{path} is missing")

    environment = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"),
                       FINAL_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(HERE / "trim_search.sdc"),
                       SLOW_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       FAST_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    sta = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(HERE / "sta.tcl")], cwd=work,
                         env=environment, capture_output=True, text=True, timeout=300)
    (work / "sta.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        fail(f"timing stopped with status {sta.returncode}:\n{sta.stdout[-2000:]}{sta.stderr}")

    setup = worst_slack(sta.stdout, "setup")
    hold = worst_slack(sta.stdout, "hold")
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
