Design notes
============

Each note is a design failure met while building the circuit, with its cause
and its fix. Figures are from the schematic at tt unless a corner is
named, from the block's own bench run with ``signoff sim``.

Cell and match sensing
----------------------

Sense inverter trip too low
   A plain lv inverter with a wide PMOS topped out near 0.65 VDD, which is
   below the knee at the fast corners. The pull-down is now an hv NMOS
   (W 0.3u, L 1u), whose higher threshold puts the DC trip at 0.82 V at tt,
   0.70 V at ss_cold and 1.00 V at ff_hot (cell and row benches).

Sense stage slow at the cold corners
   At ss_cold the match line reaches the trip point 0.33 ns after the key, but
   MISS rises only about 1.0 ns after it. The trip sits where the PMOS is
   barely on, so the sense node must fall to about 0.5 V before MISS moves.
   Wider cut-off and compare devices and a skewed inverter with two buffers
   did not help (the buffered version was slower, 525 ps at tt). The single
   stage stays, because the replica has the same stage and the margin tracks,
   but it costs search delay. Open.

Stored 1 loses more to coupling than planned
   When its own bit line and then the match line fall, the compare device's
   channel pulls Sb1 down by 0.16 to 0.2 V, where about 0.1 V was budgeted.
   At ss_cold the stored 1 is 0.84 V during a key-0 search, exactly Vth + 0.3 V
   before any leakage. The MIM capacitor stays at 2.5 fF for now. Open.

Precharge lifts a stored 1 in the bench
   After a write over different data the floating match line is pulled down,
   and precharging it lifts the stored 1 by about 0.04 V. The cell and row
   benches now write the 1 over an X, so they keep the lowest stored level,
   which is also the level the replica holds.

Drivers, decoder and read path
------------------------------

Internal nets shorted to ports
   Nets named ``d``, ``m`` and ``a0`` joined the ports ``D``, ``M`` and ``A0``,
   because SPICE ignores case. The internal nets were renamed.

Flops would not capture
   The master keeper beat the NOR2 that drives the flop input. The keepers
   were made longer (L 0.6u) and the input gates stronger.

Wrong line discharged after a key change
   The key flops settle about 150 ps after the clock edge at tt (about 300 ps
   at ss), after SE arrives, so the old key opened a line for a moment. The
   pull-down gate now takes the slave output together with the master's copy,
   which has settled at the edge. The write stage had the same race and the
   same fix.

Write turn-off slow at ss
   The final inverters of the write stage were upsized.

Wordline slow in both directions
   The first level shifter gave a wordline rise of 703 ps and a fall of
   403 ps at tt, so the wordline did not reach 0.9 VWL inside the write pulse.
   The hv NMOS gives only about 53 uA/um with VDD on its gate. A cross-coupled
   shifter with current-limited pull-ups and one output inverter now rises in
   343 ps, but falls in 502 ps at tt (714 ps at ss_cold), so the write cycle
   was lengthened in the control (see below). The fall is still open.

Macro too slow to simulate
   The first assembly held about 4,750 MOS devices and took about 65 s of CPU
   per 5 ns cycle at tt, because each PSP device costs about 7 us per Newton
   iteration. The column driver (102 devices), sense amplifier (44), wordline
   driver (32), decoder (148), match latch (16) and control (200) were slimmed
   to 47, 31, 23, 98, 10 and 186 devices, and the relative tolerance went
   from 1e-4 to 1e-3, which halved the time points.

Control and trim
----------------

Duplicate device names
   ngspice stopped with "device already exists" because a gate and an
   inverter both produced the same device name. Gate devices now carry an
   underscore in their names.

Inverted phase taps
   The tap delay stage had three inversions, so every tap was inverted. It now
   has two.

WE pulse at the start of a search after a write
   The operation flop settles about 150 ps after the internal clock, so the
   write window opened briefly in the next cycle. Windows that close before
   the falling edge now take the master latch, which holds the new operation
   from the rising edge.

Backstop too weak
   Three 0.6u devices pulled CUT only part way down, so the latches never
   opened in a backstop cycle. The backstop branch is now 2.5u.

No replica rewrite after a backstop
   RWP was held off until evaluate ended, and after a backstop it never came.
   RWP now ends at the last tap in every cycle.

Control fails at ss_cold
   The long-channel delay chain is about 1.5 times slower at ss_cold, so RWP
   ended at 4.9 ns, the backstop came at 3.5 ns and CUT fell 146 ps after DONE.
   The taps were shortened and merged into three stages, RWP became
   NOR(tap_a, tap_b, evaluate), DONE moved to the device nearest CUT, and the
   CUT pull-down now holds until the evaluate phase ends. The control bench
   then passed at tt, ss_cold (0 C and 85 C), ff_hot, sf_cold and fs_hot.

Match latch lost the backstop cycle
   CUT rose again as soon as the evaluate latch reset, so the latch saw a very
   short pulse. Fixed by the CUT hold above.

Lines released while the wordline was still high
   The wordline falls 502 ps (tt) to 714 ps (ss_cold) after WEP, but WE and
   PRE_N fell about 490 ps after it, so a bit line could be precharged through
   a write device that was still on. A later tap now ends WE and PRE_N in
   write cycles only, at least 880 ps after WEP at every corner (control
   bench).

Trim delay above its budget at ss_cold
   The trim delay alone at code 111 is 1.27 ns at ss_cold, against 0.75 ns for
   the replica inverter, guard, trim and CUT buffer together. About 40 ps of
   the fixed part comes from IN kicking the ramp node through the gate
   overlap. Open.

Assembly
--------

Supplies lost beyond the hundredth port
   The first search_core and tcam_array had VDD near the end of port lists of
   over 100 nodes, and every device inside sat at 0 V. ngspice had replaced
   the port by the parameter ``vdd`` (``listing expand`` shows ``{vdd}`` as the
   node). A 100-port test subcircuit shows the same. The supplies now come
   first in both port lists.

Match latch lost a captured match
   The first compact latch wrote a match through two PMOS devices fed from
   PRE_N. In the macro PRE_N falls about 350 ps after CUT while CUT is still
   low, so the same stack pulled MATCH back down and a match read as a miss
   (cutoff bench). The stack is now fed from VDD through a third PMOS driven
   by an inverted PRE_N, so it can only pull MATCH up while PRE_N is high.

WEP too weak for 17 wordline drivers
   WEP reached only 0.55 V in the macro, so no wordline rose and nothing was
   written. Its driver (0.6/1.2u) had been sized for 40 fF, but the 17
   wordline driver inputs and the wire come to about 220 fF. The WEP and REP
   gates and drivers were upsized (WEP 4/8u, REP 3/6u).

Operating point of the whole macro fails
   With the latches and the level shifters, the DC operating point of the
   macro did not converge (gmin and source stepping failed). Every macro
   deck now starts from zero with ``uic`` and spends its first cycle idle,
   which also leaves every storage node at X, the power-up state.

Trip point read from the wrong sense direction
   A dc sweep of the whole macro for the sense inverter's trip point took
   minutes and spoiled the operating point after it, and a slow ramp on a
   copy gave 0.73 to 0.98 V depending on its direction, because the high-trip
   inverter answers slowly near its trip. The trip point is now a dc sweep
   of one match_sense in a deck of its own with the run's models (0.82 V at
   tt).

Full-match row collapses before the cut-off
   With the spread fill (a full-match row, a single-trit mismatch and 14 rows
   mismatching in eight trits) the eight-trit rows drain the floating lines,
   and the full-match row's match line falls through 0.8 V about 1.1 ns after
   the clock edge at tt. The single-trit row crosses the trip point at about
   0.95 ns, the replica fires at about 1.3 ns and CUT falls at about 2.1 ns
   with the default code, so no code can cut off in time (cutoff bench:
   window_errors_default 1, match_level_default 0.0 V). The replica's own
   sense inverter adds about 0.35 ns after its match line crosses the trip
   point, and the trim delay is at least 463 ps at code 000 including the
   guard, against the 150 ps guard plus a small fixed part of the plan. The
   window between the slowest single-trit trip and the earliest droop is
   only about 0.2 ns at tt. Fixed in the second circuit by keepers on the
   held lines (below).

Read path returns X
   In the search bench at tt, 175 of the 272 trits read back wrong, mostly as
   Q = 0, QM = 1 where a 1 or 0 is stored, so the selected row did not
   discharge its lines before SAE. The readout block bench passes with lines
   driven from sources, so the fault is in the assembly (read select, match
   line release or sense timing). Traced and fixed in the second circuit
   (below, "Read returns X").

Energy per search over budget
   The search bench gives 9.0 pJ per search at tt against 3.5 pJ. With most
   full-match rows drooping, nearly every match line and many search lines
   swing fully in each search. Not broken down by supply branch yet. Open.

Sign-off run too long
   ``.ci/run`` in a fresh clone took 72 min wall and 514 CPU-min on 8 cores,
   against 60 min. The 20 mismatch samples of the margin bench each run a
   trim search of about 18 min, and the trimmed bench runs seven more. The
   trim searches found no passing code at any corner (spread fill), so no
   macro run at a chosen code was made. Open.

Second circuit: held search lines
---------------------------------

These notes come from the block benches and the cutoff, read and search
benches run with ``signoff sim`` while the keepers, the latch enable and the
new sense stage went in. Figures are at tt unless a corner is named.

Run latch not set
   The first cut of the new control set its run latch with a 150 ps start
   pulse, but the latch node drove about 30 fF of timers, pass gates and
   phase gates from a 1.2u PMOS and reached only 0.74 V, so every operation
   collapsed. The latch node now drives only LE and two gates, the other
   loads hang on a buffered copy, and the pulse is stretched with L 0.5u
   inverters (control bench).

WEP never rose in the macro
   The wordline pulse gate took WE, which rises slowly under the 16 write
   stages (about 350 fF). The pulse window closed before WE was up, so
   nothing was written and every match line drooped alike in the cutoff
   bench. WEP now takes the write op from a small inverter of its own, and
   the WE driver is 16u/8u.

Tap 3 of the wrong polarity
   The first inverter after the tap 3 ramp was named as the complement, so a
   read ended at once and the wordline pulse took tap 3 instead of its
   inverse. The names were swapped.

Pull-downs held after DONE
   SE fell 318 ps after DONE, through a NAND with 1u PMOS into the 15u SE
   driver. The NAND was widened and a 3u NMOS on SE now takes DONE directly,
   so SE falls about 160 ps after DONE and the keepers stop feeding the
   mismatching rows that much earlier.

Slow end of a search
   CUT to PRE_N took 821 ps through two delay stages after CUT_N and a NOR
   and two inverters after LE. The end now comes straight from CUT_N and
   PRE_N from the run latch through one NAND and the driver: 450 ps at tt,
   728 ps at ss_cold, of which the match latches need about 150 ps.

Replica rewrite too close to the next edge
   With an 0.8 ns rewrite pulse RWP ended 4.8 ns after the edge at ss_cold in
   the control bench. The pulse is now 0.55 ns at tt (0.71 ns at ss_cold).
   After a write at ss_cold the pulse still ends about 4.6 ns after the
   edge, which is listed for the corners.

Control bench measured against 0 V
   The bench took its VDD/2 from the last value of CLK, which is 0 V, and
   every measure failed. It now takes it from VDD.

Keeper gate disturbed by the input
   The first latch of the new column driver fed the keeper gate from a weakly held node, and D
   changing 0.3 ns after the edge dipped that node by 0.4 V. A jam latch with
   a normal feedback inverter fixed it, and the select logic now takes only
   strongly driven nodes (column bench).

Write pull-down raced WE
   Gating the write pull-down by the up gate let a written-high BIT fall to
   0.06 V before it recovered (480 ps settling). The low device now takes a
   latched level only.

Weak low of a PMOS-only select
   A PMOS pass device for the X select left about 0.4 V on the up gates in an
   X write, which half-opened both keepers. It is now a full transmission
   gate.

Held line dipped when SE rose
   A held line shared charge with a pull-down tail left low by an earlier
   search and dipped by 0.19 V. The low device now sits on the line side of
   the stack.

Address latch with an NMOS pass device
   It could not lift its node above about 0.45 V at ss_cold. The address
   latch now uses transmission gates (decoder bench at tt, ss_cold, sf_cold
   and ff_hot).

Trim codes out of order
   Every trim load had the same 0.5u switch, so the larger loads lagged the
   ramp, code 3 came later than code 4 and the guard was only 60 ps. The
   switches now scale with their load at 0.4u a unit, and the steps are
   within 2.3 ps of a straight line at tt (trim bench).

Sense trip out of reach for one inverter
   A single high-trip lv inverter (2u PMOS against a long NMOS) gave 0.83 V
   at fs_hot, where the held-line knee plus 0.1 V is 0.86 V. The trip is now
   set by a stage with a 3u PMOS against two starved NMOS in series, and two
   buffers drive MISS. Its output dipped to about -0.2 V by coupling from the
   wide PMOS, which a shared-drain layout of the PMOS and a small next stage
   reduced. The stage still takes 241 ps from the crossing to MISS at tt
   (475 ps at ss_cold) against 100 ps, because at a trip that high the PMOS
   is barely on. Open.

Sense node lagging the match line
   Both halves of the cut-off gate are weak in mid-swing, so SN lagged ML by
   up to 0.16 V at ss_cold. A 2u/2u gate with its shared drain on SN brought
   the ss_cold sense time from 558 ps to 475 ps.

Read returns X
   SAE rose only 0.86 ns after REP while a row discharging 16 lines needs
   about 1.3 ns to take them 0.1 V below VREF with the 2u read pull-down, and
   REP fell during the decision. The 32 VREF inputs also kicked VREF down by
   about 0.2 V when SAE rose. The sense amplifier now has one latch a line
   against VREF and a dummy device that returns the kickback charge, the read
   pull-down is 6u, and the control gives SAE 1.07 ns after REP and holds REP
   1.3 ns past it at tt (control bench). The read deck reads every row right
   at tt (read bench: 0 wrong trits, discharged lines at 0.45 V against VREF
   at 0.90 V).

Mask comparator of the first sense amplifier
   Stacking BIT over NBIT against VDD over VREF did not compare each line
   with VREF, so its threshold depended on which line was low. It was
   replaced by two separate latches.

Wordline driver unchanged
   A half-latch shifter of five hv devices fell in 229 to 290 ps at tt, but
   at sf_cold its 1.08 V stack could not beat the PMOS and the wordline never
   rose. The old driver stays, with its 503 ps fall, and the wordline bench
   shows that the rail's energy in a search comes from the replica's own
   driver (0.97 pJ at tt). Open.

Keeper gate emptied into the select node
   A first separate keeper discharged its gate (13 to 30 fF) into the select
   node, which would have lifted the held line's own pull-down gate. Each
   keeper gate now discharges to VSS through its own stack on the latched
   key, with SE at the bottom, and the write pull-up swings only while WE is
   high. The column group fell from 4.53 to 3.99 pJ per search (search
   bench).

Cheaper column drivers over the line budget
   A pull-down tail shared by both lines (44 devices) gave 51.4 fF a line,
   and key devices straight on the lines (38 devices) gave 59 fF, against
   50 fF. The driver keeps one tail a line and 46 devices (48 with the
   buffer below).

Diode foot for a raised low line
   A diode-connected NMOS under the pull-down tails was tried to hold the
   pulled line near 0.25 V and cut the keeper current. At small current its
   drop is far above 0.25 V, and the line stalled at 0.5 to 0.9 V. Dropped.

New 1 flipped back in the key latch at ss_cold
   The NBIT select passed the latch's own data node to the 6u pull-down
   gate. When LE opened on a new 1, that gate shared its charge with the
   data node, and the hold inverter flipped the node back, so at ss_cold a
   write of 1 over 0 left the old 0 (cutoff bench at ss_cold). The select
   now takes a buffered copy of the node. That was not enough: the 0.6u pass
   gate still could not beat the 0.2u hold NMOS, which held the node at 0.54
   to 0.64 V, and the line precharge coupled back through the pull-down
   gate. The hold inverter is now 0.15u/0.3u, and the node reaches 1.01 V
   within 0.3 ns of LE at ss_cold. Every stored high after a write at
   ss_cold is then 1.00 V.

Cycle overrun at ss_cold
   At ss_cold the replica's search line settles at 0.14 V, its match line
   falls at about 0.04 V per 100 ps, and FIRE comes 2.56 ns after the edge.
   DONE rose at 3.30 ns, PRE_N fell at 4.10 ns, and the replica, its sense
   stage and the trim then took 2.2 ns more to reset one after the other
   (SN to DETECT 0.45 ns through the weak trip device, DETECT_B 0.32 ns,
   FIRE 0.2 ns, the ramp 0.37 ns, DONE 0.63 ns), so DONE fell 6.32 ns after
   the edge. The next search started with DONE high, CUT fell 0.41 ns in
   and its lines never fell (cutoff bench at ss_cold, 15 wrong outputs).
   Two resets now run beside the chain instead of after it. The replica's
   RSL precharge and its match-line precharge take SE instead of PRE_N, so
   the replica starts to reset when SE falls at DONE, 0.5 ns before PRE_N.
   The trim ramp has a 2u PMOS on the inverse of LE, so DONE falls about
   0.5 ns after LE rises whatever FIRE does; that PMOS also holds the ramp
   against the starved tail while FIRE is still high, so no series enable
   is needed. A first version had one, a 2u NMOS on the inverse of LE in
   the ramp's discharge path, and it added 55 ps to code 000 at tt. DONE now falls 4.9 ns after the edge, FIRE 4.8 ns, and the
   cutoff bench at ss_cold has no wrong output (margin 1127 ps at code 100).
   At tt the margin is 731 ps and code 000 of the trim takes 373 ps, 9 ps
   more than before.

Search backstop before DONE at ss_cold
   CUT's backstop took tap 4, which rises 2.83 ns after the edge at ss_cold,
   and DONE comes at 3.3 to 3.6 ns there, so at ss_cold CUT was set by the
   timer through the weak backstop device rather than by the replica. The
   backstop now has its own timer (tap 5, 6u square MIM on the same 0.3u/2u
   discharge device) and a 2u device, and CUT falls from it 2.61 ns after
   the edge at tt, 2.20 ns at ff_hot and 3.87 ns at ss_cold (control
   bench). A skewed inverter on the tap 4 node was tried first. With a weak
   PMOS it never rose above 0.53 V at ss_cold, and with a 0.3u PMOS it came
   only 1.12 times as late as tap 4.

Replica rewrite into the next search
   To end the replica wordline earlier at ss_cold, the rewrite timer's MIM
   went from 3.3u to 2.4u square. The replica wordline driver then never
   switched at ss_cold, the replica's stored 1 stayed at 0.72 V, and the
   cutoff bench gave 45 wrong outputs. At ss and 85 C (the search-delay
   condition) the 3.3u pulse was 1.1 ns wide and began 4.27 ns after the
   edge of a write, so the replica wordline was still high when RSL fell in
   the next search. The replica lost its 1, never fired, and the trimmed
   bench there gave 94 wrong outputs and 16 wrong trits. RWP now starts
   from the run latch itself, a stage ahead of LE, and the MIM is 2.8u
   square. The cutoff bench then has no wrong output at tt, ss_cold,
   ff_hot and ss at 85 C, but at ss and 85 C the replica wordline still
   falls only as RSL starts to fall, so that margin is close to zero. The
   trimmed bench at ss and 85 C (sign-off rehearsal) still gives 14 wrong
   outputs, all in one search of the pattern (search 20, every mismatching
   row reads MATCH 1). That run was not traced; the likely cause is the
   same rewrite reaching into the search after a write, whose rewrite
   starts late because a write ends at tap 4. Starting the rewrite at
   tap 3 in writes and reads, with the hold taken from LE, moved the
   rewrite after a search 0.4 ns later, and the cutoff bench at ss and
   85 C gave 23 wrong outputs, so that change was not kept. The pulse is
   1.2 ns wide there against 0.6 ns at ss_cold. Open, listed.

Operation decode after a late cycle end
   After a backstop search at ss_cold the run ends only 0.35 ns before the
   next edge, and the operation latches and their NOR decode took 0.58 ns
   from LE to a new operation, so PRE_N rose to 0.54 V for a moment in the
   idle cycle that followed (control bench at ss_cold, errors = 1). The
   pass gates are now 0.6u and the decode gates 2u/0.6u (0.37 ns), and RWP
   loads the run latch. The control bench at ss_cold passes, with PRE_N
   still rising to 0.32 V there. This case needs a replica that never
   fires.

Energy attempts
   The search bench at tt gives 8.04 pJ a search against 3.5 pJ (sign-off
   rehearsal of this circuit). Three levers were tried. Ending the evaluate
   phase at DONE with keepers on only while SE is high brought the first
   circuit's 9.0 pJ to 7.93 pJ (search bench in the sign-off run of the
   second circuit). A diode foot under the pull-down tails, to raise the
   pulled line to about 0.25 V and cut the cells' current, stalled the line
   at 0.5 to 0.9 V ("Diode foot for a raised low line"). Cheaper column
   drivers, with a shared tail or key devices on the lines, put the line
   over 50 fF ("Cheaper column drivers over the line budget"). The keepers
   still take 2.47 pJ, because the mismatching rows draw the cells' current
   until DONE, about 1.2 ns past the slowest single-trit crossing at tt, and
   the control takes 2.10 pJ in its timers and its PRE_N, SE, LE and CUT
   drivers. The row stays open with its figure.

Drawn slices
------------

These notes come from drawing ``match_row`` and ``replica_row`` with
``layout/slices.tcl`` and running DRC, LVS and extraction on them.

Subcells missing from the GDS
   Magic's ``save`` with a path renamed the cells, so the GDS held no
   subcells. The script writes only GDS.

Substrate ties below the pSD area
   The 0.3 x 0.3 um ties in the cells broke KLayout's minimum pSD area of
   0.25 um2. They are 0.3 x 0.8 um.

Metal1 and contact rules in the sense strip
   The p-contact tops came within 0.15 um of the VDD rail and several pads
   were too small for Magic's Metal1 area, poly-contact enclosure and via
   enclosure rules. The pads are larger and the rail sits at 4.49 to
   4.77 um.

TopVia1 too close to the MIM contact
   Magic keeps a TopVia1 1.117 um from the Vmim contact, which set the row
   pitch at 4.92 um instead of the planned 4.68 um.

Sense node coupled to the match line
   SN's Metal2 wire ran between the two ML Metal2 wires, coupled 1.6 fF and
   pulled the isolated sense node down to 0.95 V (row bench at tt on the
   extracted slice). SN runs on Metal1 now, with 0.67 fF left, and the
   node holds 1.06 V.

Match line twice its wire estimate
   The drawn match line carries 22.1 fF of wire (22.9 fF in the replica)
   against the 10 fF estimate, because the row is 122 um long rather than
   the 50 um assumed. On the extracted slice the single-trit fall in the
   row bench at tt is 368 ps against 318 ps on the schematic. The pitch is
   set by one TopMetal1 strip per storage node on the MIM's top plate.

Macro on the drawn slices
-------------------------

These notes come from running the macro decks on the extracted
``match_row`` and ``replica_row`` (``signoff sim`` of the cutoff, trimmed,
trim and model benches, one corner at a time). The match-line wire
estimates are gone from ``tcam_array``, the column wire estimate is down to
the 1 fF stub from the drivers to the array edge (each slice holds 0.78 fF
of every line), and CUT keeps 12 fF for its run outside the array.

Sense-node probes below the deck's levels
   signoff renames a schematic probe such as ``xrow.xsense.sn`` to the
   extracted net only where the drawn slice is instantiated in the deck
   itself. In the macro the slices sit below ``tcam_array``, so the cutoff
   and retention decks and the trim search probe the extracted names
   (``xsense_sn``, ``xcell0_sb1``) directly.

Trip point deck without match_sense
   The run's netlist holds ``match_sense`` only inside the flat
   extraction, so the DC trip-point deck found no subcircuit. It takes the
   schematic's netlist of the same cell, which has the same devices.

Step bound and integration method
   With ``chgtol=1e-13`` the step bound alone sets the accuracy. On the
   cutoff deck at tt (extracted slices) the margin came out as 695 ps at a
   150 ps bound, 822 ps at 75 ps and 866 ps at 30 ps (Gear), and 867 ps
   with ``chgtol=1e-16``, which cost 3.6 times the CPU. Trapezoidal steps
   at a 100 ps bound give 826 ps with 13% fewer Newton iterations than
   Gear at 75 ps, and the clock-to-MATCH sum within 2 ps of the converged
   run. The search_core decks use that. In the sign-off run of commit
   c9cb8ac the whole macro stopped at ff_hot with "timestep too small" on
   CLK 174 ns into the trimmed bench's pattern, so the whole-macro sessions
   (search, read and the trimmed bench's pattern) keep Gear at 75 ps; the
   trimmed bench then passes at ff_hot.

Stale FIRE cut off the next search at ss_cold
   On the drawn slices the replica's FIRE fell 1.1 ns after its match line
   was precharged at ss_cold, because the detector's reset runs through the
   0.15u/1u pull-down. FIRE was still high at the next clock edge, so the
   trim ramp discharged as soon as LE fell and CUT fell 0.44 ns after the
   edge: 15 wrong outputs in the cutoff bench and 123 in the trimmed bench
   at ss_cold. The trim delay now has an arming latch: it is reset while LE
   is high and set once FIRE is low, and a 6u switch in series with the
   ramp discharge opens only while it is set. At 2u the switch took 13% of
   the ramp current (code 000 at 419 ps at tt); at 6u code 000 is 386 ps,
   the step 46.8 ps and the guard 172 ps at ff_hot (trim bench). The
   trimmed bench at ss_cold then has no wrong output.

Cycle overrun at ss and 85 C on the drawn slices
   On the drawn slices the column case (15 rows discharging into one
   line) crosses the trip point 1.75 ns after the line falls at ss_cold
   and 0 C, against about 1.1 ns on the schematic, because each match
   line carries 12 fF more wire. At ss, 1.08 V and 85 C the trimmed bench
   reads the 15 single-trit rows of the column search as matches (84 wrong
   outputs in all, and 16 wrong trits in reads).
   The trace at 85 C (cutoff deck at the default code) shows the first
   search's DONE 4.3 ns after the edge and SE falling 0.3 ns later, so the
   precharge starts only 0.1 ns after the next edge and that search begins
   before its lines are precharged. "Search at ss and 1.08 V under
   mismatch" below gives the repair.

Search at ss and 1.08 V under mismatch
--------------------------------------

These notes come from the fills bench (the window fills written and
searched back to back at ss, 1.08 V, 0 C with VWL at 2.75 V, 20 fixed-seed
mismatch samples, each trimmed at the production condition) and from
``signoff sim`` runs of the cutoff, column, row, control and trim benches.

Wrong match outputs at ss, 1.08 V, 0 C under mismatch
   On commit c9d6cd1 the fills bench gave 1 wrong output in 20 samples: in
   sample 20 a single-trit row of the column search read as a match. Its
   cut-off came 90 ps before its sense node passed its own (mismatch-moved)
   threshold, its MISS settled only 23 ps before the match latches closed,
   and 8 of the 20 samples let a full-match line fall to 0.63 V before the
   cut-off. The search ended about 4.5 ns after its edge, so FIRE was still
   high at the next edge and the control's backstop, not DONE, cut off the
   next search. With LE open for only 0.8 ns, a changed key trit did not
   get into the column driver's input latch either: the pass gate fought a
   hold inverter that stayed on while LE was high, and the hold inverter's
   gate also drove the BIT pull-down's gate through the select pass gates,
   where BIT's precharge coupled it up to 1.36 V.

Input latch
   The key and mask latches now hold through clocked inverters that are off
   while LE is high, and only buffered copies of the latch drive the line
   logic. The column bench has a case in which D changes through 1 kOhm
   while LE is low and LE then opens: the latch settles in 113 ps at
   ss_cold, against 616 ps before, with no error.

One stiff pull-down a line
   Each line now has one 12u pull-down for both the search and the write
   low, whose gate takes SE or WE with the decode through NAND gates. At
   10u it measured 86 Ohm at ss_cold, which lets the column-case line sit
   at about 83 mV against about 0.97 mA, so it is 12u (73 Ohm, 69 mV). An
   AOI21 first released the pull-down through two series PMOS devices and
   left it on 150 to 250 ps after SE fell, so the gate is now two NANDs into
   a third. The stiffer low side raised the bridge current of a write to
   0.97 mA at fs_hot, and the 12u write-up device then sagged 181 mV, so it
   is 18u (119 mV). The keepers' gate pull-ups went from 0.4u to 1.8u, and
   the keepers are off 97 ps after SE falls at ss_cold (298 ps before).
   The cutoff bench at ss_cold gives 848 ps from the pulled line to the
   column case's crossing, against 1.75 ns before.

End of the run from the cut-off
   PRE_N now falls from CUT_N through one stage into its gate, not through
   the run latch, so it follows the cut-off by 227 ps at tt and 355 ps at
   ss_cold (476 and 740 ps before). Each kind of cycle clears the run latch
   with its own stop device. FIRE resets when SE falls, so DONE is a pulse,
   and CUT then holds itself low through a device on CUT_N and SE takes a
   NOR of DONE and CUT_N. Without that, CUT and SE turned back on when DONE
   fell. Only the backstop's timer runs in a search. The replica is
   rewritten in write cycles only, after the write pulse, and WE and PRE_N
   fall together once both wordlines are low. A first cut started the
   replica pulse before WEP had fallen (245 ps of overlap), and another
   left the replica wordline short of VDD/2. With a 5.3u backstop MIM the
   run latch's reset was still active at the next edge at ss and 85 C, so
   it is 4.8u.

Regenerative sense stage not adopted
   A feedback pull-down from DETECT to the sense node, off during the
   precharge, was drawn and passed DRC and LVS, but raised MISS later than
   the plain stage (263 against 245 ps at tt, 513 against 482 ps at
   ss_cold): DETECT reaches the feedback device's threshold only about
   130 ps after the crossing, and the extra load slows the first stage.
   With a match line held 30 mV below the trip point at ss_cold, neither
   stage raised MISS in 1.9 ns: both halves of the cut-off gate are near
   their threshold there, and the first stage's gate-drain coupling pushes
   the isolated node back up. The sense stage is unchanged, and a single-
   trit row is instead cut off well past its own threshold.

Replica lead
   With the new drivers and control the replica fired with the column case,
   so DONE at code 100 came 2.81 ns after the edge at ss_cold, 0.2 ns before
   the backstop (3.0 ns). Cells 0 and 1 of the replica now both compare
   against RSL. The second compare path makes the replica lead, and the
   cutoff bench at the default code gives a margin of 673 ps at tt and
   935 ps at ss_cold (859 and 1298 ps with one path), with DONE 0.56 ns
   before the backstop at ss_cold. The model's replica fall now counts the
   two paths. Without that it put the search delay at sf_cold 21.7% above
   the transistors (0.9% with it).

The fills bench after the repair
   On commit 36b200e the fills bench (``signoff sim`` of its row, 20
   samples at ss, 1.08 V, 0 C and VWL 2.75 V) gives no wrong output. Every
   sample is trimmed to code 100 at the production condition, where every
   code passes. The cut-off margin is 545 ps or more against the nominal
   trip point and 84 ps or more against each single-trit row's own
   threshold, every MISS settles at least 282 ps before the match latches
   close, and the full-match lines stay at 0.989 V or above. The trimmed
   bench at ss, 1.08 V and 85 C (same commit) searches and reads back
   without error, with a search delay of 3.09 ns.
