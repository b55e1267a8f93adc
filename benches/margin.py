"""Trim search on one mismatch sample at the production condition, then a
program of window fills at the chosen code at the corner's condition."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_run as m  # noqa: E402
import stimulus  # noqa: E402

# the window fills alone, or written and searched back to back with every column case
PROGRAMS = {"window": stimulus.window_fills, "back_to_back": stimulus.back_to_back_fills}
NAMES = ("errors", "margin_ps", "match_ml_v", "own_margin_ps", "miss_lead_ps")


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "window"
    if name not in PROGRAMS:
        raise SystemExit(f"margin: no program {name!r}")
    condition = m.corner()
    session = m.Session(os.environ["SIGNOFF_DIR"],
                        [("trim", stimulus.trim_sweep()), ("window", PROGRAMS[name](code=None))])
    try:
        passing, chosen, clipped, trim = m.trim_search(session)
        m.report(passing, chosen, clipped)
        if chosen is None:
            result = None
        elif name == "window":
            result = m.window(session, trim, condition, chosen)
        else:
            result = session.run("window", condition, code=chosen).evaluate()
    finally:
        session.close()
    if result is not None:
        for line in result["misses"]:
            print("miss:", line)
        for line in result["leads"]:
            print("lead:", line)
    for figure in NAMES:
        m.figure(figure, None if result is None else result[figure])


if __name__ == "__main__":
    main()
