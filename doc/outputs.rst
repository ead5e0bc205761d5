==============================
Timing outputs and path checks
==============================

1 Design
========

Besides the Liberty libraries and the derate table, each aged library gets an
SDC of cell derates and a list of misses. OpenSTA reads the written Liberty,
SPEF and SDC files on a two-stage path, whose delay is compared with ngspice,
and Yosys maps a small counter to each written library.

The outputs of one aged library are listed below.

=====================================  ==========================================
Path                                   Contents
=====================================  ==========================================
``build/sdc/<library>.sdc``            one late and one early cell derate per cell
``build/misses/<library>.txt``         every cell, arc or path over its bound
``build/path/``                        SPEF and constraints of the timed path,
                                       OpenSTA and ngspice results per library
``build/mapping/<library>/``           mapped counter and the tool logs
``build/checks/path_<library>.txt``    path check lines
=====================================  ==========================================

2 SDC
=====

For every cell of the aged library the SDC carries two lines, as in the
example below.

.. code-block:: tcl

   set_timing_derate -cell_delay -late  1.339809 [get_lib_cells */DHLx2_ASAP7_75t_R]
   set_timing_derate -cell_delay -early 1.017885 [get_lib_cells */DHLx2_ASAP7_75t_R]

The late figure is the largest aged-over-fresh delay of the cell in the
derate table, over every arc, both output edges and every slew, load and wire
length. The early figure is the least. Neither line carries ``-rise`` or
``-fall``, because OpenSTA picks those by the input edge of an arc, so a
per-output-edge figure on CLK->QN would scale both edges by the rise value.
The late figure is rounded up and the early one down at the sixth decimal.
Net delays are not derated. The lines name the cell under any library
(``*/``), so the SDC applies to the fresh library that it is meant to age.
A cell left out of the aged library gets a comment and no line, and an arc
left out of a kept cell is named in a comment above the cell's lines.

One figure per cell is pessimistic. Each cell report gives the cell's spread
on a ``derate_spread`` line, and the spreads of the CI sample under
``eol_bti`` are listed below, from ``make libs`` on commit fb66977 for
DFFHQNx1 and DHLx2 and on commit d3033d4 for ICGx1, whose drive value
changed there.

======================  ============  =================================  ============  =================================
Cell                    Early         at                                 Late          at
======================  ============  =================================  ============  =================================
DFFHQNx1_ASAP7_75t_R    1.043435      CLK->QN fall, 5 ps, 46.08 fF,      1.193444      CLK->QN rise, 320 ps, 0.72 fF,
                                      200 um                                           no wire
DHLx2_ASAP7_75t_R       1.017885      D->Q fall, 5 ps, 92.16 fF,         1.339809      D->Q fall, 320 ps, 1.44 fF,
                                      200 um                                           no wire
ICGx1_ASAP7_75t_R       1.029365      CLK->GCLK fall, 5 ps, 46.08 fF,    1.397176      CLK->GCLK fall, 320 ps, 0.72 fF,
                                      200 um                                           no wire
======================  ============  =================================  ============  =================================

3 Timed path
============

3.1 Circuit
-----------

The path in ``tests/cases/path/`` launches from DFFHQNx1_ASAP7_75t_R
(CLK->QN), runs 100 um of wire into DHLx2_ASAP7_75t_R D->Q, and 50 um of wire
into a lumped load of 2.88 fF at the output port. The clock has a 20 ps
transition. The latch's enable is the clock, so the latch is open through
every high phase, in which the launched edge passes D->Q. OpenSTA times that
by borrowing, and the path is reported in two segments: the launch segment
from the flop's clock pin to the latch's D pin, and the latch segment that
starts there with the time given.

A latch enable tied to 1'b1 was tried first. OpenSTA 3.1 then carries no slew
through the latch's D-to-Q arc, so the slew at Q reads 0 and the 50 um net
into the port gets no delay (0 ps against 12.2 ps in ngspice). With the
clocked enable the same net gets 11.08 ps and the port a slew of 71.4 ps
against 71.9 ps in ngspice.

``cravel path write`` writes the SPEF of both nets from the wire file, each
as the 40-section ladder of the characterisation, and the path's constraints
(clock, input transition, load, port delays and a propagated clock, so that
the flop's clock pin sees the 20 ps transition). ``sta/path.tcl`` reports the
path with one library, and with an SDC of derates when one is given.

``cravel path simulate`` runs the same circuit in ngspice: the kit netlists of
both cells for the fresh path, and the DELVTRAND reference netlists of the
profile for the aged one. Three clock edges store 0, then 1 (the falling
launch) and then 0 (the rising launch). The window and the 2.5 ps step are
set from the wires, the load and the cells' drive values, and a twin run at
half the step must agree within 0.1 ps or 0.2 %. The largest difference was
0.040 ps.

3.2 Check
---------

``make check-path`` makes three comparisons per launch edge, listed below.
The ngspice delay is taken from the clock's 50 % crossing to the output's.

==========================================================  ==================
Comparison                                                  Bound
==========================================================  ==================
OpenSTA with the fresh library against fresh ngspice        10 % of ngspice
OpenSTA with the aged library against aged ngspice          10 % of ngspice
OpenSTA with the fresh library and the SDC, against aged    not faster
ngspice
OpenSTA with the fresh library and the SDC, against the     0.1 ps
hand sum k1 d1 + k2 d2 + d_net over the fresh report
==========================================================  ==================

In the hand sum, d1 and d2 are the two cell arcs of the fresh report, d_net
the two nets, and each k the largest derate of its cell, read from the derate
table and not from the SDC, so a fault in the SDC writer shows as a
difference. Every net of every report must carry a positive delay, which
fails a run where the SPEF was not applied. Each OpenSTA log must hold no
warning or error and end with its last line, so the written Liberty, SPEF
and SDC files are all read cleanly on this path.

3.3 Figures
-----------

The path delays of ``make check-path`` on commit fb66977, with the libraries
of the CI sample under ``eol_bti``, are listed below in ps.

==================  ======  ========  =======  =======
Library             Launch  ngspice   OpenSTA  Error
==================  ======  ========  =======  =======
cravel_tt           rise    230.532   233.392  +1.24 %
cravel_tt           fall    222.911   227.911  +2.24 %
cravel_tt_eol_bti   rise    268.915   273.453  +1.69 %
cravel_tt_eol_bti   fall    256.897   263.453  +2.55 %
==================  ======  ========  =======  =======

The fresh report splits into the steps below (ps).

======  =========  ==========  =========  ===========
Launch  launch/QN  net to D    latch/Q    net to out
======  =========  ==========  =========  ===========
rise    117.285    28.735      76.289     11.083
fall    109.580    28.222      79.239     10.870
======  =========  ==========  =========  ===========

With the SDC the path is 282.004 ps on the rising launch and 276.035 ps on
the falling one, equal to the hand sum to 0.0001 ps. Against the aged
ngspice path that is 13.09 ps (4.9 %) pessimistic on the rising launch and
19.14 ps (7.4 %) on the falling one, because DHLx2 takes its largest derate,
1.3398 at a 320 ps input slew, for an arc whose input slew is 176 to 203 ps here.

4 Mapping
=========

``make check-mapping`` maps ``tests/cases/counter/counter.v``, a 4-bit counter
with a count enable and a synchronous clear and one transparent-high latch,
with each written library. Yosys runs ``synth/map.tcl``: ``dfflibmap`` takes
the flip-flop and the latch from the written library, and ``abc`` maps the
logic to the kit's RVT libraries AO, OA, SIMPLE and INVBUF of the same
corner. OpenSTA then links the mapped netlist with the same libraries
and reads the SDC of each aged library (``sta/mapped.tcl``), so that the
SDC of every profile is read, not only the one of the timed path. The check fails on any warning or error in either log,
on a log without its last line, on any internal cell left in the netlist,
and unless every flip-flop and latch is a cell of the written library.

Two messages are handled by name, and everything else counts. Yosys warns
once for the latch that the design asks for, and ``map.tcl`` turns exactly
that warning into a message and requires it once. OpenSTA warns (1212) on
the timing groups of FAx1 and HAxp5 in the kit's SIMPLE library, which
``abc`` needs for its NAND, NOR and XOR cells. The warning is held while
that one kit file is read, and both cells are kept out of the netlist. No
written file is read with any message held.

The cells used by ``make check-mapping`` on commit fb66977 are listed below.
Both libraries gave the same netlist.

======================================  ======================  =====
Library                                 Cell                    Count
======================================  ======================  =====
cravel_tt or cravel_tt_eol_bti          DFFHQNx1_ASAP7_75t_R    4
cravel_tt or cravel_tt_eol_bti          DHLx2_ASAP7_75t_R       1
asap7sc7p5t_AO_RVT_TT                   AOI21xp33_ASAP7_75t_R   3
asap7sc7p5t_AO_RVT_TT                   AOI31xp33_ASAP7_75t_R   1
asap7sc7p5t_OA_RVT_TT                   OA21x2_ASAP7_75t_R      2
asap7sc7p5t_SIMPLE_RVT_TT               AND2x2, NAND2xp33,      1 each
                                        NOR3xp33, NOR4xp25
asap7sc7p5t_INVBUF_RVT_TT               INVx1_ASAP7_75t_R       5
======================================  ======================  =====

5 Misses list
=============

``make misses`` joins the misses of every cell of a library and its path
misses into ``build/misses/<library>.txt`` and prints it. Each line is of one
of the three kinds below, with the measured figure and its bound. A line of
any other form, or an invariant line whose measured value does not read as a
number, fails the stage, and so does a line without its pending row.

==========  ====================================  ==========================================
Kind        Line starts with                      Pending key
==========  ====================================  ==========================================
Arc         the cell and the arc, which is left   ``misses:CELL/ARC/PROFILE``
            out of the library
Invariant   ``invariant``, the cell and the arc,  ``invariant:alpha:CELL/ARC/PROFILE``
            which is written
Path        ``path``, the library and the launch  none, because the timed path is an
                                                  accuracy check
==========  ====================================  ==========================================

An invariant line gives a measured alpha outside (0, 1], or one that does
not fall as the wire grows. It departs from the model of the reference on
interconnect length, not from the accuracy of the written tables, so the arc
stays in the library and in the SDC, and the line says so. Its row stands on
the pending list like any other, so no release is cut while it stands. The
row gives the worst measured alpha of its cell, arc and profile with its
wire length, and ``cravel check misses`` fails on a row whose figure differs
from the worst line by more than the rounding of the two files (6e-5) or
whose length differs.

6 Checks
========

The checks of this document and their tests are listed below.

======================  ======================================================  ========================
Check                   Test                                                    Fault
======================  ======================================================  ========================
SDC figures             ``sdc`` unit tests: largest and least in either order,  ``sdc_rise_only_path``
                        rounding, a left-out cell or arc, garbled SDC
Path reading            ``sta`` unit tests: two segments joined, a cut,
                        doubled or garbled report fails;
                        ``tests/path_check.rs``: an OpenSTA warning, a
                        missing or cut log, a derated path off its hand sum
Path bounds             ``sta`` unit tests: 10 % just inside and just past in
                        both senses, derated path 0.01 ps either side of aged
                        ngspice, hand sum 0.0999 and 0.1001 ps
ngspice path            ``path`` unit tests and ``tests/path.rs``: the 50 um
                        net against R_W (C_W / 2 + C_L) within a factor 1.5
Tool logs               ``tool_log`` unit tests: a warning or error of either
                        tool, a missing last line, an empty log
Mapping                 ``mapping`` unit tests and ``tests/mapping_check.rs``
Misses                  ``verify`` unit tests
                        ``misses_need_their_rows_and_a_path_never_stands``,
                        ``invariant_lines_need_their_own_rows`` and
                        ``unknown_or_garbled_miss_lines_fail``;
                        ``tests/misses_check.rs``: listed lines pass, an
                        invariant or a miss without its row, an unknown
                        kind, a garbled value and a missing list fail
======================  ======================================================  ========================

The fault ``sdc_rise_only_path`` makes the SDC writer take each cell's
figures from its rising output edge alone. DHLx2's late figure then falls
from 1.3398 to 1.2086, and the derated path differs from the hand sum by
-10.40 ps on the falling launch and -10.01 ps on the rising one. It stays
pessimistic against aged ngspice (+8.7 ps on the falling launch), so the
comparison with ngspice alone would not catch it.
