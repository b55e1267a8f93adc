Globalsearch datasheet
======================

.. include:: datasheet_figures.rst
   :end-before: .. begin stages

Globalsearch is a 16-row by 16-trit ternary CAM hard macro on IHP SG13G2,
built for the flow classifier of a switch chip. In every clock cycle it either
compares a 16-trit key with all 16 rows and returns one match flag per row, or
writes one row, or reads one row. Its main figure is a correct 16-row search at
200 MS/s.

Each trit is held by the four-transistor all-NMOS dynamic cell of "A Dynamic
Content Addressable Memory Using a 4-Transistor Cell" (section 2). Two sg13_lv
compare devices have their gates on the two storage nodes, which hold 0, 1 or
don't care (X). Two sg13_hv write devices connect the storage nodes to BIT and
NBIT. Their wordline swings to the VWL rail, so a stored high reaches the full
line level. A kit MIM capacitor of about 2.5 fF on each storage node keeps the
wordline kick and the coupling from the cell's own lines small. The cell has
no static hold, so every row must be refreshed by a read followed by a write.

In a search, a row that mismatches discharges its match line through a
compare device into a search line that is pulled low. Late in the cycle the
same current reaches the full-match rows through their own compare devices,
so they droop. Two things keep them up. The search line of each pair that
stays high is held by a keeper while the evaluate phase lasts, and the
match-line cut-off of the same paper (section 3.2) isolates every match line
once a replica row, written like a real row and holding the slowest
single-trit mismatch, has fallen and a trimmed delay has passed. The evaluate
phase ends at that moment, which also stops the keeper current.

Every macro figure here comes from decks that simulate the drawn match-line
and replica slices as extracted (capacitance only) and every other block as
its schematic with estimated wire loads (see `Layout`_).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - core supply, 1.08 to 1.32 V
   * - VWL
     - supply
     - wordline rail, 2.25 to 2.75 V
   * - VSS
     - ground
     -
   * - CLK
     - input
     - The rising edge starts an operation. The period must be at least
       5 ns. Only the rising edge is used, so any high time from 1 ns to the
       period less 1 ns works.
   * - SRCH, WRITE, READ
     - input
     - operation, captured at the rising edge. A cycle with none of them, or
       with more than one, is idle and changes nothing stored.
   * - A[3:0]
     - input
     - row address of a write or a read
   * - D[15:0], M[15:0]
     - input
     - trit value and mask of each column (encoding below), the key of a
       search and the data of a write
   * - TRIM[2:0]
     - input
     - static cut-off delay code, default 100
   * - EARLY
     - input
     - static. 1 advances the cut-off by the guard delay, for the trim
       search only. It must be 0 in operation.
   * - MATCH[15:0]
     - output
     - 1 where the row matches the key
   * - Q[15:0], QM[15:0]
     - output
     - read data of each column

The trits are encoded on the pins, on the lines and in the cell as the table
shows. Sb1 and Sb0 are the storage nodes that drive the compare devices on
BIT and NBIT.

.. list-table::
   :header-rows: 1
   :widths: 8 10 14 24 24 10

   * - Trit
     - D, M
     - Sb1, Sb0
     - Search key pulls
     - Write drives
     - Q, QM
   * - 0
     - 0, 0
     - low, high
     - BIT low
     - NBIT high, BIT low
     - 0, 0
   * - 1
     - 1, 0
     - high, low
     - NBIT low
     - BIT high, NBIT low
     - 1, 0
   * - X
     - 0, 1
     - low, low
     - neither line
     - both lines low
     - 0, 1

A stored 1 therefore mismatches key 0, a stored 0 mismatches key 1, and a
stored X or a masked key trit matches anything. At power-up the storage nodes
are discharged, which is X in every trit, so an unwritten row matches every
key. Every row must be written before the first search.

Inputs and outputs
------------------

The operation, address, key and data inputs go through latches that close at
the rising edge and open again only when the precharge starts, after DONE in a
search and after the wordline or sense pulse in a write or a read. The inputs
may change from 0.3 ns after the rising edge. The benches set them at the
falling edge before it, 2.5 ns ahead, through 1 kOhm with 0.1 ns edges (CLK
through 100 Ohm), and a shorter setup time is not characterised. Every MATCH,
Q and QM pin is loaded with 20 fF. MATCH is valid from the search delay until
the next search's delay, and Q and QM until the next read. The benches check
them only 0.2 ns before the next rising edge.

Search
------

A search goes like this. The rising edge sets the run latch in the control, the
latch enable LE falls and every input latch holds. PRE_N and SE rise. Each
column pulls one line of its pair low (BIT for key 0, NBIT for key 1, neither
for X), and its keeper holds the other one at VDD. A row that mismatches in a
trit discharges its match line into the pulled line, and its sense stage
raises MISS while the match line is still above the knee, where no compare
device of a matching cell conducts.

The replica row does the same with a single-trit mismatch. It sits on its
own search line RSL, whose pull-down is a 1/16 copy of a column's, and two of
its cells compare against RSL, so it falls a little ahead of the slowest real
single-trit row. When it fires, the trim delay adds the margin and raises
DONE. CUT falls and CUT_N rises, every match line is cut off from its sense
node, and SE falls, which turns the keepers off. About 0.2 ns later, once the
match latches have captured, PRE_N falls: every line and match line is
precharged and LE rises. The control also has a fixed backstop that ends the
evaluate phase if FIRE never comes.

Three figures describe a search. Their limits are in the table under
`Figures`_, and the benches measure them as follows:

- The search delay runs from CLK rising through VDD/2 to the last MATCH output
  settling within 10% of VDD of its final level, and never ends before the
  cut-off.
- The cut-off margin runs from the slowest single-trit mismatch's sense node
  crossing the DC trip point of match_sense to the earlier of CUT falling and
  CUT_N rising through VDD/2 at the sense pins.
- The full-match level is the lowest match line of a full-match row from the
  clock edge to the later of those two edges.

Both of the last two are measured on the window fills, which set the two
edges of the cut-off window. The single fill holds 15 full-match rows beside
one single-trit mismatch, and is also searched with a key that flips that
column, so 15 rows mismatch in one trit and discharge into one line, which is
the slowest single-trit case. The spread fill holds a full-match row and a
single-trit mismatch among 14 rows that mismatch in eight trits each, which is
the earliest droop.

.. include:: datasheet_figures.rst
   :start-after: .. begin stages
   :end-before: .. end stages

.. figure:: datasheet_cutoff.png
   :alt: Match lines, replica match line and CUT of two window-fill searches

   Two window-fill searches at tt with the default code (cutoff bench,
   |run|). The full-match lines stay near VDD until CUT falls, well after the
   slowest single-trit line has crossed the trip point.

Write
-----

A write drives BIT and NBIT of every column to the data through the write
stage (WE) and raises the addressed wordline to VWL (WEP). The rows that are
not written bridge the driven lines through their conducting compare devices,
and the write stage is sized to hold the lines near their rails against that
current. The written row's match line floats. When the write pulse ends, the
replica wordline RWP rewrites the replica, so the replica is never older than
a row that the system has refreshed. Searches do not rewrite it. Both
wordlines fall before the lines are released or precharged.

Read and refresh
----------------

A read releases the precharge of BIT, NBIT and the addressed row's match line
and turns on that row's read pull-down (REP), while every other match line
stays precharged. A stored 1 discharges BIT, a stored 0 discharges NBIT and an
X discharges neither. SAE then strobes one latch-type sense amplifier a line
against VREF, about 0.75 VDD from a kit-resistor divider that is on only
during reads. Q is 1 where BIT was discharged and QM is 1 where neither line
was. Both lines discharged cannot follow a write and reads as Q = 1, QM = 0.

A refresh is a read of a row followed by a write of the same row with D = Q
and M = QM. The storage nodes leak, and a stored 1 leaks fastest with its bit
line low. The retention row holds a stored 1 that way for 1 us at ff, 1.32 V
and 85 C and then checks that it still discharges its match line against key 0
before the cut-off, so every row must be refreshed at least once every 1 us.
That takes 32 of every 200 cycles at 200 MHz. The 5 us hold is a stretch row.

Trim
----

Once the replica's match line crosses the trip point, the cut-off waits for
the replica's sense stage, a guard element of at least 150 ps at every corner,
the trim delay set by TRIM and the CUT buffer. The trim delay grows linearly
with the code, and EARLY bypasses the guard. The code is chosen once per part
in production and then held at every supply and temperature.

The production rule is run at 1.20 V, 27 C and VWL 2.50 V. The window fills
are written once and searched at every code from 000 to 111, each with EARLY
at 0 and at 1. A code passes when every MATCH output is right both with and
without EARLY, so a passing code has at least the guard in hand. The chosen
code is the middle of the longest run of passing codes, the upper middle for
an even run, and the lower run where two are equally long. A part with no
passing code fails. A run that touches 000 or 111 is flagged as clipped,
because the window may reach beyond the code range and the chosen code is then
not centred in it.

For example, if codes 010 to 101 pass, the run is four codes long and the
upper middle is 100. If every code passes, the run is clipped at both ends
and the chosen code is again 100.

In the sign-off the trim benches run this rule in ngspice, once per process
corner and once per mismatch sample, and then run the corner's own supply and
temperature at the chosen code in the same session, so the sample keeps its
mismatch. On chip the same rule is run by the trim search self-test
(``rtl/trim_search.sv``). It writes both window fills, searches them at every
code with and without EARLY, and drives TRIM with the chosen code. It raises a
fail flag when no code passes and a clipped flag when the passing run touches
000 or 111.

.. figure:: datasheet_trim.png
   :alt: Cut-off margin against trim code, and the trim map, at each corner

   Margin of the window fills against the trim code with and without EARLY,
   and the trim map, at each process corner at the production condition
   (trimmed bench, |run|). The star is the chosen code.

Figures
-------

The tables below are generated by ``doc/datasheet.py`` from one sign-off run
folder, and name that run. Each row of the specification is given with its
limit, its worst figure over the row's corners and mismatch samples (the range
follows in parentheses where the corners differ), the corner of the worst
figure, the view it was simulated on and the bench that made it. The status is
the sign-off's own, and "listed" marks a row that stands in the pending list.
Where the sign-off judged no figure but the bench printed one, the table gives
the printed figure and says so. After ``signoff run signoff/globalsearch.toml``,
``python3 doc/datasheet.py build/signoff/globalsearch NAME`` rewrites the
tables and the plots for the run called NAME (it needs matplotlib).

.. include:: datasheet_figures.rst
   :start-after: .. begin rows
   :end-before: .. end rows

.. figure:: datasheet_delay_energy.png
   :alt: Search delay at each corner and energy per search by block group

   Search delay after trim at each corner, and energy per search by block group
   at the corners where the search bench runs (|run|).

Every item that the sign-off does not meet yet is on the pending list, with
its reason:

.. include:: datasheet_figures.rst
   :start-after: .. begin misses
   :end-before: .. end misses

Layout
------

The match-line slice ``match_row`` (16 cells, their match-line precharge,
cut-off device and sense stage) and the replica slice ``replica_row`` are drawn
side by side by one Magic script, in the same orientation and with the same
match-line route, so the replica tracks the row. Each slice is 122.2 um by
4.9 um. Each has a sign-off configuration of its own, with DRC, LVS, a
capacitance-only extraction and a row of the row bench on the extracted slice.
Every deck that instantiates a match row or the replica row simulates these
extractions. The drawn match line carries 22.1 fF of wire, about twice the
early estimate (design notes, "Match line twice its wire estimate").

.. figure:: slices.png
   :alt: The match_row and replica_row slices

   The two drawn slices, from the built GDS.
