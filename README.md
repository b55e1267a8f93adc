# globalsearch

Globalsearch is a 16-row by 16-trit ternary CAM hard macro on IHP SG13G2 for
the flow classifier of a switch chip. Every 5 ns cycle it compares a 16-trit
key with all 16 rows and returns one match flag per row. The cell is the
four-transistor all-NMOS dynamic ternary cell of "A Dynamic Content
Addressable Memory Using a 4-Transistor Cell" (section 2). A conducting
compare device couples a discharging match line onto the search line it shares
with other rows, so a matching row droops. The match-line cut-off of that
paper's section 3.2 isolates every match line once a replica row, written like
a real row and holding the slowest single-trit mismatch, has fallen.

This is the first whole circuit: every block is on the kit's transistors and
nothing is drawn yet. Every figure below is from the schematic with estimated
wire loads.

## Block diagram

```
 CLK SRCH WRITE READ    A[3:0]        D[15:0] M[15:0]           TRIM[2:0] EARLY
        |                 |                 |                          |
 +------v---------+  +----v-------+  +------v---------+                |
 | timing_control |->| row_decoder|  | column_driver  | x16           |
 +-+--+--+--+--^--+  +----+-------+  +-----+----------+               |
   |  |  |  |  |DONE      | SEL             | BIT/NBIT x16            |
   |  |  |  |  |   +------v--------+        |                         |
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

## Results

Schematic, tt (1.20 V, 27 C, VWL 2.50 V). Each figure names the run that made
it; `signoff sim signoff/globalsearch.toml BENCH --corner tt` repeats it.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| search_default | 0 wrong outputs | 18 of 288 | `signoff sim ... search` | missed |
| energy | at most 3.5 pJ | 9.0 pJ | `signoff sim ... search` | missed |
| margin_default | at least 150 ps | 1054 ps | `signoff sim ... cutoff` | met |
| match_level_default (own row) | at least 0.8 V | 0.00 V | `signoff sim ... cutoff` | missed |
| window_errors_default (own row) | 0 wrong outputs | 1 | `signoff sim ... cutoff` | missed |

The search bench also reads every row back (175 of 272 trits wrong) and takes
4.79 ns from the clock edge to the last settled MATCH output. Every miss of the
search is a full-match row read as a miss: the full-match match lines droop
below the trip point before the cut-off closes, which the design notes trace.
The macro does not yet do its job at tt.

Every other row of the specification stands in `signoff/pending` with its
reason and, where measured, its figure.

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
