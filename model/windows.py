"""Trim map of the model at every corner: CORNER MAP, one line each, MAP with
code 000 first, P where the code passes with and without EARLY."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parameters  # noqa: E402
import search  # noqa: E402


def lines(path=parameters.COMMITTED):
    return [f"{name} {search.map_text(search.trim_map(p))}" for name, p in parameters.load(path).items()]


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else parameters.COMMITTED
    try:
        text = lines(path)
    except ValueError as error:
        raise SystemExit(f"windows: {error}")
    print("\n".join(text))


if __name__ == "__main__":
    main()
