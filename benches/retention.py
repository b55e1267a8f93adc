"""Trim search, then a stored 1 held 1 us and 5 us with its bit line low and
searched with key 0 at the chosen code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_run as m  # noqa: E402
import stimulus  # noqa: E402

HOLDS_NS = (1000, 4000)

# bench pull-down on BIT0 while HOLD is high
HOLD_DEVICE = "XMhold BIT0 HOLD 0 0 sg13_lv_nmos w=2u l=0.13u"


def program():
    held = stimulus.Program(code=None, core=True)
    held.idle()
    held.write_rows(range(1, 16), "X" * 16)
    held.write_rows([0], "X" * 15 + "1")
    for length in HOLDS_NS:
        held.hold(length)
        held.idle()
        held.search("X" * 15 + "0", tag=f"held {length}")
    return held


def main():
    session = m.Session(os.environ["SIGNOFF_DIR"],
                        [("trim", stimulus.trim_sweep()), ("held", program())], extra=HOLD_DEVICE)
    try:
        passing, chosen, clipped, _ = m.trim_search(session)
        m.report(passing, chosen, clipped)
        margins = [None, None]
        if chosen is not None:
            run = session.run("held", m.corner(), code=chosen)
            for i, length in enumerate(HOLDS_NS):
                result = run.evaluate(lambda op, tag=f"held {length}": op.get("tag") == tag)
                for line in result["misses"]:
                    print("miss:", line)
                margins[i] = result["margin_ps"]
    finally:
        session.close()
    m.figure("margin_ps", margins[0])
    m.figure("margin_5us_ps", margins[1])


if __name__ == "__main__":
    main()
