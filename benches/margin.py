"""Trim search on one mismatch sample at the production condition, then the
cut-off margin and match level of the window fills at the chosen code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_run as m  # noqa: E402
import stimulus  # noqa: E402


def main():
    condition = m.corner()
    session = m.Session(os.environ["SIGNOFF_DIR"],
                        [("trim", stimulus.trim_sweep()), ("window", stimulus.window_fills(code=None))])
    try:
        passing, chosen, clipped, trim = m.trim_search(session)
        m.report(passing, chosen, clipped)
        if chosen is None:
            result = {"margin_ps": None, "match_ml_v": None}
        else:
            result = m.window(session, trim, condition, chosen)
    finally:
        session.close()
    m.figure("margin_ps", result["margin_ps"])
    m.figure("match_ml_v", result["match_ml_v"])


if __name__ == "__main__":
    main()
