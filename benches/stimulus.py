"""Pin waveforms and expected outputs for a sequence of macro operations.

Every operation but a hold takes one clock cycle. Its inputs change at the
falling edge before the cycle's rising edge, as a driving flop would set them.
A hold stops the clock low and raises the bench pin HOLD for its length.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import ternary  # noqa: E402

PERIOD_NS = 5.0
EDGE_NS = 0.1
DEFAULT_CODE = 4
CLOCK_OHMS = 100
INPUT_OHMS = 1000

ADDRESS = [f"A{b}" for b in range(3, -1, -1)]
DATA = [f"D{c}" for c in range(15, -1, -1)]
MASK = [f"M{c}" for c in range(15, -1, -1)]
SELECT = [f"SEL{r}" for r in range(15, -1, -1)]
TRIM = ["TRIM2", "TRIM1", "TRIM0"]
CONTROL = ["SRCH", "WRITE", "READ"]
TAIL = [*DATA, *MASK, *TRIM, "EARLY", "HOLD"]




class Program:
    """A list of operations and the array contents the model expects."""

    def __init__(self, code=DEFAULT_CODE, early=0, core=False):
        """core: the program drives search_core, whose row selects are pins,
        so one write can reach several rows."""
        self.core = core
        self.code = code
        self.early = early
        self.operations = []
        self.rows = [None] * ternary.ROWS
        self.marks = {}
        self.margins = {}

    def _add(self, kind, length_ns=PERIOD_NS, **fields):
        fields.update(kind=kind, code=self.code, early=self.early,
                      start_ns=self.end_ns(), length_ns=length_ns)
        if kind != "hold":
            fields["edge_ns"] = fields["start_ns"] + PERIOD_NS / 2
        self.operations.append(fields)

    def end_ns(self):
        last = self.operations[-1] if self.operations else None
        return last["start_ns"] + last["length_ns"] if last else 0.0

    def hold(self, length_ns):
        """Clock stopped low, HOLD high, every input idle."""
        self._add("hold", length_ns=length_ns)

    def idle(self):
        self._add("idle")

    def write(self, row, word):
        word = ternary.parse_word(word)
        self._add("write", row=row, word=word)
        self.rows[row] = word

    def write_rows(self, rows, word):
        if not self.core:
            raise ValueError("several rows in one write need the row selects as pins")
        word = ternary.parse_word(word)
        self._add("write", row=min(rows), rows=sorted(rows), word=word)
        for row in rows:
            self.rows[row] = word

    def write_fill(self, words):
        if not self.core:
            for row, word in enumerate(words):
                self.write(row, word)
            return
        # rows that already hold their word are left alone; the commonest new
        # word goes into every other row at once, then the others over it
        rows = [row for row, word in enumerate(words) if self.rows[row] != word]
        if not rows:
            return
        counts = {}
        for row in rows:
            counts[words[row]] = counts.get(words[row], 0) + 1
        order = sorted(counts, key=lambda word: -counts[word])
        self.write_rows(rows, order[0])
        for word in order[1:]:
            self.write_rows([row for row in rows if words[row] == word], word)

    def search(self, key, tag=""):
        key = ternary.parse_word(key)
        if None in self.rows:
            raise ValueError("search before every row is written")
        self._add("search", key=key, tag=tag,
                  match=ternary.match_outputs(self.rows, key),
                  mismatches=[ternary.mismatch_count(r, key) for r in self.rows])

    def read(self, row):
        if self.rows[row] is None:
            raise ValueError(f"read of unwritten row {row}")
        self._add("read", row=row, data=ternary.read_outputs(self.rows[row]))

    def mark(self, name):
        """The rising edge of the next operation, as a deck parameter."""
        self.marks[name] = self.end_ns() + PERIOD_NS / 2

    def set_trim(self, code, early):
        self.code, self.early = code, early

    # pin levels, 0 or 1, of one operation
    def levels(self, operation):
        level = dict.fromkeys(self.inputs(), 0)
        kind = operation["kind"]
        level["HOLD"] = int(kind == "hold")
        level["SRCH"] = int(kind == "search")
        level["WRITE"] = int(kind == "write")
        level["READ"] = int(kind == "read")
        row = operation.get("row", 0)
        if self.core:
            for selected in operation.get("rows", [row] if kind in ("write", "read") else []):
                level[f"SEL{selected}"] = 1
        else:
            for bit, pin in enumerate(reversed(ADDRESS)):
                level[pin] = (row >> bit) & 1
        word = operation.get("word") or operation.get("key")
        if word:
            for column, trit in enumerate(ternary.columns(word)):
                level[f"D{column}"], level[f"M{column}"] = ternary.PINS[trit]
        for bit, pin in enumerate(reversed(TRIM)):
            # a code left open is set by a deck parameter trim_bN
            code = operation["code"]
            level[pin] = f"trim_b{bit}" if code is None else (code >> bit) & 1
        level["EARLY"] = operation["early"]
        return level

    def inputs(self):
        return CONTROL + (SELECT if self.core else ADDRESS) + TAIL

    def stop_ns(self):
        return self.end_ns() + PERIOD_NS / 2

    def pin_points(self):
        """(time in ns, level 0 or 1) corners of every input pin's waveform."""
        clock = [(0.0, 0)]
        edges = [op["edge_ns"] for op in self.operations if "edge_ns" in op] + [self.end_ns() + PERIOD_NS / 2]
        for rise in edges:
            clock += [(rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, 1),
                      (rise + PERIOD_NS / 2 - EDGE_NS / 2, 1), (rise + PERIOD_NS / 2 + EDGE_NS / 2, 0)]
        points = {"CLK": clock}

        per_pin = {pin: [] for pin in self.inputs()}
        for operation in self.operations:
            for pin, value in self.levels(operation).items():
                per_pin[pin].append((operation["start_ns"], value))
        for pin, changes in per_pin.items():
            corners, last = [(0.0, changes[0][1])], changes[0][1]
            for time, value in changes[1:]:
                if value != last:
                    corners += [(time, last), (time + EDGE_NS, value)]
                    last = value
            points[pin] = corners
        return points

    def sources(self):
        return sources([(self, None)])

    def schedule(self):
        """Operations with their rising-edge times, for the output checks."""
        return {"period_ns": PERIOD_NS, "stop_ns": self.stop_ns(), "operations": self.operations,
                "margins": self.margins}

    def save(self, stem):
        stem = Path(stem)
        stem.parent.mkdir(parents=True, exist_ok=True)
        stem.with_suffix(".inc").write_text(self.sources())
        stem.with_suffix(".json").write_text(json.dumps(self.schedule(), indent=1))


def level(value, scale):
    if isinstance(value, str):
        return f"{{{scale}*{value}}}"
    return f"{{{scale}}}" if value else "0"


def sources(programs):
    """SPICE sources on the macro's input pins, each through its source
    resistance; pin nets carry the pin names. Given several programs with a
    select parameter each, their sources are stacked in series and scaled by
    their parameter, so alterparam picks the program of the next run."""
    lines = ["* generated by benches/stimulus.py"]
    for program, select in programs:
        suffix = f"_{select}" if select else ""
        lines.append(f".csparam tstop{suffix}={program.stop_ns():.3f}n")
        lines += [f".csparam {name}{suffix}={time:.3f}n" for name, time in program.marks.items()]

    waveforms = [program.pin_points() for program, _ in programs]
    for pin in waveforms[0]:
        ohms = CLOCK_OHMS if pin == "CLK" else INPUT_OHMS
        for k, (points, (_, select)) in enumerate(zip(waveforms, programs)):
            scale = f"vdd*{select}" if select else "vdd"
            values = " ".join(f"{t:.3f}n {level(v, scale)}" for t, v in points[pin])
            low_node = f"{pin}_s{k + 1}" if k + 1 < len(programs) else "0"
            lines.append(f"Vpin_{pin}_{k} {pin}_s{k} {low_node} PWL({values})")
        lines.append(f"Rpin_{pin} {pin}_s0 {pin} {ohms}")
    return "\n".join(lines) + "\n"


CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def case(name, count=None):
    return ternary.read_words(CASES / f"{name}.txt", count)


def add_fills(program):
    """The fills that set the cut-off window: the slowest single-trit
    mismatches (fill_single, both keys) and the earliest droop (fill_spread)."""
    full, flipped = case("keys_fill", 2)
    program.write_fill(case("fill_single", 16))
    program.search(full, tag="single")
    program.search(flipped, tag="column")
    program.write_fill(case("fill_spread", 16))
    program.search(full, tag="spread")


def whole_pattern(code=DEFAULT_CODE):
    """Write the pattern, search it with every key, read every row, refresh
    a row holding 1, 0 and X and search it again."""
    program = Program(code)
    program.idle()
    program.write_fill(case("pattern", 16))
    program.mark("energy_start")
    for key in case("keys", 16):
        program.search(key, tag="pattern")
    program.mark("energy_stop")
    # the refreshed row is read last, so its write follows its own read
    refreshed = 7
    for row in [r for r in range(ternary.ROWS) if r != refreshed] + [refreshed]:
        program.read(row)
    program.write(refreshed, ternary.refresh_word(program.rows[refreshed]))
    program.search("0" * ternary.WIDTH, tag="refresh")
    program.search("1" * ternary.WIDTH, tag="refresh")
    return program


def window_fills(code=DEFAULT_CODE):
    program = Program(code, core=True)
    program.idle()
    add_fills(program)
    return program


def back_to_back_fills(code=DEFAULT_CODE):
    """The window fills written and searched back to back, with every column
    case in both directions, so that each search follows a search or a write
    with a changed key trit: the single fill with both keys, then 16 rows
    mismatching into NBIT7, then 16 into BIT7, then the spread fill with both
    keys."""
    program = Program(code, core=True)
    program.idle()
    full, flipped = case("keys_fill", 2)
    program.write_fill(case("fill_single", 16))
    program.search(full, tag="single")
    program.search(flipped, tag="column")
    program.write_rows([ternary.ROWS - 1], full)
    program.search(flipped, tag="column nbit")
    program.write_rows(range(ternary.ROWS), flipped)
    program.search(full, tag="column bit")
    program.write_fill(case("fill_spread", 16))
    program.search(full, tag="spread")
    program.search(flipped, tag="spread flipped")
    return program


def trim_sweep():
    """Each fill written once, then searched at every code, with and without
    EARLY. The code pins change between searches like any input.

    The single fill is searched with the key that flips column 7, so 15 rows
    mismatch in that one column and discharge into one search line: that is
    the slowest single-trit case (the cutoff bench at tt puts its crossing
    about 450 ps after the lone single-trit row's). The spread fill with the
    full-match key gives the earliest droop."""
    program = Program(core=True)
    program.idle()
    full, flipped = case("keys_fill", 2)
    for fill, keys in (("fill_single", [(flipped, "column")]),
                       ("fill_spread", [(full, "spread")])):
        program.write_fill(case(fill, 16))
        for code in range(8):
            for early in (0, 1):
                program.set_trim(code, early)
                for key, tag in keys:
                    program.search(key, tag=tag)
    return program


HOLDS_NS = (1000, 4000)


def retention():
    """A stored 1 in row 0, column 0, held with its bit line low for 1 us and
    then 4 us more, each hold followed by a key-0 search of that column."""
    program = Program(core=True)
    program.idle()
    program.write_rows(range(1, ternary.ROWS), "X" * ternary.WIDTH)
    program.write_rows([0], "X" * (ternary.WIDTH - 1) + "1")
    program.mark("held_start")
    for length in HOLDS_NS:
        program.hold(length)
        program.idle()
        if length == HOLDS_NS[-1]:
            program.mark("held_stop")
        program.search("X" * (ternary.WIDTH - 1) + "0", tag=f"held {length}")
    program.margins = {"margin_ps": f"held {HOLDS_NS[0]}", "margin_5us_ps": f"held {HOLDS_NS[1]}"}
    return program


READ_ROWS = {
    2: "1" * 16,
    6: "0" * 16,
    9: "X" * 16,
    13: "10X01X110X0X1001",
}


def read_rows():
    """A few rows written, then each read: all 1 (16 lines discharged at
    once), all 0, all X beside them, and a mixed row."""
    program = Program()
    program.idle()
    for row, word in READ_ROWS.items():
        program.write(row, word)
    for row in READ_ROWS:
        program.read(row)
    return program


PROGRAMS = {"search": whole_pattern, "cutoff": window_fills, "trim": trim_sweep, "retention": retention,
            "read": read_rows}

if __name__ == "__main__":
    name, stem = sys.argv[1], sys.argv[2]
    PROGRAMS[name]().save(stem)
