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

A pass is one transient of one cell, arc, ageing state, slew, load and wire
length. Its hash covers the prepared netlist, the model card, the OSDI file,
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
Time constant t               5 kohm x (C_W + C_L) + R_W (C_W / 2 + C_L)
Pass length limit             50 ns
Maximum time step             (2.2 x 5 kohm x (C_L + C_W) + 10 ps) / 40,
                              0.5 to 2.5 ps
Delay                         50 % of VDD on input and output
Transition                    10 to 90 % of VDD
============================  =============================================

The maximum step follows the output edge because a fixed 5 ps step failed the
half-step check at (5 ps, 0.72 fF) by 0.21 ps, a 2.5 ps step failed it on
the rise transition by 0.22 ps, and a twentieth of the edge failed it at
inner points such as (20 ps, 5.76 fF).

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

The figures below come from ``.ci/run`` on a clean clone of commit 5bb745e,
restricted to 2 cores with an empty HOME, and from ``signoff`` 1.6c in that
run. Other work ran on the remaining cores of the machine at the same time,
so the times are on the high side. The simulated figures do not depend on
the number of cores.

4.1 Accuracy
------------

The table gives the accuracy of DFFHQNx1_ASAP7_75t_R CLK->QN under the
``eol_bti`` profile (PMOS 50 mV, NMOS 25 mV).

===============================================  ==========  =============
Figure                                           Value       Bound
===============================================  ==========  =============
Fresh median error against the kit's tables      3.98 %      25 %
Fresh worst arc error in ``signoff``             -1.85 %     5 % or 2 ps
Aged worst arc error in ``signoff``              -0.77 %     5 % or 2 ps
Gate-offset derate against DELVTRAND             0.00001     0.005
Capacitance, ramp against step (worst)           0.7 %       2 %
Least delay derate, no wire                      1.1024      >= 1
Least delay derate, wires to 200 um              1.0497      >= 1
===============================================  ==========  =============

The fresh worst is the fall transition between grid points, 22.93 ps in the
table against 23.36 ps in ``signoff``'s run. The aged worst is the rise
transition between grid points at (240 ps, 1.08 fF), 24.81 ps against
25.00 ps, and the largest absolute aged error is -1.19 ps (-0.65 %) on the
fall delay at (240 ps, 17.28 fF). ``signoff`` checks one grid point and one
point between grid points per table. The project's unseen-point check
compares the aged tables at 19 more points with direct runs, and its figures
are in the wire document. The histograms of the fresh errors against the kit
per arc class are written by ``make signoff`` to
``build/report/histogram_tt.txt``. In this run both classes of CLK->QN are
slower than the kit, by a median of 4.81 % on delay and 3.33 % on
transition, and every point lies between 0 and 12 %.

4.2 Cost
--------

The passes of one arc and the time they took are listed below.

==============================================  ===============================
Item                                            Value
==============================================  ===============================
Fresh passes per arc                            245 + 7 extra column
                                                + 33 half step
Aged passes per arc and profile                 18 (12 lumped, 6 wired)
Unseen passes per arc and profile               19 aged, and 13 fresh shared
                                                by every profile
Capacitance passes per cell                     4
Seconds per pass, fresh table, 2 workers        2.74 mean, 12.9 worst script
Seconds per pass, ``make bench``, 1 worker      1.98 mean, 3.30 worst (*)
``make unit`` (cargo build and tests)           118 s
``make libs``                                   518 s
``make checks``                                 130 s
``make signoff``, both runs                     395 s, of which faults 383 s
Whole ``.ci/run``, 2 cores                      19 min 22 s
==============================================  ===============================

(*) ``make bench`` was run on one core of the development machine after
that commit, not in CI. It times passes with no wire.

The target of 1 s per pass is not met. The small loads cost most, because
their maximum step is near 0.5 ps. The wire ladder made every pass dearer,
wired or not: ``make bench`` read 1.44 s before the ladder was added, and
1.65 s with the unwired sections at 1 ohm in place of 1 mohm, so about half
of the increase comes from the stiff 1 mohm sections and half from the 40
extra nodes. A gate-offset fault build simulates only the aged and unseen
passes again.
