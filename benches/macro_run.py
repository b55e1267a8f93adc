"""One ngspice session on the whole macro, driven step by step, for the
benches that choose a trim code and then measure at that code.

The session keeps its mismatch sample across alterparam and reset, so the
code chosen at the production condition is the one held at the corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import outputs  # noqa: E402
import stimulus  # noqa: E402
import waves as w  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import ternary  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/match_row.sp", "spice/replica_row.sp", "spice/tcam_array.sp", "spice/globalsearch.sp"]

# trim search at the production test condition, whatever the corner
PRODUCTION = {"vdd": 1.2, "vwl": 2.5, "temp": 27}

FAILURE = re.compile(r"\berror\b|aborted|timestep too small|no such vector|singular matrix", re.I)
DONE = "@@step done@@"

# step bound, by whether the session drives search_core (trapezoidal) or the whole macro (Gear)
STEP_BOUND = {True: "100p", False: "75p"}


def levels(netlist, wanted=LEVELS):
    """The hand-written levels, less the slices that the run's netlist holds
    as drawn and extracted."""
    defined = outputs.subcircuits(netlist)
    return [level for level in wanted if Path(level).stem not in defined]


def probes(core):
    """Vectors of a run, by the names the output checks use, and the
    ngspice expressions that give them."""
    inside = "xdut." if core else "xdut.xcore."
    named = {"clk": "v(clk)", "cut": f"v({inside}cut)", "cut_n": f"v({inside}cut_n)",
             "pre_n": f"v({inside}pre_n)"}
    outputs_ = ["match"] if core else ["match", "q", "qm"]
    for pin in outputs_:
        named.update({f"{pin}{i}": f"v({pin}{i})" for i in range(16)})
    # the sense node and the first sense stage's output by their names in the extracted slice
    for r in range(16):
        named[f"ml{r}"] = f"v({inside}xarray.xrow{r}.ml)"
        named[f"sn{r}"] = f"v({inside}xarray.xrow{r}.xsense_sn)"
        named[f"detect{r}"] = f"v({inside}xarray.xrow{r}.xsense_detect)"
        named[f"miss{r}"] = f"v({inside}miss{r})"
    return named


def corner():
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vwl": float(os.environ["SIGNOFF_VWL"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


class Run:
    """The waveforms of one program, evaluated over any choice of its operations."""

    def __init__(self, schedule, waves, vdd, trip_v):
        self.schedule, self.waves, self.vdd, self.trip_v = schedule, waves, vdd, trip_v

    def evaluate(self, select=None):
        return outputs.evaluate(self.schedule, self.waves, self.vdd, self.trip_v, select)


class Session:
    def __init__(self, run_dir, programs, extra=""):
        """programs: (name, Program) pairs, each selected by parameter sel_NAME.
        They all drive search_core or all the whole macro."""
        self.core = {program.core for _, program in programs}
        if len(self.core) != 1:
            raise ValueError("programs of one session drive the same circuit")
        self.core = self.core.pop()
        self.run_dir = Path(run_dir)
        self.programs = dict(programs)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        deck = self.run_dir / ("core.sp" if self.core else "macro.sp")
        selects = [(program, f"sel_{name}") for name, program in programs]
        (self.run_dir / "stimulus.inc").write_text(stimulus.sources(selects))
        lines = ["* globalsearch macro session",
                 f".include {os.environ['SIGNOFF_HEADER']}",
                 f".include {os.environ['SIGNOFF_NETLIST']}"]
        lines += [f".include {ROOT / level}" for level in levels(os.environ["SIGNOFF_NETLIST"])]
        lines += [".include stimulus.inc",
                  ".param " + " ".join(f"{select}=0" for _, select in selects),
                  ".param trim_b2=1 trim_b1=0 trim_b0=0",
                  "VDD VDD 0 {vdd}", "VWL VWL 0 {vwl}",
                  f".include {ROOT / 'benches' / ('core.inc' if self.core else 'macro.inc')}"]
        # Trapezoidal steps stopped the whole macro at ff_hot (timestep too small on
        # CLK), so its sessions keep Gear at a 75 ps bound.
        if not self.core:
            lines.append(".option method=gear")
        lines += [extra, ".end"]
        deck.write_text("\n".join(lines) + "\n")
        self.log = open(self.run_dir / f"session_{deck.stem}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.run_dir, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("set num_threads=1")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise RuntimeError(f"ngspice ended during: {text}")
            if line.strip() == DONE:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        bad = [line for line in lines if FAILURE.search(line)]
        if bad:
            raise RuntimeError(f"ngspice failed during {text!r}: {bad[0].strip()}")
        return output

    def run(self, name, condition, code=None):
        """Run one program at a supply and temperature; returns its results
        with the sense trip point of that condition."""
        settings = [f"alterparam vdd={condition['vdd']}", f"alterparam vwl={condition['vwl']}"]
        settings += [f"alterparam sel_{other}={int(other == name)}" for other in self.programs]
        if code is not None:
            settings += [f"alterparam trim_b{bit}={(code >> bit) & 1}" for bit in range(3)]
        self.command("\n".join(settings + ["reset", f"option temp={condition['temp']}"]))

        vdd = condition["vdd"]
        program = self.programs[name]
        named = probes(self.core)
        self.command("destroy all\nsave " + " ".join(named.values()) + f"\ntran 50p {program.stop_ns():.3f}n 0 {STEP_BOUND[self.core]} uic")
        table = self.run_dir / f"waves_{name}.txt"
        lets = [f"let w_{name_} = {expression}" for name_, expression in named.items()]
        self.command("\n".join(lets + ["set wr_singlescale", "set wr_vecnames",
                                        f"wrdata {table.name} " + " ".join(f"w_{n}" for n in named)]))
        waves = w.load(table)
        table.unlink()
        trip = outputs.trip_point(self.run_dir, Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                                  os.environ["SIGNOFF_NETLIST"], vdd, condition["temp"])
        return Run(program.schedule(), waves, vdd, trip)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def trim_search(session, name="trim"):
    """Codes that search the window fills right with and without EARLY, and
    the code the production rule picks from them."""
    run = session.run(name, PRODUCTION)
    result = run.evaluate()
    operations = session.programs[name].operations
    passing = []
    for code in range(8):
        wrong = sum(errors for index, errors in result["op_errors"].items()
                    if operations[index]["code"] == code)
        passing.append(wrong == 0)
    chosen, clipped = ternary.chosen_code(passing)
    return passing, chosen, clipped, run


def window(session, trim, condition, code):
    """Results of the window fills at the corner's condition and the chosen
    code. At the production condition the trim run already searched them at
    that code, so its own searches without EARLY serve."""
    if condition == PRODUCTION:
        return trim.evaluate(lambda op: op["code"] == code and op["early"] == 0)
    return session.run("window", condition, code=code).evaluate()


def report(passing, chosen, clipped, trim=None):
    print("trim map: " + "".join("P" if ok else "." for ok in passing) + " (code 0 first)")
    if chosen is None:
        print("trim search: no passing code")
    elif clipped:
        print("trim search: the passing run touches code 0 or 7")
    if trim is not None:
        for code in range(8):
            for early in (0, 1):
                print(trim_line(code, early, trim.evaluate(
                    lambda op, code=code, early=early: op["code"] == code and op["early"] == early)))
    print(f"code = {chosen if chosen is not None else float('nan')}")


def trim_line(code, early, result):
    """One code of the trim run as plain text, not as a figure, for the datasheet."""
    margin = "none" if result["margin_ps"] is None else f"{result['margin_ps']:.1f} ps"
    level = "none" if result["match_ml_v"] is None else f"{result['match_ml_v']:.4f} V"
    return (f"trim code {code} early {early}: {result['errors']} wrong outputs in {result['searches']} searches, "
            f"margin {margin}, full-match line {level}")


def figure(name, value):
    outputs.figure(name, value)
