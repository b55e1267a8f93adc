"""Trim search at the production condition, then the whole pattern at the
chosen code at the corner's own supply and temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_run as m  # noqa: E402
import stimulus  # noqa: E402

NAMES = ("errors", "read_errors", "margin_ps", "match_ml_v", "own_margin_ps", "miss_lead_ps", "delay_ns")


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    condition = m.corner()
    core = m.Session(run_dir, [("trim", stimulus.trim_sweep()), ("window", stimulus.window_fills(code=None))])
    try:
        passing, chosen, clipped, trim = m.trim_search(core)
        m.report(passing, chosen, clipped, trim)
        if chosen is not None:
            window = m.window(core, trim, condition, chosen)
    finally:
        core.close()
    if chosen is None:
        for name in NAMES:
            m.figure(name, None)
        return

    # the corners carry no mismatch, so the whole macro can be a session of its own
    macro = m.Session(run_dir, [("pattern", stimulus.whole_pattern(code=None))])
    try:
        pattern = macro.run("pattern", condition, code=chosen).evaluate()
    finally:
        macro.close()
    for line in window["misses"] + pattern["misses"]:
        print("miss:", line)
    m.figure("errors", window["errors"] + pattern["errors"])
    m.figure("read_errors", pattern["read_errors"])
    m.figure("margin_ps", window["margin_ps"])
    m.figure("match_ml_v", window["match_ml_v"])
    m.figure("own_margin_ps", window["own_margin_ps"])
    leads = [r["miss_lead_ps"] for r in (window, pattern) if r["miss_lead_ps"] is not None]
    m.figure("miss_lead_ps", min(leads) if len(leads) == 2 else None)
    delays = [d for d in (window["delay_ns"], pattern["delay_ns"]) if d is not None]
    m.figure("delay_ns", max(delays) if len(delays) == 2 else None)


if __name__ == "__main__":
    main()
