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
       the trim search of the trimmed, margin and retention benches, and in
       the own rows match_level_default and window_errors_default.
     - cutoff bench: row 0 of the fill reads as a miss and its match line
       reaches 0.0 V before the cut-off. Open, listed.
   * - 2
     - Trimming again at every supply and temperature hides that one static
       code must serve the whole range.
     - medium
     - The code is chosen once per process corner and mismatch sample at
       1.20 V, 27 C and VWL 2.50 V, then held while the corner's own supply
       and temperature are run, in one ngspice session so the sample keeps
       its mismatch.
     - trimmed, margin and retention benches (``benches/macro_run.py``)
   * - 3
     - Timing the cut-off on CUT alone misreads the margin when CUT_N leads,
       and the match level when CUT_N lags, because the PMOS of the
       transmission gate carries the upper swing.
     - medium
     - margin_ps runs to the earlier of the CUT and CUT_N crossings at the
       match_sense pins, match_ml_v is the lowest level up to the later one.
     - ``benches/outputs.py``, with unit tests of both orders
