===============
Ageing profiles
===============

1 Design
========

A profile gives each device polarity a threshold shift in one of three
forms. The shift of each polarity is evaluated once when the profile is
read, and the flow uses the two shifts alone, so every form ages the cells
through the same gate-offset sources and DELVTRAND reference netlists. A
positive shift slows the device (NMOS threshold up, PMOS threshold more
negative). The forms are listed below.

==========  ==============================================================  =========================================
Form        Shift                                                           Reference
==========  ==============================================================  =========================================
``shift``   dVth in volts, as given                                         none
``static``  A [(1 + delta) tox + sqrt(C t)]^(2n), less its value at t = 0   Statistical Reliability Effects: Scaling
                                                                            Trend, Modeling, and Characterization,
                                                                            slide "NBTI: Static Stress"
``duty``    long-term stress and recovery at duty cycle d, capped at the    the same, slides "NBTI: Dynamic Effect"
            stress equation                                                 and "Dynamic Aging Model"; Predictive
                                                                            Modeling of the NBTI Effect for Reliable
                                                                            Design
==========  ==============================================================  =========================================

Every parameter must be given, and each one with a unit has a companion key
``<key>_unit`` that must name the unit below. A missing key or unit, a wrong
unit or type, a value that is not finite, or a value outside its range fails
with a message naming the key (``pmos.tox``), and nothing is built.

The keys are listed below.

==========  ==========================  ============  ============
Key         Unit                        Range         Forms
==========  ==========================  ============  ============
``a``       ``V/nm^2n``                 above 0       static
``kv``      ``V^(1/2n)/s^0.5``          above 0       duty
``delta``   none                        above -1      static
``n``       none                        above 0       static, duty
``tox``     ``nm``                      above 0       static, duty
``te``      ``nm``                      0 or above    duty
``c``       ``nm^2/s``                  above 0       static, duty
``xi1``     none                        0 or above    duty
``xi2``     none                        above 0       duty
``duty``    none                        0 to 1        duty
``period``  ``s``, ``ns`` or ``ps``     above 0       duty
``time``    ``s``, ``h`` or ``year``    above 0       static, duty
==========  ==========================  ============  ============

A year is 365.25 days. Every shift must stay below 0.5 V, to catch a value
written in millivolts.

2 Static form
=============

The static form holds the device under stress for the whole time t. Its value
at t = 0, A [(1 + delta) tox]^(2n), is not a shift of the aged device, so it
is subtracted, and the cell report states it.

3 Duty form
===========

The duty form ages a device that is stressed for a share d of every clock
period T and recovers for the rest. The stress and recovery equations of the
slide "NBTI: Dynamic Effect" are

.. code-block:: text

   stress     dVth(t) = [Kv (t - t0)^0.5 + dVth0^(1/2n)]^(2n)
   recovery   dVth(t) = dVth0 (1 - (2 xi1 te + sqrt(xi2 C (t - t0))) / (2 tox + sqrt(C t)))

In the copied text of the slide the stress term reads "2^n sqrt(dVth0)". The
2n-th root is the reading under which the stress equation returns dVth0 at
t = t0, which the unit test ``stress_returns_initial_shift_at_t0`` shows for
that reading and not for the other. The long-term closed form is

.. code-block:: text

   beta(t) = 1 - (2 xi1 te + sqrt(xi2 C (1 - d) T)) / (2 tox + sqrt(C t))
   dVth(t) = [sqrt(Kv^2 d T) / (1 - beta(t)^(1/2n))]^(2n)

At d = 0 the shift is exactly 0. At d = 1 the closed form divides by zero when
te = 0, so the stress equation from zero is used, (Kv sqrt(t))^(2n). Near d = 1
the closed form can exceed the stress value (1.103 times at d = 0.9 for the
``duty_nbti`` parameters), and a device stressed part of the time cannot age
more than one stressed all the time, so the shift is capped at the stress
value of the same t. The cell report says which equation applied. beta is
held at 0 or above, so a recovery never removes more than the whole shift.

The closed form is checked when the profile is read against a run of the two
equations period by period over 10^6 periods, whose shift after the last
stress phase must be within 0.1 % of the closed form at the same time. The
closed form holds beta fixed over one period, and the difference shrinks as
the run grows (0.049 % after 10^5 periods and 0.010 % after 10^6 for
``duty_nbti`` at d = 0.5, and 0.077 % at d = 0.99).

4 Committed profiles
====================

The committed profiles are listed below with their shifts at ten years.
``eol_bti`` is the CI profile, ``static_nbti`` the one more profile of CI, and
``duty_nbti`` is built by ``make all``. The oxide thickness of the power-law
profiles is the equivalent oxide thickness of the kit's TT model card
(``eot = 1e-009``), and n = 0.16 is the time exponent taken for
reaction-diffusion NBTI. Every other parameter is the profile's own
assumption, as each file says, with A and Kv set for the shifts below.

===============  =========  =========  ==========  =========================
Profile          Form       PMOS (mV)  NMOS (mV)   Note
===============  =========  =========  ==========  =========================
``eol_bti``      shift      50.0       25.0
``static_nbti``  static     39.99      20.00       t = 0 values of 1.424 and
                                                   0.712 mV subtracted (3.6 %)
``duty_nbti``    duty       30.00      15.00       d = 0.5, T = 1 ns, closed
                                                   form (stress equation
                                                   38.67 and 19.33 mV)
===============  =========  =========  ==========  =========================

5 Several profiles
==================

``make PROFILES="eol_bti static_nbti duty_nbti"`` builds the fresh library
once and then one aged library per profile, each with its own derate table,
SDC, misses, reference folder (``build/reference/<corner>_<profile>/``) and
``signoff`` corner (``tt_<profile>``), so no profile overwrites another. The
profiles run as separate make targets and may run at once under ``make -j``.
Two processes of one cell may then find the same passes missing, so every
run folder carries its process id, and every cache entry and output is
written under a temporary name and renamed into place. A process killed
between the two leaves a ``.tmp`` file, which is never read and may be
deleted.

CI builds ``eol_bti`` and ``static_nbti``, and every fault build names
``eol_bti`` alone. The checks of this part are listed below.

======================  =======================================================
Check                   Method
======================  =======================================================
``check-profiles``      checksums of every output of the first profile,
                        before and after the second is built again
``check-concurrent``    two ``cravel cell`` processes of DFFHQNx1 at once on
                        a profile of their own, sharing a copy of the cache
                        and the run folder, must both simulate and write
                        equal Liberty, tables and derate tables
``tests/concurrent_``   two capacitance checks of one cell at once from an
``builds.rs``           empty cache
``profile`` unit tests  hand values of both forms, d = 0, 0.9, 0.99 and 1,
                        the cycle check just inside and past its bound, a
                        duty of 1.01 and -0.01, and missing, unit and range
                        errors
======================  =======================================================

6 Measured figures
==================

The derate spreads of the six cells per profile are listed below, from
``make all`` on commit cadca06 (8 cores, of which 2 held another build) for
five cells, and on commit 9f8854f for ICGx1_ASAP7_75t_R, whose drive value
changed there. Every cell is in all three libraries. The measured alpha
lies above 1 under every profile on two written arcs, both worst at 25 um
(``make all`` on commit 4943ff0): ICGx1 CLK->GCLK on the rise at 5 ps and
0.72 fF (1.0579, 1.0511 and 1.0442), and DFFHQNx3 CLK->QN on the rise at
5 ps and 1.44 fF (1.0239, 1.0275 and 1.0308). Each stands on the pending
list as an invariant of a written arc.

======================  ===================  ===================  ===================
Cell                    ``eol_bti``          ``static_nbti``      ``duty_nbti``
======================  ===================  ===================  ===================
DFFHQNx1_ASAP7_75t_R    1.04344 to 1.19344   1.03377 to 1.14994   1.02732 to 1.10879
DFFHQNx3_ASAP7_75t_L    1.02365 to 1.14819   1.01839 to 1.11503   1.01342 to 1.08431
SDFHx2_ASAP7_75t_R      1.02810 to 1.19367   1.02814 to 1.14983   1.02129 to 1.10889
DHLx2_ASAP7_75t_R       1.01789 to 1.33981   1.01388 to 1.26564   1.01449 to 1.19451
DLLx1_ASAP7_75t_SL      1.01773 to 1.22692   1.01395 to 1.17884   1.01028 to 1.13243
ICGx1_ASAP7_75t_R       1.02937 to 1.39718   1.02288 to 1.30650   1.01952 to 1.22176
======================  ===================  ===================  ===================

An extra profile costs only its aged passes, because every fresh pass is in
the cache. The aged passes that ``make all`` simulated for each extra profile
are listed below against the 245 passes of a brute-force aged table of one
arc with wires. DHLx2 has two arcs, which share their passes.

======================  ===============  ===============
Cell                    ``static_nbti``  ``duty_nbti``
======================  ===============  ===============
DFFHQNx1_ASAP7_75t_R    107              103
DFFHQNx3_ASAP7_75t_L    103              103
SDFHx2_ASAP7_75t_R      115              114
DHLx2_ASAP7_75t_R       122              110
DLLx1_ASAP7_75t_SL      103              103
ICGx1_ASAP7_75t_R       123              111
======================  ===============  ===============

On a tree where ``eol_bti`` was built, ``make libs PROFILE=static_nbti`` took
90 s and ``PROFILE=duty_nbti`` 72 s for the three CI cells, with 4 ngspice
jobs while another build held 2 of the 8 cores. ``make all`` with the three
profiles took 12 min 28 s on 6 cores. The cache held the passes of the CI
cells, so it simulated the fresh and ``eol_bti`` passes of DFFHQNx3, DLLx1
and SDFHx2 (285, 285 and 315 fresh, 219, 160 and 168 aged) beside the two
extra profiles of every cell. It ended in SIGNOFF PASS for the fresh library
and SIGNOFF OPEN for the aged ones, on the three ICGx1 rows alone. On commit
9f8854f, with ICGx1 written under its invariant rows, ``make all`` ends in
SIGNOFF PASS for both.

CI carries ``static_nbti`` beside ``eol_bti``. ``.ci/run`` on a clean clone of
commit cadca06, on 2 cores while ``make all`` held the other 6, took
26 min 47 s, against 21 min 11 s with ``eol_bti`` alone on commit 9f33d63.
Its stages are listed below.

==================  ===============  ===============
Stage               cadca06 (s)      9f33d63 (s)
==================  ===============  ===============
``make unit``       148              116
``make libs``       840              630
``make checks``     329              255
``make misses``     0                0
``make signoff``    290              270
``make pending``    0                0
==================  ===============  ===============
