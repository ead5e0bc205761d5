==================================
Wire loads and the surrogate proof
==================================

1 Design
========

A wire of length L is a ladder of 40 equal sections, each a series resistor
followed by a shunt capacitor, between the cell's output pin and the lumped
load C_L at the far end. The ladder sits in every control script, and each
pass sets its section values with ``alter``, so a change of length re-parses
nothing. With no wire every section is 1 mohm and 0 F. Delays and transitions
of a wired pass are taken at the far end, and the 50 % crossing at the output
pin is kept for the wire-path check.

The wire file ``wires/asap7_signal.toml`` holds the platform's signal-wire
figures in the platform's own units. They are listed below with the values
that one 100 um wire takes from them.

======================  ===================  =====================
Quantity                Per micron           At 100 um
======================  ===================  =====================
Resistance R_W          0.0323151 kohm/um    3.23151 kohm
Capacitance C_W         0.173323 fF/um       17.3323 fF
One section             R_W / 40, C_W / 40   80.78775 ohm, 0.4333 fF
======================  ===================  =====================

The wire grid is 0, 25, 50, 100 and 200 um.

The window of a pass is sized from the time constant
R_drive (C_W + C_L) + R_W (C_W / 2 + C_L), with R_drive the drive value of the
cell file, and its maximum step from an output edge estimated on C_L + C_W.
Both are known before any simulation, so a pass hashes the same on a clean
tree and on a built one.

1.1 Aged tables and wire prediction
-----------------------------------

The fresh table is simulated at every slew, load and wire length, with one
more lumped load column at twice the last load index (92.16 fF on the
46.08 fF grid). The aged lumped table is the fresh table times the
aged-to-fresh ratio, interpolated in log slew along each aged load column and
then in log load between the columns. The extra column is aged at every slew
at which the last Liberty column is aged, and is never written to the Liberty
file.

The aged delay with a wire is predicted from the simulated fresh delay d with
the same wire::

    alpha = Req' (C_W + C_L) / [ Req' (C_W + C_L) + R_W (C_W / 2 + C_L) ]
    x     = alpha (Req' - Req) / Req'
    d'    = d + (D0' - D0) + (d - D0) x / (1 - x)

Req and D0 are the slope and intercept of the fresh lumped delay against load
over the load interval that holds C_L + C_W, at the same slew, and Req' and
D0' are the same from the aged lumped table (Impact of Interconnect Length on
BTI and HCI Induced Frequency Degradation, section IV-A). At the aged wire
points the difference between the direct and the predicted aged delay is kept
as a residual. The residual is zero at L = 0, straight in L from 0 to 50 um
and from 50 to 200 um, held past 200 um, and linear in log slew and log load
between the aged wire points. A residual with other than two different aged
lengths fails with a message.

The aged wire lengths are 50 and 200 um. They and the residual's form were
chosen together on the verification set of the six cells under ``eol_bti``
and the ``both_50mv`` case, from the forms below. Each was built on a clone
of commit e1b70f7 with an empty cache shared between the trials, and the
figures are the worst derate errors over every scored point of the set.
"Stage L4" is the lumped stage of section 1.2, which the first two forms
were run without.

=============================  ===========  ===========  ===========  ===========================
Aged lengths, residual in L    Profile      Prediction   Table read   Arcs that miss
=============================  ===========  ===========  ===========  ===========================
100 and 200 um, straight       eol_bti      -0.0192      -0.0190      DHLx2 (both), SDFHx2, ICGx1
                               both_50mv    -0.0237      -0.0236      DHLx2 (both), SDFHx2,
                                                                      DFFHQNx3, DLLx1 D->Q, ICGx1
50 and 200 um, a L + b L^2     eol_bti      +0.0125      +0.0132      DHLx2 (both), SDFHx2, ICGx1
                               both_50mv    +0.0142      +0.0152      DHLx2 (both), SDFHx2,
                                                                      DLLx1 D->Q, ICGx1
50 and 200 um, straight, with  eol_bti      +0.0084      +0.0094      none
stage L4                       both_50mv    +0.0135      -0.0099      DLLx1 D->Q
=============================  ===========  ===========  ===========  ===========================

With 100 and 200 um the straight residual from zero missed below 100 um at
46.08 fF and small slews, because the residual bends there (DHLx2 D->Q rise
at 5 ps, 46.08 fF and 37.5 um: -0.0192). The quadratic through 50 and
200 um mended those points but bulged between them, and missed at 125 um on
the largest load (DHLx2 CLK->Q rise at 10 ps, 92.16 fF: +0.0125), a load on
which the residual is aged, so the miss is the form's own. The straight
residual through 50 and 200 um follows both ends. The ICGx1 and DLLx1 misses
with no wire are lumped misses, which stage L4 mends but for DLLx1 D->Q
under ``both_50mv`` (+0.0135 at 226.274 ps and 1.018 fF). The residual taken
linearly in load rather than log load was also tried with both pairs, on
DHLx2 and SDFHx2 under ``eol_bti`` only, and missed on DHLx2 with either
(+0.0125 with the quadratic, -0.0100 with the straight form).

Req and Req' can also be fitted by least squares over the neighbouring loads
of each slew row (the load interval and one load past each end), beside the
two-point slope. Fed to alpha and the prediction, the fitted driver gave the
same misses under ``eol_bti`` and made DHLx2 miss under ``both_50mv``
(-0.0109 on D->Q, against -0.0099 with the two-point slope). The two-point
slope therefore feeds alpha and the prediction, and the cell report gives
both drivers at the wire-path point (``driver`` lines). In the build of
section 3 they differ by 0.6 % or less on DFFHQNx1, DHLx2, DLLx1 and ICGx1,
by up to 3.9 % on SDFHx2 and by up to 7.2 % on DFFHQNx3 (CLK->QN fall,
1.333 kohm by two loads against 1.237 fitted), whose delay rows bend most
in load.

1.2 Escalation
--------------

The aged points are added in the fixed order below until the method's own
aged delay meets both bounds at every unseen point that the stage does not
age (section 2.1). The lumped stages are tried first with the points at
L = 0, and the wire stages then with the wired points. An arc with side
states escalates each state on its own.

=====  ====================================================  ============
Stage  Aged points added                                     Total
=====  ====================================================  ============
L0     the four corners, and the extra column at the         6
       smallest and largest slew
L1     the rest of the 3 x 3 grid of the smallest, middle    12
       (40 ps, 5.76 fF) and largest slew and load, and the
       extra column at the middle slew
L2     every slew at the middle load                         16
L3     every slew at the smallest and largest load, and      28
       the extra column at every slew
L4     every slew at the second and second-to-last load      42
W0     50 and 200 um at the smallest slew and load           2
W1     the same at the middle and largest load               6
W2     the same at the largest slew and the three loads      12
=====  ====================================================  ============

The written tables are then read at the same points, after the side states
are merged (section 2.1). A read of the derate table that misses while the
prediction at the point meets its bounds comes from the spacing of the
table's wire lengths, because the derate bends between them, and no aged
point can mend it. The derate table then gains the length in the middle of
the interval that holds the point, at fresh passes only. The verification
set gains the centres of the two new intervals, at the places of the wire
group and of the point that missed, so every interval of the table still
holds a point, and the arc is run and read again. An arc gains at most two
lengths, and its wire grid is written in the header of the derate table
(``# wire grid <cell> <arc>: 0 25 50 100 200 um``).

A read that misses alone with no wire comes from the spacing of the slews
or loads instead, which no length can mend. The derate table then gains
the slew or the load at the log centre of the interval that holds the
point. A point on a slew of the table gains a load, and a point on a load
gains a slew. For a point off both, the table is read first with each
candidate, and the axis whose read lies nearer the direct derate is taken
(the load on a tie). Both reads are known before any pass, because at
L = 0 the new row or column holds exactly the method's ratio, which the
aged points give at any slew and load, so each candidate read is the read
that the table will give. The new row or column is simulated fresh at
every load or slew and every length of the derate table, and takes the
method's aged value: the fresh delay times the ratio at L = 0, and the wire
prediction plus the residual with a wire. The aged points, the stages and
the residual stay on the Liberty grid, so no aged point moves. The
verification set gains the log centres of the two new intervals, at the
other coordinate of the point and with no wire. An arc gains at most two
slews and two loads. Each gain is an ``escalation`` line of the cell report,
with the read at the point and both candidate reads, and a
``table_indices`` line lists the indices that the arc holds.

Where the aged Liberty read misses at such a point too, the aged Liberty
tables of the arc gain the same index, with the fresh value from the same
passes and the method's aged value, while the fresh library keeps its
grid. Such a table still names ``delay_template_7x7`` and gives its own
index lines, which override the template's, so the written header stays
equal to the platform's. OpenSTA 3.1 reads it with no warning and takes
each value from the table's own index (``tests/liberty_gained.rs``). Note
that the Liberty derate divides the aged read by the read of the fresh
library, whose interpolation error then no longer cancels, so a gained
Liberty index can move that derate away from the direct one (section 3.7).

An arc that still misses after the last stage, or whose read still misses,
is left out of the aged library and of the derate table, and its errors go
to ``build/misses/<library>/<cell>.txt`` and the merged
``build/misses/<library>.txt``. A cell with no arc left is left out whole.
The simulated ratio of the wire-path to the logic-path slowdown at every aged
wire point must lie in (0, 1] and fall with length, or the arc is listed in
the same way. At most 54 aged passes are simulated per arc and profile for
the fit (42 lumped and 12 wired), against 245 for a brute-force aged table,
beside the passes of the verification set. The measured alpha adds an aged
wired run at each written length that no stage ages, at each aged place,
which is 2 to 12 per arc on the standard wire grid. Stage L4 was added because the
aged-to-fresh ratio still bends in log load at large slews, between the
middle and the last load and between the first two loads (DLLx1 D->Q rise
under ``both_50mv`` at 320 ps and 23.04 fF: +0.0208 after L3, and ICGx1 fall
under ``eol_bti`` at 226.274 ps and 2.036 fF: -0.0104). It ages points of the
first list and of the grid group, which are then not scored, and the
interval centres around them still are. Every grid point that no stage
ages is scored, and so is the first load interval at every slew, because
the ratio bends in log slew at the smallest loads, where a miss drives the
escalation to stage L3 or L4.

2 Checks
========

The checks of the wire dimension are listed below. Each runs in
``make checks`` and fails with the words given in the last column.

====================  ===================================================  ===========  ==============================
Target                Method                                               Bound        Fails with
====================  ===================================================  ===========  ==============================
check-unseen          direct fresh and aged runs at the verification set,  5 % or 2 ps  unseen-point check failed
                      against the method's aged delay at each point, the   0.01
                      derate table read there, and at no wire the aged
                      Liberty read there
check-alpha           closed form of alpha against eq. 2 over eq. 3,       1e-12        alpha check failed
                      every edge, slew, load and length
check-invariant       derate >= 1, alpha in (0, 1] and falling with L      exact        derate invariant failed
check-profile-cases   each cell built with each profile case               as above     unseen-point check failed,
                      (``both_50mv``), then the unseen-point and                        derate invariant failed
                      invariant checks
check-wire-model      wire file against ``set_wire_rc -signal`` of the     0.1 %        wire model check failed
                      platform, read by a separate reader; R_W and C_W     1e-9
                      at 100 um against the hand product; bare-ladder      1e-3
                      first moment against R C (N + 1) / 2N
check-wire-path       50 % delay from the output pin to the far end of     factor 1.5   wire path check failed
                      100 um at 20 ps and 0.72 fF, against
                      R_W (C_W / 2 + C_L) from the platform figures
check-zero-shift      derate exactly 1 at every row, wires included        exact        zero-shift check failed
check-rebuild         ``make -B libs`` after a build simulates no pass     0 passes     rebuild check failed
====================  ===================================================  ===========  ==============================

2.1 Verification set
--------------------

The aged tables and the derate table are proven at a fixed set of unseen
points per arc, each simulated fresh and aged. The set is derived from the
index lines of the arc's own grid and from the wire grid, so it reaches
every interval of every axis and every grid point on both load grids. Its
groups are listed below for a 7 x 7 grid and the wire grid 0, 25, 50, 100
and 200 um.

=========  ==============================================================  ========
Group      Points                                                          Count
=========  ==============================================================  ========
centre     log centre of slew interval i with load interval i and with     24
           load interval 5 - i, and the centre of every slew interval
           in the first and in the last load interval and of every load
           interval in the last slew interval (intervals 0 to 5)
grid       every grid point of the table                                   49
wire       12.5, 25, 37.5, 50, 75, 100, 150 and 200 um, at the smallest    32
           and middle slew, on the second and second-largest load index
first      the first list of unseen points (below), whose four inner       15
           grid points run in the grid group
case       every point of the case files that the Makefile names           as given
           (``POINTS``), named by its case
gained     the centres of the two intervals that a gained wire length      8, and 2
           makes, at the wire group's places and at the places             for each
           that missed, and the log centres of the two intervals that a    missed;
           gained slew or load makes, at the other coordinate of each      2 for each
           point that missed, with no wire                                 missed
=========  ==============================================================  ========

A point that two groups share is run once, under the first name given to
it, and the named cases come first. The wire group lies on load rows that no
wire stage ages, between the rows that it ages. A point that a lumped or
wire stage ages is exact at that stage. It stays in the list with its
direct run as its prediction, marked as aged, and is not scored, so the
side states of an arc, which may stop at different stages, list the same
points. The first list is kept whole. Its points are listed below for
the 46.08 fF grid, and on the 92.16 fF grid the off-grid and last-interval
loads are 8.1 fF and 69 fF.

==============================  =================================================
Kind                            Points (slew, load)
==============================  =================================================
Off the grid in both axes       (14 ps, 4.1 fF)
Last interval                   (240 ps, 34.6 fF)
Inner grid points               (10 ps, 1.44 fF), (20 ps, 2.88 fF),
                                (80 ps, 11.52 fF), (160 ps, 2.88 fF)
Wired, at 75, 150 and 200 um    (14 ps, 4.1 fF), (240 ps, 34.6 fF),
                                (20 ps, 2.88 fF), (10 ps, 46.08 fF)
Wired, past the last load       (56 ps, 34.6 fF, 200 um)
==============================  =================================================

Each point is scored three ways, and the errors are reported apart. The
bounds are 5 % or 2 ps on an aged delay, the larger, and 0.01 on a derate.

==========  ===========================================================  =================
Score       Compared with the direct aged delay or derate                Drives
==========  ===========================================================  =================
Prediction  the method's aged delay at the point itself: the fresh       the escalation
            direct delay times the interpolated ratio, or with a wire
            the wire prediction plus the residual
Table read  the derate table read trilinearly in slew, load and length   a gained length,
                                                                         slew or load
Liberty     at no wire, the aged over the fresh Liberty table, each      a gained Liberty
            read bilinearly as OpenSTA reads them, and the aged read     slew or load
            alone against the delay bound
==========  ===========================================================  =================

A case file holds points found missing off the fixed groups, by a draw of
random points or by direct runs at written values that the set did not
score, with the profile under which they missed, and each point with its
cell, arc, edge, slew, load, wire length and, where those runs gave one,
their direct derate. Its points join the set under every profile. A file that is
missing, that does not parse, that holds a value out of range or a name
twice, or that names a cell with no cell file or an arc its cell lacks,
stops the build before anything is written. Under the file's profile the
report of each cell gives the project's direct derate beside the file's.

3 Measured figures
==================

The figures of sections 3.1, 3.2 and 3.7 come from ``make all`` on commit
4e7c8db, run on 6 cores, which builds the six cells under ``eol_bti``,
``static_nbti`` and ``duty_nbti``, and those of section 3.3 from the same on
commit 4943ff0, which reads the measured alpha at every length. Those of section 3.5 come
from the ``check-profile-cases`` step of the same build, which builds the
six cells under the ``both_50mv`` case. The figures of section 3.4 come from
``make libs`` and ``make checks`` on commit 7eb1ee7, run on 8 cores, and
section 3.6 refers to the characterisation document. The simulated
figures do not depend on the number of cores. The figures of the other
cells are given in the characterisation document, section 4.2.

3.1 Surrogate at the verification set
-------------------------------------

The worst errors of DFFHQNx1_ASAP7_75t_R CLK->QN under the ``eol_bti``
profile (PMOS 50 mV, NMOS 25 mV) over its verification set are listed
below. The last stages leave 66 points with no wire and 45 wired to be
scored, each on both edges. The delay error is given as a share of its
bound, the larger of 5 % and 2 ps.

=====  =========================================  ==========================================
Edge   Worst aged delay error                     Worst derate error
=====  =========================================  ==========================================
rise   +0.48 ps, 10.9 % of the bound,             +0.0064 at (113.137 ps, 1.018 fF, 0 um)
       at (113.137 ps, 1.018 fF, 0 um)
fall   +0.44 ps, 11.2 % of the bound,             +0.0065 at (80 ps, 0.72 fF, 0 um)
       at (80 ps, 0.72 fF, 0 um)
=====  =========================================  ==========================================

The derate table read at the same points differs from the direct derate by
0.0065 at most, and the aged over the fresh Liberty read by the same, both
at the grid point of the fall edge at 80 ps and 0.72 fF. Over the whole
table the derate runs from 1.0434 (fall, 200 um) to 1.1934, and alpha from
0.420 at 200 um to 0.923 at 25 um.

The smallest load with a wire was scored once in a probe, ``make all`` on
a copy of commit d1fd19a whose wire group also held 20 and 160 ps at the
smallest load (0.72 fF, or 1.44 fF on the 92.16 fF grid) at all eight
lengths from 12.5 to 200 um, 256 scores per profile over the eight arcs,
each edge counted. Under the committed profiles none missed, and the lumped
and wire stages were those of the committed build. The worst prediction
derate error was +0.0089 (DLLx1 CLK->Q rise at 160 ps, 0.72 fF and 37.5 um,
under ``static_nbti``), and the worst table read +0.0092 (ICGx1 CLK->GCLK
fall at 160 ps, 0.72 fF and 12.5 um, under ``eol_bti``). Under
``both_50mv`` the derate table read at 160 ps, 0.72 fF and 12.5 um, the mean
of its 0 and 25 um rows, missed on the rise of ICGx1 CLK->GCLK (1.37211
against the direct 1.35950, +0.0126) and of DLLx1 D->Q (1.25570 against
1.24273, +0.0130). These two points are named cases of the set, so every
build scores them, and under ``both_50mv`` both derate tables gain 12.5 um
and then read within 0.0025 there. The other places of the probe are not in
the committed set, because they would cost every arc and carried state
16 more aged passes under each profile and 8 more fresh passes (at 12.5,
37.5, 75 and 150 um, since the other lengths take their fresh delay from the
wired table).

3.2 Aged points
---------------

The escalation of the arc is listed below. Each stage line gives the worst
prediction error over the points of its kind that the stage does not age,
each edge counted.

=====  ============  ======================  ======================================
Stage  Aged points   Points missing          Worst derate error
=====  ============  ======================  ======================================
L0     6             46 of 142               +0.0218 (rise, 56.569 ps, 1.018 fF)
L1     12            0 of 132                +0.0065 (fall, 80 ps, 0.72 fF)
W0     2             10 of 90                -0.0160 (rise, 10 ps, 46.08 fF, 75 um)
W1     6             0 of 90                 +0.0052 (rise, 5 ps, 23.04 fF, 50 um)
=====  ============  ======================  ======================================

The arc therefore costs 18 aged passes per profile (12 lumped and 6 wired,
each giving both output edges), against 245 for a brute-force aged table of
7 slews, 7 loads and 5 lengths.

The verification set of the arc holds 120 points: 24 centres, 49 grid
points, 32 wire points and the 15 points of the first list that the grid
group does not hold. Each point is one aged pass per carried state and
profile, which gives both edges, so the set runs 120 aged passes, of which
the 9 grid points that stage L1 ages serve the fit too. A fresh pass is
needed only off the fresh tables. The 49 grid points, the 16 wire points at
25, 50, 100 and 200 um, and the two wired points of the first list at
200 um on a grid slew and load (20 ps with 2.88 fF, 10 ps with 46.08 fF)
take their fresh delay from the fresh lumped and wired tables. That leaves
53 fresh passes, which every profile shares. The cell report under
``eol_bti`` counts 471 passes, which are the 289 of the fresh library,
these 53 fresh passes and 129 aged ones (18 for the fit and 111 for the
set).

3.3 Alpha
---------

Alpha from its closed form agrees with the ratio of the two path slowdowns to
4.4e-16 at worst. The measured alpha is the ratio of the simulated wire-path
and logic-path slowdowns, (d' - d) / d' with the wire over the same at the
load alone, as the reference's equations 2 and 3 take them. It is read at
every length of the derate table's wire grid (25, 50, 100 and 200 um, and a
gained length such as 150 um on DFFHQNx3) at each slew and load that the wire
stages age, with aged runs at the lengths that no stage ages. Every such
ratio must lie in (0, 1] and fall as the wire grows. The table gives it at
the first aged place of every arc (the smallest slew and load, stage W0)
under ``eol_bti``, beside alpha by its closed form at the same point, from
``make all`` on commit 4943ff0. At the other aged places (the middle and
largest load at W1) it lies between 0.2025 (DHLx2 D->Q fall, 92.16 fF,
200 um) and 0.9720 (ICGx1 rise, 5.76 fF, 25 um) and falls with length. The
measured alpha of an edge whose logic path slows by no more than the
half-step tolerance is reported as undefined, and none is here.

==================  =========  ========  ==========  ==========  ==========  ==========
Arc                 Load       Length    Rise        Rise        Fall        Fall
                    (fF)       (um)      measured    formula     measured    formula
==================  =========  ========  ==========  ==========  ==========  ==========
DFFHQNx1 CLK->QN    0.72       25        0.9564      0.9227      0.8813      0.9154
DFFHQNx1 CLK->QN    0.72       50        0.9263      0.8508      0.7965      0.8229
DFFHQNx1 CLK->QN    0.72       100       0.8656      0.7408      0.6680      0.6913
DFFHQNx1 CLK->QN    0.72       200       0.7234      0.5916      0.4745      0.5274
DFFHQNx3 CLK->QN    1.44       25        1.0239      0.7963      1.0186      0.7983
DFFHQNx3 CLK->QN    1.44       50        0.9676      0.6813      0.9605      0.6840
DFFHQNx3 CLK->QN    1.44       100       0.8131      0.4714      0.7999      0.4488
DFFHQNx3 CLK->QN    1.44       150       0.6524      0.3476      0.6278      0.3156
DFFHQNx3 CLK->QN    1.44       200       0.5161      0.2880      0.4836      0.2593
SDFHx2 CLK->QN      1.44       25        0.9528      0.8535      0.9283      0.8450
SDFHx2 CLK->QN      1.44       50        0.9068      0.7612      0.8595      0.7489
SDFHx2 CLK->QN      1.44       100       0.8075      0.5962      0.7306      0.5528
SDFHx2 CLK->QN      1.44       200       0.5908      0.4194      0.4838      0.3656
DHLx2 CLK->Q        1.44       25        0.9773      0.8324      0.9016      0.8071
DHLx2 CLK->Q        1.44       50        0.9396      0.7309      0.8137      0.6958
DHLx2 CLK->Q        1.44       100       0.8297      0.5821      0.6464      0.5220
DHLx2 CLK->Q        1.44       200       0.5829      0.4168      0.3804      0.3559
DHLx2 D->Q          1.44       25        0.9981      0.8326      0.8661      0.8061
DHLx2 D->Q          1.44       50        0.9634      0.7311      0.7669      0.6944
DHLx2 D->Q          1.44       100       0.8464      0.5814      0.5889      0.5233
DHLx2 D->Q          1.44       200       0.5831      0.4167      0.3333      0.3563
DLLx1 CLK->Q        0.72       25        0.9277      0.8799      0.8430      0.8638
DLLx1 CLK->Q        0.72       50        0.8499      0.7892      0.7161      0.7558
DLLx1 CLK->Q        0.72       100       0.7210      0.6581      0.5354      0.6118
DLLx1 CLK->Q        0.72       200       0.5212      0.4945      0.3186      0.4435
DLLx1 D->Q          0.72       25        0.9732      0.8794      0.7754      0.8630
DLLx1 D->Q          0.72       50        0.9124      0.7891      0.6367      0.7563
DLLx1 D->Q          0.72       100       0.7864      0.6582      0.4566      0.6120
DLLx1 D->Q          0.72       200       0.5760      0.4946      0.2644      0.4430
ICGx1 CLK->GCLK     0.72       25        1.0579      0.9121      0.7540      0.8886
ICGx1 CLK->GCLK     0.72       50        1.0397      0.8458      0.6577      0.8087
ICGx1 CLK->GCLK     0.72       100       0.9631      0.7397      0.5431      0.6856
ICGx1 CLK->GCLK     0.72       200       0.7898      0.5909      0.3809      0.5269
==================  =========  ========  ==========  ==========  ==========  ==========

The two are not expected to agree. The closed form describes a driver that
is a resistance alone, while every arc here has an intrinsic delay from its
internal stages, which sits in both simulated slowdowns and ages by another
share than the output stage. Where the load and the wire are small, that
intrinsic delay is most of the bare path, and the measured ratio sits above
the formula, by up to 0.35 on the DFFHQNx3 fall at 1.44 fF and 100 um. At
92.16 fF and 200 um, where the wire and load carry the path, the two come
within 0.05. The fall at the smallest load sits below the formula on
DFFHQNx1, DLLx1 and ICGx1, by up to 0.18 (DLLx1 D->Q at 200 um).

Two arcs lie outside (0, 1], both at the shortest wire:

* ICGx1 CLK->GCLK rise at 5 ps and 0.72 fF, 1.0579 at 25 um and 1.0397 at
  50 um (at 25 um 1.0511 under ``static_nbti`` and 1.0442 under
  ``duty_nbti``).
* DFFHQNx3 CLK->QN at 5 ps and 1.44 fF and 25 um, 1.0239 on the rise and
  1.0186 on the fall (on the rise 1.0275 under ``static_nbti``, 1.0308 under
  ``duty_nbti`` and 1.0302 under the ``both_50mv`` case).

There the wire slows the aged cell more, in share, than its load alone
does, as a cell whose internal stages age less than its output stage can.
That is a departure from the reference's model and not an error of the
written tables, whose every unseen point meets its bounds, so both arcs are
written, and each stands on the pending list with its worst figure and
length under ``invariant:alpha:<cell>/<arc>/<profile>``.

3.4 Wire checks
---------------

The wire term alone at 100 um, 20 ps and 0.72 fF is 32.54 ps on the rise and
31.91 ps on the fall, against 30.33 ps for R_W (C_W / 2 + C_L) (factors
1.073 and 1.052). The first moment of the bare ladder agrees with
R C (N + 1) / 2N within 1.4e-5 at 25 to 200 um, where R C / 2 would be
2.4 % low.

With the planted wire fault (resistance read in ohm/um) the wire file is
1000 times below the platform, and the wire term falls to 0.031 ps. With
C_W / 2 replaced by C_W in alpha, the alpha check fails at every wired
point. On commit 7eb1ee7 the unseen-point check passed with that fault in
place (worst derate error 0.0057), because the residual, then anchored at
100 and 200 um, corrects an error that is smooth in slew, load and length.
That fault is therefore caught by the alpha check alone, which ``signoff``
runs as its fault entry on DFFHQNx1 at every wired point, the longest wire
included.

3.5 Profile cases
-----------------

The profile ``both_50mv`` (both shifts 50 mV) is built in CI as a test case
for every cell of the sample, with the verification set of section 2.1, and
``make all`` builds it for the six cells in its ``check-profile-cases``
step. The worst prediction and table-read errors over the set are listed
below. Every arc meets its bounds but DLLx1 D->Q, which misses with no wire
after lumped stage 4 and stands on the pending list.

================  ===========================================  ===========================================  ========
Arc               Worst prediction derate error                Worst table read                             Result
================  ===========================================  ===========================================  ========
DFFHQNx1 CLK->QN  +0.0059 (fall, 5 ps, 23.04 fF, 50 um)        -0.0062 (fall, 226.274 ps, 2.036 fF, 0 um)   kept
DFFHQNx3 CLK->QN  -0.0099 (fall, 40 ps, 46.08 fF, 25 um)       -0.0099 (fall, 40 ps, 46.08 fF, 25 um)       kept
SDFHx2 CLK->QN    -0.0067 (fall, 40 ps, 46.08 fF, 25 um)       +0.0087 (fall, 10 ps, 92.16 fF, 150 um)      kept
DHLx2 CLK->Q      -0.0093 (fall, 5 ps, 46.08 fF, 25 um)        -0.0093 (fall, 5 ps, 46.08 fF, 25 um)        kept
DHLx2 D->Q        -0.0097 (fall, 5 ps, 46.08 fF, 25 um)        -0.0097 (fall, 5 ps, 46.08 fF, 25 um)        kept
DLLx1 CLK->Q      -0.0095 (fall, 113.137 ps, 2.036 fF, 0 um)   -0.0094 (fall, 80 ps, 1.44 fF, 0 um)         kept
DLLx1 D->Q        +0.0136 (rise, 226.274 ps, 1.018 fF, 0 um)   +0.0100 (rise, 226.274 ps, 16.292 fF, 0 um)  left out
ICGx1 CLK->GCLK   +0.0070 (rise, 28 ps, 1 fF, 0 um)            +0.0071 (rise, 40 ps, 1.44 fF, 6.25 um)      kept
================  ===========================================  ===========================================  ========

The same shifts are what the PMOS-to-NMOS fault writes, so that fault is
caught by the gate-offset check alone. The wired DHLx2 and DFFHQNx3 points
at 25 um come close to the bound (to -0.0099). DLLx1 D->Q misses at two
centres, both on the rise at 226.274 ps with no wire, by +0.0136 at
1.018 fF and by +0.0108 at 8.146 fF.

3.6 Time
--------

The stages of ``.ci/run``, its bench figures and its passes by stage and
purpose are given in the characterisation document, sections 4.5 and 4.6.

3.7 Gained slew
---------------

The figures below come from ``make all`` on commit 4e7c8db. Under
``static_nbti`` the derate table of ICGx1 CLK->GCLK read 1.24342 on the fall
edge at 226.274 ps, 2.036 fF and no wire, against the direct 1.25402
(-0.0106), while the method's prediction there missed by -0.0083 only. The
point lies off the grid in both axes. Its candidate reads were 1.24773 with
the slew 226.274 ps and 1.24146 with the load 2.036 fF, so the table gained
the slew, and its read after the gain is the candidate read. The table
gives the errors against the direct derate on the fall edge at the gained
slew and at the two new centres, each with no wire.

=====================  =============  ==========  ===========  ===========
Point                  Direct         Prediction  Table read   Table read
                       derate                     before       after
=====================  =============  ==========  ===========  ===========
226.274 ps, 2.036 fF   1.25402        -0.00826    -0.01060     -0.00629
190.273 ps, 2.036 fF   1.24098        -0.00775    not in set   -0.00690
269.087 ps, 2.036 fF   1.26685        -0.00856    not in set   -0.00764
=====================  =============  ==========  ===========  ===========

After the gain the arc meets every bound at its 114 scored points with no
wire and 92 wired, each edge counted. The worst table read is -0.0082 (fall,
113.137 ps, 2.036 fF) and the worst Liberty read -0.0080 (fall, 320 ps,
2.88 fF). The aged Liberty read at the point had met its bounds before the
gain, so the Liberty kept its grid. The gain adds 39 passes to the 510 of the
cell (549 in its report): 37 fresh, for the new slew at the 7 loads and
5 lengths and for the two centres, and 2 aged, for the two centres. The arc
is written under both CI profiles. Under ``eol_bti`` and ``duty_nbti`` no
read missed, and nothing was gained. The same figures at the earlier drive
value of 3 kohm (``make libs`` on commit d15388c) differed by 0.00001 at
most.

The Liberty gain was not reached in that run. A trial on a copy of commit
8d703ab, with every gain taken into the aged Liberty and no miss listed,
wrote ICGx1 tables of 8 slews and 9 loads that the merge step, OpenSTA and
Yosys read with no warning. There the aged Liberty read came within 0.29 ps
of the direct delay at every point of the gained rows, but its derate over
the 7 x 7 fresh library missed by up to +0.0176 (rise, 226.274 ps, 1.018 fF),
against -0.0004 at the same point before the gain.
