Design review
=============

The plan was reviewed before any design work, and again from a second reading
of the plan and the specification. The table keeps each finding that held, its
failing case, how bad it is, the fix, and the bench or run that covers it with
what that run showed at tt on the schematic. "Block bench" means the block's
own deck run alone with ``signoff sim signoff/globalsearch.toml BENCH``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 15 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - At tt
   * - R1
     - A stored 1 on about 0.5 fF loses 0.3 to 0.6 V to the write device's
       overlap when the wordline falls and more to its own falling search
       line, so at ss_cold a key-0 search gives a false match.
     - high
     - MIM capacitor of about 2.5 fF on each storage node, minimum write
       device, stored-high budget of Vth + 0.3 V at ss_cold.
     - cell bench (storage node after the wordline falls and during a key-0
       search)
     - 1.09 V after the write, 0.89 V during the search. At ss_cold 0.84 V,
       exactly on the budget before any leakage (design notes).
   * - R2
     - Replica gates tied to VDD carry none of R1's losses, so the replica
       fires 0.4 to 1 ns early.
     - high
     - Replica cells written like array cells, rewritten by RWP in every
       precharge phase.
     - row bench (FIRE against the real single-trit mismatch), cutoff bench
     - FIRE 503 ps against 497 ps for the real row in the row bench.
   * - R3
     - A mismatch sensed below the knee is slowed by its matching cells, so a
       full-match line falls below 0.8 V first at ff_hot and fs_hot.
     - high
     - Decisions above the knee: transmission-gate cut-off, sense trip near
       0.75 VDD, window budgeted at ff_hot and fs_hot.
     - cutoff bench (window fills), trimmed bench at every corner
     - Fails already at tt with the spread fill (second review, case 1): the
       full-match row falls through 0.8 V about 1.1 ns after the clock edge,
       1 ns before the cut-off. Open, listed.
   * - R4
     - A real search line carrying 16 discharging match lines is lifted and
       slows every row on it, while RSL carries one.
     - high
     - RSL and its pull-down are a 1/16 copy (replica_driver).
     - cutoff bench, key with column 7 flipped on the single fill (15 rows
       mismatching in one column)
     - All 16 outputs right at the default code.
   * - R5
     - A read with floating unselected match lines turns an X into a 0.
     - high
     - Unselected match lines stay precharged during a read, VREF above the
       knee.
     - search bench, read of every row of the pattern (X beside 1 and 0 in
       every column)
     - See the README results.
   * - R6
     - With (Q, QM) as the two storage nodes a refresh swaps 0 and X.
     - medium
     - Q = BIT discharged, QM = neither line discharged.
     - search bench, refresh of row 7 (1, 0 and X), then all-0 and all-1 keys
     - See the README results.
   * - R7
     - Unselected rows bridge driven lines during a write (0.6 to 0.9 mA),
       so a search-sized driver lets BIT sag.
     - high
     - Separate write stage holding every line within 50 mV against 1 mA.
     - column bench with a 1 mA bridge, search bench writes
     - 25 mV at 0.71 mA (34 mV at 1.04 mA at fs_hot).
   * - R8
     - Binary-weighted starving devices give K/(x + n) and need about 1 ns of
       fixed delay.
     - high
     - Linear law: code-switched loads on one starved stage.
     - trim bench, all eight codes with and without EARLY
     - 463 to 847 ps, 54.8 ps a step, 16.9 ps from a straight line, guard
       233 ps. At ss_cold code 111 takes 1.27 ns, over its 0.75 ns share.
   * - R9
     - A passing code proves a margin above zero, not 150 ps, and a clipped
       run hides its edge.
     - medium
     - EARLY guard, pass only with and without it, clipped runs flagged.
     - trimmed bench (trim map and flag); the logic bench is not built yet
     - No code passes the window fills at tt (R3).
   * - R10
     - The CPU budget did not add up and latches would bring 3,500 devices.
     - high
     - Compact latches, reduced deck for the trim search, measured times.
     - device counts and CPU times in the README
     - 3,389 MOS in the whole macro. About 15 to 26 s of CPU a cycle, so the
       whole pattern takes about 23 min and a trim search about 14 min.
   * - R11
     - With its bit line high a stored 1 hardly leaks, so an idle hold proves
       nothing.
     - medium
     - The retention bench holds the stored 1's bit line low.
     - retention bench at ff_hot
     - Runs at ff_hot only, in the whole sign-off run. The idle comparison is
       not run (listed).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and at tt
   * - 1
     - The pattern lacked the fill that droops earliest: a full-match row and
       a single-trit mismatch among 14 rows mismatching in eight trits. The
       eight-trit rows drain the floating lines within a few hundred
       picoseconds, so the full-match row falls long before it would beside
       15 matching rows.
     - high
     - The fill (``tests/cases/fill_spread.txt``) is in the cutoff bench, in
       the trim search of the trimmed and margin benches, and in the own rows
       match_level_default and window_errors_default.
     - cutoff bench: with the keepers of the second circuit the fill reads
       right at the default code, and its full-match line stays at 1.18 V up
       to the cut-off (it was 0.0 V with floating lines).
   * - 2
     - Trimming again at every supply and temperature hides that one static
       code must serve the whole range.
     - medium
     - The code is chosen once per process corner and mismatch sample at
       1.20 V, 27 C and VWL 2.50 V, then held while the corner's own supply
       and temperature are run, in one ngspice session so the sample keeps
       its mismatch.
     - trimmed and margin benches (``benches/macro_run.py``)
   * - 3
     - Timing the cut-off on CUT alone misreads the margin when CUT_N leads,
       and the match level when CUT_N lags, because the PMOS of the
       transmission gate carries the upper swing.
     - medium
     - margin_ps runs to the earlier of the CUT and CUT_N crossings at the
       match_sense pins, match_ml_v is the lowest level up to the later one.
     - ``benches/outputs.py``, with unit tests of both orders

Review of the first whole circuit
---------------------------------

The first whole circuit failed at tt, and the plan was revised (held search
lines, the evaluate phase ended at DONE, one latch enable, new budgets). Each
finding of that review is covered as below. "At tt" is the second circuit on
the schematic, from the named bench run with ``signoff sim`` at tt unless a
corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 15 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - At tt
   * - S1
     - Spread fill: eight-trit rows drain the floating high lines, so the
       full-match line falls through 0.8 V 0.23 ns after the single-trit
       crossing and no code passes.
     - high
     - A keeper holds the line that stays high while SE is high, sized at
       fs_hot.
     - cutoff bench (window, held-line sag), trimmed bench at every corner
     - 0 wrong outputs, full-match line 1.17 V at the cut-off, held lines sag
       at most 0.07 V, no full-match line reaches 0.8 V before the next edge
       (window at least 3.6 ns). The trim search passes every code at all
       five corners in the sign-off rehearsal of commit c1a2488.
   * - S2
     - The evaluate phase ran until the clock fell, so lines and match lines
       drained fully.
     - high
     - DONE ends the evaluate phase: pull-downs released, then precharge.
     - control bench, search bench energy split
     - SE falls 189 ps after DONE and PRE_N 467 ps after CUT (control
       bench).
   * - S3
     - Search delay: 0.72 ns clock to line, a slow replica inverter and
       463 ps of trim at code 000, 2.3 ns at tt.
     - high
     - Key latch held by LE, pull-downs enabled by SE alone, lv sense stage,
       smaller trim fixed part.
     - cutoff bench stage times, trimmed bench delay
     - Clock to line 400 ps, line to trip 757 ps (slowest single-trit
       case), margin 718 ps at code 100, cut to MATCH 345 ps (cutoff bench),
       delay 2.22 ns (search bench). The sense stage and trim fixed part
       still miss their budgets. At ss_cold the search is right but takes
       3.93 ns (trimmed bench, rehearsal), over 3.0 ns (pending).
   * - S4
     - Reads returned X: 175 of 272 trits wrong.
     - high
     - Traced to SAE timing, REP ending during the decision and VREF
       kickback; fixed in the control, the sense amplifier and the read
       pull-down.
     - read bench, search bench reads and refresh, trimmed bench
     - 0 wrong trits (read and search benches); discharged lines at 0.45 V
       against VREF at 0.90 V. readback_trimmed is met at every corner in
       the sign-off run.
   * - S5
     - Energy had no breakdown and each line carried about 74 fF.
     - high
     - Energy split by block group; write stage sized to the bridge current.
     - search bench split, column bench line capacitance
     - Line 48.9 fF with 16 cells and the wire (column bench). Split in the
       README.
   * - S6
     - The sign-off took 72 min wall and 514 CPU-min.
     - high
     - Trim search of fewer cycles, retention as a deck, solver settings.
     - CPU time of the sign-off run in the README
     - See the README.
   * - S7
     - The hv sense pull-down raised MISS 1.0 ns after the crossing at
       ss_cold.
     - medium
     - lv sense stage.
     - row and cell benches at tt and ss_cold
     - 241 ps at tt and 474 ps at ss_cold (row bench), against 100 and
       250 ps. Open.
   * - S8
     - Keepers on in a read fight the discharging cell.
     - high
     - Keepers on only while SE is high and their own line is not pulled.
     - read bench, trimmed bench reads
     - 0 wrong trits.
   * - S9
     - The keeper energy was underestimated two to four times.
     - high
     - Keeper term budgeted as row current times the time to DONE.
     - search bench split
     - Keepers 2.47 pJ of 7.96 pJ per search (channel charge of the keeper
       devices).
   * - S10
     - The replica stage, guard, trim and CUT buffer could not fit 0.40 ns.
     - medium
     - Timing rebuilt with the guard set at ff_hot.
     - trim bench at all codes at ff_hot, tt and ss_cold
     - 44 ps a step, guard 193 to 239 ps, code 000 at 364 ps; code 111 at
       ss_cold 944 ps (0 C) and 1134 ps (85 C).
   * - S11
     - At ss_cold CUT fell after the clock fell and the next key got in.
     - high
     - Every input latch closes at the rising edge and opens only when the
       precharge starts.
     - control bench with 1 ns and 4 ns clock high times and inputs changing
       0.3 ns after each edge
     - 0 errors at tt and ss_cold.
   * - S12
     - At fs_hot the trial keepers held the window to 0.33 ns.
     - high
     - Keepers sized at fs_hot.
     - column bench with the spread-fill stand-in load at fs_hot, trimmed
       bench at fs_hot
     - Held line 1.06 V 1 ns into evaluate at fs_hot with the separate 6u
       keeper, against the knee plus 0.2 V of about 0.96 V (column bench).
   * - S13
     - The CPU caps did not add up and CI could not end within 120 min on 2
       cores.
     - high
     - Counted budget.
     - CPU time of the sign-off run in the README
     - See the README.
   * - S14
     - The energy table scaled two parts wrongly.
     - high
     - Each part scaled by its own lever.
     - search bench split
     - See the README.
   * - S15
     - The address latch could not follow the hold-to-precharge rule.
     - high
     - One latch enable LE for the key, address and operation latches.
     - decoder bench with LE low for 3.8 ns and addresses changing 0.3 ns
       after each edge
     - 0 errors at tt, ss_cold, sf_cold and ff_hot. The whole pattern with
       1 ns and 4 ns high times at ss_cold is not run yet.

Search at ss under mismatch
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 15 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - M1
     - Fills at ss_cold, VWL 2.75 V, mismatch: a late run end leaves a
       key trit untaken and a single-trit row matching.
     - high
     - Clocked latch hold, PRE_N from the cut-off, stiff pull-downs,
       leading replica.
     - ``fills_errors_mismatch``
     - 0 wrong in 20 samples.

Corner crossings
----------------

The specification's corners pair slow transistors with the low supply and
cold, and fast ones with the high supply and heat. We ran every block bench
once at the two other pairings, outside CI, with ``signoff sim`` on the
circuit of commit c8badec: ss at 0 C with VDD 1.32 V and VWL 2.25 V
(``--corner ss_cold --at vdd=1.32``), and ff at 85 C with VDD 1.08 V and
VWL 2.75 V (``--corner ff_hot --at vdd=1.08``). Each was compared with the
same bench at ss_cold and ff_hot.

Every bench (cell, row, column, wordline, decoder, readout, latch, trim and
control) reported no errors at both crossings, and no measure failed. The
sense trip stays 0.23 V above the held-line knee at both crossings (cell
bench), against 0.18 V at ss_cold, and the held line under the spread-fill
load stays 0.40 V and 0.27 V above the knee plus 0.2 V (column bench). No
new miss appeared. The trim delay's fixed part (173 ps and 190 ps over the
guard, trim bench) and the sense stage (255 ps from the crossing to MISS at
the ff crossing, row bench) miss their budgets as they do at the corners,
and the VWL energy of the wordline bench is highest at the ff crossing
(0.71 pJ a search, nearly all in the replica's driver).

The readout bench was also run by hand with the resistor corner crossed
against the transistors: ff transistors with wcs resistors, and ss
transistors with bcs resistors. VREF moved by at most 2.4 mV and the sense
delay by at most 8 ps, so the divider need not track the transistor
corner. The same runs showed that the bench's stand-in load on VREF hid a
kick of up to 163 mV when all 16 amplifiers fire. The bench now carries the
other 15 sense amplifiers on VREF; it then gives no error, with a sense
delay of 305 ps at tt, 491 ps at ss_cold and 213 ps at ff_hot. The sense
amplifier decides about 55 mV above VREF at ff and 25 mV below it at ss,
well inside the read margins.

The blocks changed for the search at ss under mismatch (column_driver,
replica_driver, timing_control and trim_delay) were run again at both
crossings with ``signoff sim`` on commit 0119604: the column, control and trim
benches reported no errors. The key latch settles in 73 ps at the ss crossing
and 74 ps at the ff crossing, a driven high line sags at most 95 mV, PRE_N
falls 288 and 299 ps after DONE, and the trim delay's fixed part is 191 and
208 ps over the guard.

At ss_cold itself the control bench failed once on commit c8badec: PRE_N
rose to 0.543 V in the idle cycle that follows a backstop search, because
the operation latches opened only 0.49 ns before the next edge. The design
notes ("Operation decode after a late cycle end") give the fix.

Planted faults
--------------

Each planted fault is a patch that ``signoff run`` applies to a copy of the
project, with its first lines saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Patch
     - Slip
     - Caught by
   * - ``tests/faults/swapped_keeper_gates.patch``
     - The column driver's keeper gates swapped between BIT and NBIT, so
       each keeper holds the line that should fall.
     - ``window_errors_default`` (cutoff bench at tt): 1 wrong output, and
       a full-match line at 0.07 V, in a ``signoff sim`` run of a copy of
       commit 36b200e with the patch applied.
   * - ``tests/faults/missing_detect_via.patch``
     - The via from DETECT to the second sense inverter left out of the
       slice script.
     - LVS of ``match_row`` (77 nets against 76).
   * - ``tests/faults/lowest_code.patch``
     - The trim search takes the lowest code of the longest passing run
       instead of its middle.
     - ``logic_bench``: 26 failures (sign-off run of commit c9cb8ac).
   * - ``tests/faults/missing_storage_caps.patch``
     - Both storage capacitors left out of ``tcam_cell``. In a run of the
       model bench on a patched copy the replica never fired and the bench
       stopped, which is no catch.
     - Not caught, and listed in ``signoff/pending``: under the patch the
       retention run simulated the slice from its patched schematic and
       stopped on a probe that exists only in the extracted slice
       (sign-off run of commit c9cb8ac).
