Model and its records
=====================

The search model (``model/search.py``) states the search as a chain of
equations whose parameters come from three block runs at the corner. The
model bench (``benches/model.py``, bench ``model``) runs them, fits the
parameters, prints the model's search delay and compares it with the
transistors on a reduced ``search_core`` deck. Every figure on this page
comes from the model unless it says otherwise, and each names the run that
made it.

The model
---------

The search delay is the sum of the replica path, from the clock edge to the
last settled MATCH output:

.. math::

   t_{search} = t_{line} + \frac{C_{ML} (V_{DD} - V_{trip})}{I_{cmp}(V_{RSL})}
              + t_{sense} + t_{trim}(code) + t_{CUT} + t_{latch}

The middle term is the match-line discharge. The compare current is taken
with the search line at the level it holds while the match line falls,
because the replica line (like a real line under 16 rows) is lifted by the
current it sinks. A real line carrying 15 single-trit rows sits higher again,
and the slowest single-trit fall uses the current at that level,
``I(V) = I(V_RSL) - g (V - V_RSL)``.

The trim delay is linear in the code, and EARLY removes the guard, which is
taken straight between its values at codes 000 and 111. The cut-off margin
is the earlier CUT edge less the slowest single-trit crossing. Its spread
comes from the kit's mismatch of the two compare devices and the two sense
trip devices (3.9 mV um on the threshold and 0.5 % um on the current
factor of sg13_lv_nmos). A code passes when the margin with EARLY is
positive and the later CUT edge without EARLY comes before the full-match
line beside the sneak rows reaches the trip point.

The storage node keeps kT/C noise from the wordline's fall and loses its
high at ``I_leak / C_S`` with its bit line low. Retention is the hold after
which the lower compare current just fills the time to the earlier CUT edge
at the default code, less three sigma of kT/C. The keeper energy is, for
every fallen row, the current of its matching cells on held lines in series
with its mismatching cells, from the row's fall to DONE.

Block runs
----------

Each run is a deck template under ``benches/`` filled with the run's models
and cells. The loads of the control outputs are the control bench's
estimates.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Parameters
   * - ``model_path.sp``
     - timing_control, trim_delay, wordline_driver, replica_driver,
       replica_row, match_latch, and four trim_delay at codes 000 and 111
       with and without EARLY
     - clock to line, line level during the fall, sense stage, trim delay
       at the code, trim step, guard, DONE to CUT, CUT to MATCH
   * - ``model_cell.sp``
     - replica_row pulled by 20 uA, two tcam_cell
     - match-line capacitance, storage capacitance, stored high, compare
       current and its slope, leakage over a 50 ns hold with the bit line
       low
   * - ``model_column.sp``
     - two column_driver with 32 tcam_cell
     - line level under 15 single-trit rows, full-match droop and the
       sneak current of a matching cell beside rows whose match lines fall
       with the key

The sense trip point comes from the DC deck of one match_sense, as in the
macro benches.

Model against the transistors
-----------------------------

``make model-parameters`` at commit 0619d8c (one ``signoff sim`` of bench
``model`` per corner), which also wrote ``model/parameters.json``. The
transistors' figure is the reduced deck: search_core with the single-trit
fill written and searched with both fill keys at code 100.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model delay (ns)
     - Transistors (ns)
     - Error (%)
     - Single-trit fall, model / block (ps)
   * - tt
     - 2.163
     - 2.230
     - 3.0
     - 727 / 770
   * - ss_cold
     - 3.796
     - 3.922
     - 3.2
     - 1331 / 1506
   * - ff_hot
     - 1.511
     - 1.551
     - 2.6
     - 424 / 449
   * - sf_cold
     - 3.067
     - 3.196
     - 4.0
     - 1132 / 1247
   * - fs_hot
     - 1.790
     - 1.882
     - 4.9
     - 454 / 586

The model bench took 270 s of CPU (user) for the five corners, 54 s a
corner on average, of which the reduced deck is about 45 s. The model
tracks the replica path of its own block run within 1 %, so most of the
error is the estimated loads of the control outputs against search_core.
The single-trit fall is 6 to 22 % short of the column run, because the
straight-line current under-states the loss at the higher line.

Margin over mismatch samples
----------------------------

``make model-margin``: 300 fixed-seed draws (seed 1) of the single-trit
crossing against the replica at the default code, from the parameters of
the run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (ps)
     - Mean (ps)
     - Lowest (ps)
     - Lowest with EARLY (ps)
   * - tt
     - 120
     - 789
     - 482
     - 269
   * - ss_cold
     - 289
     - 1501
     - 689
     - 412
   * - ff_hot
     - 58
     - 626
     - 464
     - 289
   * - sf_cold
     - 235
     - 1145
     - 473
     - 211
   * - fs_hot
     - 61
     - 787
     - 631
     - 429

Every sample keeps the specification's 150 ps. For comparison, the margin
bench on the transistors gave 486 ps lowest over 20 samples at tt after
trim. The model puts the window's top beyond the end of the column run
(about 3.5 ns after the edge) at every corner, so the trim map is
``PPPPPPPP`` at every corner (``python3 model/windows.py``). The sneak rows
in that run have match lines pulled to 0 V, so the droop is if anything
early.

Retention against temperature and supply
----------------------------------------

``make model-retention`` at ff_hot: one model run at 0, 27 and 85 C
(1.32 V) and one at 1.08, 1.2 and 1.32 V (85 C).

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - Temperature (C)
     - Loss (mV/us)
     - kT/C (mV)
     - Retention (us)
   * - 1.32
     - 0
     - 0.21
     - 1.10
     - 475
   * - 1.32
     - 27
     - 0.23
     - 1.15
     - 473
   * - 1.32
     - 85
     - 0.26
     - 1.25
     - 447
   * - 1.20
     - 85
     - 0.17
     - 1.25
     - 597
   * - 1.08
     - 85
     - 0.11
     - 1.26
     - 804

The loss grows with the supply and hardly with temperature, so it is not
the write device's subthreshold current. It is most likely gate current of
the conducting compare device, which the hold keeps on (match line at VDD,
bit line at the replica line's level). The hold lasts only 50 ns, so the
slope rests on a drop of about 10 uV and is a rough figure. The retention
bench on the transistors loses 8 ps of margin between 1 and 5 us at
ff_hot, which agrees with a retention far beyond 5 us.

Energy against mismatching trits
--------------------------------

``make model-energy`` at tt: keeper energy of one search in which 15 rows
mismatch in n trits each and one row matches, code 100.

.. list-table::
   :header-rows: 1

   * - Trits
     - Keeper energy (pJ)
   * - 1
     - 0.39
   * - 2
     - 1.04
   * - 4
     - 2.16
   * - 6
     - 3.02
   * - 8
     - 3.54
   * - 9
     - 3.66
   * - 10
     - 3.66
   * - 12
     - 3.23
   * - 14
     - 2.10
   * - 15
     - 1.19

The energy peaks near half the trits, where the held and pulled halves of a
row carry about the same current. The spread fill (14 rows of eight trits
and one single-trit row) gives 3.3 pJ. The search bench's keeper group, the
16-key average on the transistors, is 2.47 pJ.

Planted fault
-------------

``tests/faults/missing_storage_caps.patch`` leaves both MIM capacitors out
of the cell. With it the retention bench at ff_hot writes the stored 1 to
only 0.52 V and gives a margin of -2638 ps, so the retention row fails. The
model bench stops at its path run under the same patch, because the
replica's match line never reaches the trip point. A smaller slip, the
Sb1 capacitor drawn 1.29 by 0.29 um, moves the model's storage capacitance
from 3.17 to 1.41 fF and its compare current from 38.4 to 18.8 uA at
ff_hot, and the model still lands within 2 % of the transistors there.
