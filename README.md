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

This is the second whole circuit: every block is on the kit's transistors.
The match-line slice and the replica slice are drawn in Magic, pass DRC and
LVS, and every macro deck simulates their capacitance-only extraction, with
the other blocks as schematics with estimated wire loads. A Python model
follows the search from the clock edge to MATCH, and the trim search
self-test is written in SystemVerilog and taken through the kit's OpenROAD
flow. The datasheet is `doc/datasheet.rst`.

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
the read path. The reduced benches (cutoff, trimmed, margin, fills, retention
and the model's transistor run) add the decoder, the 16 read sense amplifiers
and the reference on their nets, with the decoder's outputs left open, and
drive the row selects SEL15 to SEL0 from the bench through 1 kOhm. That is a
test access the macro does not have: it lets one write reach several rows.
The decoder itself is covered by the whole-macro benches (search and the
trimmed bench's pattern).

A search goes like this. The rising clock edge sets the run latch in
timing_control, LE falls and every input latch (key, mask, address,
operation) holds. PRE_N rises and SE rises: each column pulls one line of its
pair low (BIT for key 0, NBIT for key 1, neither for X) and its keeper holds
the other. A row that mismatches in a trit discharges its match line into the
pulled line, and its sense stage raises MISS. The replica row does the same
with two compare paths on its search line RSL, so it falls a little ahead of
the slowest real single-trit row, raises FIRE, and after the trim delay DONE
rises. CUT falls, every match line is isolated, SE falls and the keepers turn
off. About 0.2 ns later, once the match latches have captured, PRE_N falls:
every line and match line is precharged and LE rises. A write drives the lines
to the data with WE and pulses the addressed wordline (WEP), and then rewrites
the replica (RWP), so the replica is never older than a refreshed row;
a read turns on the row's read pull-down (REP), waits, and strobes the sense
amplifiers (SAE).

## Results

From `.ci/run` in a fresh clone of commit 55ddac1 (with `../shared` beside it
and an empty HOME), at tt (1.20 V, 27 C, VWL 2.50 V) unless a corner is named.
"Extracted slices" means that the match rows and the replica row are the
capacitance-only extraction of the drawn slices and every other block is its
schematic with estimated wire loads. `signoff sim signoff/globalsearch.toml
BENCH --corner CORNER` repeats a bench. The datasheet (`doc/datasheet.rst`)
gives the same rows from the same run. The mismatch rows run 20 fixed-seed
samples, the margin bench at tt with VWL at 2.50 V and the fills bench at
ss_cold (ss, 1.08 V, 0 C) with VWL at 2.75 V, each sample trimmed at the
production condition first.

| Row | Limit | Figure | Bench | View | Status |
|---|---|---|---|---|---|
| search_default | 0 wrong outputs | 0 | search, tt | extracted slices | met |
| margin_default | at least 150 ps | 673 ps | cutoff, tt | extracted slices | met |
| match_level_default (own row) | at least 0.8 V | 1.12 V | cutoff, tt | extracted slices | met |
| window_errors_default (own row) | 0 wrong outputs | 0 | cutoff, tt | extracted slices | met |
| search_trimmed | 0 wrong outputs | 0 at every corner and at ss_cold, 85 C | trimmed | extracted slices | met |
| readback_trimmed | 0 wrong trits | 0 at every corner and at ss_cold, 85 C | trimmed | extracted slices | met |
| search_trimmed_hot (ss, 1.08 V, 85 C) | 0 wrong outputs | 0 | trimmed | extracted slices | met |
| readback_trimmed_hot (ss, 1.08 V, 85 C) | 0 wrong trits | 0 | trimmed | extracted slices | met |
| margin_trimmed | at least 150 ps | 543 ps (ff_hot) to 963 ps (sf_cold) | trimmed | extracted slices | met |
| match_level_trimmed | at least 0.8 V | 0.99 V lowest (ss_cold) | trimmed | extracted slices | met |
| margin_mismatch (tt, VWL 2.50 V) | at least 150 ps | 573 ps lowest of 20 samples | margin | extracted slices | met |
| match_level_mismatch (tt, VWL 2.50 V) | at least 0.8 V | 1.12 V lowest of 20 samples | margin | extracted slices | met |
| fills_errors_mismatch (ss_cold, VWL 2.75 V, own row) | 0 wrong outputs | 0 in 20 samples | fills | extracted slices | met |
| retention (1 us, ff_hot) | at least 0 ps | 547 ps | retention, ff_hot | extracted slices | met |
| retention_stretch (5 us, ff_hot) | at least 0 ps | 540 ps | retention, ff_hot | extracted slices | met |
| energy | at most 3.5 pJ | 8.60 pJ | search, tt | extracted slices | missed, listed |
| search_delay (ss_cold, 0 C) | at most 3.0 ns | 3.04 ns | trimmed | extracted slices | missed, listed |
| search_delay_hot (ss, 1.08 V, 85 C) | at most 3.0 ns | 3.09 ns | trimmed | extracted slices | missed, listed |
| model_delay | at most 15% | 5.9% worst (fs_hot), 0.3% lowest | model | model against extracted slices | met |
| logic_bench | 0 failures | 0 | logic | RTL | met |
| logic_reset | 0 unknown outputs | 0 | logic | RTL | met |
| flow_violations | 0 | 0 | flow | routed | met |
| flow_setup | at least 0 ns | 1.427 ns | flow | routed | met |
| flow_hold | at least 0 ns | 0.082 ns | flow | routed | met |
| match_level_slice (match_row, own row) | at least 0.8 V | 1.04 V lowest (ss_cold) | row on the extracted slice | extracted | met |
| replica_stored_high (replica_row, own row) | at least 0.8 V | 1.00 V lowest (ss_cold) | row on the extracted slice | extracted | met |
| slice area (each slice, own row) | at most 640 um2 | 602.6 um2 | layout | layout | met |

In the fills bench every sample is trimmed to code 100. Its cut-off comes at
least 545 ps after the slowest single-trit row crosses the nominal trip point
and 84 ps after it passes its own threshold, every MISS settles at least
282 ps before the match latches close, and no full-match line falls below
0.989 V. The stretch rows (search delay at most 2.0 ns at 0 and 85 C)
are missed by the same figures as the search delay rows.

The trimmed bench picks code 100 at every corner, where every code passes, so
the passing run touches both ends of the code range. It takes 1.82 ns from the
clock edge to the last settled MATCH output at tt, 1.36 ns at ff_hot, 1.65 ns
at fs_hot, 2.52 ns at sf_cold, 3.04 ns at ss_cold and 3.09 ns at ss,
1.08 V and 85 C. The search bench also reads every row back and refreshes
row 7, all right.

Energy per search at tt, by block group (search bench of the same run; each
group on its own copy of VDD; the keepers and the line precharge are the
channel charge of those devices inside the column drivers):

| Part | pJ |
|---|---|
| keepers | 2.50 |
| line precharge | 1.10 |
| rest of the column drivers | 1.36 |
| control | 1.90 |
| match sense and match-line precharge (array) | 1.05 |
| trim delay | 0.28 |
| replica driver | 0.23 |
| match latches and MATCH loads | 0.18 |
| decoder, wordline drivers, read path and wordline rail VWL | 0.00 |
| total | 8.60 |

The keepers and the line precharge dominate. The keepers' current is set by
the mismatching rows and flows until DONE. The wordline rail draws almost
nothing in a search, since only writes rewrite the replica. The row is listed
in `signoff/pending`, with every other row that is not met yet.

The slice rows are from the same CI run, and both slice configurations passed whole (SIGNOFF PASS).

## Drawn slices

`layout/slices.tcl` draws `match_row` and `replica_row` side by side in one
Magic script (`make layout`), at a cell pitch of 6.56 um along the match line
and a row pitch of 4.92 um; each slice is 122.2 um by 4.9 um. Each has its own
configuration of kind analog (`signoff/match_row.toml`,
`signoff/replica_row.toml`) with DRC, LVS, extraction (capacitance only) and a
row of the row bench on the extracted slice. The extracted match line carries
22.1 fF of wire (22.9 fF in the replica) against the early 10 fF estimate.
Every macro deck simulates these extractions.

![The two drawn slices](doc/slices.png)

## Using it

Two commands do all of the set-up from a clean clone, with the PDK under
`$PDK_ROOT` (default `/opt/pdk`):

```
make && signoff sim signoff/globalsearch.toml search --corner tt   # the macro's search at tt
.ci/run                                                             # the tests
```

`.ci/run` installs what is missing from Debian and PyPI, builds every netlist,
bench stimulus and slice layout from source (`make`), runs the unit tests of the model and
measurement code (`make unit`), runs `signoff run` whole on each configuration
in `signoff/` and prints `signoff/pending`. It fails on SIGNOFF FAIL or
SIGNOFF ERROR.

`signoff` is the project's sign-off tool and must be installed; it cannot come
from a registry. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Tools: ngspice 45 with the kit's OSDI models, xschem, Magic (the slices),
Icarus Verilog (the logic bench), OpenROAD, a Yosys with `read_slang` and
OpenROAD-flow-scripts under `$FLOW_HOME` (the flow bench), GNU make and
Python 3.11 with NumPy. `signoff` runs KLayout and netgen for DRC and LVS.
`doc/datasheet.py`, which is not part of the tests, also needs matplotlib.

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
| `benches/` | ngspice decks, the stimulus generator and the command benches; `benches/logic/` the Icarus bench and the macro's behavioural model, `benches/flow/` the OpenROAD flow script |
| `model/` | the stored-state and match tables, the trim rule, and the model of the search (delay, margin, retention, keeper energy) with its fitted parameters |
| `rtl/` | the trim search self-test (`trim_search.sv`) |
| `tests/cases/` | the written pattern, its keys and the window fills |
| `tests/unit/` | tests of the model and the measurement code |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `layout/` | the Magic script of the two slices and the script of their picture |
| `signoff/` | configurations of the macro and of each drawn slice, locked limits and `pending` |
| `doc/` | datasheet and its generator, design review table, design notes and model records |

## Device counts and CPU time

Counted from the leaf netlists that `make` builds (subcircuits expanded,
sources and capacitors left out): search_core holds 3,404 MOS devices and the
whole macro 4,023, of which the 272 cells are 1,088. Per block: tcam_cell 4,
match_sense 10, match_latch 10, column_driver 86, replica_driver 42,
wordline_driver 20, row_decoder 106, sense_amp 32, sense_reference 1,
trim_delay 41, timing_control 187.

The search_core decks run trapezoidal steps at a 100 ps bound and the
whole-macro decks Gear at a 75 ps bound, both with KLU and a charge tolerance
of 1e-13 (design notes, "Step bound and integration method"). A search_core
cycle on the drawn slices then costs 8 to 15 s of CPU. Time of each bench in
the fresh-clone CI run of commit 55ddac1, from the first to the last file of
each run folder (one ngspice process a run, 8 runs at once on 8 cores):

| Bench | Runs | Cycles each | Time |
|---|---|---|---|
| fills (trim search, then the fills back to back, 20 mismatch samples) | 20 | 38 + 14 | 256.1 min, 14.0 min the longest |
| margin (trim search, 20 mismatch samples) | 20 | 38 | 200.8 min, 11.2 min the longest |
| trimmed (trim search, window at the corner, whole pattern) | 6 | 38 + 10 + 52 | 146.5 min, 25.3 min the longest |
| search (whole pattern, default code) | 1 | 52 | 12.5 min |
| model (block runs and the reduced deck) | 5 | | 9.6 min |
| retention (two holds of 1 and 4 us) | 1 | 6 and the holds | 4.4 min |
| cutoff | 1 | 9 | 2.2 min |
| flow (OpenROAD, trim search logic) | 1 | | 2.2 min |
| logic (Icarus) | 1 | | under 0.1 min |

`.ci/run` in that fresh clone (commit 55ddac1, `../shared` beside it, empty
HOME) took 88 min 55 s wall on 8 cores and about 640 CPU-min by the sum of the
run folders above, against 30 min and 160 CPU-min (listed in
`signoff/pending`). It ended with exit status 0: the 66 unit tests passed,
SIGNOFF OPEN for the macro (the search delay rows, the energy row and the one
uncaught planted fault, each listed in `signoff/pending`) and SIGNOFF PASS for
both slices. The commit after it adds the datasheet's generated table and
plots from that run and updates this file and the pending list's CPU figure;
it was not run through `.ci/run`.
