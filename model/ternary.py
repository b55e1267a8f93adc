"""Stored states, match and read results of the four-transistor ternary cell.

The tables are those of "A Dynamic Content Addressable Memory Using a
4-Transistor Cell", section 2 (Table 1, stored states, and Table 2, match
operation). Words are written with column 15 first, as on the D and M pins.
"""

from pathlib import Path

WIDTH = 16
ROWS = 16
TRITS = "01X"

# Table 1: trit -> (Sb1, Sb0)
STORED = {"0": (0, 1), "1": (1, 0), "X": (0, 0)}

# pins for a write or a search key: trit -> (D, M)
PINS = {"0": (0, 0), "1": (1, 0), "X": (0, 1)}


def parse_word(text):
    word = text.strip().upper()
    if len(word) != WIDTH or any(t not in TRITS for t in word):
        raise ValueError(f"not a {WIDTH}-trit word: {text!r}")
    return word


def read_words(path, count=None):
    """Words of a case file, one a line; '#' starts a comment."""
    words = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            words.append(parse_word(line))
    if not words:
        raise ValueError(f"{path}: no words")
    if count is not None and len(words) != count:
        raise ValueError(f"{path}: {len(words)} words, expected {count}")
    return words


def columns(word):
    """Trits by column number: columns(word)[0] is column 0."""
    return word[::-1]


def lines(key):
    """Search-line levels (BIT, NBIT) per column, 1 = left at the precharge level.

    Key 0 pulls BIT low, key 1 pulls NBIT low, a masked trit pulls neither.
    """
    levels = {"0": (0, 1), "1": (1, 0), "X": (1, 1)}
    return [levels[t] for t in columns(key)]


def cell_matches(stored, bit, nbit):
    """Table 2: a compare device whose gate is high discharges the match line
    when its own line is low."""
    sb1, sb0 = STORED[stored]
    return not ((sb1 and not bit) or (sb0 and not nbit))


def row_matches(row, key):
    return all(cell_matches(s, b, n) for s, (b, n) in zip(columns(row), lines(key)))


def match_outputs(rows, key):
    """MATCH[r] for every row r."""
    return [int(row_matches(row, key)) for row in rows]


def read_outputs(row):
    """(Q, QM) per column, column 0 first.

    The read grounds the row's match line, so a high Sb1 discharges BIT and a
    high Sb0 discharges NBIT. Q is BIT discharged, QM is neither discharged.
    """
    result = []
    for stored in columns(row):
        sb1, sb0 = STORED[stored]
        bit_low, nbit_low = bool(sb1), bool(sb0)
        result.append((int(bit_low), int(not bit_low and not nbit_low)))
    return result


def refresh_word(row):
    """The word a refresh writes back: D = Q, M = QM."""
    trits = []
    for q, qm in read_outputs(row):
        trits.append("X" if qm else ("1" if q else "0"))
    return "".join(reversed(trits))


def mismatch_count(row, key):
    return sum(not cell_matches(s, b, n) for s, (b, n) in zip(columns(row), lines(key)))


def chosen_code(passing):
    """The production trim rule.

    passing[c] is True where code c searched the pattern right with and
    without EARLY. The code is the middle of the longest run of passing codes,
    the upper middle for an even run; the first such run wins a tie. Returns
    (code, clipped), clipped where the run touches code 0 or the top code, or
    (None, False) where no code passes.
    """
    best_start, best_length = None, 0
    start = None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        if not ok and start is not None:
            if code - start > best_length:
                best_start, best_length = start, code - start
            start = None
    if best_start is None:
        return None, False
    last = best_start + best_length - 1
    clipped = best_start == 0 or last == len(passing) - 1
    return best_start + best_length // 2, clipped
