# globalsearch

Globalsearch is a 16-row by 16-trit ternary CAM hard macro on IHP SG13G2 for
the flow classifier of a switch chip. Every 5 ns cycle it compares a 16-trit
key with all 16 rows and returns one match flag per row. The cell is the
four-transistor all-NMOS dynamic ternary cell of "A Dynamic Content
Addressable Memory Using a 4-Transistor Cell" (section 2). A conducting
compare device couples a discharging match line onto the search line it shares
with other rows, so a matching row droops. Two things keep the matching rows
up: the search line that stays high is held by a keeper while the evaluate
phase lasts, and the match-line cut-off of that paper's section 3.2 isolates
every match line once a replica row, written like a real row and holding the
slowest single-trit mismatch, has fallen. The evaluate phase ends at that
moment (DONE), so the keepers stop feeding the mismatching rows.

This is the second whole circuit: every block is on the kit's transistors and
nothing is drawn yet. Every figure below is from the schematic with estimated
wire loads.

## Block diagram

```
 CLK SRCH WRITE READ    A[3:0]        D[15:0] M[15:0]           TRIM[2:0] EARLY
        |                 |                 |                          |
 +------v---------+  +----v-------+  +------v---------+                |
 | timing_control |->| row_decoder|  | column_driver  | x16           |
 |  LE, phases    |  | latch on LE|  | latch on LE, precharge,        |
 +-+--+--+--+--^--+  +----+-------+  | keepers, pull-downs, write     |
   |  |  |  |  |DONE      | SEL      +------+---------+               |
   |  |  |  |  |   +------v--------+        | BIT/NBIT x16            |
   |  |  |  |  |   |wordline_driver| x17    |                         |
   |  |  |  |  |   +--+---------+--+        |                         |
   |  |  |  |  |    WL|     RSEL|           |                         |
   |  |  |  |  | +----v---------v-----------v--+                      |
   |  |  |  |  | | match_row x16                |--MISS--> match_latch x16 --> MATCH[15:0]
   |  |  |  |  | | 16 tcam_cell + match_sense   |                      |
   |  |  |  |  | +------------------------------+                      |
   |  |  |  |  | | replica_row                  |<- RSL, DL from replica_driver
   |  |  |  |  | +------------------------------+--FIRE--> trim_delay <+
   |  |  |  |  +------------------------------------------------+
   |  |  |  +--> CUT, CUT_N to every match_sense
   +--+--+-----> sense_amp x16 <-- VREF -- sense_reference --> Q[15:0] QM[15:0]
```

`search_core` (in `spice/globalsearch.sp`) holds everything but the decoder and
the read path, so the reduced benches can select several rows in one write.

A search goes like this. The rising clock edge sets the run latch in
timing_control, LE falls and every input latch (key, mask, address,
operation) holds. PRE_N rises and SE rises: each column pulls one line of its
pair low (BIT for key 0, NBIT for key 1, neither for X) and its keeper holds
the other. A row that mismatches in a trit discharges its match line into the
pulled line, and its sense stage raises MISS. The replica row does the same
with the slowest single-trit mismatch, raises FIRE, and after the trim delay
DONE rises. CUT falls, every match line is isolated, SE falls and the match
latches capture. The run then ends: PRE_N falls, every line and match line is
precharged, LE rises, and RWP rewrites the replica for the next cycle. A write
drives the lines to the data with WE and pulses the addressed wordline (WEP);
a read turns on the row's read pull-down (REP), waits, and strobes the sense
amplifiers (SAE).

## Results

Schematic, tt (1.20 V, 27 C, VWL 2.50 V) unless a corner is named. Each
figure names the run that made it; `signoff sim signoff/globalsearch.toml
BENCH --corner CORNER` repeats it.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| search_default | 0 wrong outputs | 0 of 288 | search bench, tt | met |
| margin_default | at least 150 ps | 718 ps | cutoff bench, tt | met |
| match_level_default (own row) | at least 0.8 V | 1.17 V | cutoff bench, tt | met |
| window_errors_default (own row) | 0 wrong outputs | 0 | cutoff bench, tt | met |
| search_trimmed | 0 wrong outputs | 0 at tt, ff_hot, fs_hot, sf_cold; 145 at ss_cold | trimmed bench, sign-off rehearsal | missed at ss_cold |
| readback_trimmed | 0 wrong trits | 0 at tt, ff_hot, fs_hot, sf_cold; 42 at ss_cold | trimmed bench, sign-off rehearsal | missed at ss_cold |
| margin_trimmed | at least 150 ps | 617 to 1000 ps; none at ss_cold | trimmed bench, sign-off rehearsal | missed at ss_cold |
| match_level_trimmed | at least 0.8 V | 1.06 V or more | trimmed bench, sign-off rehearsal | met |
| margin_mismatch | at least 150 ps | 560 ps lowest of 20 | margin bench, sign-off rehearsal | met |
| match_level_mismatch | at least 0.8 V | 1.18 V lowest of 20 | margin bench, sign-off rehearsal | met |
| retention (1 us, ff_hot) | at least 0 ps | 858 ps | retention bench, ff_hot | met |
| retention_stretch (5 us, ff_hot) | at least 0 ps | 864 ps | retention bench, ff_hot | met |
| energy | at most 3.5 pJ | 7.96 pJ | search bench, tt | missed |
| search_delay (ss_cold, drawn slice) | at most 3.0 ns | not judged: the slice is not drawn; 4.80 ns on the schematic, failing | trimmed bench | pending |

The search bench also reads every row back (0 of 272 trits wrong), refreshes
row 7 (read, write back, search with all-0 and all-1 keys) and takes 2.22 ns
from the clock edge to the last settled MATCH output. At tt the trim search
passes every code, so the passing run is clipped at both ends and the rule
picks code 100.

Energy per search at tt, by block group (search bench, each group on its own
copy of VDD; the keepers and the line precharge are the channel charge of
those devices inside the column drivers):

| Part | pJ |
|---|---|
| keepers, up to the end of the evaluate phase | 2.47 |
| line precharge | 0.74 |
| rest of the column drivers | 0.59 |
| control | 2.02 |
| match sense and match-line precharge (array) | 0.87 |
| wordline rail VWL (replica rewrite) | 0.57 |
| trim delay | 0.27 |
| match latches and MATCH loads | 0.18 |
| replica driver | 0.17 |
| wordline drivers on VDD | 0.09 |
| total | 7.96 |

The keepers dominate. Their current is set by the mismatching rows, and it
flows until DONE, which comes about 1.2 ns after the slowest single-trit
crossing at tt because the sense stage (241 ps) and the trim delay (code 000
at 364 ps) are over their budgets. At ss_cold the replica fires so late that
the control's backstop ends the search. Both are listed in `signoff/pending`,
with every other row that is not met yet.

## Using it

Two commands do all of the set-up from a clean clone, with the PDK under
`$PDK_ROOT` (default `/opt/pdk`):

```
make && signoff sim signoff/globalsearch.toml search --corner tt   # the macro's search at tt
.ci/run                                                             # the tests
```

`.ci/run` installs what is missing from Debian and PyPI, builds every netlist
and bench stimulus from source (`make`), runs the unit tests of the model and
measurement code (`make unit`), runs `signoff run` whole on each configuration
in `signoff/` and prints `signoff/pending`. It fails on SIGNOFF FAIL or
SIGNOFF ERROR.

`signoff` is the project's sign-off tool and must be installed; it cannot come
from a registry. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Tools: ngspice 45 with the kit's OSDI models, xschem, GNU make and Python 3
with NumPy.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | core, 1.08 to 1.32 V |
| VWL | supply | wordline rail, 2.25 to 2.75 V |
| VSS | ground | |
| CLK | input | the rising edge starts an operation, period at least 5 ns |
| SRCH, WRITE, READ | input | operation; none, or more than one, is an idle cycle |
| A[3:0] | input | row address for write and read |
| D[15:0], M[15:0] | input | trit and mask (M = 1 is X), key or write data |
| TRIM[2:0] | input | static cut-off delay code, default 100 |
| EARLY | input | static, 1 advances the cut-off by the guard delay (trim self-test only) |
| MATCH[15:0] | output | 1 where the row matches |
| Q[15:0], QM[15:0] | output | read data (Q = BIT discharged, QM = neither line discharged) |

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | `match_row`, `replica_row`, `tcam_array`, `search_core` and `globalsearch` |
| `benches/` | ngspice decks, the stimulus generator and the command benches |
| `model/` | the stored-state and match tables, read encoding and the trim rule |
| `tests/cases/` | the written pattern, its keys and the window fills |
| `tests/unit/` | tests of the model and the measurement code |
| `signoff/` | configuration, locked limits and `pending` |
| `doc/` | design review table and design notes |

## Device counts and CPU time

Counted from the netlists that `signoff sim` wrote for each deck at tt
(subcircuits expanded, sources left out).

| Deck | MOS | Capacitors (MIM, load and wire estimates) |
|---|---|---|
| search (whole macro) | 3,389 | 679 |
| cutoff (search_core, reduced) | 2,794 | 678 |
| trim | 514 | 144 |
| control | 246 | 22 |
| decoder | 486 | 0 |
| column | 129 | 4 |
| wordline | 74 | 1 |
| readout | 45 | 3 |

CPU time on one ngspice thread at tt, from `time signoff sim`: cutoff 2 min
41 s (10 cycles), search about 23 min (53 cycles). A whole cycle of the macro
costs about 15 to 26 s of CPU, because each PSP device costs about 7 us a
Newton iteration. One trim search on search_core (55 cycles) takes about
18 min. `.ci/run` in a fresh clone took 72 min wall and 514 CPU-min on
8 cores, over the 60 min limit. It ended SIGNOFF OPEN: margin_default met,
every other failing row listed in `signoff/pending`. No trim code passed the
window fills at any corner, so every trimmed, margin and retention figure
printed as nan.
