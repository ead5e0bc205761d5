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

Each pass clears the save list with ``delete all`` and then saves the node
voltages and source currents that its measures read, because a ``tran`` with
no save line keeps every node of the netlist. Save lines add up in ngspice
until ``delete all`` clears them. Before ngspice is started, the script is
refused when a ``tran`` has no save line, or when a ``meas``, ``let`` or
``print`` line reads a vector that the last ``tran`` did not keep. Node names
are compared without regard to case, as in ngspice.

A run folder is named by its deck, the first 16 hex digits of its script's
hash and the process id (``char-969187c500d9ed7c-21360``). Two builds of one
cell, such as two profiles under ``make -j2``, write byte-identical scripts,
and a process removes only the folders that carry its id. Cache entries and
output files are written under a temporary name in their folder
(``<hash>.txt.tmp.<pid>.<count>``) and then renamed, because another process
can read them at any time. A temporary file left by a stopped process is
never read and can be deleted.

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
the falling output and the third the rising one. The data pin changes 30 ps
after each clock fall with a 20 ps ramp, at least 100 ps before the next clock
rise. The time values used by every pass are listed below.

============================  =============================================
Quantity                      Value
============================  =============================================
Edge window                   ramp + 150 ps + 6 t
Time constant t               R_drive (C_W + C_L) + R_W (C_W / 2 + C_L)
Pass length limit             50 ns
Edge step h                   (2.2 x R_drive x (C_L + C_W) + 10 ps) / 40,
                              0.5 to 2.5 ps, paced as in section 2.4
Delay                         50 % of VDD on input and output
Transition                    10 to 90 % of VDD
============================  =============================================

R_drive is the drive value of the cell file, listed below beside the slope
of the 50 % rise delay against load between the last two load indices at
20 ps.

====================  ==========  ==========
Cell                  R_drive     Slope
====================  ==========  ==========
DFFHQNx1_ASAP7_75t_R  5 kohm      4.05 kohm
DFFHQNx3_ASAP7_75t_L  2 kohm      1.14 kohm
SDFHx2_ASAP7_75t_R    3 kohm      2.03 kohm
DHLx2_ASAP7_75t_R     4 kohm      2.04 kohm
DLLx1_ASAP7_75t_SL    3 kohm      2.94 kohm
ICGx1_ASAP7_75t_R     5 kohm      4.04 kohm
====================  ==========  ==========

A larger value lengthens the window and coarsens the step. DLLx1 first had
5 kohm, which set a 2.5 ps step at (5 ps, 0.72 fF, 50 um), and D->Q rise then
missed the half-step check by 0.116 ps. ICGx1 first had 4 kohm, and its
CLK->GCLK fall at the same point missed by 0.117 ps (46.115 ps against
46.232 ps at half step). It then had 3 kohm, below its slope, and failed the
settle-window check of section 2.2. It now has 5 kohm, which meets both
checks, although its half-step margin at that point is small (section 2.2).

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
4     clock closes on D low, then D rises 30 ps    nothing, output held low
      after the closing ramp with a 20 ps ramp
5     clock opens at least 100 ps after D          CLK->Q rise
6     clock closes on D high, then D falls         nothing, output held high
7     clock opens                                  CLK->Q fall
====  ===========================================  =========================

Each step lasts one edge window. Before a pass is written, its timeline is
checked: each D->Q window must lie wholly in the transparent phase, each
CLK->Q window must start on an edge that opens the latch with a stored state
opposite to D, and D must hold from 100 ps before that edge to the end of the
window. A cell file whose clock arc is not timed on the opening edge
(``rising_edge`` for DHLx2, ``falling_edge`` for DLLx1), or whose D->Q side
state does not hold the clock at the transparent level, is refused. The
output level before each measured edge is part of the convergence check, so
an output that followed D through a latch meant to be opaque fails the pass.

Side states are levels held on the inputs that the stimulus does not drive.
Each state of a flip-flop arc must hold every input except the clock and one
data pin, and that pin carries the data of the state's pass. The cell file
must list every state that the arc allows, or it is refused before anything
is run. A clock-gate arc allows each level of its held pins under its
``when``. A flip-flop arc allows, for each data pin that its states name,
each level of the other held pins under which that pin still sets
``next_state``. SDFHx2_ASAP7_75t_R therefore lists four states, data from D
with SE = 0 and SI low or high, and data from SI with SE = 1 and D low or
high. ICGx1_ASAP7_75t_R lists its three enabling states (ENA = 1 with SE = 0
or 1, and ENA = 0 with SE = 1). A state that leaves an input free, or names
a pin the cell lacks, or in which the data pin does not set the next state,
is refused with a message naming ``side_states``.

Every listed state is screened before the method runs. It is simulated fresh
at the four corners and the diagonal of the lumped grid and at the longest
wire at the smallest slew and the largest load, and aged at the four
corners, which gives 28 delays per state on a 7 x 7 grid with both edges.
The state with the largest delay at the most of these is carried first. A
further state is carried only where, at some screening delay, it is slower
than every carried state by more than 0.1 ps, the half-step tolerance, and
the state with the largest excess is taken first. Each carried state then
goes through the whole method on its own: fresh table, half-step check, aged
points with their escalation, wire points and unseen points. The written
fresh and aged tables take, at each point and edge, the carried state with
the larger delay together with that state's own transition, and the derate
is the slower aged delay over the slower fresh delay. The slowest state is
taken this late because the slowest fresh state need not be the slowest aged
one. The cell report lists every state with its largest excess over the
other carried states (``side_state`` lines). The screening passes of a
carried state are points of its fresh table or its first aged stage, so they
are run once.

A clock-gate pass holds the enable and test pins at one enabling state from
the start. The clock stays low for 150 ps, so that the enable latch loads the
state, and then rises and falls once. The rising and the falling gated clock
are measured on those two clock edges. Its timing group carries the
condition of the platform's enabled arcs, ``(ENA) + (!ENA * SE)``. A state
that closes the gate (ENA = 0 and SE = 0) leaves the gated clock low through
the high phase of the clock, and its pass fails with its own message.

The platform Liberty splits CLK->GCLK into a conditional fall group for the
enabling states, a conditional fall group for ENA = 0 and SE = 0 and an
unconditional group with both edges. Cravel writes one combinational group
with both edges under the enabling condition. The fall of the gated clock
after the enable has dropped while the clock is high, which the platform's
second group times, is not measured.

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

The drive value of the cell file only estimates t. A window that ends
before the output has settled moves the delay of the next edge, and the
half-step run cannot see this, because it is not a step error. The
settle-window check (``cravel check settle``, run by ``make check-settle``)
therefore runs a twin of each pass with the part of every edge window after
the input ramp doubled, to ramp + 2 x (150 ps + 6 t), with the same ramp
and step and a pass length limit of 100 ns. The twin's timeline is part of its hash,
so the normal passes keep their cache entries. For every arc and every
listed side state, the four corners and the middle point of the lumped
table and of the table at each wire length are run both ways, and the delay
and transition of both edges must agree within the half-step tolerance. A
run that gives no figures fails the check. Every figure is written to
``build/checks/settle_<cell>.txt`` with its difference and its share of the
tolerance. CI runs the check on its three cells, and ``make all`` on the
six.

The worst figure of each cell is listed below, from ``make check-settle
BUILD=build/full JOBS=3`` with the six cells on commit e379d67. The
difference is the normal run less the twin. Every figure of the five other
cells came from runs on commit ead61aa with the same drive values, and the
command on e379d67 read them from the cache.

====================  =================================================  ==========  ==========
Cell                  Worst figure                                       Difference  Of the
                                                                                     tolerance
====================  =================================================  ==========  ==========
DFFHQNx1_ASAP7_75t_R  CLK->QN fall delay, 5 ps, 46.08 fF, 200 um         -0.090 ps   0.09
DFFHQNx3_ASAP7_75t_L  CLK->QN fall delay, 5 ps, 92.16 fF, 200 um         -0.256 ps   0.20
SDFHx2_ASAP7_75t_R    CLK->QN fall delay, SE = 1 and D = 0, 5 ps,        -0.227 ps   0.17
                      92.16 fF, 200 um
DHLx2_ASAP7_75t_R     D->Q fall delay, 5 ps, 1.44 fF, 50 um              +0.063 ps   0.58
DLLx1_ASAP7_75t_SL    D->Q fall delay, 5 ps, 46.08 fF, 25 um             -0.150 ps   0.49
ICGx1_ASAP7_75t_R     CLK->GCLK fall delay, ENA = 1 and SE = 1, 5 ps,    -0.169 ps   0.18
                      46.08 fF, 200 um
====================  =================================================  ==========  ==========

With 3 kohm, on commit ead61aa, ICGx1 failed the check at 9 figures: the
CLK->GCLK fall delay at 5 ps and 46.08 fF with no wire, 25 um and 50 um, in
each of its three states. The worst was -0.507 ps at 25 um (189.104 ps
against 189.611 ps), 1.34 of the tolerance. The normal window ended before
the rising gated clock had settled, so its fall started further from the
rail. The drive value was raised to 5 kohm, the fresh CLK->GCLK rise driver
of 4.045 kohm (``driver`` line of its ``cravel_tt_eol_bti`` report on
commit 6ad5cc7) rounded up. This changes every pass of the cell, so ICGx1
was built again with ``make libs CELLS=ICGx1_ASAP7_75t_R PROFILES=eol_bti
BUILD=build/full JOBS=3`` on commit e379d67, and its half-step check
passed. The larger drive value also sets the 2.5 ps cap at (5 ps, 0.72 fF,
50 um), where the rise delay of that build meets the half step at 0.94 of
the tolerance (52.877 ps against 52.977 ps). The changes to the ICGx1 tables
against the 3 kohm build of the same command on commit ead61aa are listed
below.

====================================  ==========================================
Table                                 Largest change
====================================  ==========================================
Fresh, no wire                        +0.438 ps, fall delay, 5 ps, 46.08 fF
                                      (1.31 of the tolerance)
Fresh, with wire                      +0.569 ps, fall delay, 10 ps, 46.08 fF,
                                      200 um
Aged under ``eol_bti``, no wire       +1.131 ps, fall delay, 5 ps, 46.08 fF
Derate under ``eol_bti``              +0.0039, fall, 5 ps, 46.08 fF, no wire
====================================  ==========================================

Three points of the fresh lumped table moved by more than the half-step
tolerance, the fall delay at 46.08 fF from 5 to 20 ps. The measured alpha
of the aged wire point (5 ps, 0.72 fF, 50 um) is 1.03637 on the rise edge
under ``eol_bti``, against 1.03827 with 3 kohm, and 1.02646 under
``static_nbti`` against 1.0296. Both stand on the pending list as invariants
of the written arc (section 4.2). ``make all`` on commit 9f8854f ran the
check on the six cells again and gave the figures of the table above.

With the paced control of section 2.4, ``make all`` on commit e0005cf
(whose decks and pacer constants are those of the final commit) ran the
check on the six cells, and the worst figures are listed below. Most of the
DHLx2 figure was there before: the D->Q delays of its transparent phase come
out about 0.06 ps shorter than their twins at every wire length, and the
paced step adds about 0.04 ps to the worst of them.

====================  =================================================  ==========  ==========
Cell                  Worst figure                                       Difference  Of the
                                                                                     tolerance
====================  =================================================  ==========  ==========
DFFHQNx1_ASAP7_75t_R  CLK->QN fall delay, 5 ps, 0.72 fF, 50 um           -0.019 ps   0.10
DFFHQNx3_ASAP7_75t_L  CLK->QN fall delay, 5 ps, 92.16 fF, 200 um         -0.252 ps   0.20
SDFHx2_ASAP7_75t_R    CLK->QN fall delay, SE = 0 and SI = 0, 5 ps,       -0.234 ps   0.17
                      92.16 fF, 200 um
DHLx2_ASAP7_75t_R     D->Q rise delay, 5 ps, 1.44 fF, 50 um              -0.099 ps   0.97
DLLx1_ASAP7_75t_SL    D->Q fall delay, 5 ps, 46.08 fF, 200 um            -0.337 ps   0.38
ICGx1_ASAP7_75t_R     CLK->GCLK fall transition, ENA = 1 and SE = 1,     +0.018 ps   0.18
                      40 ps, 5.76 fF, no wire
====================  =================================================  ==========  ==========

The first run of the check on each cell simulated every twin and the
normal passes of the states that the screening drops, and found the other
normal passes in the cache. These runs were made on commit ead61aa, and for
ICGx1 at 5 kohm on e379d67, with three workers on a machine shared with
other runs (load average about 9 on 8 cores). Their wall times are listed
below.

====================  ==========
Cell                  Wall time
====================  ==========
DFFHQNx1_ASAP7_75t_R  77 s
DFFHQNx3_ASAP7_75t_L  86 s
SDFHx2_ASAP7_75t_R    575 s
DHLx2_ASAP7_75t_R     76 s
DLLx1_ASAP7_75t_SL    68 s
ICGx1_ASAP7_75t_R     104 s
====================  ==========

2.3 Input capacitance
---------------------

The capacitance of an input pin is the charge drawn from its source over one
20 ps ramp, divided by VDD. The rising and falling edges are integrated
separately over the ramp and 150 ps after it, and each is the largest over
the states listed in the cell file (on DFFHQNx1, CLK with D = 0 and 1 and D
with CLK = 0 and 1). The clock of SDFHx2 and ICGx1 is measured with the scan
or enable path both selected and not, and SE, SI, ENA with the clock at both
levels. ``capacitance`` is the larger of the two edges.

A second simulation drives the pin with a 1 ps step through 10 kohm, at a
0.25 ps maximum step, and integrates the source current until the pin has
settled. The two must agree
within 2 % for every pin, state and edge. In both passes the pin first rises
and falls once unmeasured, and the measured rise starts 400 ps after that
fall. D of DLLx1_ASAP7_75t_SL with CLK high first read 0.5192 fF on the
ramp against 0.4951 fF through the resistor (4.9 %), because the two rises
came at different times after the ``uic`` start and found the latch's inner
nodes at different levels, and it reads 0.4923 fF against 0.4946 fF with
the first edge pair. The resistor was 50 kohm at first, which gave CLK of
ICGx1_ASAP7_75t_R (2.1 fF) a 100 ps time constant. With the gate open the
gated clock switches with CLK, and the charge then depends on the input
edge, so the slow step read 2.5 % less than the 20 ps ramp. Through 10 kohm
the largest difference over the six cells is 0.8 %. An estimate from the 50 % delay of
the same RC step was also tried, and it read 0.336 fF for CLK against 0.470 fF
by charge, because the gate capacitance is not constant over the swing. That
estimate was therefore not used as the second method.

2.4 Step control
----------------

A timing pass steps finely only where its figures are made. Each control
script holds three step pacers, each a pair of isolated 1 pF capacitors
driven by B-sources that follow 10 V plus a sine and a cosine of a period
set on a DC source, times a PWL envelope. The truncation error of these
capacitors holds the ngspice step to about a quarter of the period while
the envelope is 1, and the transistor and parasitic charges of the cell set
no step, because they lie below ``chgtol``. Outside every window the step
grows to the cap of the ``tran`` line. ``trtol`` is 3, because at its
default of 7 about one paced step in four was rejected and taken again.

===============  ================================================  =====================
Pacer            Window                                            Step
===============  ================================================  =====================
Edge             each measured edge, from a quarter of its input   0.75 h (period 3 h)
                 ramp until the far end of the wire is within
                 5 % of its new rail
Input            every input ramp of 40 ps or less, from its       2.5 ps
                 start to 50 ps after its end, and the start of
                 the pass up to the cell's intrinsic time after
                 its first input ramp
Slow input       every longer input ramp, the same way             ramp / 80, at least
                                                                   2.5 ps
Cap              everywhere else                                   8 h
===============  ================================================  =====================

The edge envelope is switched off by a tanh of the far-end voltage, so the
window follows the edge itself. It is also bounded in time by the input
ramp, the cell's intrinsic time and three time constants t of section 2.1,
and never runs past the edge's own measure window. Every measured crossing
(input, output 50 %, 10 % and 90 %, output pin 50 %) must lie inside that
bound, or the pass fails naming the crossing. The input pacers keep ngspice
converging. With no pacer, steps of 5 ps across a 20 ps data ramp and of
20 ps across a 200 ps clock ramp stopped it with "timestep too small" at
the clock node, and so did 20 ps steps across the 400 ps clock ramp of
DHLx2 at 320 ps. The slow pacer's step is a quarter of that. With a 25 ps
tail, aged DHLx2 passes stopped the same way some 40 ps after the first
ramp of the pass, while the latch still settled from the ``uic`` start,
which the start window now covers. The same happened when an envelope corner fell a
fraction of a femtosecond from an input corner. A corner within 0.01 ps of
an input corner is therefore moved a quarter step later. The half-step twin
of section 2.2 halves h, so the edge step and the cap, and leaves the input
pacers, which serve convergence only. The capacitance, ladder and path
decks keep the fixed step.

The control is checked against the fixed step of commit 3c6de31 by
``cravel check control`` (``make check-control``). The fresh table of each
cell at the half-step points of section 2.2 must lie within the half-step
tolerance of the committed reference (``tests/cases/control/<cell>.tsv``).
On the three CI cells, the fresh delays of every wire length at the same
points and the simulated aged delays under ``eol_bti`` (the corners, the
escalated points and the wire points) are checked the same way against the
derate tables of the ``.ci/run`` build of 3c6de31
(``tests/cases/control/<cell>_eol_bti.tsv``), wherever both builds
simulated the aged point. CI runs the check on its three cells and ``make
all`` on six.

The controls below were tried first on 15 six-pass scripts of the CI cells
(90 passes, taken from the run folders of the fixed-step build of commit
3c6de31), run again by ngspice three at a time with only the control
changed. The difference is the largest over delay and transition, both
edges, as a share of the half-step tolerance against the same scripts at
the fixed step. The time is the ngspice wall time per pass of each batch,
on a machine shared with other runs, so only the ratio to the batch with
the saved vectors alone (2.2 s a pass) is meaningful. A lost figure is a
pass that stopped with "timestep too small".

===============================================  ============  ==========  ==============
Control                                          Difference    Time        Lost figures
===============================================  ============  ==========  ==============
Saved vectors alone                              0             1.00        none
Cap 2 h, ``trtol`` 1                             2.93          0.51        36
Cap 4 h, ``trtol`` 1 or 0.5                      14.9          0.34        56 and 58
Cap 4 h, ``chgtol`` 1e-18                        6.70          0.39        none
Cap 8 h, ``chgtol`` 1e-18, ``trtol`` 0.1         2.11          0.90        none
Pacers on measured edges and every input ramp,   0.67          0.55        none
period 3 h, cap 8 h, ``trtol`` 3
===============================================  ============  ==========  ==============

The truncation error of the cell's own charges does not follow its edges,
because ``trtol`` changed nothing at the default ``chgtol`` and a
``chgtol`` small enough to make it work still left errors of two to seven
times the tolerance. The pacers gave the step its place, and their windows
then moved from the measured crossings of the reference runs, which the
trial used, to the bounds and the far-end switch above. An edge period of
4 h failed the flow's own half-step check on DHLx2 (D->Q rise delay at
5 ps and 11.52 fF, 49.146 ps against 49.290 ps at half step), and a slow
pacer of ramp / 20 stopped ngspice on DHLx2 at 320 ps, with a cap of 8 h
and, in a second build, 16 h. A cap of 16 h was not tried apart from it.

The fresh tables of the six cells from ``make all`` on commit e0005cf
(whose decks and pacer constants are those of the final commit) are compared with the reference below, at
the 17 half-step points of each table, delay and transition, both edges
and every arc. The same build met the flow's own half-step check on every
table.

====================  ===================================================  ==========
Cell                  Largest difference                                   Of the
                                                                           tolerance
====================  ===================================================  ==========
DFFHQNx1_ASAP7_75t_R  -0.032 ps, CLK->QN fall transition, 5 ps, 5.76 fF    0.29
DFFHQNx3_ASAP7_75t_L  -0.032 ps, CLK->QN rise transition, 20 ps, 11.52 fF  0.32
SDFHx2_ASAP7_75t_R    -0.039 ps, CLK->QN fall transition, 20 ps, 11.52 fF  0.32
DHLx2_ASAP7_75t_R     -0.073 ps, D->Q fall transition, 20 ps, 11.52 fF     0.73
DLLx1_ASAP7_75t_SL    -0.091 ps, D->Q rise delay, 5 ps, 46.08 fF           0.30
ICGx1_ASAP7_75t_R     -0.031 ps, CLK->GCLK fall transition, 320 ps,        0.31
                      5.76 fF
====================  ===================================================  ==========

Earlier builds with other pacer constants gave 0.28 to 0.73, and in the
first of them no figure of any of the 49 points of each table lay outside
the tolerance.

The wired fresh and the simulated aged figures of the CI cells under
``eol_bti``, from the same build, are compared below with the ``.ci/run``
build of 3c6de31.

====================  =======  ====================================================  ==========
Cell                  Figures  Largest difference                                    Of the
                                                                                     tolerance
====================  =======  ====================================================  ==========
DFFHQNx1_ASAP7_75t_R  200      +0.045 ps, CLK->QN rise, aged, 5 ps, 5.76 fF, no      0.25
                               wire
DHLx2_ASAP7_75t_R     424      +0.085 ps, D->Q rise, aged, 10 ps, 11.52 fF, no wire  0.74
ICGx1_ASAP7_75t_R     252      +0.083 ps, CLK->GCLK fall, aged, 5 ps, 0.72 fF,       0.83
                               50 um
====================  =======  ====================================================  ==========

One figure is a listed miss (``tests/cases/control/misses_eol_bti.tsv``):
the aged ICGx1 CLK->GCLK rise at (5 ps, 0.72 fF, 50 um) reads 61.087 ps
against 60.961 ps, 1.03 of the tolerance. The reference is the one that
misses. Its own script from the 3c6de31 run, run again at its 2.5 ps step,
at half of it and at a quarter, gave 60.961, 61.114 and 61.148 ps, so the
fixed step lay 0.19 ps from the converged value there and the paced control
lies 0.06 ps from it. The fall of the same pass lies 0.17 ps from its own
quarter-step value at the fixed step (50.044 against 50.212 ps). The flow's
half-step check covers the fresh tables only, and the fresh rise of this
point met it at 0.94 of the tolerance (section 2.2). The check reports a
listed miss and passes it while it misses, and fails it once it is met.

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
Concurrent builds      two capacitance checks of DFFHQNx1 started at once in one   equal
                       build folder with an empty cache pass with the same
                       figures, and the cache then holds whole entries only
                       (``tests/concurrent_builds.rs``)
Settle window          corners and middle of every fresh table against a twin      half-step
                       with twice the settle time (section 2.2)                    tolerance
Wire checks            unseen points, alpha, wire model, wire path and rebuild     see the wire
                                                                                   document
Pass list              passes simulated by ``make test`` per stage and purpose,    not above
                       against ``tests/cases/ci/passes.tsv`` (README, section      the list
                       1.1)
=====================  ==========================================================  ===========

An arc whose aged delay falls below its fresh delay at any point of its table,
with both shifts positive, or that misses at an unseen point of the
verification set, by its prediction or by a read of its written tables, is
left out of the aged library and the derate table and written to
``build/misses/<library>/<cell>.txt`` with its measured error. The derate is
never clipped. A cell with no arc left is left out whole. A measured alpha
outside (0, 1], or one that does not fall with the wire, is written to the
same file as an ``invariant`` line, and its arc stays in the library (wire
document, section 3.3).

4 Measured figures
==================

The figures below come from ``make all`` on a clean clone of commit
a98d907, run on 6 cores of the development machine from an empty cache,
with ``signoff`` version 1.6c, except where a section names another run.
The simulated figures do not depend on the number of cores. Times are given
in section 4.4 with the run that made each.

4.1 Accuracy
------------

The table gives the accuracy of each cell against ``signoff``, fresh and
under the ``eol_bti`` profile (PMOS 50 mV, NMOS 25 mV), from ``make all`` on
commit f4a67b9 with the pending list of commit 551e914, and for ICGx1 from
``make all`` on commit 9f8854f, where its drive value changed. The worst arc
error is the largest of ``signoff``'s comparisons on and between grid
points, with its bound of 5 % or 2 ps. On commit 9f8854f both
``cravel-full`` and ``cravel-aged-full`` end in SIGNOFF PASS with all six
cells.

====================  ====================================  ====================================
Cell                  Fresh worst arc error                 Aged worst arc error
====================  ====================================  ====================================
DFFHQNx1_ASAP7_75t_R  -1.85 % (-0.43 ps), CLK->QN fall      -0.81 % (-0.20 ps), CLK->QN rise
                      transition between points             transition between points
DFFHQNx3_ASAP7_75t_L  -0.96 % (-0.25 ps), CLK->QN fall      -1.49 % (-0.45 ps), CLK->QN fall
                      transition between points             transition at (40 ps, 2.88 fF)
SDFHx2_ASAP7_75t_R    -1.13 % (-0.28 ps), CLK->QN fall      -0.77 % (-2.81 ps), CLK->QN rise
                      transition at (10 ps, 1.44 fF)        transition between points
DHLx2_ASAP7_75t_R     -1.91 % (-0.87 ps), D->Q rise delay   -2.01 % (-0.92 ps), D->Q rise delay
                      between points                        between points
DLLx1_ASAP7_75t_SL    -2.26 % (-0.44 ps), D->Q fall         -1.97 % (-0.35 ps), D->Q fall
                      transition between points             transition between points
ICGx1_ASAP7_75t_R     -0.50 % (-0.42 ps), CLK->GCLK fall    -1.98 % (-0.32 ps), CLK->GCLK fall
                      delay between points                  transition between points
====================  ====================================  ====================================

The median error of the fresh tables against the kit's tables is 3.00 %
over the 1470 entries of the full library, against a bound of 25 %, and
3.63 % over the 686 entries of the CI sample (``.ci/run`` on commit
5a6b8f6). The medians per arc class are listed below,
from the histograms that ``make signoff-full`` writes to
``build/full/report/histogram_tt.txt``. Every class is slower than the kit.
The flip-flop class holds DFFHQNx1, DFFHQNx3 and SDFHx2, and the latch
classes hold DHLx2 and DLLx1.

================  ==========  ===============  ====================
Arc class         Points      Median delay     Median transition
================  ==========  ===============  ====================
CLK->QN           294 each    +5.06 %          +2.94 %
CLK->Q            196 each    +3.08 %          +2.15 %
D->Q              196 each    +2.77 %          +1.40 %
CLK->GCLK         49 each     +3.66 %          +3.89 %
================  ==========  ===============  ====================

The gate-offset derate agrees with DELVTRAND within 0.00003 on every cell
(bound 0.005), and the ramp and step capacitances agree within 0.8 % on
every pin, state and edge of the six cells (bound 2 %).

4.2 Ageing at the verification set
----------------------------------

The aged method of every arc is proven at the verification set of the wire
document, section 2.1, under each committed profile and under the
``both_50mv`` case, in ``make all`` on commit 4e7c8db. The set holds every
point of the 7 x 7 grid, so every value written there with no wire is
either an aged point of the fit or scored. The tables give the aged points that each
arc needed, against 245 for a brute-force aged table, and the worst errors
of the three scores over its points. One side state is carried on every arc
(section 4.3), and the two arcs of a latch share their passes.

=================  ============  ==========  ==========  ==========  ==========  ===========
Arc, ``eol_bti``   Aged points   Delay,      Prediction  Table read  Liberty     Result
                   (stage)       share of    derate                  read
                                 bound
=================  ============  ==========  ==========  ==========  ==========  ===========
DFFHQNx1 CLK->QN   L1 12, W1 6   11.2 %      +0.0065     +0.0065     +0.0065     kept
DFFHQNx3 CLK->QN   L2 16, W0 2   15.6 %      +0.0081     +0.0094     -0.0082     kept
SDFHx2 CLK->QN     L1 12, W1 6   10.5 %      -0.0061     +0.0061     +0.0061     kept
DHLx2 CLK->Q       L1 12, W1 6   14.9 %      +0.0086     +0.0079     +0.0080     kept
DHLx2 D->Q         L3 28, W1 6   13.6 %      -0.0079     -0.0076     -0.0053     kept
DLLx1 CLK->Q       L3 28, W0 2   13.0 %      -0.0070     -0.0066     -0.0055     kept
DLLx1 D->Q         L3 28, W0 2   13.0 %      -0.0070     -0.0070     -0.0064     kept
ICGx1 CLK->GCLK    L4 42, W1 6   11.3 %      +0.0065     +0.0092     -0.0056     kept
=================  ============  ==========  ==========  ==========  ==========  ===========

=================  ============  ==========  ==========  ==========  ==========  ===========
Arc, ``static_nbti``  Aged points   Delay,      Prediction  Table read  Liberty     Result
                   (stage)       share of    derate                  read
                                 bound
=================  ============  ==========  ==========  ==========  ==========  ===========
DFFHQNx1 CLK->QN   L1 12, W1 6   8.1 %       +0.0045     +0.0045     +0.0045     kept
DFFHQNx3 CLK->QN   L1 12, W0 2   15.1 %      -0.0084     -0.0084     -0.0084     kept
SDFHx2 CLK->QN     L1 12, W0 2   16.5 %      -0.0091     +0.0087     -0.0045     kept
DHLx2 CLK->Q       L1 12, W1 6   10.3 %      +0.0058     +0.0054     +0.0054     kept
DHLx2 D->Q         L3 28, W1 6   10.7 %      -0.0060     -0.0062     -0.0042     kept
DLLx1 CLK->Q       L1 12, W0 2   16.8 %      +0.0096     +0.0096     +0.0096     kept
DLLx1 D->Q         L3 28, W0 2   10.2 %      -0.0054     -0.0054     -0.0049     kept
ICGx1 CLK->GCLK    L3 28, W1 6   13.5 %      -0.0086     -0.0082     -0.0080     kept
=================  ============  ==========  ==========  ==========  ==========  ===========

=================  ============  ==========  ==========  ==========  ==========  ===========
Arc, ``duty_nbti``  Aged points   Delay,      Prediction  Table read  Liberty     Result
                   (stage)       share of    derate                  read
                                 bound
=================  ============  ==========  ==========  ==========  ==========  ===========
DFFHQNx1 CLK->QN   L1 12, W0 2   15.8 %      -0.0085     -0.0079     +0.0029     kept
DFFHQNx3 CLK->QN   L1 12, W0 2   11.8 %      -0.0064     -0.0064     -0.0064     kept
SDFHx2 CLK->QN     L0 6, W0 2    17.6 %      +0.0097     +0.0097     +0.0097     kept
DHLx2 CLK->Q       L1 12, W0 2   14.8 %      -0.0080     -0.0080     +0.0033     kept
DHLx2 D->Q         L3 28, W0 2   17.5 %      -0.0095     -0.0095     -0.0032     kept
DLLx1 CLK->Q       L1 12, W0 2   13.6 %      +0.0075     +0.0075     +0.0075     kept
DLLx1 D->Q         L1 12, W0 2   12.4 %      -0.0092     -0.0092     -0.0092     kept
ICGx1 CLK->GCLK    L3 28, W0 2   16.8 %      -0.0091     -0.0083     -0.0059     kept
=================  ============  ==========  ==========  ==========  ==========  ===========

=================  ============  ==========  ==========  ==========  ==========  ===========
Arc, ``both_50mv``  Aged points   Delay,      Prediction  Table read  Liberty     Result
                   (stage)       share of    derate                  read
                                 bound
=================  ============  ==========  ==========  ==========  ==========  ===========
DFFHQNx1 CLK->QN   L3 28, W1 6   10.1 %      +0.0059     -0.0062     -0.0050     kept
DFFHQNx3 CLK->QN   L3 28, W1 6   17.1 %      -0.0099     -0.0099     -0.0077     kept
SDFHx2 CLK->QN     L3 28, W1 6   11.3 %      -0.0067     +0.0087     -0.0046     kept
DHLx2 CLK->Q       L3 28, W1 6   16.0 %      -0.0093     -0.0093     -0.0056     kept
DHLx2 D->Q         L3 28, W1 6   16.8 %      -0.0097     -0.0097     +0.0041     kept
DLLx1 CLK->Q       L1 12, W0 2   16.7 %      -0.0095     -0.0094     -0.0094     kept
DLLx1 D->Q         L4 42, W0 2   17.8 %      +0.0136     +0.0100     +0.0086     left out
ICGx1 CLK->GCLK    L4 42, W1 6   11.8 %      +0.0070     +0.0071     -0.0059     kept
=================  ============  ==========  ==========  ==========  ==========  ===========

Every aged delay meets its bound of 5 % or 2 ps at every point, the largest
error being 17.8 % of the bound, and every derate meets 0.01 at every scored
point but the two DLLx1 D->Q points under ``both_50mv``. One arc is left
out and stands on the pending list with its measured error:

* DLLx1 D->Q under ``both_50mv``, whose rise prediction misses with no wire
  after lumped stage 4 at 226.274 ps, by +0.0136 at 1.018 fF and +0.0108 at
  8.146 fF, interval centres between aged rows, where the ratio still bends
  in log slew. Its table reads meet 0.01. A further lumped stage cannot
  mend it, because every slew of the loads on both sides of those points is
  aged already (L3 and L4), and a gained index of the derate table takes the
  method's own aged value, which is what misses.

ICGx1 CLK->GCLK meets every bound at every scored point under every
profile, every grid point of its table included, and is written. Its
measured alpha at 5 ps and 0.72 fF lies above 1 at 25 and 50 um (wire
document, section 3.3) and stands on the pending list as an invariant of a
written arc, as that of DFFHQNx3 CLK->QN at 25 um does. Under ``static_nbti`` its derate table read with no wire at
226.274 ps and 2.036 fF misses alone, by -0.0106, so the table gains the
slew 226.274 ps (wire document, section 3.7).

Both ``cravel-aged`` and ``cravel-aged-full`` end in SIGNOFF PASS. Under
``eol_bti`` DFFHQNx3 had a read miss alone between 100 and 200 um, so its
derate table gained 150 um, and the set gained the points at 125 and
175 um, where the table reads within 0.0090 of the direct derate.

The named cases are listed below with the project's direct derate under the
profile of their file, beside the file's own where it gives one, and the
result of each. The eleven cases of the draw at 393f779 are all in the set
of DHLx2, and the ten cases of the predicted grid points lie in the first
load column or the first load interval of their arcs. A scored case gives
its prediction and table-read errors, and a case that its arc ages is exact.

==================================  ============  ===========  ===========  ===========================
Case                                Profile       Project      File         Result
==================================  ============  ===========  ===========  ===========================
dhlx2_clkq_rise_9ps_27ff_54um       eol_bti       1.12727      1.1274       +0.0036, +0.0042
dhlx2_dq_fall_184ps_78ff            eol_bti       1.13940      1.1394       +0.0017, +0.0019
dhlx2_dq_rise_184ps_78ff_44um       eol_bti       1.13502      1.1351       -0.0016, -0.0005
dhlx2_dq_rise_16ps_46ff_52um        eol_bti       1.12022      1.1202       +0.0027, +0.0033
dhlx2_dq_fall_73ps_60ff             eol_bti       1.11730      1.1173       +0.0024, +0.0036
dhlx2_dq_rise_20ps_46ff_25um        eol_bti       1.14543      1.1454       -0.0068, -0.0068
dhlx2_dq_rise_5ps_46ff_25um         eol_bti       1.14559                   -0.0054, -0.0054
dhlx2_clkq_rise_10ps_46ff_50um      eol_bti       1.12619                   +0.0032, +0.0032
dhlx2_dq_fall_80ps_92ff             eol_bti       1.10803                   aged at L3, exact
dhlx2_dq_fall_160ps_92ff            eol_bti       1.12705                   aged at L3, exact
dhlx2_dq_fall_80ps_46ff             eol_bti       1.12702                   +0.0046, +0.0046
dllx1_clkq_rise_160ps_072ff         eol_bti       1.18810                   aged at L3, exact
dllx1_dq_rise_160ps_072ff           static_nbti   1.05266      1.0524       aged at L3, exact
dllx1_clkq_rise_160ps_072ff_static  static_nbti   1.14729                   +0.0096, +0.0096
icgx1_gclk_fall_20ps_072ff          duty_nbti     1.08136      1.0813       aged at L3, exact
icgx1_gclk_fall_10ps_072ff          duty_nbti     1.07604                   aged at L3, exact
icgx1_gclk_fall_20ps_144ff          duty_nbti     1.07602                   -0.0011, -0.0011
icgx1_gclk_rise_20ps_072ff          duty_nbti     1.07998                   aged at L3, exact
icgx1_gclk_fall_28ps_1ff            duty_nbti     1.08965                   +0.0021, +0.0005
dhlx2_dq_fall_80ps_144ff            duty_nbti     1.12437      1.1245       aged at L3, exact
dhlx2_dq_fall_160ps_144ff           duty_nbti     1.15565                   aged at L3, exact
icgx1_gclk_rise_160ps_072ff_12um    both_50mv     1.35950      1.3595       -0.0025, -0.0025
dllx1_dq_rise_160ps_072ff_12um      both_50mv     1.24273      1.2427       -0.0017, -0.0017
==================================  ============  ===========  ===========  ===========================

The two sets of direct runs agree within 0.00026.

4.3 Side states
---------------

The screening of ``make all`` on commit e1b70f7 under ``eol_bti`` is listed
below, as the largest excess of each state over the other carried states at
the 28 screening delays. One state is carried on each arc, so each arc runs
the method once.

==================  ======================  ==================================================
Cell                State                   Outcome
==================  ======================  ==================================================
ICGx1_ASAP7_75t_R   ENA = 1, SE = 0         carried, slowest at 19 of 28 delays
ICGx1_ASAP7_75t_R   ENA = 0, SE = 1         dropped, +0.000 ps (fresh fall, 5 ps, 0.72 fF)
ICGx1_ASAP7_75t_R   ENA = 1, SE = 1         dropped, +0.001 ps (fresh rise, 5 ps, 46.08 fF,
                                            200 um)
SDFHx2_ASAP7_75t_R  SE = 0, SI = 1          carried, slowest at 12 of 28 delays
SDFHx2_ASAP7_75t_R  SE = 0, SI = 0          dropped, +0.009 ps (aged fall, 320 ps, 92.16 fF)
SDFHx2_ASAP7_75t_R  SE = 1, D = 0           dropped, -0.016 ps (fresh fall, 320 ps, 92.16 fF)
SDFHx2_ASAP7_75t_R  SE = 1, D = 1           dropped, +0.001 ps (fresh rise, 5 ps, 1.44 fF)
==================  ======================  ==================================================

Data from D with SI high, a state that was never measured before, is the
slowest state of SDFHx2. With it and the shorter gaps of section 4.4, the
written SDFHx2 tables moved by up to 0.080 ps (CLK->QN fall at 5 ps and
1.44 fF, 0.65 of the half-step tolerance), of which the gaps alone made
0.050 ps in their trial. Before the screening, the largest
fresh difference between the two measured states was 0.058 ps on SDFHx2
and 0.001 ps on ICGx1.

4.4 Cost
--------

Seconds per pass from ``cravel bench`` (the command of ``make bench``), one
worker, seven points of the grid diagonal with no wire, are listed below for
commit f9bf3e2 (before the screening and the shorter gaps) and commit
e1b70f7 (after). Each cell's two benches ran in one paired run, in turn, one
warm-up and five counted runs of each, on a core of their own, while
``.ci/run`` held two other cores. The seconds per pass are the bench's own
figure, the median of the five runs. The ratio is that of the whole-process
wall time, after over before, median (least to largest). The bench runs every
listed side state at each point, so SDFHx2 and ICGx1 run more passes per point
after the change, and their ratio per pass is given beside it.

====================  ==========  ==========  ========================  ===========  ==============
Cell                  Before      After       Wall ratio                Passes a     Ratio per
                                                                        point        pass
====================  ==========  ==========  ========================  ===========  ==============
DFFHQNx1_ASAP7_75t_R  0.669 s     0.630 s     0.941 (0.924 to 0.991)    1 and 1      0.941
DFFHQNx3_ASAP7_75t_L  0.688 s     0.648 s     0.943 (0.930 to 0.948)    1 and 1      0.943
SDFHx2_ASAP7_75t_R    0.987 s     0.914 s     1.834 (1.818 to 1.869)    2 and 4      0.917
DHLx2_ASAP7_75t_R     0.711 s     0.695 s     0.976 (0.968 to 0.991)    1 and 1      0.976
DLLx1_ASAP7_75t_SL    0.536 s     0.508 s     0.953 (0.926 to 0.959)    1 and 1      0.953
ICGx1_ASAP7_75t_R     0.318 s     0.299 s     1.405 (1.374 to 1.419)    2 and 3      0.937
====================  ==========  ==========  ========================  ===========  ==============

Every cell meets the target of 1 s per pass on this machine. The earlier
bench of this section, 1.0 to 3.3 s per pass on commits 0b6abb3 and
8cddaff, came from an earlier session on a machine of the same kind, and the
same commits were not run again here.

Three cheaper controls were tried on clones of f9bf3e2 and built the six
fresh libraries with an empty cache, each at 4 workers, and are listed
below. The difference is the largest over delay and transition, both edges
and every arc, at the 17 points of the half-step check of each fresh table
(corners, middle row, middle column), against the fresh tables of
``make all`` on commit a98d907, as a fraction of the 0.1 ps or 0.2 %
tolerance. The ratio is that of the paired bench, as above, with three or
five counted runs.

==============================================  ===============  ===============  =================
Control                                         Fresh libraries  Difference       Bench ratio
==============================================  ===============  ===============  =================
Truncation-error control, Gear, 20 ps cap,      3 of 6           0.90             0.90 to 1.31,
breakpoints every three edge steps, inputs                                        4.58 on SDFHx2
without the series resistor
Settle time 5 t, setup gap 100 ps, data delay   6 of 6           2.67 (ICGx1)     0.86 to 0.97
30 ps, fixed step
Setup gap 100 ps, data delay 30 ps, fixed step  6 of 6           0.41             0.91 to 1.05
==============================================  ===============  ===============  =================

The truncation-error control failed the half-step check on DFFHQNx3 (CLK->QN
fall transition at 320 ps and 11.52 fF, 46.795 against 46.691 ps) and DHLx2
(CLK->Q fall transition at 10 ps and 11.52 fF, 47.679 against 47.518 ps), and
two SDFHx2 passes stopped with "timestep too small", one of them at 10 ps,
2.88 fF and 50 um. Its second run divided reltol and chgtol by ten and
halved the cap and the breakpoint spacing (finding R22). The breakpoints came
from a counted pulse source per measured edge, because ngspice-45 refuses an
``alter`` of a PWL wave of 500 points or more. With the trapezoidal rule,
three DLLx1 passes at 160 ps stopped with "timestep too small" at the same
times with and without the 1 mohm series resistor, so the resistor is not
the cause. Only the node that ngspice names moved, from the pin to the next
node of the cell's extracted clock net. Gear integration built DLLx1 with
and without the resistor and gave the same tables. A breakpoint after every
step restarts the integration at a tenth of the spacing, so the control
costs about four steps per spacing and saves nothing over the fixed step.

The shorter settle time passed every check but moved the ICGx1 fall delay at
(5 ps, 46.08 fF) by 0.894 ps, because its drive value, then 3 kohm, lay
below its slope of 4.04 kohm (section 2.1), so 5 estimated time constants
leave the gated clock further from its rail before the fall. The half-step
check does not see this, because it is not a step error, and the settle
time was kept at 6 t. The settle-window check of section 2.2 later found
6 t short on ICGx1 too. The shorter gaps alone were kept, because they were the fastest
control then tried that builds every fresh table and meets the half-step
check. The paced control of section 2.4 later replaced the fixed step. The
fresh tables of ``make all`` on commit e1b70f7 differ from those of commit
a98d907 at the half-step points by the figures below, which include the
screening of section 4.3.

====================  =====================================================  ==========
Cell                  Largest difference                                     Of the
                                                                             tolerance
====================  =====================================================  ==========
DFFHQNx1_ASAP7_75t_R  0.023 ps, CLK->QN fall transition, 20 ps, 5.76 fF      0.21
DFFHQNx3_ASAP7_75t_L  0.007 ps, CLK->QN fall delay, 5 ps, 1.44 fF            0.06
SDFHx2_ASAP7_75t_R    0.080 ps, CLK->QN fall delay, 5 ps, 1.44 fF            0.65
DHLx2_ASAP7_75t_R     0.004 ps, CLK->Q rise delay, 5 ps, 1.44 fF             0.04
DLLx1_ASAP7_75t_SL    0.012 ps, CLK->Q fall delay, 5 ps, 5.76 fF             0.12
ICGx1_ASAP7_75t_R     0.149 ps, CLK->GCLK rise delay, 5 ps, 46.08 fF         0.38
====================  =====================================================  ==========

The wall times below come from two runs on clean clones with an empty cache
and an empty HOME: ``make all`` on commit e1b70f7 on all 8 cores, and then
``.ci/run`` on commit e1b70f7 on 2 cores while the benches above held two
others. The ``make all`` time includes the cargo build, the capacitance and
gate-offset checks of the six cells and both ``signoff`` runs.

==============================================  ===============================
Item                                            Value
==============================================  ===============================
``make all``, 8 cores, six cells, ``eol_bti``   8 min 50 s
Fresh passes simulated by ``make all``          1793, against 2313 at a98d907
Aged and verification passes simulated by it    1067, against 1373 at a98d907
``.ci/run``, 2 cores                            17 min 20 s
Its stages: unit, libs, checks, signoff         73, 577, 196 and 194 s
==============================================  ===============================

The six-cell library with one profile meets the 10-minute target on 8
cores. ``make all`` on commit f4a67b9, with the aged wire lengths and lumped
stage L4 of the wire document, section 1.2, took 10 min 24 s on 8 cores
while a cargo build and its unit tests held two of them for part of the
run. It simulated 1793 fresh and 1056 aged and verification passes, so its
work differs from that of e1b70f7 by less than 1 %, and it was not run again
on a quiet machine. The screening carries one state on ICGx1 and on SDFHx2, where both
measured states ran the whole method before. ICGx1 now counts 312 fresh
passes and 484 in its aged build (its fresh passes included), against 577
and 905 at a98d907, and SDFHx2 325 and 499 against 580 and 904.

The verification set of the wire document, section 2.1, costs 120 aged
passes for each carried side state and profile on a 7 x 7 grid (75 points
with no wire and 45 wired), of which the grid points that the last lumped
stage ages serve the fit too, and 53 fresh passes off the fresh tables,
which every profile shares. The named cases come on top. The plan's draft counted about 40 runs per
carried state (finding R23). With one carried state per arc, the CI run
simulates 1972 passes (1400 in ``make libs``, 366 for the profile case and
206 in the fault copies, against 1821, 473 and 206 at a98d907), and took
17 min 20 s on 2 cores. One more profile in CI would add the
aged and verification passes of its three cells, 510 under ``eol_bti``,
or about 4 minutes on 2 cores at the pass times of this run, so
CI can carry one profile beyond ``eol_bti`` within the 35-minute target.
The constraints of the next release are not built yet, and their cost is
not counted here. The six-cell library is built only by ``make all``.

4.5 Pass cost and the CI budget
-------------------------------

Machines of the project's kind differ about threefold in pass time, and CI
runs on whichever machine a landing gets. Every CI time in this document is
therefore given with the ``make bench`` figure of DFFHQNx1_ASAP7_75t_R on
the machine that ran it, and scaled to the slower kind, where the fixed-step
control of commit 6ad5cc7 benched at 2.08 s a pass. The scale is 2.08 s over
the bench of 6ad5cc7 on the same machine, because the bench of a later
control measures a cheaper pass and would inflate the scaled time. While the
scaled 2-core figure exceeds 60 minutes, ``signoff/pending`` holds the row
``budget:ci`` with the scaled minutes and the run that made them.

The cells of one stage were also run side by side, one per core, with the
workers split between them (``make -j`` over the cells, one worker each). A
2-core ``.ci/run`` of commit 9f12067 built the CI libraries that way in
1158 s, and the same stage one cell after another with two workers took
1399 s on commit e0005cf, on a machine less loaded by other runs. The lanes
gain in the aged builds, whose escalation stages are small batches that
leave one of two workers idle at their tails, and lose in the fresh builds,
where the third cell ran alone on one core. They were nevertheless taken
out, because two profiles of one cell then build at once and both simulate
the fresh verification passes that every profile shares, so the number of
passes in a stage would depend on timing and the pass list of section 4.6
could not hold it. A worker pool shared across the processes of a stage,
such as a client of make's jobserver, would keep both gains and is left
open.

Time points and Newton iterations do not depend on the machine. ngspice's
own counts (``rusage``) over the scripts of ``cravel bench`` are listed
below per pass, for commit 6ad5cc7 and for the paced control of commit
f81dde1, whose decks and pacer constants are those of the final commit.

====================  ===========  ===========  ===========  ===========  ==========
Cell                  Time points  Time points  Iterations   Iterations   Ratio of
                      6ad5cc7      paced        6ad5cc7      paced        iterations
====================  ===========  ===========  ===========  ===========  ==========
DFFHQNx1_ASAP7_75t_R  1565         974          3998         2811         0.70
DFFHQNx3_ASAP7_75t_L  1539         932          3942         2678         0.68
SDFHx2_ASAP7_75t_R    1607         1004         4175         3169         0.76
DHLx2_ASAP7_75t_R     2615         1415         6266         4083         0.65
DLLx1_ASAP7_75t_SL    2283         1421         5507         4653         0.84
ICGx1_ASAP7_75t_R     856          535          2075         1514         0.73
====================  ===========  ===========  ===========  ===========  ==========

The saved vectors make each time point cheaper on top of this, because
ngspice no longer stores every node of the netlist at every point. Each
commit benches its own cell files, and the drive value of ICGx1 was 3 kohm
at 6ad5cc7 and is 5 kohm now (section 2.1), which lengthens its windows and
coarsens its edge step.

``make bench`` of every cell was paired against commit 6ad5cc7 on one core
of its own, one warm-up and three counted runs of each in turn, with the
binary of commit e0005cf, while a 2-core ``.ci/run`` of the same commit held
two other cores. The seconds per pass are the bench's own figure, the
median of the three runs. The ratio is that of the whole-process wall time,
paced over fixed, median (least to largest).

====================  ==========  ==========  ========================  ==========
Cell                  6ad5cc7     Paced       Wall ratio                Ratio per
                                                                        pass
====================  ==========  ==========  ========================  ==========
DFFHQNx1_ASAP7_75t_R  1.538 s     1.095 s     0.754 (0.590 to 0.861)    0.712
DFFHQNx3_ASAP7_75t_L  1.412 s     0.998 s     0.706 (0.634 to 0.727)    0.707
SDFHx2_ASAP7_75t_R    2.740 s     2.013 s     0.766 (0.725 to 0.910)    0.735
DHLx2_ASAP7_75t_R     1.409 s     1.134 s     0.685 (0.651 to 0.918)    0.805
DLLx1_ASAP7_75t_SL    1.326 s     1.304 s     0.791 (0.727 to 0.994)    0.983
ICGx1_ASAP7_75t_R     1.057 s     0.714 s     0.678 (0.643 to 0.754)    0.675
====================  ==========  ==========  ========================  ==========

The mean time per pass is 0.77 of that of 6ad5cc7 (1.210 against
1.580 s), short of the half that was sought. An earlier pairing with the
binary of commit f81dde1, which has the same decks and pacer constants,
while ``make all`` held five other cores, gave wall ratios of 0.65
to 0.78 and 1.08 on DLLx1. The figures swing more than the Newton
iterations above, because the machine was shared, and DLLx1 gains least in
both: its latch passes hold four measured edges and the longest input
windows.

The CI runs are listed below, each on a clean clone with an empty HOME and
two cores, with the bench of 6ad5cc7 (DFFHQNx1_ASAP7_75t_R) measured on
one other core of the same machine every five minutes during the run. The
run of e0005cf shared the machine with ``make all`` on five other cores for
its first 14 minutes. The runs of e0005cf, 4e7c8db and 94e99c7 read a pass
list older than their own, so their last stage failed as meant, and the list
was written from their ledgers.

==================  ==============  ==============================  =============  ==========
Commit              2-core time     Stages: unit, libs, checks,     6ad5cc7        Scaled to
                                    signoff (faults)                bench          2.08 s
==================  ==============  ==============================  =============  ==========
3c6de31, fixed      69 min 22 s     194, 1951, 1184, 833 (789) s    2.19 to        66 min
step                                                                2.22 s
e0005cf, paced      50 min 18 s     248, 1399, 734, 637 (605) s     1.538 s        68 min
21356ba, paced      48 min 25 s     258, 1253, 700, 693 (654) s     1.896 s        53 min
4e7c8db, every      24 min 9 s      103, 614, 361, 370 (352) s      0.756 s        66 min
grid point scored
94e99c7, alpha at   23 min 8 s      130, 609, 326, 322 (304) s      0.728 s        66 min
every length
==================  ==============  ==============================  =============  ==========

The bench of 3c6de31's run is its own, whose control is that of 6ad5cc7.
The bench of the runs of 21356ba, 4e7c8db and 94e99c7 is the mean of ten,
six and five runs, from 1.49 to 2.26 s, 0.588 to 1.124 s and 0.603 to
0.840 s, so one machine moves by up to a factor of two within a run, and the
scaled figure carries that spread. The set of 4e7c8db scores every grid
point, which adds 336 passes to the 2837 of e0005cf, 12 % by count. The
measured alpha of 94e99c7 at every written length adds 80 more, 3253 in all
(section 4.6). The scaled time of 94e99c7 exceeds 60 minutes, so
``budget:ci`` stands on the pending list with it. In that run the two cores
were busy for 94 % of the libraries stage and 89 % of the checks (1148 and
582 ngspice seconds), and the fault copies simulated 254 aged passes.

4.6 Pass list
-------------

Every pass that the 2-core ``.ci/run`` of commit 94e99c7 simulated is
counted below by stage and purpose from its ledger, with the ngspice
seconds. The committed list ``tests/cases/ci/passes.tsv`` holds these counts,
and the ``passes`` stage fails on any count above it. The two processes of
``check-concurrent`` race for the same passes, and both simulated all 135 of
theirs in that run, the most they can.
The unit stage runs the integration tests, the checks stage's aged passes
are those of the ``both_50mv`` profile case and the two ``check-concurrent``
processes, and its fresh ones those of the 12.5 um length that ICGx1
CLK->GCLK gains under ``both_50mv``, with the centres of its two new
intervals. The signoff stage's are those of the
fault copies, which found every fresh pass in their copied cache.

=======  ================================  ======  ==============
Stage    Purpose                           Passes  ngspice s
=======  ================================  ======  ==============
unit     bench fresh                       1       0.3
unit     check capacitance                 8       8.2
unit     check capacitance rc-capacitance  8       12.5
unit     path simulate                     2       3.5
libs     cell fresh                        1078    644.4
libs     cell aged                         862     497.1
libs     cell capacitance                  15      6.7
checks   cell aged                         717     393.8
checks   cell fresh                        58      15.7
checks   check settle fresh                163     104.3
checks   check zero-shift aged             38      24.5
checks   check capacitance rc-capacitance  15      31.6
checks   check gate-offset                 14      4.1
checks   check wire-model ladder           4       0.2
checks   check wire-path fresh             2       0.5
checks   path simulate                     4       6.9
signoff  cell aged                         254     152.9
signoff  check gate-offset aged            1       0.3
signoff  check wire-path fresh             1       0.4
signoff  path simulate                     8       15.4
Total                                      3253    1923.3
=======  ================================  ======  ==============
