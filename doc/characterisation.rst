==============================
Characterisation and ageing
==============================

1 Design
========

Each cell is characterised from the kit's own SPICE netlist
(``$PDK_ROOT/asap7/netlist``, with its parasitics) and the BSIM-CMG cards of
the corner. Every MOS device is renamed to start with N, its ``W`` is dropped,
and one voltage source is placed in series with its gate. The sources start at
0 V and are identical for both polarities, so the prepared netlist is the same
for fresh and aged passes.

Ageing is applied by ``alter`` on the gate-offset sources. The value of an
NMOS source is +dVth_n, which lowers its inner gate, and the value of a PMOS
source is -dVth_p, which raises it. A positive shift therefore slows both
polarities.

A pass is one transient of one cell, arc, side state, ageing state, slew,
load and wire length. A latch pass serves both arcs of the latch. Its hash covers the prepared netlist, the model card, the OSDI file,
the ngspice version, the templates, the stimulus, window and wire sections,
and, for an aged pass, the list of per-device offsets. A fresh pass carries no offsets in its hash.
Passes found in ``build/cache`` are not simulated again. The missing passes of
a deck are written into control scripts of at most six passes each, and every
script is one ngspice process with one thread in its own run folder.

The fresh table is simulated at every slew and load of the platform's index
lines for the arc, and at every wire length. The aged state is simulated at a
few points, and each aged table is the fresh table times the aged-to-fresh
ratio, interpolated in log slew and log load between them. Delays and
transitions have their own ratios. A profile of zero shifts therefore gives a
derate of exactly 1. The wire dimension, the aged-point escalation and the
unseen-point check are described in the wire document.

2 Stimulus and measurement
==========================

2.1 Timing passes
-----------------

Inputs are straight ramps between the rails whose 10 to 90 % time equals the
slew index. A flip-flop pass starts with ``uic`` and applies three clock rises.
The first stores the data level that gives a high output, the second launches
the falling output and the third the rising one. The data pin changes 50 ps
after each clock fall with a 20 ps ramp, at least 150 ps before the next clock
rise. The time values used by every pass are listed below.

============================  =============================================
Quantity                      Value
============================  =============================================
Edge window                   ramp + 150 ps + 6 t
Time constant t               R_drive (C_W + C_L) + R_W (C_W / 2 + C_L)
Pass length limit             50 ns
Maximum time step             (2.2 x R_drive x (C_L + C_W) + 10 ps) / 40,
                              0.5 to 2.5 ps
Delay                         50 % of VDD on input and output
Transition                    10 to 90 % of VDD
============================  =============================================

R_drive is the conservative drive value of the cell file: 5 kohm for
DFFHQNx1, 4 kohm for DHLx2 and 3 kohm for DLLx1. The slope of the 50 %
delay against load at 20 ps is 4.05, 2.04 and 2.94 kohm on the three cells.
DLLx1 first had 5 kohm, which set a 2.5 ps step at (5 ps, 0.72 fF, 50 um),
and D->Q rise then missed the half-step check by 0.116 ps.

The maximum step follows the output edge because a fixed 5 ps step failed the
half-step check at (5 ps, 0.72 fF) by 0.21 ps, a 2.5 ps step failed it on
the rise transition by 0.22 ps, and a twentieth of the edge failed it at
inner points such as (20 ps, 5.76 fF).

A latch pass measures both arcs of the latch in one transient, and the two
arcs read the same pass, so a point of their tables costs one pass. The
cell file gives the clock and data pins and the clock levels of the
transparent and opaque phases. The sequence below holds for both clock
senses with the clock levels swapped (DHLx2_ASAP7_75t_R is transparent at
CLK = 1, DLLx1_ASAP7_75t_SL at CLK = 0).

====  ===========================================  =========================
Step  Stimulus                                     Measured
====  ===========================================  =========================
1     clock opens with D low, output settles low   nothing
2     D rises at the slew index                    D->Q rise
3     D falls at the slew index                    D->Q fall
4     clock closes on D low, then D rises 50 ps    nothing, output held low
      after the closing ramp with a 20 ps ramp
5     clock opens at least 150 ps after D          CLK->Q rise
6     clock closes on D high, then D falls         nothing, output held high
7     clock opens                                  CLK->Q fall
====  ===========================================  =========================

Each step lasts one edge window. Before a pass is written, its timeline is
checked: each D->Q window must lie wholly in the transparent phase, each
CLK->Q window must start on an edge that opens the latch with a stored state
opposite to D, and D must hold from 150 ps before that edge to the end of the
window. A cell file whose clock arc is not timed on the opening edge
(``rising_edge`` for DHLx2, ``falling_edge`` for DLLx1), or whose D->Q side
state does not hold the clock at the transparent level, is refused. The
output level before each measured edge is part of the convergence check, so
an output that followed D through a latch meant to be opaque fails the pass.

Where a flip-flop arc lists more than one side state (levels held on other
inputs), one pass is run per state, and each table point takes the state
with the largest delay together with that state's own transition. The aged
ratio of a point is taken between the slowest fresh and the slowest aged
state.

2.2 Convergence check
---------------------

Every pass must meet the checks below, or its arc fails with a message that
names the pass. A pass that fails is never stored in the cache.

==========================================================  ===================
Check                                                       Limit
==========================================================  ===================
Transient reached its stop time                             within 0.5 ps
Every measure found its crossing after its trigger          exact
Output within 2 % of its rail before the edge and at the    14 mV
end of the window
Delay and transition positive and shorter than the window   exact
Corners, middle row and middle column of the lumped table,  0.1 ps or 0.2 %
and the corners of every wired table, against a half step
==========================================================  ===================

2.3 Input capacitance
---------------------

The capacitance of an input pin is the charge drawn from its source over one
20 ps ramp, divided by VDD. The rising and falling edges are integrated
separately over the ramp and 150 ps after it, and each is the largest over
the states listed in the cell file (CLK with D = 0 and 1, D with CLK = 0 and
1). ``capacitance`` is the larger of the two edges.

A second simulation drives the pin with a 1 ps step through 50 kohm and
integrates the source current until the pin has settled. The two must agree
within 2 % for every pin, state and edge. The bound is tight enough that a
swap of the rise and fall charges fails, because the two edges of D differ
by 7 % with CLK high. An estimate from the 50 % delay of
the same RC step was also tried, and it read 0.336 fF for CLK against 0.470 fF
by charge, because the gate capacitance is not constant over the swing. That
estimate was therefore not used as the second method.

3 Checks
========

The project's own checks run in ``make test`` beside both ``signoff`` runs.
Each is listed with its bound below.

=====================  ==========================================================  ===========
Check                  Method                                                      Bound
=====================  ==========================================================  ===========
Gate offsets           derate of the gate-offset deck against a DELVTRAND run of   0.005
                       the reference netlist, at (20 ps, 5.76 fF), per arc and
                       edge
Zero shift             a profile of zero shifts gives derate 1 at every point      exact
Derate invariant       every delay derate >= 1 when both shifts are positive,      exact
                       and alpha in (0, 1] and falling with length, unless the
                       arc is left out and stands on the pending list
Capacitance            ramp charge against the resistor-driven step                2 %
Header                 written Liberty header against the platform header          equal
Pending list           every row has a reason, and none names an accuracy check    exact
Wire checks            unseen points, alpha, wire model, wire path and rebuild     see the wire
                                                                                   document
=====================  ==========================================================  ===========

An arc whose aged delay falls below its fresh delay at any point of its table,
with both shifts positive, or that misses at an unseen point, is left out of
the aged library and the derate table and written to
``build/misses/<library>/<cell>.txt`` with its measured error. The derate is
never clipped. A cell with no arc left is left out whole.

4 Measured figures
==================

The figures below come from commit 7eb1ee7, built on 8 cores of the
development machine: ``make libs`` and both ``signoff`` runs for the CI
sample (DFFHQNx1_ASAP7_75t_R and DHLx2_ASAP7_75t_R), and ``make all`` for
the full library, which adds DLLx1_ASAP7_75t_SL. ``signoff`` is version
1.6c. The simulated figures do not depend on the number of cores.

4.1 Accuracy
------------

The table gives the accuracy of each cell against ``signoff``, fresh and
under the ``eol_bti`` profile (PMOS 50 mV, NMOS 25 mV). The worst arc error
is the largest of ``signoff``'s comparisons on and between grid points, with
its bound of 5 % or 2 ps.

====================  ====================================  ====================================
Cell                  Fresh worst arc error                 Aged worst arc error
====================  ====================================  ====================================
DFFHQNx1_ASAP7_75t_R  -1.84 % (-0.43 ps), CLK->QN fall      -0.76 % (-0.19 ps), CLK->QN rise
                      transition between points             transition between points
DHLx2_ASAP7_75t_R     -1.91 % (-0.87 ps), D->Q rise delay   +1.59 % (+0.24 ps), D->Q fall
                      between points                        transition at (80 ps, 1.44 fF)
DLLx1_ASAP7_75t_SL    -2.26 % (-0.44 ps), D->Q fall         -2.27 % (-0.40 ps), D->Q fall
                      transition between points             transition between points
====================  ====================================  ====================================

The median error of the fresh tables against the kit's tables is 3.61 %
over the CI sample and 2.62 % over the full library, against a bound of
25 %. The medians per arc class over the full library are listed below,
from the histograms that ``make signoff-full`` writes to
``build/full/report/histogram_tt.txt``. Every class is slower than the kit.

===========  ==========  ===============  ====================
Arc class    Points      Median delay     Median transition
===========  ==========  ===============  ====================
CLK->QN      98 each     +4.81 %          +3.33 %
CLK->Q       196 each    +3.06 %          +2.15 %
D->Q         196 each    +2.77 %          +1.40 %
===========  ==========  ===============  ====================

The gate-offset derate agrees with DELVTRAND within 0.00001 on DFFHQNx1 and
0.00002 on DHLx2 (bound 0.005), and the ramp and step capacitances agree
within 0.7 % on both (bound 2 %).

4.2 Latches under ageing
------------------------

The worst errors of the latch arcs over their 38 unseen points under
``eol_bti`` are listed below. The delay error is given as a share of its
bound, the larger of 5 % and 2 ps, and the derate bound is 0.01.

=================  =====  =====================================  ========================================
Arc                Edge   Worst aged delay error                 Worst derate error
=================  =====  =====================================  ========================================
DHLx2 CLK->Q       rise   -2.74 ps, 14.0 %, (10 ps, 92.16 fF,    -0.0077 (10 ps, 92.16 fF, 75 um)
                          75 um)
DHLx2 CLK->Q       fall   +0.44 ps, 7.9 %, (80 ps, 23.04 fF)     +0.0044 (80 ps, 23.04 fF, 0 um)
DHLx2 D->Q         rise   -2.66 ps, 14.3 %, (10 ps, 92.16 fF,    -0.0078 (10 ps, 92.16 fF, 75 um)
                          75 um)
DHLx2 D->Q         fall   +1.31 ps, 11.7 %, (240 ps, 69 fF)      +0.0068 (240 ps, 69 fF, 0 um)
DLLx1 CLK->Q       rise   +0.55 ps, 15.1 %, (80 ps, 11.52 fF)    +0.0086 (80 ps, 11.52 fF, 0 um)
DLLx1 CLK->Q       fall   +0.41 ps, 10.8 %, (80 ps, 11.52 fF)    +0.0060 (80 ps, 11.52 fF, 0 um)
DLLx1 D->Q         rise   -1.78 ps, 16.2 %, (240 ps, 34.6 fF,    -0.0086 (240 ps, 34.6 fF, 75 um)
                          75 um)
DLLx1 D->Q         fall   +1.45 ps, 6.5 %, (10 ps, 46.08 fF,     -0.0050 (10 ps, 1.44 fF, 0 um)
                          200 um)
=================  =====  =====================================  ========================================

The derate table read at the same points differs from the direct derate by
0.0072 at most on DHLx2 and 0.0086 on DLLx1. The aged points per arc after
escalation are listed below. The two arcs of a latch share their passes, so
a point aged for one arc is free for the other.

=================  ==================  ==============  ========================
Arc                Lumped stage        Lumped points   Wire stage, wire points
=================  ==================  ==============  ========================
DHLx2 CLK->Q       L1                  12              W1, 6
DHLx2 D->Q         L2                  16              W1, 6
DLLx1 CLK->Q       L1                  12              W0, 2
DLLx1 D->Q         L2                  16              W0, 2
=================  ==================  ==============  ========================

The lumped points include 3 on the extra load column. DLLx1 took no part in
the choice of the aged wire lengths, and meets its wire bounds at the first
wire stage.

4.3 Cost
--------

The passes and times below come from ``.ci/run`` on a clean clone of commit
f3f62e3, restricted to 2 cores with an empty HOME, which passed in
34 min 5 s with both ``signoff`` runs at SIGNOFF PASS. Other work ran on
the remaining cores of the machine at the same time, so the times are on
the high side.

==============================================  ===============================
Item                                            Value
==============================================  ===============================
Fresh passes per arc                            245 + 7 extra column
                                                + 33 half step
Fresh passes per latch, both arcs               289, shared by the two arcs
Aged and unseen passes per cell and profile     50 on DFFHQNx1, 54 on DHLx2
Capacitance passes per cell                     4
Seconds per pass, fresh table, 2 workers        2.68 DFFHQNx1, 3.53 DHLx2
Seconds per pass, ``make bench``, 1 worker      2.15 DFFHQNx1, 2.27 DHLx2,
                                                1.71 DLLx1 (*)
``make unit`` (cargo build and 194 tests)       126 s
``make libs``                                   1165 s
``make checks``                                 284 s, with 41 aged passes of
                                                ``both_50mv`` per cell
``make signoff``, both runs                     469 s, of which 7 fault
                                                copies 451 s
Whole ``.ci/run``, 2 cores                      34 min 5 s
==============================================  ===============================

(*) ``make bench`` was run on one core of the development machine on that
commit, not in CI. It times 7 passes with no wire on the grid diagonal.

The target of 1 s per pass is not met. A latch pass holds four measured
edges and a settling step where a flip-flop pass holds three clock edges,
so a latch pass costs more, but it serves both arcs. The fault copies build
DFFHQNx1 alone, so the latch added nothing to them. About 26 minutes of
the 60-minute budget remain for ICGx1_ASAP7_75t_R, the last cell of the CI
sample. A gate-offset fault build simulates only the aged and unseen passes
again.
