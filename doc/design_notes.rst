.. ============================================================================
.. design_notes.rst          Design failures, their causes and the fixes
.. ============================================================================

===================
Todiv design notes
===================

Each note below records a failure met while the design was built, its
cause and the fix. Figures name the run that made them. Runs named
``signoff sim`` were made with ``signoff sim signoff/todiv.toml BENCH
--corner CORNER`` on the committed netlists, with the kit's models through
signoff's own header.

1. Simulator mode
=================

**Failure.** The first ring sizes free-ran and locked in hand-written
ngspice decks, but with signoff's start-up file the same core did not
free-run on code 4 at tt, and a base device of five 0.42 um fingers stopped
the run with "could not find a valid modelname".

**Cause.** signoff starts ngspice with ``ngbehavior=hsa``. In that mode a
multi-finger device conducts as the sum of its fingers, while the default
mode does not. The early decks ran in the default mode. A mirror deck run
in both modes showed that this gave the 50-finger tails about 60% more
current and a five-finger load about 14% more resistance than signoff sees. Separately, the pfet_01v8 bin lookup
failed for 2.1 um over 5 fingers and 4.2 um over 10, while 0.84 um over 2
and 2.15 um over 5 passed, which points at rounding at the 0.42 um edge of
a model bin.

**Fix.** Every design run since uses signoff's start-up file. The bank unit
is 0.5 um wide, and its length went from 0.15 to 0.35 um to restore the
load resistance (15 kohm a unit at tt, so 1.65 kohm on code 4).

2. Band target of the search
============================

**Failure.** With the target of 611 MHz the search picked codes whose
locking windows sat near 1.6 to 1.9 GHz, below the band.

**Cause.** The quiet ring shares each tail between the two latches of a
pair. Under the clock the reading latch takes the whole tail, so its swing
and delay double and the locked ring runs well below four times its
free-running frequency. On code 4 at tt the core free-ran at about 980 MHz
and locked from 2.0 to 3.2 GHz in the sizing runs with an ideal clock.

**Fix.** The search takes the code whose free-running frequency is nearest
925 MHz (benches/band.py). The quiet run and the neighbour fallback are
unchanged.

3. Base of the load bank
========================

b was set from the quiet sweep of all eight codes at the two corners that
bound the spread (``make sweep``). The table below gives the free-running
frequency of each code in MHz.

=======  ===  ===  ===  ====  ====  ====  ====  ====
Corner   0    1    2    3     4     5     6     7
=======  ===  ===  ===  ====  ====  ====  ====  ====
ss_hot   310  326  375  548   657   739   813   877
ff_cold  679  846  983  1105  1213  1315  1409  1502
=======  ===  ===  ===  ====  ====  ====  ====  ====

The figures come from the quiet bench at commit e0357ce, run with the
commands of ``make coverage`` (section 4). The low codes at ss_hot sit near
300 MHz because the ring saturates there, and no corner uses them.

b = 5 puts the target of 925 MHz inside the code span at both corners, with
code 7 at the top of the span at ss_hot and code 2 in use at ff_cold. The
five base units were later replaced by a poly resistor of the same
conductance at tt (section 14), and the table above is the PMOS base's.
Adjacent codes are 8 to 16% apart near the target, well inside the locking
range of the code in use (section 9). The architecture's starting value of
b = 3 steps 33% from code 0 to code 1, which is the case of section 4.

4. Coverage between the corners
===============================

With b = 3 and a locking range of 40%, a part between the corners can leave
2.3 to 2.6 GHz between two code windows, although each corner divides. The
sweep below checks the built design for that hole. It runs the quiet bench
with ss and ff models at three supplies and three temperatures, and gives
the code nearest the band target of 925 MHz at each point, its free-running
frequency and its distance from the target.

=======  =======  ========  ====  ==========  ===========
Process  vdd (V)  Temp (C)  Code  Free (MHz)  From target
=======  =======  ========  ====  ==========  ===========
ff       1.62     -40       6     951         +2.8%
ff       1.62     27        5     908         -1.8%
ff       1.62     85        5     928         +0.3%
ff       1.80     -40       3     923         -0.2%
ff       1.80     27        3     920         -0.6%
ff       1.80     85        3     916         -1.0%
ff       1.98     -40       2     983         +6.3%
ff       1.98     27        2     951         +2.8%
ff       1.98     85        2     930         +0.5%
ss       1.62     -40       7     811         -12.3%
ss       1.62     27        7     858         -7.3%
ss       1.62     85        7     877         -5.2%
ss       1.80     -40       5     939         +1.5%
ss       1.80     27        5     919         -0.7%
ss       1.80     85        5     907         -2.0%
ss       1.98     -40       3     938         +1.5%
ss       1.98     27        3     891         -3.6%
ss       1.98     85        4     952         +2.9%
=======  =======  ========  ====  ==========  ===========

The run used the commands of ``make coverage`` at commit e0357ce, split over
six copies of the tree. Every point has a code within 12.3% of the target,
and the farthest point is the ss_cold corner itself, where the band bench
divides 2.30, 2.45 and 2.60 GHz on code 7 with a wake of 10.0 ns (section
9). Code 4 at tt locks from 1.19 to 3.65 GHz, so a code within 12% of the
target holds the band with wide margin. No hole was found, and the design
needs no change for this case.

5. Node capacitance
===================

This is a choice made from the kit's corner parameters, not a failure met
in simulation, and no latch with a MIM capacitor was simulated. The MIM
capacitance per area is 11.5% above nominal at the high capacitor corner,
which the slow corners take together with the ss devices. A MIM capacitor
on each latch output would therefore slow the slow corners further and widen
the spread that the band code must cover. Each output carries an inverted
NMOS gate instead, whose capacitance follows the thin oxide. It was 5 um by
1 um on the schematic and became 1 um by 1 um once the extracted wiring
took its place (section 16).

6. Tail mirror
==============

**Failure.** A plain diode reference left the 0.15 um tails about 30% below
their mirror ratio in a mirror deck run with signoff's start-up file.

**Cause.** DIBL. The reference diode sits at 0.75 V and the ring tails near
0.35 V.

**Fix.** The vbn diode in todiv_bias is cascoded by a copy of a clock
device on vck, so its drain sits at the tail level. In the block runs made
while the bias was sized, which are not kept in the project, the balanced
ring tails carried 0.46 to 0.50 mA over the five corners.

7. Output buffer and quadrature
===============================

**Failure.** With a placeholder output buffer whose load time constant was
near 400 ps, one mismatch sample showed 6.3 degrees of quadrature error at
the outputs while latches 1 and 3 were 0.6 degrees apart.

**Cause.** The error arose between the ring and the outputs, so it came
from the output stage. A stage that slow turns resistor, capacitor and
offset mismatch into delay between I and Q.

**Fix.** The output buffer has 1.8 kohm poly loads, a 12 um input pair and
a 0.3 mA tail, and the dummies on latches 2 and 4 copy its input. The ring
alone, with a matched reference, gave a mean plus three sigma of 1.2 degrees
over 12 samples in a sizing run. The whole IP gives -2.79 and +2.74 degrees
over 30 samples (section 9).

8. Noise injection
==================

ngspice devices make no noise in a transient, and a perfectly balanced ring
would sit at its balanced point because the clock reaches every latch in
common mode. Every bench that starts the ring therefore injects a seeded
Gaussian current (trrandom, 50 ps steps, benches/loads.spice) across each
latch output pair. The size comes from a .noise run of one latch at the
quiet operating point, code 4, with half of a 0.5 mA tail. The table below
gives the noise bench as ``make noise`` runs it (``signoff sim
signoff/todiv.toml noise --corner CORNER --samples 0``) on the files of
commit 46dc156.

=======  =================  ===========================
Corner   Noise (pA/rtHz)    Current sigma at 50 ps (uA)
=======  =================  ===========================
tt       5.10               0.510
ss_hot   5.51               0.551
ff_cold  4.65               0.465
=======  =================  ===========================

The noise column is the output current noise density at 1 GHz. The
benches use 0.45 uA, under the smallest corner's figure, so that no corner
starts from more noise than its own would give. Steps of 50 ps hold the
density within 1 dB up to 5 GHz.

The benches first ran with 1.0 uA at 10 ps steps, the same density, and an
earlier draft of the latch, with 0.15 um load units, ran with 1.3 uA. The
10 ps steps nearly tripled the CPU time of every transient, so the step was
widened to 50 ps (section 10).

9. Figures of the first cut
===========================

The table below gives every row of the whole ``signoff run
signoff/todiv.toml`` at commit f8bbd91, which ended SIGNOFF OPEN with only
model_agreement open. All figures come from the schematic.

=================  ============  ==================  ======================
Row                Limit         Worst (where)       Other corners or edges
=================  ============  ==================  ======================
divide_typical     3.99 to 4.01  4.0000 (tt)
divide_corners     300 mV min    671 mV (ss_cold)    702 to 885 mV
wake               30 ns max     10.2 ns (ss_hot)    8.8 to 10.0 ns
lock_range         25% min       101.9% (tt)         1.19 to 3.65 GHz
quadrature         +/-4 deg      -2.79 / +2.74 deg
supply_pushing     12% max       11.1% (tt)
power              10 mW max     6.45 mW (tt)
powerdown_current  2 uA max      0.0044 uA (ff_hot)
small_input        300 mV min    665 mV (ss_cold)    688 to 873 mV
=================  ============  ==================  ======================

The quadrature figure is the mean minus and plus three sigma of 30 mismatch
samples. small_input is a stretch row. The band search chose code 4 at tt,
code 7 at both ss corners and code 2 at both ff corners.

Supply pushing meets its limit with less margin than the 8% target. The
quiet ring on code 4 ran at 825, 928 and 1014 MHz at 1.7, 1.8 and 1.9 V, so
the step from 1.7 to 1.8 V is the larger one (11.1% against 9.2%). The
cause of the difference between the two steps was not analysed. An LVT bank
or a poly share in the base would lower the load's supply sensitivity, and
neither was simulated.

10. Simulation time
===================

One ngspice run of the typical deck, 52.2 ns of the whole IP with its loads
at a 10 ps step, took 29.8 s of CPU time on one core of an idle machine
(``ngspice -b`` on the deck of the whole run at commit e0357ce, timed with
``/usr/bin/time``). The same deck at a 5 ps step took 41.6 s with the machine
partly loaded and gave the same ratio, wake, swing and quadrature error to
within 0.0001 degrees, so every transient runs at 10 ps.

The whole ``signoff run signoff/todiv.toml`` of section 9 took 15 min 56 s
of wall time and 102 min of CPU time on 8 cores. The run at commit e0357ce
took 17 min 29 s. The lockrange bench alone took 11 min 14 s of wall time in
an earlier ``signoff sim`` run at a 5 ps step.

**Failure, CI time on the extracted core.** The first clean-clone run of
``.ci/run`` on the extracted core, at commit cd6e333, ended SIGNOFF FAIL
after 26 min 45 s, because the locking-range search had not finished
within its 25 minute time-out.

**Cause.** The lower locking edge moved down to about 1.35 GHz, where each
trial runs for about 220 ns, and the search shares the machine with the
band, quadrature and stretch runs of the whole sign-off. Its fourth round
was still running at the time-out.

**Fix.** The search stops after three rounds of three trials per edge,
which finds each edge to about 1.3% of the centre frequency, and its
time-out is now 40 minutes. Every trial still judges 60 output periods.
The clean-clone run of ``.ci/run`` at commit b732921 (an empty HOME and a
read-only copy of the shared folder beside the clone) then took 27 min 50 s
of wall time on 8 cores: 1 min 40 s for the installs, the pytest run, the
layout, the extraction and signoff/todiv_core.toml, and 26 min 10 s for
signoff/todiv.toml. The locking-range search ran for 24 min 54 s of that,
beside the other benches, and the planted ring fault for 70 s after them. That meets the 30 minutes the specification
aims at, but it leaves about 2 minutes, not the 12 that the model bench of
the next stage needs, so the search must become cheaper before that bench
is added.

The same clean-clone run at commit daec18f, which changed only documents,
the open-item list and this time-out, took 25 min 47 s with the same
figures, and the locking-range search took 23 min of it.

**Failure, CI time with the model bench.** The clean-clone run of
``.ci/run`` at commit 97b0bed, the first with the model bench, took
30 min 36 s and ended SIGNOFF OPEN with only model_agreement open. The
spec check of signoff/todiv.toml took 27 min 33 s of it, and the machine's
load average reached 27 while the model bench ran its block benches.

**Cause.** The lockrange bench (21 trials in three rounds) and the model
bench's own search of the same edges (14 trials in two rounds) ran side by
side with the band, stretch and quadrature runs, and most of the trials
near the lower edge run for over 200 ns.

**Fix.** The lockrange bench now tries two frequencies an edge a round in
its three rounds (13 trials), which finds each edge to about 3% of the
centre frequency against the row's 25%. The model bench keeps three
trials an edge, because model_agreement needs its edges to about 1.5%.
Every trial still judges 60 output periods. The latch bench also runs its
DC and clocked decks one code a process, four at a time, which cut it from
3 min 22 s to 2 min 1 s at tt. The clean-clone run of ``.ci/run`` at
commit 35e283f then took 26 min 46 s of wall time, and the spec check of
signoff/todiv.toml 23 min 40 s of it. Every figure but the locking range
was the same as at 97b0bed. The locking range read 84.2% (1.41 to
3.46 GHz) against 86.6% before, because its lower edge is now known to
3.0% and is taken at the lowest frequency that divided.
The same clean-clone run at commit 8bba55f, which added the datasheet,
its curves and one test, took 27 min 42 s with the same figures.
A third clean-clone run, at commit 27e31d0, which only moved the trial
verdicts of the two searches into python/todiv/lock.py, took 32 min 24 s
with the same figures (spec check 28 min 48 s against 23 min 40 s and
24 min 39 s before). The CI time therefore still varies by about 5 minutes
on this machine for the same work, and it is not yet reliably under the
30 minutes aimed at. The cause of the spread was not isolated. The next
cut would be the model bench's block benches, which run for about 14
minutes under the load of the whole run before its own search can start.

**Failure, CI bound by total CPU.** The clean-clone runs of ``.ci/run``
took 26 to 32 minutes of wall time on 8 cores and 171 minutes of CPU
time, so even a perfectly packed run needed about 21 minutes.

**Cause.** The profile below was taken at commit 4358df8, one bench at one
corner at a time, with ``/usr/bin/time -v signoff sim signoff/todiv.toml
BENCH --corner CORNER --samples 0`` (user plus system time of signoff and
its ngspice children). The band run covers one input amplitude, half of the
``signoff sim`` run, which also ran the 200 mV point of small_input. The
lockrange run used three workers in place of five, which does not change
its CPU time. One quadrature sample is ``ngspice -b`` on the typical deck
of that run with the mismatch switch on (seed 7). Each fault is the
typical bench at tt on a clone with the fault's patch applied. The machine
was shared with two other design runs (load average 5 to 11), so every
time is that of a loaded machine, and repeats of the typical deck spread
from 48 to 55 s. The runs of a whole run follow the rows of
signoff/todiv.limits.toml: quadrature's 30 samples run at the typical
corner alone, because the row names no corners, band runs at five corners
for divide_corners and wake and again at 200 mV for small_input, and
divide_typical and power share one typical run. The model bench is left
out. The CI run's 171 minutes less these 110 and the few minutes of
installs, tests, layout and the core's checks leave about 55 minutes for
it, which is an estimate.

=======================================  ======  =======  ====  =========  =====
Bench                                    Corner  CPU (s)  Runs  CPU (min)  Share
=======================================  ======  =======  ====  =========  =====
band, one input amplitude                tt      292      10    48.7       44%
lockrange                                tt      1852     1     30.9       28%
quadrature, one sample                   tt      47       30    23.5       21%
pushing                                  tt      108      1     1.8        1.6%
core (signoff/todiv_core.toml)           tt      58       1     1.0        0.9%
stability                                tt      12       5     1.0        0.9%
ring_without_inversion, typical          tt      50       1     0.8        0.8%
typical                                  tt      48       1     0.8        0.7%
vbn_mirror_sized_as_tail, typical        tt      39       1     0.7        0.6%
powerdown                                ff_hot  26       1     0.4        0.4%
Total                                                           109.6
=======================================  ======  =======  ====  =========  =====

ngspice's own report (``rusage``) on the typical deck shows where the time
goes: 23257 time points for 52.2 ns, none rejected, with 2.7 Newton
iterations each. A trrandom source sets a breakpoint at every step of its
noise, and after each breakpoint ngspice restarts at a tenth of the step
and doubles it. With the four noise sources at 10 ps steps the time step
never grew past 4 ps, whatever the .tran step or the tolerances.

**Fix.** Each candidate below was tried on its own against today's files.
Candidates (a) and (b) ran as ``ngspice -b`` on the typical deck of the
profile run, edited, except where a ``signoff sim`` run is named.

=========================================  ==================================  ====
Candidate                                  CPU                                 Kept
=========================================  ==================================  ====
(a) load bias without its 14 idle devices  -9% on every whole-IP transient     no
(a) load bias from three ideal sources     -14% on every whole-IP transient    no
(b) reltol of 2e-3 in place of 1e-3        -2% of the iterations               no
(b) 20 ps .tran step, with 50 ps noise     -58% on top of the noise step       no
(c) two rounds of five trials an edge      +80% on the lockrange bench         no
(d) band bench on one worker               none                                yes
(e) noise at 50 ps steps of 0.45 uA        -55 to -64% on each bench it cuts   yes
=========================================  ==================================  ====

(a) The stripped load bias is todiv_bias with pd low and code 0 less the
power-down inverter, the off switches, the kick capacitor and the bank
drivers. It set the loads' vbn, vck and vbin to the same six digits and
left the typical figures at tt within 0.1 mV and 0.01 degrees, and the
band figures at ss_cold at 676 mV, 10.4 ns and 665 mV on code 6
(``signoff sim`` on commit dd1db3e with the copy in benches/loads.spice).
The quadrature row moved from -3.09 / +2.30 to -3.09 / +2.21 degrees over
its 30 samples in the same way, because the loads' devices then take other mismatch draws, so
it was not kept. Three ideal sources at the tt bias voltages in place of
the whole load bias raised the typical swing by 3.3 mV, because the loads'
bias lines lost their own impedance. The stripped copy saved 9% in a
paired run beside today's deck, which is the better guide on a loaded
machine, and the ideal sources about 14% in a run of their own.

(b) A reltol of 2e-3 left the time points as they were and cut the Newton
iterations by 2.2%, with the typical figures unchanged, which is too
little to loosen a tolerance for. Once the noise steps are 50 ps the .tran
step sets the time points, and a 20 ps step moved the typical quadrature
error from -0.03 to +0.21 degrees, so every transient stays at 10 ps.

(c) With ``POINTS = 5`` and ``ROUNDS = 2`` in benches/lockrange.py the
search runs 21 trials in two rounds against 13 in three, and reaches
each edge to 2.2% against 3.0%. On the 50 ps noise of (e) it read 84.2%
(1.40 to 3.43 GHz, where the three rounds read 1.41 to 3.46 GHz on the
same noise), and it took 1234 s of CPU time against 686 s for the three
rounds. The longest trial of each round sets the bench's wall time, which
fell from three trials near the lower edge to two. The search is no
longer the longest path of a whole run once (e) is in, so the extra CPU
time buys nothing, and the three rounds stay. python/todiv/lock.py is
unchanged, so the model bench searches as before.

(d) signoff hands out one of the machine's eight cores to each bench run
and keeps eight running (``-j`` defaults to the core count), and a command
bench's own workers come on top of its one. A whole run holds 50 bench
runs, in the order of its rows: typical, band at five corners, lockrange,
30 quadrature samples, pushing, powerdown, stability at five corners, the
model bench, then band at five corners again for small_input. With three
band workers, the first eight runs (typical, five band runs, lockrange and
one quadrature sample) held 22 ngspice processes, and the last six (the
model bench with up to eight workers and five band runs) 23. The band bench
now runs its three inputs one after another, so a band run is one process
and these counts fall to 12 and 13. A band run then takes about 1.5
minutes at the 50 ps noise, well inside the run. The lockrange
bench keeps a worker for each of the five trials of a round, because it
is the longest search among the first eight runs, and stability keeps the
two injection runs of a loop side by side, which take seconds. The model
bench sizes its own workers.

(e) The noise sources step every 50 ps with 0.45 uA, the same density as
1.0 uA at 10 ps (section 8). On the typical deck the time points fell from
23257 to 8357 and the CPU time by 55%. The free-running quiet ring and the
power-down current moved by more than the scatter of the noise draw: over
three seeds each, pushing read 4.41% against 4.36% and the power-down
current 0.0029 uA against 0.0032 uA. The pushing and powerdown decks
therefore keep 1.0 uA at 10 ps steps (commit 17fb91a). That keeps their
2.3 CPU-minutes a run, 1.4 more than at 50 ps, and gives today's figures
exactly. Every other
figure moves only within the scatter that the noise draw itself gives on
today's benches. The table below gives that scatter, from today's decks
(commit 4358df8) run with ngspice's seed set to 1 to 5.

====================================  ======  ======  ======  ======  ======
Figure, today's benches               Seed 1  Seed 2  Seed 3  Seed 4  Seed 5
====================================  ======  ======  ======  ======  ======
typical ratio, tt                     3.9999  4.0000  4.0001
typical quadrature error, tt (deg)    -0.04   -0.03   -0.01
wake at 2.30 GHz, tt, code 3 (ns)     9.57    9.57    9.57    9.56    7.82
wake at 2.30 GHz, ss_cold, code 6     10.45   10.88   10.89
(ns)
supply pushing, tt (%)                4.36    4.34    4.39
power-down current, ff_hot (uA)       0.0032  0.0030  0.0032
====================================  ======  ======  ======  ======  ======

The wake is the first output period from which the I phase stays within
5 degrees to the end of the run, so a draw that leaves the ring later or
earlier in its settling moves the wake by whole input periods, 0.43 ns at
2.30 GHz. With the 50 ps noise the same 2.30 GHz runs gave 10.00, 7.82 and
9.57 ns at tt and 10.89, 8.71, 9.14 and 10.88 ns at ss_cold for seeds 1 to
4, so both noise forms give the same states. The power-down figure is a
few nA against 2 uA, and the noise currents make most of it.

The table below sets the figures of the CI run at commit 35e283f against
the benches after the cuts. The band runs (``signoff sim -j 1
signoff/todiv.toml band --corner CORNER --samples 0``) and stability were
run on commit bf565b7, pushing and powerdown on commit 17fb91a, and the
typical, lockrange, quadrature (``--samples 30``) and core runs on the
files of commit 46dc156, from a scratch clone whose lockrange bench used
two workers. Later commits do not change those benches. The model bench
was not run.

=================  ======================  ======================  ==============================
Row                CI run at 35e283f       After the cuts          Note
=================  ======================  ======================  ==============================
divide_typical     3.9999                  4.0001                  draw scatter 3.9999 to 4.0001
divide_corners     676 mV                  676 mV (676.10)         ss_cold, code 6
wake               10.4 ns                 10.9 ns (10.889)        ss_cold at 2.30 GHz, where
                                                                   seeds 2 and 3 of today's deck
                                                                   read 10.88 and 10.89 ns
lock_range         84.2% (1.41 to          84.2% (1.41 to          the same 13 trial verdicts
                   3.46 GHz)               3.46 GHz)
quadrature         -3.09 / +2.30 deg       -3.10 / +2.30 deg       30 samples at tt
supply_pushing     4.36%                   4.36% (4.3568)          10 ps noise kept
power              6.44 mW                 6.44 mW (6.4380)
powerdown_current  0.0032 uA               0.0032 uA (0.0031894)   10 ps noise kept
bias_stability     60.7 deg                60.7 deg (60.745)       ss_hot, AC
small_input        665 mV                  665 mV (664.83)         ss_cold, code 6
core_divide        4.0001, 1385 mV         4.0000, 1385 mV         signoff/todiv_core.toml
=================  ======================  ======================  ==============================

At tt the band bench chose code 3 (899.92 MHz against 899.95 MHz) and read
776.08 mV against 776.11 mV, and at ss_cold code 6 (922.32 MHz against
922 MHz in the CI run). Its wake at tt read 10.00 ns against 9.57 ns, one
input period later, as for the ss_cold wake above.

The table below gives the CPU time of each bench after the cuts, from the
same runs, with the run counts of the profile above. The band time is that
of the one-worker runs, and the fault times are the typical deck's, since
the faults were not run again.

=======================================  ======  =======  ====  =========
Bench                                    Corner  CPU (s)  Runs  CPU (min)
=======================================  ======  =======  ====  =========
band, one input amplitude                tt      81       10    13.5
lockrange                                tt      686      1     11.4
quadrature, one sample                   tt      19.1     30    9.6
pushing                                  tt      112      1     1.9
stability                                ss_hot  11       5     0.9
core (signoff/todiv_core.toml)           tt      26       1     0.4
typical                                  tt      22       1     0.4
the two faults, typical                  tt      22       2     0.7
powerdown                                ff_hot  25       1     0.4
Total                                                           39.2
=======================================  ======  =======  ====  =========

The benches profiled above therefore take about 39 CPU-minutes in place of
110, a cut of 64%. The model bench also runs its quiet sweep and its
transistor trials on the harness, so it gets cheaper too, while its latch,
settle and clock-gain decks do not change. The whole CI was not run for
this table; the runs after the cuts are given below.
Without the model bench, the remaining CPU time would keep 8 cores busy for
about 5 minutes, so the spec check's wall time will be set by the model
bench, which starts as the 45th of the 50 runs, rather than by total CPU.

**Model bench.** The model bench at tt in ``make model-corners`` at commit
9a263f6 took 1736 s of CPU time and 24 min 15 s of wall time, with the
four other corners' model benches and a band-code sweep on the same 8
cores (load average 12 to 45). The latch slice's clocked decks ran at a
2 ps step before that commit. One of them took 16.7 s at 2 ps and 4.1 s at
10 ps on ``ngspice -b`` (tt, code 4), and gave the same common mode within
0.4 mV and the same clocked swing within 0.1%, so the slice now runs at
10 ps. That cut the latch bench from 202 s to 138 s of CPU time at tt
(``/usr/bin/time signoff sim signoff/todiv.toml latch --corner tt
--samples 0`` before and after, on a machine shared with other runs). The
clock bench of section 19 is not part of the model bench, so it adds
nothing to the CI.

**CI runs after the cuts.** ``.ci/run`` on a fresh clone of commit becf35a,
with CI=true, an empty HOME, no standard input and a read-only copy of the
shared folder beside the clone, exited 0 after 11 min 14 s of wall time on
8 cores with nothing else running. 206 tests passed. signoff/todiv_core.toml
ended SIGNOFF PASS. The spec check of signoff/todiv.toml took 535 s and
ended OPEN with model_agreement and the three rows of the divide-by-4/5
mode open, and both faults were caught in 25 s. The model bench started
5 min 39 s after the run began, once the other benches had left room, and
ran for 5 min 9 s. Every figure but three read as in the CI run at
35e283f within its printed digits. divide_typical read 4.0001 against
3.9999, and the quadrature error -3.10 against -3.09 degrees. The wake
read 11.4 ns at ss_hot against 10.4 ns at ss_cold. The judge takes the wake
at a rising edge of the I output, so a ring that settles one output period
later reads 1.5 to 1.7 ns more. Three noise seeds spread the ss_cold wake
from 10.45 to 10.89 ns in the runs of (e), and the ss_hot wake was not run
with other seeds.

The same run of ``.ci/run`` on a fresh clone of commit 00cc73e, which
changed only documents, the datasheet curves and the sharing of two deck
helpers in python/todiv/blocks.py and doc/model_table.py, exited 0 after
11 min 42 s with the same figures, and its spec check took 564 s. Both runs
are under the 20 minutes aimed at, with the model bench as the longest
path. A third run, on a fresh clone of commit 5047832, which also shared
the sense-pair conductance read in python/todiv/blocks.py and read the
harness noise once in python/todiv/model.py, exited 0 after 11 min 12 s
with the same figures.

11. Bench faults
================

**Quiet sweep start-up.** In a trial run with placeholder blocks the quiet
sweep read code 0 at 797 MHz, above code 1, from only two edges. The ring
was still starting inside the first 14 ns segment. The first segment is now
22 ns long, and later segments keep 12 ns.

**Unbracketed lock edge.** The locking-range search takes 0.8 and 4.4 GHz
as failing bracket ends without simulating them. An edge beyond either end
would have been printed as a measured edge. The search now fails unless a
simulated trial failed beyond each edge. In the run of section 9 the outer
trials were 1.180 and 3.661 GHz, so that result stands.

**Planted ring fault on the extracted core.** Once the whole-IP rows
simulated the extracted core, the planted fault that drops the ring
inversion changed only the schematic. The extraction no longer matched it,
signoff voided the run instead of judging it, and the faults check failed
in ``signoff run signoff/todiv.toml`` at commit da4af80. The patch now
drops the inversion in both views, as a designer who drew the link like
the matched one would. On a patched copy the two views match and the
typical bench at tt gave a ratio of 127 (``signoff sim`` on commit 8b66845
with the patch applied).

**Transistor search of the model bench at ss.** In ``make model-corners``
at commit 3de3211 the transistors did not divide at the inner end of the
upper bracket at ss_cold and ss_hot, so the search stopped and those
corners had no transistor figure. The cause was a model whose upper edge
lay more than 8% above the transistors', while the brackets were fixed at
8% either side of the model's edges. The search now moves a bracket that
does not hold its edge by its own width, up to four times
(lock.moving_search), and every corner finished at commit 9a263f6
(section 19).

**Conductance decks with one frequency point.** The first read-phase
conductance runs wrote ``ac lin 2 1e6 2e6``, which gave one row, and the
AC reader refused the file because it needs two. The runs now sweep three
points from 1 to 2 MHz and read the first.

**Clock transform refused its own record.** The first clock bench runs
failed because the record's last time, as ngspice writes it, fell a few
femtoseconds short of the span's end. The check now allows a thousandth of
an input period.


12. Latch targets
=================

The architecture sets three latch targets that no row holds: a quiet
small-signal gain of 2.0 or more on the highest code used at a slow corner,
a read-phase swing below half the bank PMOS overdrive, and switched-on bank
units under 5% of the output node's capacitance. The latch bench measures
them on a slice of the core with schematic latches (benches/latch.py). The
figures below are from the model bench runs of ``make model-corners`` at
commit 3de3211, which run the latch bench at each corner.

=======  ==================  ================  =============  =================  ===========
Corner   Quiet gain, codes   Clocked swing,    Half the bank  Bank share of      Node
         4 / 6 / 7           code 4, one side  overdrive      node, codes 4 / 7  capacitance
=======  ==================  ================  =============  =================  ===========
tt       2.94 / 2.45 / 2.25  394 mV            464 mV         3.4% / 6.2%        100.1 fF
ss_cold  3.80 / 3.24 / 3.01  430 mV            307 mV         2.9% / 5.6%        102.9 fF
ff_hot   2.37 / 1.96 / 1.80  365 mV            615 mV         3.6% / 6.5%        96.9 fF
=======  ==================  ================  =============  =================  ===========

The gain target is met: ss_cold uses code 6 (gain 3.24), ss_hot code 7.
The gain falls under 2.0 on codes 6 and 7 at ff_hot, which uses code 2
there. The swing target is met at tt and ff_hot and missed at ss_cold,
where the bank PMOS's threshold rises to 1.01 V and leaves 0.61 V of
overdrive at 1.62 V, so the on-side load leaves its triode range near the
end of each read phase. The ring divides there at every input, with the
smallest swing of any corner (divide_corners), so no change was made. The
capacitance target is met on code 4 and missed on code 7 by up to 1.5
points, as the hand estimate of the first cut said. The clocked swing is
the median peak of latch 1's differential output in a slice clocked at
2.45 GHz with 0.30 V per side on the clock gates, halved to give one side.

13. Bias loop stability
=======================

todiv_bias holds three feedback loops. The vck and vbin followers are
flipped followers. Each has a high-impedance gate node (clockgate, bingate)
and a second pole at its output, which carries the clock-line network or the
input-gate resistors of todiv_inbuf with their MIM capacitors. The cascoded
vbn diode closes through XMtail and XMcascode, and its dominant pole is on
vbn, which carries every tail gate of the core and the buffers. No other
loop in the block spans more than one node. XMref, XMpdiode, XMreplica and
XMshift are diode-connected, so their feedback stays on one node with a
single pole. Outside the block, vbin reaches vck through the input pair and
the clock-line capacitors, but nothing returns to the bias block except
through device overlap capacitance, which the AC runs include.

The stability bench (benches/stability.py) breaks each loop at the gate of
its output device (XMckout, XMbinout, XMtail) with a zero-volt source and a
current source. The loop gain comes from one voltage and one current
injection by Tian's formula. The whole IP is loaded as in the typical bench,
with pd low, code 4 and the input quiet at its 0.9 V common mode. A loop
whose gain stays under one, starts under one at 1 kHz, is still over one at
100 GHz or feeds back with positive sign at 1 kHz fails the bench, because
no margin is defined for it.

The table below gives the phase margin and the unity-gain frequency of each
loop from ``signoff sim signoff/todiv.toml stability --corner CORNER
--samples 0`` at commit 0915ab2, on the schematic. On the extracted core
the clean-clone CI run at commit b732921 gave a worst margin of 60.7
degrees (vck loop, ss_hot).

=======  ==========  ==========  ===========  ===========  ==========  ==========
Corner   vck (deg)   vck (MHz)   vbin (deg)   vbin (MHz)   vbn (deg)   vbn (MHz)
=======  ==========  ==========  ===========  ===========  ==========  ==========
tt       61.3        233         81.3         420          85.7        324
ss_cold  62.9        273         77.1         523          87.9        340
ss_hot   61.1        200         80.1         367          87.0        287
ff_cold  63.6        287         84.5         504          85.2        376
ff_hot   69.9        195         111.5        217          85.3        318
=======  ==========  ==========  ===========  ===========  ==========  ==========

Every loop meets the specification's 45 degrees at every corner, so no loop
failed and todiv_bias was not changed. The vck loop is the worst at every
corner, with 61.1 degrees at ss_hot. The vbin loop passes 90 degrees at
ff_hot, where its crossing falls to 217 MHz. By hand estimate, the
input-gate resistors in series with their MIM capacitors put a zero near
80 MHz on vbin, and its phase lead grows as the crossing approaches it.
This was not checked by a run.

The margins hold for small signals about the quiet operating point, with the
ring balanced and the clock lines still. ngspice has no periodic stability
analysis, so the loops are not linearized about the running ring. On the tt
runs, Middlebrook's double-injection formula gave every margin within 0.5
degree of Tian's, in a one-off comparison that is not kept in the project.
Each corner takes about 6 s of wall time, with two ngspice runs at a time.


14. Supply pushing
==================

**Failure.** The first cut met supply_pushing with little margin. The quiet
ring on code 4 at tt ran at 825, 928 and 1014 MHz at 1.7, 1.8 and 1.9 V,
11.1% per 100 mV against the limit of 12% and the design's own 8%.

**Cause.** The load's overdrive. In a trial run of the pushing bench in
which the base and bit 2 gates were held 1.8 V below the stepped supply
(a test netlist, not the product), so that the load's gate-source voltage
stayed at 1.8 V, the same ring ran at 925.9, 928.4 and 930.2 MHz, 0.27%
per 100 mV. Tail current, clock bias and junction capacitance together
account for that 0.27%, and the PMOS load for the rest.

The step from 1.7 to 1.8 V (11.1%) is larger than the step from 1.8 to
1.9 V (9.2%) because the load carries a fixed tail current. A triode PMOS
conducts in proportion to its overdrive less its own drop, and that drop
is the tail current over the load's conductance. As the supply falls the
conductance falls, the drop grows, and the conductance falls further, so
the frequency bends down more steeply at the low end. Fitting f in
proportion to (vdd - V0) to each step gives V0 = 0.90 V for the lower step
and 0.71 V for the upper one, both above the threshold magnitude of 0.57 V by the load's
drop.

**Attempts.** Both ran the pushing bench at tt (``signoff sim
signoff/todiv.toml pushing --corner tt --samples 0``) on a copy of the
schematic at commit c9a321c with one change.

==============================  ===========================  ========
Change                          Quiet ring, code 4 (MHz)     Pushing
==============================  ===========================  ========
none (first cut)                825.2 / 928.4 / 1013.5       11.1%
pfet_01v8_lvt for every unit    1355.7 / 1425.5 / 1484.0     4.9%
poly base, 3 kohm               950.7 / 994.2 / 1033.5       4.4%
==============================  ===========================  ========

The LVT load ran 54% fast, so it would need longer units to recentre the
band, and that would take back part of its gain. The poly base replaces
the five always-on PMOS units of each side with a 3 kohm res_high_po
(1.41 um by 13 um) and leaves the switched bank as it was. Only the bank's
share of the load now follows the supply.

**Fix.** The poly base is kept. It also narrows the corner spread, because
the poly does not follow the PMOS corner. In the whole ``signoff run
signoff/todiv.toml`` on the schematic at commit f825481 the band search
chose code 3 at tt (918 MHz), code 6 at ss_cold and ss_hot (942 and
918 MHz), code 1 at ff_cold (925 MHz) and code 2 at ff_hot (948 MHz), each
within 2.5% of the band target of 925 MHz, and code 7 is still free above
the slow corners. That run gave 4.37% of pushing, and every other row with a
bench at that commit held on the schematic, except lock_range, which was
not measured because its search ran past its 25 minutes on a machine that
ran three other jobs. Its third round had
bracketed the edges to 1.52 to 1.55 GHz and 3.79 to 3.82 GHz.

On the extracted core (section 16) the clean-clone CI run at commit b732921
gave 4.36% per 100 mV.


15. Crossed corners
===================

The locked corners pair ss devices with high resistors and capacitors and
ff devices with low ones. benches/crossed.toml (``make crossed``) crosses
them, and crosses supply with temperature, at four corners within the
specification's ranges. Each corner runs the shortest bench of every block:
the typical bench for the core and both buffers (code 4 at 2.45 GHz), the
band bench for the divide and wake rows, the powerdown bench and the
stability bench for the bias block. The sweep runs outside CI.

The table below gives the run on the extracted core, ``make crossed`` at
commit b732921, which ended SIGNOFF PASS.

==============  =======  =====  ========  ====  ==========  ======  =====  ==========  ==========
Corner          Process  vdd    Temp (C)  Code  Free (MHz)  Swing   Wake   Power-down  Margin
                                                            (mV)    (ns)   (uA)        (deg)
==============  =======  =====  ========  ====  ==========  ======  =====  ==========  ==========
ss_cold_rclow   ss       1.62   -40       3     913         566     10.4   -0.0001     54.0
ff_hot_lowv     ff       1.62   85        5     912         787     11.0   0.0028      69.8
ss_hot_highv    ss       1.98   85        3     954         703     10.4   0.0005      52.5
ff_cold_lowv    ff       1.62   -40       5     948         794     10.0   -0.0001     71.0
==============  =======  =====  ========  ====  ==========  ======  =====  ==========  ==========

The resistors and capacitors are low at the two ss corners and high at the
two ff corners. Code 4 divided 2.45 GHz by 4 at every crossing (ratio
3.9999 to 4.0000). Nothing failed, so no crossing is listed as open. At the
two cold crossings the power-down current averages slightly below zero
(-0.00009 and -0.00006 uA), which is the simulator's resolution, not a
measured leakage.

The same sweep on the schematic, before the core was drawn (commit c8eafb5,
with the configuration then named signoff/todiv_crossed.toml), also ended
SIGNOFF PASS, with the least swing 555 mV at ss_cold_rclow and the longest
wake 10.4 ns at ff_hot_lowv.

The poly base makes the band follow the resistor corner as well as the
PMOS corner. At ss_cold_rclow the band search took code 3, against code 6
at the locked ss_cold.

The bias loops have their least margin at the two ss crossings (52.5
degrees at ss_hot_highv, against 60.7 degrees at the locked ss_hot). Which
of the crossed supply, resistor and capacitor corners lowers it was not
isolated by a run. It stays 7 degrees above the limit.


16. Extraction and recentring
=============================

**Failure 1, simulation time.** With the layout key alone, signoff
simulated Magic's flat extraction of the core, in which every finger is a
device of its own (318 devices against 64 in the schematic). The typical
deck took 4 min 39 s of wall time at tt, on a machine that ran three other
simulations, against about 30 s on the schematic. That would have put the
quadrature and lockrange benches far past the CI time.

**Cause.** Every finger is evaluated as a separate BSIM4 instance.

**Fix.** layout/extract.tcl (``make extract``) flattens the drawn core and
extracts it with the same Magic settings as signoff, with ``ext2spice merge
aggressive``, which merges each device's parallel fingers into one instance
with M. The netlist keeps all of Magic's 404.6 fF of wiring capacitance.
Both configurations name it as the cell's extracted netlist, and signoff
matches it against the schematic before every simulation. A 5 ns slice of
the typical deck at tt took 25.1 s on the per-finger netlist, 5.8 s on the
merged one and 6.8 s on the schematic.

**Failure 2, quadrature.** The first whole run on the merged extraction
(``signoff run signoff/todiv.toml`` at commit da4af80) gave a quadrature
error of -6.25 and +6.14 degrees, mean minus and plus three sigma over 30
samples, against -2.19 and +2.49 degrees on the schematic.

**Cause.** Magic writes merged fingers as one instance with M, and copies
made with m share one mismatch draw. Each sense device then mismatched as
one 2 um finger, not as its 24 um.

**Fix.** layout/extract.tcl rewrites each merged device as the schematic
writes it, with its total width and areas over nf fingers, so that it
draws its mismatch once for its whole area. ``signoff sim
signoff/todiv.toml quadrature --corner tt`` at commit 8b66845 then gave
-3.09 and +2.30 degrees (mean -0.39, sigma 0.90).

**Failure 3, band.** The quiet sweep on the extracted core at commit
b412370, with the first node capacitor (5 um by 1 um), ran 25% slower than
the schematic on every code.

=======  ===  ===  ===  ===  ===  ===  ====  ====
Corner   0    1    2    3    4    5    6     7
=======  ===  ===  ===  ===  ===  ===  ====  ====
tt       508  565  625  684  742  798  852   905
ss_cold  448  484  523  564  604  644  683   721
ff_hot   578  653  730  804  876  945  1012  1077
=======  ===  ===  ===  ===  ===  ===  ====  ====

At ss_cold the band search took code 7 at 721 MHz, 22% under the band
target, and the band bench missed divide_corners and wake there (swing 0,
wake 52 ns, ``signoff sim signoff/todiv.toml band --corner ss_cold``).

**Cause.** Wiring. Each latch output carries about 26 fF of extracted
capacitance, and each output pair couples by about 8 fF, against a node of
about 100 fF on the schematic.

**Fix.** The node capacitor shrank from 5 um by 1 um to 1 um by 1 um,
which gives back about the capacitance that the wiring added. Two trial
runs with the extracted wiring and 1.5 um and 2.5 um capacitors put code 4
at tt at 932 and 869 MHz. The inverse frequency fell linearly with the
capacitor's width, so 1 um was chosen to bring ss_cold's code 7 up to the
band target.

The quiet sweep on the extracted core after the change, at commit da4af80
(``signoff sim signoff/todiv.toml quiet --corner CORNER --samples 0``),
gave the table below in MHz.

=======  ===  ===  ====  ====  ====  ====  ====  ====
Corner   0    1    2     3     4     5     6     7
=======  ===  ===  ====  ====  ====  ====  ====  ====
tt       680  752  827   900   971   1038  1104  1167
ss_cold  596  643  692   743   792   840   887   932
ff_cold  850  954  1059  1163  1261  1356  1445  1531
ff_hot   772  868  963   1055  1142  1226  1307  1384
=======  ===  ===  ====  ====  ====  ====  ====  ====

ss_cold now has code 7 0.8% above the band target, ff_cold has code 1 3%
above it with code 0 below, and code 4 at tt runs 5% above it. The band
target of 925 MHz stays.

The coverage sweep of section 4 was rerun on the extracted core with the
commands of ``make coverage`` at commit b732921, split over five copies of
the tree. The table gives the code nearest the band target at each point.

=======  =======  ========  ====  ==========  ===========
Process  vdd (V)  Temp (C)  Code  Free (MHz)  From target
=======  =======  ========  ====  ==========  ===========
ff       1.62     -40       2     900         -2.7%
ff       1.62     27        3     933         +0.8%
ff       1.62     85        3     900         -2.7%
ff       1.80     -40       2     964         +4.2%
ff       1.80     27        2     924         -0.1%
ff       1.80     85        3     962         +3.9%
ff       1.98     -40       1     921         -0.5%
ff       1.98     27        2     972         +5.1%
ff       1.98     85        2     929         +0.4%
ss       1.62     -40       6     922         -0.3%
ss       1.62     27        6     907         -1.9%
ss       1.62     85        7     937         +1.3%
ss       1.80     -40       4     917         -0.8%
ss       1.80     27        5     946         +2.2%
ss       1.80     85        5     915         -1.1%
ss       1.98     -40       3     914         -1.2%
ss       1.98     27        4     948         +2.5%
ss       1.98     85        4     909         -1.7%
=======  =======  ========  ====  ==========  ===========

Every point has a code within 5.1% of the target, against 12.3% for the
first cut on the schematic. Code 0 is never needed, and code 7 only at ss,
1.62 V and 85 C.

The quiet table above came from the extraction with merged fingers written
with M (commit da4af80), and the coverage table from the one written as nf
fingers (section 16, failure 2). The two forms differ by up to 4% in the
quiet frequency at the process corners, in opposite directions at ss and
ff, and agree at tt: at ss, 1.62 V and -40 C code 6 ran at 887 MHz with M
and 922 MHz with nf. The cause was not isolated. The rows are judged on the
nf form, which is how the schematic writes every multi-finger device.


17. Drawn core
==============

layout/todiv_core.tcl draws todiv_core from the kit's device generators in
one latch tile, placed four times as latches 1 and 2 over latches 4 and 3
around a middle band that holds the clock pairs and the tails. Each sense
pair is split into four sub-devices in ABBA order, the two clock pairs are
ABBA and drawn as exact 180 degree images of each other, and the two tails
form a cross-coupled quad (A B over B A). The load bank units of each latch
alternate p n n p, with the two poly base resistors side by side, and every
array has dummies at its ends. The inverting crossing is on the link from
latch 4 to latch 1, and the link from latch 2 to latch 3 has a matched
double crossing.

The core measures 41.65 um by 46.04 um (1917.6 um2). ``signoff run
signoff/todiv_core.toml`` at commit da4af80 ended SIGNOFF PASS. Both DRC
decks found no violation, LVS matched 64 devices and 12 ports with the 24
dummies dropped as shorted, the extraction holds 404.6 fF of wiring, and
the core bench divided by 4 at tt. The planted layout fault was caught by
LVS. In the extraction of ``make extract`` at that commit, ip and qp carry
25.53 fF each and in and qn 25.17 fF each, so the I and Q nets agree
within 0.01 fF. The nets of latches 2 and 4, which carry the crossings,
hold 31.8 to 33.5 fF.

The failures below were met while the script was written, each with its
cause and fix.

================================  ==========================================  ==========================================
Failure                           Cause                                       Fix
================================  ==========================================  ==========================================
Script stopped on a string        Procs named snap and label hid Magic's       Renamed to ongrid and pin
                                  own commands
408 via.5a errors                 0.23 um source and drain strips under        A 0.26 um by 0.32 um metal 1 landing at
                                  each via1                                    every via, stubs 0.16 um past it
met2.5 errors                     Metal 2 tracks ended flush with their        Tracks run 0.16 um past their end vias
                                  end vias
Bank output and vdd open in LVS   Track extensions stopped 0.11 um short       Every extension runs to the tile middle
                                  of the row's own track
N-tap enclosure                   Tap 0.15 um from the n-well edge, rule       Inset to 0.25 um
                                  0.18 um
Via enclosure on node caps        0.23 um gate pads                            Landings added
Metal 1 minimum area              Unused gate pads of the buffer copies,       A 0.34 um by 0.26 um patch on each
                                  0.067 um2 against 0.083 um2
licon.9 and licon.14              Band tap rail 0.065 um from the tail gate    Rail and clock rows moved
                                  contacts
Metal 1 spacing                   Clock-row stubs 0.115 um from the band       Top rail and tile edge moved
                                  rail
Via2 spacing                      Tail-drop via2 pad 0.13 um from the vss      Tail tracks moved from 0.20 to 0.22 um
                                  track                                        off the centre line
Straps open at the band taps      Strap stubs stopped 0.1 um short             Stubs extended to overlap
Generator refused a device        Two identical sub-devices dropped on the     Each device parked at its own spot, then
                                  same box                                     moved by its origin
PMOS off its diffusion            A pfet without its bottom contact sits       Offset measured and kept in the geometry
                                  0.18 um off centre                           table
Metal 1 spacing at node caps      The 1 um node capacitor left the tie         The ties follow the capacitor's width
                                  straps of the 5 um one beside its gate
================================  ==========================================  ==========================================

18. Datasheet benches
=====================

Four design benches give figures for the datasheet and gate no row. Each
was run at tt with ``signoff sim signoff/todiv.toml BENCH --corner tt
--samples 0``, by ``make figures`` at commit d558dbb. The whole-IP figures come
from the extracted core, and the gatetuned figures from the schematic core.

**Gate tuning against the bank.** The gatetuned bench runs the pushing bench
on two copies of the schematic core that differ only in the latch load. One
keeps the product bank on code 4. The other replaces each side's bank by
one PMOS of all seven units (w=3.5 l=0.35 nf=7) whose gate is held at a
fixed voltage above ground, behind 2 kohm, while vdd steps. The gate was
searched by secant to the bank's frequency at 1.8 V (0.45, 0.60, 0.3312 and
0.3280 V were tried).

===================  ==================================  ========
Load                 Quiet ring, code 4 (MHz)            Pushing
===================  ==================================  ========
bank                 1392.9 / 1455.8 / 1513.3            4.32%
gate at 0.328 V      1338.6 / 1455.2 / 1563.6            8.01%
===================  ==================================  ========

Note that the schematic core carries none of the 404.6 fF of extracted
wiring, so it runs 50% faster than the extracted core (970.7 MHz in the
pushing bench). The pushing of the bank on the schematic (4.32%) is
within 0.04 points of the extracted figure (4.36%).

**Input admittance.** The inputcap bench drives vinp and vinn with AC
sources behind 50 ohm each at the 0.9 V common mode, pd low, code 4, with
the quiet ring at its operating point. The differential admittance is
half the difference of the input currents over vinp - vinn, so its
capacitance is half that of one side in the differential mode.

===============================  ========
Figure                           Value
===============================  ========
Differential capacitance         56.9 fF
Differential resistance          2405 ohm
Common-mode capacitance, vinp    53.5 fF
Common-mode capacitance, vinn    53.4 fF
===============================  ========

**Power by block.** The blockpower bench runs the typical deck on a copy of
the top level with one supply per block (benches/todiv_split.spice). The
average over the last 10 ns is given below.

=================  ========
Block              Power
=================  ========
todiv_bias         0.706 mW
todiv_inbuf        2.640 mW
todiv_core         1.764 mW
todiv_outbuf, I    0.664 mW
todiv_outbuf, Q    0.664 mW
Total              6.438 mW
=================  ========

The total agrees with power_mw of the typical bench (6.44 mW).

**Jitter estimate.** ngspice has no periodic noise analysis and its
devices are silent in a transient, so the added jitter is an estimate. The
jitter bench runs .noise on a copy of latch 1 and the I output buffer held
at the balanced point, reading with the whole tail and loaded by the next
latch and the next stage. The output noise from 10 MHz to 100 GHz is
divided by the mean edge slope of the same node in the typical run, and
the floor assumes white jitter sampled once per output period.

================  ==========  ===========  ==========  ==============
Node              Noise rms   Edge slope   Jitter      Floor at 612.5
                                                       MHz
================  ==========  ===========  ==========  ==============
latch 1 output    1035 uV     5.21 V/ns    199 fs      -150.2 dBc/Hz
I output          1605 uV     2.33 V/ns    689 fs      -139.4 dBc/Hz
================  ==========  ===========  ==========  ==============

The I output figure is pessimistic because the buffer's small-signal gain
at the balanced point exceeds its large-signal gain through an edge. The
balanced point also holds for only part of each edge, and noise that
wanders over many periods below 10 MHz is left out.

19. Real-number model and its agreement
=======================================

model/todiv_model.sv is the four-latch ring of real-number latches
(model/todiv_latch_rn.sv), stepped by a C++ harness under Verilator
(``make model``). Each latch relaxes with a time constant tau(a) toward

    target = S(a) tanh(A(a) v / S(a)),  A(a) = A a^p,  S(a) = S a^s

where v is the previous latch's differential output, a the share of the
tail that the clock pair steers into the latch, A and S the gain and the
settled swing with the whole tail, and p and s the powers that take them
to their values at half the tail. tau(a) is tau_0 / (1 + (r - 1) a), so
the load conductance of one output (the PMOS bank and the poly base) moves
linearly with the share from its value with no tail, where a holding latch
decays with time constant tau_0, to r times that value with the whole tail
and its read current. The latch bench gives r from the loads' small-signal
conductance at 1 MHz in both states, at the same node, with a balanced
input. The share is 0.5 (1 + tanh(atanh(0.8) vk / steer_v)), with vk the
clock at the clock-pair gates: the VCO's differential amplitude times the
small-signal gain of the clock path at the input frequency. The tail
current rises after pd with the settling constant of vbn, and the ring
starts from the seeded Gaussian currents of the transistor trials across
each latch's loads, whose step and size the model reads from the harness
(0.45 uA at 50 ps steps, section 8). Each code's tau_0 is fitted so that
the model's quiet ring runs at the transistors' quiet frequency of that
code. The quiet ring is autonomous, so its frequency scales exactly with
1/tau_0. tau_0 is the only fitted parameter, and nothing is fitted to a
locking edge.

The model bench (benches/model.py) runs the latch slice, the bias
settling, the clock path's AC gain and the quiet sweep at its corner, builds each
code's parameters from them, and sweeps the model's input frequency on a
28-point grid from 0.6 to 7 GHz, then three rounds of bracket search on
each code's window. Lock is judged by the same python/todiv judge over the
same window as the lockrange bench (60 output periods after 25 ns of
acquisition). It then searches the transistors' code-4 edges with the
lockrange trials, from brackets 8% either side of the model's edges, in two
rounds of three trials an edge. A bracket whose inner end does not divide
moves inward by its own width, and one whose outer end no failing trial
has beaten moves outward, up to four times, so that a corner where the
model is far off still gets a transistor figure.

The clock bench (blocks.clock_wave, printed by the latch bench) drives the
whole IP, with the extracted core, from the VCO source behind 50 ohm a side
at 400 mV p-p, pd low and code 4, starting from the biased operating point
with the seeded latch noise. It takes the fundamental of the differential
voltage at the clock-pair gates over whole groups of four input periods
from 4 ns, so that the ring's quarter-rate kickback falls between the bins
of the transform. The next-stage loads hang on the output buffers and are
left out. Starting at 6 ns over 3 ns in place of 4 ns over 2 ns changed the
gain by 0.26% at 1.4 GHz and by under 0.03% at 0.6, 3.4 and 7 GHz, and cost
36% more CPU time. Its gain at tt is 7.4% under the AC gain at 0.6 GHz,
8.3% at 1.36 GHz, 10.3% at 3.38 GHz and 10.9% at 7 GHz (3.12 against 3.41
at 1.36 GHz, 2.45 against 2.73 at 3.38 GHz, from a run of blocks.clock_wave
and blocks.clock_gain on the model's grid at commit fc9174d, from a script
that is not kept). At 3.4 GHz it puts 0.488 V on the gates, as the
transistor trial of attempt 3 showed. The model does not use it, because
the model with it agreed less well (attempt 4a below).

**Failure, bias settling at ff_cold.** The first model-corners run at
commit d558dbb stopped at ff_cold, because the settle bench fitted an
exponential to each bias line and the fit of vck found no decay.

**Cause.** At ff_cold vck overshoots by 37 mV and rings around its final
value for about 5 ns, so its error does not fall steadily in the fitted
window. The line average used for the fit was also slow, because its grid
followed ngspice's smallest time step.

**Fix.** Each line's settling constant is its 1% time over ln 100, which
holds for a ringing line too, and the average uses a fixed grid of 50
points an output period with a running sum. ``signoff sim
signoff/todiv.toml settle --corner ff_cold --samples 0`` then gave 1.26,
1.62 and 1.19 ns for vbn, vck and vbin.

The model's time step was set by a convergence check on the tt parameters
of the latch bench, run with python/todiv/model.py from a script that is
not kept: code 4's upper edge moved from 3.662 to 3.652 and 3.647 GHz at
1, 0.5 and 0.25 ps, and the lower edge by under 0.2%, so the bench steps at
0.5 ps.

**Attempts at model_agreement.** The three attempts below differ only in
how the latch's target follows the share of the tail. Attempts 1 and 2
were run on the tt block figures of the latch bench with the model alone,
from a script that is not kept, against the edges of the lockrange bench in the CI run at commit b732921
(1.37 and 3.46 GHz). Attempt 3 is the model bench itself.

=======  ============================================  =============  =============  =====
Attempt  Latch target                                  Model edges    Transistors    Error
                                                       (GHz)          (GHz)
=======  ============================================  =============  =============  =====
1        swing in proportion to the share (s = 1),     1.369 / 3.856  1.37 / 3.46    11.5%
         gain and swing at the latch's own output
         common mode
2        attempt 1 with tau scaled by the step         1.215 / 4.573  1.37 / 3.46    32%
         response of the slice at the whole tail
         (0.72) and with none (1.11)
3        s from the settled swing at half the tail,    1.298 / 3.647  1.376 / 3.465  5.66%
         gain and swing with the whole tail at the
         latch output's mean common mode under the
         clock
=======  ============================================  =============  =============  =====

Attempt 1 matched the lower edge, but the model locked 11.5% above the
transistors' upper edge. A DC sweep of the slice showed why part of the
gap opens: at half the tail the sense pair saturates at 0.43 V, not half
of the 1.15 V that the whole tail gives, because the PMOS loads stiffen as
their current grows. A linear swing therefore gave the quiet ring too much
amplitude. Attempt 2 took the time constants of the slice's step responses
at the whole tail and at none and widened the window at both ends, so the
step response is not the time constant that sets the edges. Attempt 3
measures the swing at half the tail, and takes the gain and swing with the
whole tail at the common mode that a reading latch's input holds in the
ring (1.562 V on code 4 at tt, the mean of latch 1's outputs in the
clocked slice, against 1.308 V at its own read-phase common mode). That
lowers the gain from 5.21 to 5.09. The attempt-3 figure is from the model
bench at tt in ``make model-corners`` at commit 3de3211 (the transistor
edges to 1.5% of their centre). The lower edge is the worse one there
(-5.66%, against +5.26% at the upper edge). A first run of the same
attempt, with a 1 ps model step, gave 1.297 and 3.663 GHz against 1.375
and 3.471 GHz, also 5.66%.

The model's window was wider than the transistors' at both ends by about
the same share. Two known approximations remained: the clock path was the
small-signal AC gain at the quiet operating point, and one time constant
served both the reading and the holding latch.

**Fourth attempt.** Each change below was made on its own. Every figure at
tt is the model on the block figures of the model bench run at tt in
``make model-corners`` at commit 9a263f6 (the transistor edges 1.3678 and
3.4578 GHz of the same run, found to 1.36% of their centre), run with
python/todiv/model.py from a script that is not kept, except attempt 4d,
which ran on the block figures of a latch bench at commit fc9174d with the
model noise then at 1.0 uA in 10 ps steps, against transistor edges of
1.3694 and 3.4725 GHz. Those came from a search of the lockrange trials
to 0.3% of their centre at tt (``lock.search`` from 1.33 to 1.40 and 3.42
to 3.56 GHz, three trials an edge in two rounds, on the harness of commit
4358df8, from a script that is not kept). The large-signal clock of 4a and
4c is the clock bench's at the same corner, from a run of blocks.clock_wave
at commit fc9174d.

=======  ============================================  =============  ===============  =====
Attempt  Change                                        Model edges    Errors, lower /  Worse
                                                       (GHz)          upper            edge
=======  ============================================  =============  ===============  =====
3        none, on the same block figures               1.294 / 3.647  -5.38 / +5.47%   5.47%
4a       clock from the transient clock bench          1.320 / 3.672  -3.49 / +6.20%   6.20%
4b       load conductance of each phase, r = 0.728     1.440 / 3.293  +5.26 / -4.76%   5.26%
4c       4a and 4b together                            1.472 / 3.344  +7.63 / -3.30%   7.63%
4d       4c with the conductance at half the tail as   1.440 / 3.270  +5.14 / -5.83%   5.83%
         a third point (a parabola in the share)
4e       node conductance in place of the load's,      1.242 / 3.780  -9.16 / +9.31%   9.31%
         with the sense pair's output conductance,
         r = 1.130, AC clock
4f       4b with the node conductance at half the      1.232 / 2.810  -9.91 / -18.73%  18.73%
         tail, where the quiet ring is fitted, as a
         third point (a parabola in the share)
=======  ============================================  =============  ===============  =====

The kept model is 4b. It agrees best at tt, and the model bench of the CI
runs is this model (section 10 gives those runs). Attempt 4f was tried
last, after the corner table below showed that attempt 3 holds the lower
edge at ss and 4b the upper one. It fits the quiet ring where its sense
pairs sit near balance and add their output conductance, and lets the read
phase see the loads alone. That slowed every phase against the quiet ring
and moved both edges down, so it was not kept.

The table below gives the worse edge's error of each attempt at every
corner, on the block figures and against the transistor edges of the same
``make model-corners`` run at 9a263f6, run with python/todiv/model.py from
a script that is not kept. The large-signal clock at each corner is the
clock bench's at that corner at commit fc9174d.

=======  =========  ========  =========  =========  =========
Attempt  tt         ss_cold   ss_hot     ff_cold    ff_hot
=======  =========  ========  =========  =========  =========
3        5.47%      14.79%    11.57%     7.17%      7.31%
4a       6.20%      15.27%    12.66%     5.61%      5.27%
4b       5.26%      14.27%    15.47%     8.65%      7.61%
4c       7.63%      17.50%    20.25%     7.59%      5.57%
4e       9.31%      14.95%    12.19%     13.94%     14.00%
=======  =========  ========  =========  =========  =========

At ss_cold and ss_hot attempt 3 places the lower edge within 1.3% and the
upper edge 11.6 to 14.8% high, while 4b places the upper edge within 2.5%
and the lower edge 14.3 to 15.5% high. At the ff corners attempt 3 is 7% low at the
lower edge and within 2% at the upper, and 4b the other way round. No
attempt meets the project's goal of 5% at every corner, and the worst
corner of every attempt is ss.

The large-signal clock (4a) is 7.4 to 10.9% weaker than the AC gain over
the grid, and it raised both edges, the lower by 2.0% and the upper by
0.7%. The note of attempt 3, that a weaker clock raises both edges, holds.
It brings the lower edge in but pushes the upper one out, so on its own it
left the worse edge further out.

The load conductance (4b) falls from 590.6 uS with no tail to 526.3 uS
with half the tail and 430.2 uS with the whole tail on code 4 at tt, because
the PMOS units lose overdrive to the drop of the read current. After the fit
to the same quiet frequency the reading latch is slower and the holding one
decays faster, which pulls both edges in by about 10%. That overshot the
transistors at both edges, so the window is now narrower than theirs at
tt. With the clock of 4a as well (4c), the lower edge moved out further.

The sense pair's own output conductance is 237.1 uS on each side at the
balanced read point, which lifts the node's conductance with the whole
tail to 667.4 uS against 590.6 uS with none (r = 1.130). Taken as the
node's time constant (4e), it moves both edges the other way, by about 4%
against attempt 3, to errors of about 9%. The transistors sit between the load's and the
node's figures, so neither the loads alone nor the whole node at its
balanced point sets the time constant that the edges see. The model's
single-pole latch with a share-dependent conductance cannot tell the two
apart, which is the limit of this model's form.

The latch figures that the model reads come from the schematic slice, and
the ring is the extracted core. Magic extracts capacitance only, and the
merged extraction gives each device the schematic's width, length and
finger count, so the slice's DC and 1 MHz figures (gains, swings, the
steering voltage, the tail current and the load conductances) are the
extracted devices' own. The one dynamic figure that the slice gives is the
clocked common mode of the latch outputs at 2.45 GHz, which sets the input
common mode of the read-phase gain. In the extracted IP at 2.45 GHz the
ring's latch outputs held 1.571 V (latch 1) and 1.574 V (latch 2) in the
mean, against 1.562 V in the slice, from a 20 ns run of the clock bench's
deck with the latch outputs saved at commit fc9174d (a script that is not
kept). Attempt 3 moved that common mode by 254 mV and the gain by 2.3%, so
the 9 to 12 mV difference is worth about 0.1% of gain, which is not
measurable in the edges. The clock bench and the quiet sweep run on the
extracted IP. The latch noise current comes from the latch .noise run of
the schematic, and the transistor trials and the model inject the same.

``make model-corners`` at commit 9a263f6 ran as five ``signoff sim
signoff/todiv.toml model --corner CORNER --samples 0``, one a clone, side
by side, and doc/model_table.py then wrote doc/model_windows.rst from their
five records, as the target does. Every corner finished. At tt the
brackets held both edges (14 trials). At the four other corners one
bracket's outer end was never beaten, so it moved outward once, and the
search took 26 trials. The runs took 24 to 33 minutes of wall time and
29 to 52 minutes of CPU time each, five at once with other work on 8 cores.
The model bench in the CI run at becf35a gave the same figures at tt as the
tt run here.

model_agreement stays in signoff/pending as unmet, with the figure of the
CI run and these four attempts.

20. Planted fault of the model
==============================

The fault that moves the model is a slip in todiv_bias: XMpvbn, the PMOS
that feeds the vbn diode, copied at the size of XMtail below it (12
fingers of 1 um in place of 4 um). Every tail mirrored from vbn follows
the diode down, so the latch gain, its swing and the quiet frequency all
fall, and the model's code-4 window moves with them. The model and the
transistors move together, so the fault is aimed at divide_typical
(tests/faults/vbn_mirror_sized_as_tail.patch). The slips below were tried
first with ``signoff sim signoff/todiv.toml typical --corner tt --samples
0`` (and the pushing and quiet benches) on patched copies of commit
31a42e3.

=====================================  =======  ==========  =============  ===========
Slip                                   Ratio    Power       Quiet code 4   Caught
=====================================  =======  ==========  =============  ===========
none                                   3.9999   6.44 mW     970.6 MHz      (no fault)
bank bit 2 sized as 2 units            3.9999   6.41 mW     837.2 MHz      no
bank bit 2 gates on the band2 pin      3.9999   6.34 mW     not run        no
core tails on vbin in place of vbn     3.5124   9.59 mW     875.8 MHz      yes
XMpvbn sized as XMtail                 127.4    2.81 mW     781.1 MHz      yes, chosen
=====================================  =======  ==========  =============  ===========

Bank bit 2 sized as 2 units moved code 4 to 837 MHz, level with code 2,
and the code still divides 2.45 GHz, because its window spans about 85%
of its centre. Its patch is kept in tests/faults/tried/ as the record of
that try, and it is no [[fault]] entry. With bit 2's gates on the band2
pin, code 4 keeps only the base load of code 0, which also divides 2.45
GHz. The vbin slip was caught but not chosen, because it is a top-level
wiring slip that the latch and bias benches, which set the model's
parameters, would not see. With the chosen slip the mirror's diode takes
39 uA in place of 118 uA, vbn falls from 0.816 to 0.736 V, the input
buffer tail from 1.45 to 0.49 mA, and the ring no longer regenerates
under the clock (8 mV p-p at the latch outputs), so the ratio is 127.
Codes 5 to 7 no longer free-run.

21. Band code in the SoC
========================

The codes bench (benches/codes.py) gives the figures of the procedure for
choosing the band code in the SoC (datasheet, section 5.1). It runs the
quiet sweep, then every code at 2.30, 2.45 and 2.60 GHz with 400 and with
200 mV p-p in the band search's 52.2 ns runs from pd release, two ngspice
runs at a time, and writes a record of every run. The band bench and the
codes bench judge their runs with the same functions (python/todiv/band.py).
A code that fails in these runs did not divide in the last eight output
periods of the run, as the divide rows judge it, and it may still lock
later.

``make codes`` at commit 2f235cd ran the bench at the five corners one after
another in one clone and wrote doc/code_table.rst. It took 1 h 41 min 28 s
of wall time and 201 min of CPU time on 8 cores shared with other work (load
average 7 to 12). The table below gives each corner's wall time and the
codes that divided all three inputs.

=======  ===========  ==================  ==================
Corner   Wall time    Whole band, 400 mV  Whole band, 200 mV
=======  ===========  ==================  ==================
tt       20 min 32 s  0 to 7              0 to 5
ss_cold  20 min 26 s  1 to 7              0 to 7
ss_hot   19 min 52 s  2 to 7              1 to 7
ff_cold  19 min 23 s  0 to 6              0 to 4
ff_hot   21 min 14 s  0 to 5              0 to 2
=======  ===========  ==================  ==================

The run predates the noise injection at 50 ps steps (section 10), so its
runs injected 1.0 uA at 10 ps steps. It was not repeated after that change.
The tt time includes the layout and extraction of the target (about 15 s).
The bench's time-out of 40 minutes is about twice a corner's time under
that load. At ss_cold and ss_hot code 0 fails 2.60 GHz with 400 mV, while
at ss_cold it divides with 200 mV, so a larger input narrows the top of the
lowest codes' windows there. The cause was not analysed.

The bench was checked against the band bench at tt. ``signoff sim
signoff/todiv.toml band --corner tt --samples 0`` at commit 4358df8, before
the division moved into python/todiv/band.py, chose code 3 at 899.95 MHz,
and its notes for code 3 gave the same wakes and swings as the codes
bench's record at both amplitudes (9.57, 9.39 and 9.24 ns and 786, 781 and
776 mV at 400 mV, 8.67, 8.97 and 8.84 ns at 200 mV). The same command at
commit 2f235cd printed the same notes, byte for byte. The codes that the
procedure picks at the five corners are the band search's codes in the CI
run at 35e283f, with the same worst swing (676 mV) and wake (10.4 ns) at
ss_cold.

**Failure, band runs side by side.** The first band run of that check
started two quiet sweeps at once and would have gone on to six division
runs at once, on a machine shared with other work.

**Cause.** ``signoff sim`` runs every variant of a bench's rows side by
side. The band bench feeds divide_corners and wake at 400 mV and the
small_input stretch row at 200 mV, and each variant's search starts its
three division runs at once.

**Fix.** The run was stopped during its quiet sweeps. Both band runs of the
check were made with simulate_all limited to one run at a time in an
uncommitted copy, so two ngspice runs went at once. The decks and the judge
are unchanged by that limit.

**Failure, notes of the corners.** The notes of every division run at tt,
ss_cold, ss_hot and ff_cold were lost in the run at 2f235cd. Only their
records were kept.

**Cause.** ``signoff sim`` keeps one run folder for a bench and empties it
when the next corner starts.

**Fix.** ``make codes`` now copies each corner's notes to
build/codes/CORNER.notes beside its record. Every figure of the datasheet
comes from the records.

22. Divide-by-4/5 stage
=======================

The stage (spice/todiv_dual.spice) sits behind the two output buffers and
turns the four phases P0 = I, P1 = Q, P2 = -I and P3 = -Q into one output,
outd. A current-tree multiplexer passes the selected phase Pk to the output
buffer, and a second tree passes Pk+1, the look-ahead phase, which clocks a
two-bit Gray state register. An advance moves both selections by one phase
on the rising edge of Pk+1, while Pk is still high, so the output stays high
one input period longer and that period lasts five input periods. The
request is mc exclusive-ORed with the parity of the state and sampled while
the output is low. The move flips the parity, so it clears its own request,
and the second rising edge of the look-ahead phase one input period later
finds the register's inputs at hold.

Every gate is CML at one logic level, high at vdd and low about 0.5 V below
it, and the select and clock pairs are stacked under the data pairs at that
same level, where they work as triode switches. This leaves the tails 0.4 V
or more at 1.62 V. The tails mirror a diode of the stage's own, fed from vbn
through an 8-unit copy that den switches, so that den moves no charge on
vbn while the ring runs.

The sizing runs below were made on copies of the netlist in a scratch
configuration under build/, with the dual deck's whole IP at 2.6 GHz and
each corner's band code (tt 3, ss_cold 6, ss_hot 7, ff_cold 1, ff_hot 2),
first with mc held high and then with the modulus bench's counter. None of
the copies was kept. The figures of the stage as built are those of the CI
run below.

**Failure, the tail bias at ss_cold.** The first cut passed vbn to the
stage's tail gates through an NMOS switch. At ss_cold the stage's current
crept up for 40 ns after pd release and its periods wandered from 4.7 to 6.0
input periods.

**Cause.** vbn sits at 0.87 V at ss_cold, where the switch's gate overdrive
at 1.62 V leaves it in weak inversion, so the 0.4 pF of tail gates charged
through subthreshold current. A transmission gate did not help, because the
PMOS body at vdd raises its threshold by the same amount.

**Fix.** The stage mirrors vbn into a diode of its own, through an 8-unit
copy whose source den switches to ground, and its tail bias now settles
within 9 ns of pd release at ss_cold.

**Failure, half the current at ss_cold.** With that diode the stage's swings
at ss_cold were about 0.2 V in place of 0.5 V, the off select switches
conducted, and the state register advanced twice, so mc held high divided
by six.

**Cause.** The diode and the tails were 0.15 um long. The diode sits at a
drain voltage of 0.83 V and the tails at 0.4 V, so drain-induced barrier
lowering set the diode 48 mV under vbn, and at the 0.13 V overdrive of
ss_cold that halved the tail current.

**Fix.** The diode, every tail and the reset devices of the stage are
0.5 um long, which makes the mirror insensitive to the drain voltage.

**Failure, alternating periods.** With mc held high the periods alternated
between 4.94 and 5.06 input periods at tt, which the judge's 0.5% rejects.

**Cause.** The selected phase passed the output multiplexer 71 ps after its
crossing from an I leaf and 94 ps from a Q leaf. The off select switches of
the tree leaked, because their gates sat 0.5 V under vdd while the tree's
nodes fell to about 1 V under vdd at a phase crossing. In a Gray-coded tree
the leak to the next phase and to the previous phase change places from one
state to the next, so the leak's share of the other phase moved every
second edge.

**Fix.** The state latches carry twice the tail of the other gates with a
larger load, so that they steer the trees with 0.6 to 0.7 V. The
multiplexers' data pairs are low-threshold devices at a low current density
(4 um at 8 or 16 units), which lifts the tree's nodes by about 0.2 V, and
the output multiplexer runs at 8 units. The periods then read 5.00 within
0.01 at every corner with mc held high.

**Failure, the slave latches in hold at ss_hot.** At ss_hot a slave latch
of the state followed its master while the look-ahead phase was low, and the
stage divided by six.

**Cause.** The look-ahead multiplexer, at 8 units, gave the clock pairs
0.29 V, which left the off clock switch of a latch in hold conducting.

**Fix.** The look-ahead multiplexer runs at 16 units, which gives the clock
pairs 0.48 V at ss_hot. The slave latch's clock-to-output delay is then
about 100 ps at tt in place of the 30 to 80 ps that the leaking latch had
seemed to give.

**Failure, power in the divide-by-4 mode.** With the first reset, a switch
on each latch output gated by an inverter of the reset timer, the typical
bench read 9.73 mW with den low, against 6.44 mW without the stage.

**Cause.** The timer is held at ground while den is low, so the reset was
asserted, and each of the five reset switches drew its load's current from
vdd to ground.

**Fix.** den and pd gate the reset line in a three-input NOR, so the reset
acts only while the stage is enabled. The typical bench then read
6.4384 mW with den low and the power-down current 0.0046 uA at ff_hot.

**Failure, history in the period.** Under the counter, the first stretched
period after a run of unstretched ones read 4.961 input periods at tt and
2.6 GHz, and the stage's output delay crept by 25 ps over 10 ns in a held
state.

**Cause.** The next stage's input is AC-coupled through 1 pF and biased
through 2 kohm, so its baseline follows the duty cycle of outd, which
changes from 50% to 60% whenever a period stretches. The baseline current
flows through the output's 1.8 kohm loads and moves the crossing. With the
same stage loaded by 100 fF per side the periods read 4.000 and 5.00 within
0.004.

**Fix.** The output buffer drives 0.6 mA into 0.46 kohm loads, a quarter of
todiv_outbuf's, with a 12 um pair, so that less charge reaches the output
multiplexer. The worst period then read within 0.26% at ss_hot.

**Failure, the first planted fault.** The state register
clocked from the output multiplexer in place of the look-ahead multiplexer
still divided by five with mc held high (ratio 5.0001 at tt, periods of
4.98 and 5.02), so dual_typical does not catch it.

**Fix.** The planted fault is the request's exclusive OR fed with bit b in
place of bit a (tests/faults/dual_request_xor_on_bit_b.patch), with which
mc held high divides by 4.0001, and the first candidate is kept in
tests/faults/tried/.

**Failure, the reset before the tails.** The first reset was released by an
RC delay of about 7 ns from den or pd. The modulus bench of the CI-time
run at commit 1a2b660 printed its release 4.6 to 6.1 ns before the tails
reached 90% of their bias after pd release, and about 1 ns before in the
runs where den rises after lock.

**Cause.** After pd falls, vbn settles in about 5 ns, and the stage's
diode then charges about 1 pF of tail gates from an 80 uA copy, so the
tails were up 12 to 13 ns after pd release, after the fixed delay.

**Fix.** A PMOS copy of the stage's bias current, an eighth of it, charges
the 0.2 pF timing node, so the delay starts when the tails start and scales
with their current. The reset is now released 4.2 to 8.0 ns after the
tails are up (CI run) and about 15 to 21 ns after pd release, and the
stage divides from its first judged period at 30 ns.

22.1. Whole-IP run time
-----------------------

Before any bench of the stage was written, the typical deck of
``signoff sim signoff/todiv.toml typical --corner tt`` was run by
``ngspice -b`` with and without the stage, its third next-stage load and
its noise sources, on an idle machine. The table below gives ngspice's own
count and the CPU time of each run (``/usr/bin/time``).

==========================  ==========  =========  ==========  ===========
Deck                        Equations   Points     Iterations  CPU (s)
==========================  ==========  =========  ==========  ===========
Without the stage           861         8357       24328       14.75
With the stage and load     1569        8357       24332       37.18
==========================  ==========  =========  ==========  ===========

The stage nearly doubles the circuit's equations and its BSIM devices,
while the time points stay the same, so every whole-IP run costs about 2.5
times as much, against the 1.4 to 1.6 times estimated before.

**Failure, CI time with the stage.** ``.ci/run`` in this tree at commit
23e07dd, the first with every bench of the stage, exited after 36 min 47 s
and 265 minutes of CPU time on 8 cores. It also failed its planted stage
fault, because the faulty stage stopped toggling and the dual bench's post
script then printed no ratio.

**Cause.** Every whole-IP transient carries the stage, and the load
average reached 25 while the model bench, the modulus bench at five
corners and the band runs of small_input overlapped.

**Fix.** Each candidate was tried on the typical deck, three runs each in
turn on one machine whose speed varied by about 30% over the session, so
the table gives the least CPU time of each.

=============================================  ========  ================  ====
Candidate                                      CPU (s)   Time points       Kept
=============================================  ========  ================  ====
Today's deck                                   41.7      8357
KLU in place of Sparse 1.3                     37.9      8357              yes
KLU, and noise at 100 ps steps of 0.32 uA      27.6      6794              yes
ngspice's device bypass                        43.4      8357              no
=============================================  ========  ================  ====

KLU gave the same ratio, quadrature error, swing, wake and power on the
typical deck to the printed digits. It is set in every transient and AC
deck, and not in the noise and jitter decks, whose .noise runs it breaks.
The noise at 100 ps steps of 0.32 uA has the density of 0.45 uA at 50 ps
(section 8), and 0.32 uA is the smallest corner's figure at 100 ps rounded
down. The pushing and power-down decks now take the harness's noise in
place of 10 ps steps of 1.0 uA. The modulus bench runs its three runs one
after another, and the dual bench prints its ratio from every edge of outd
where the output cannot be judged, so a stuck stage fails dual_typical. The
same ``.ci/run`` at commit 1a2b660 then exited after 22 min 7 s and 158
minutes of CPU time, with every row as before and the three faults caught.
The clean-clone run below gives the time of the stage as built.

22.2. Figures of the stage
--------------------------

``.ci/run`` on a fresh clone of commit 16e9274, with CI=true, an empty HOME,
no standard input and a read-only copy of the shared folder beside it,
exited 0 after 27 min 46 s of wall time and 195 minutes of CPU time on 8
cores. The table below gives the stage's figures at every corner from its
modulus bench, at 2.60 GHz for the move and the clear.

=======  ====  ==========  ========  =========  ==================
Corner   Code  outd swing  Move (T)  Clear (T)  Reset after tails
=======  ====  ==========  ========  =========  ==================
tt       3     558 mV      0.463     0.608      5.9 ns
ss_cold  6     437 mV      0.518     0.700      8.0 ns
ss_hot   7     526 mV      0.561     0.764      7.8 ns
ff_cold  1     601 mV      0.366     0.481      4.2 ns
ff_hot   2     653 mV      0.416     0.538      5.4 ns
=======  ====  ==========  ========  =========  ==================

The move meets 0.7 T at every corner and misses its 0.5 T target at ss_cold
by 0.018 T. The clear meets its 0.8 T target at ss_cold, and reads 0.764 T at
ss_hot, the slowest corner of the stage. outd's swing misses the 450 mV
target at ss_cold (437 mV) and meets the 300 mV of dual_corners.

The table below sets the rows of the divide-by-4 mode in this run against
the CI run at becf35a, before the stage. Every row is still met. The
quadrature error moved by about 0.2 deg with the stage's load on the I and
Q pairs and the new noise steps, and the power-down current by 1.3 nA with
the stage's leakage.

=================  ======================  ======================
Row                CI run at becf35a       CI run at 16e9274
=================  ======================  ======================
divide_typical     4.0001                  4.0000
divide_corners     676 mV (ss_cold)        664 mV (ss_cold)
wake               11.4 ns (ss_hot)        11.3 ns (ss_hot)
lock_range         84.2%                   84.2%
quadrature         -3.10 / +2.30 deg       -3.29 / +2.42 deg
supply_pushing     4.36%                   4.38%
power              6.44 mW                 6.44 mW
powerdown_current  0.0032 uA               0.0045 uA
bias_stability     60.7 deg                60.8 deg
model_agreement    5.26%                   4.76% (error, see below)
small_input        665 mV                  654 mV
=================  ======================  ======================

model_agreement's figure fell under 5% because the transistors' lower edge
moved from 1.368 to 1.382 GHz with the stage present, while the model's
edges did not move. The locked limits mark the row out of reach with its
records as text, and signoff reads each record as a file name, so it
reports the row as an error. The row stays in signoff/pending.

The same clean-clone run at commit 666c609, which changed only comments of
the stage, the datasheet and notes, two helpers of the benches and eight
tests, exited 0 after 25 min 24 s and 183 minutes of CPU time with 240
tests passed and the same figures to their printed digits (dual_corners
436.97 against 437.11 mV). A third, at commit 32760a7, in which a stuck
reset or an output that cannot be judged fails a modulus run rather than
the bench, exited 0 after 24 min 51 s and 178 minutes of CPU time with the
same figures.

The run at 16e9274 took 5 min 39 s longer than ``.ci/run`` at commit 1a2b660 in this
tree (22 min 7 s), with the same benches but for the reset and the tests,
on a machine whose speed varied by about 30% over the session. Its 195
minutes of CPU time are about twice the 100 that keep a 2-core machine
inside CI's two hours with room to spare, so a 2-core run would take about
100 minutes. That was not run.

22.3. Runs outside CI
---------------------

``make dual-figures`` at commit 75868a9 ran the benches below at tt.

The dual bench over the 30 mismatch samples printed the worst difference
of any judged period from its command in each run. It read 14.9 ps on
average with a sigma of 6.6 ps and a worst of 26.7 ps, and 23 of the 30
runs held a period outside the judge's 0.5% (10.2 ps at 2.45 GHz), against
a budget of 3 ps at three sigma. Every run's ratio over its
judged periods lay between 4.9922 and 5.0059. The worst difference
correlates weakly with the run's quadrature error (coefficient 0.15), so
the phase paths of the stage, not the ring's quadrature, set it. The
multiplexer pairs are 4 by 0.15 um, and the off select switches still
conduct slightly, so their mismatch moves the leak that each phase adds to
the output. The supply power over the same samples ranged from 8.83 to
10.07 mW (sigma 0.33 mW) against 9.40 mW without mismatch, so about one
part in 30 would exceed 10 mW in the 4/5 mode. Neither spread is judged by
a locked row. The period spread stands in signoff/pending.

The quadrature bench with den high (the dual deck, mc held high) over the
same 30 samples read -3.34 / +2.46 deg, mean minus and plus three sigma,
against -3.35 / +2.42 deg with den low in the CI run.

The dualcap bench, the stage alone at its balanced operating point with an
AC drive on the I pair at 612.5 MHz, read 7.0 fF differential with den
high and 5.7 fF with den low, under the budget of 20 fF.

The mctiming bench ran the modulus bench's counter at 2.60 GHz from pd
release with its state machine's delay set to 0.05, 0.2, 0.6, 1.0, 1.2, 1.3
and 1.4 ns, and judged every period from 30 ns, with the stage on its
schematic, before it was drawn. Every delay up to 1.2 ns divided at tt and
ss_cold, and up to 1.3 ns at ff_hot. 1.3 ns failed at tt and ss_cold and
1.4 ns at every corner, with two wrong periods each. This window does not
hold for the drawn stage (section 23.5).

23. Power cut and drawn blocks
==============================

The whole IP drew 6.44 mW at tt in the divide-by-4 mode (blockpower bench):
input buffer 2.64 mW, core 1.76 mW, output buffers 1.33 mW and bias
0.71 mW. The aim was 5.0 mW or less, with every row still met at every
corner and enough clock at the clock-pair gates at 2.6 GHz. The levers
were the input buffer's 1.5 mA tail and the bias block's 390 uA.

23.1. Attempts
--------------

Each attempt below was a copy of spice/todiv_inbuf.spice or
spice/todiv_bias.spice in a scratch configuration under build/, run on the
schematics of both blocks with the drawn core, in the tree of commit
0e1594a. The clock is the fundamental
per side at the clock-pair gates at 2.6 GHz from a 400 mV p-p input, taken
as python/todiv/blocks.py's clock_wave takes it. None of the copies is kept.

The input buffer first, with the bias block unchanged. The table gives the
tail, the pair, the loads and the clock at tt.

=======  =========  =========  ===============  ==========  =========
Attempt  Tail       Pair       Loads            Clock (mV)  IP (mW)
=======  =========  =========  ===============  ==========  =========
as was   176 units  60 um      1 kohm (3 x 8)   271.7       6.44
A        88 units   30 um      2 kohm (3 x 16)  206.9       5.08
B        88 units   40 um      2 kohm (3 x 16)  208.1
C        100 units  34 um      1.8 kohm         220.3
D        88 units   30 um      2 kohm (1.41)    212.9
E        88 units   24 um      2 kohm (1.41)    208.7
F        88 units   30 um      2 kohm (1.41)    201.0
G        100 units  30 um      1.8 kohm (1.41)  225.0
=======  =========  =========  ===============  ==========  =========

Above about 1.5 GHz the drain node is past its pole, where the clock
follows gm over the node's capacitance. Halving the tail halves gm, while
the 40 fF of clock-pair gates behind each line stay, so the clock falls
by about a fifth whatever the pair's width or the loads. Narrow 1.41 um
loads (D) gained 3%, and smaller line capacitors (F) lost more in the
divider than they saved on the drain (F is D with 0.13 pF line
capacitors).

The bias block came next, on top of D. Attempt H removed one of the two
sense devices and halved the PMOS diode (100 to 50 uA in the mirror), with
the kick capacitor cut to 0.09 pF to keep its share of the gate, and cut
the vbn diode from 12 to 8 units (120 to 80 uA). That took the bias block
from 0.706 to 0.548 mW and the IP to 4.925 mW. The band bench met
divide_corners and wake at every corner, and small_input at every corner
but ss_hot. The table gives the clock of the attempts that followed, with
the small_input run of the band bench at ss_hot.

=========================================  ========  ==========  ============================
Attempt                                    IP (mW)   Clock,      small_input, ss_hot
                                                     ss_hot
=========================================  ========  ==========  ============================
H, D with the bias cut                     4.925     203.5 mV    missed, code 6 fails 2.30 GHz
J, G with the bias cut                     5.092     215.2 mV    met, 680 mV on code 6
K, 110 units, 34 um, 1.6 kohm, bias cut              (not run)   met, 678 mV on code 6
H with its first drawn input buffer                  (not run)   missed, codes 7 and 6 fail
L, H with 4.7 kohm line resistors                    222.8 mV
M, H with 9.4 kohm line resistors                    229.2 mV
F1, L with the bias as it was              5.096                 met, 656 mV on code 7
F2, F1 with a 50 uA vbin sink              4.958
=========================================  ========  ==========  ============================

**Failure, the small input at ss_hot.** H missed small_input at ss_hot,
and its drawn input buffer lost about a fifth of the clock again, so that
codes 7 and 6 both failed.

**Cause.** At 200 mV p-p the clock per side is about half the figures
above, and at ss_hot the ring's locking window on one code no longer spans
2.30 to 2.60 GHz below about 105 mV. The clock lines' 2 kohm bias
resistors to vck also shunted the lines at 2.6 GHz, where each line's
40 fF is 1.5 kohm.

**Fix.** The line resistors are 4.7 kohm (L), which gains 9.5% of clock
for no current. The lines then settle with a time constant of 1.4 ns, and
the wake at ss_hot moved from 11.4 to 13.1 ns.

**Failure, the bias block's settling once drawn.** The first drawing of
the cut bias block (H) met DRC and LVS, but its row, the time from pd
release until a 10-unit copy of the ring tail carries its final current
within 5%, read 9.48 ns at ss_cold and 8.08 ns at ss_hot against the 8 ns
of the wake budget.

**Cause.** Halving the mirror's current slowed the PMOS diode's gate, and
the drawing's wiring on pmirror (39 fF) and enable (13 fF) added 1.9 ns.
A wider power-down inverter and a 0.12 pF kick capacitor on the same
extraction gained only 0.6 ns (9.24, 9.32 and 9.06 ns, and 8.84 ns with
a 0.18 pF capacitor). On the schematic at ss_cold the cut block settled in
7.56 ns, 6.9 ns with the vbn diode at 120 uA again, 6.88 ns with 100 uA
in the mirror again, and 5.9 ns as it was.

**Fix.** The mirror and the vbn diode keep their currents (F1), and the
vbin follower's sink is cut from 100 to 50 uA instead (F2), which still
keeps XMbin out of triode at ff_hot (the band bench woke in 8.7 ns there
and met small_input). The redrawn block keeps pmirror, enable, vbn and pd
short and settles in 7.04 ns at ss_cold.

F2 is the design kept: the input buffer at 0.75 mA with 2 kohm loads and
4.7 kohm line resistors, and the bias block as it was but for the vbin
sink. On the schematics it drew 4.958 mW at tt (bias 0.613, input buffer
1.282, core 1.740, output buffers 1.323 mW).

23.2. Drawn blocks
------------------

Every block is drawn by one Magic Tcl script from the kit's device
generators (layout/todiv_inbuf.tcl, todiv_outbuf.tcl, todiv_bias.tcl and
todiv_dual.tcl beside the core's), and each has a configuration of its own
with one row on the block alone (signoff/todiv_inbuf.toml and so on).
`make extract` writes each block's netlist in the form the core's takes,
and the whole IP simulates all five from those netlists. The figures of
the failures below come from each block's own configuration and from
scratch copies of signoff/todiv.toml, run on the drawings of the time,
which were replaced by those of commits 0d469c2 (bias block, output
buffer), 76e783e (input buffer) and 147d877 (4/5 stage).

**Failure, the output buffer's loads.** The kit's poly resistor generators
come in fixed widths (0.35 to 5.73 um), and the loads are 2 um wide. The
stage's output loads are 8 um wide, which the generator clamps to 5.73 um.

**Fix.** The 1.41 um generator draws 2 um once its w and wmax are set to
2, and the stage's loads are drawn with wmax set to 8. Magic extracts both
at their schematic sizes.

**Failure, the stage's operating point.** The whole IP with the first
drawn stage stopped on a singular matrix.

**Cause.** The harness's seeded noise sources and the benches' probes reach
inner nets of the stage (map, ap, rst and others), which had no names in
the extraction and so floated in the deck.

**Fix.** Every inner net of the stage that a bench reaches is labelled in
the top cell, and so is every named inner net of the bias block and of the
input buffer.

**Failure, the stability bench on the drawn bias block.** The bench breaks
each loop at the gate of XMckout, XMbinout and XMtail, names that an
extraction does not keep.

**Fix.** In an extraction the bench takes the device whose gate is on the
loop's net (clockgate, bingate, vbn) and whose drain or source is on its
output (vck, vbin, tailreplica), and fails where none or more than one
matches. The bias block labels those nets.

**Failure, DRC of the narrowed input pair.** Narrowing the pair's metal 2
tracks to 0.14 um left via1 without its metal 2 enclosure (62 errors in
KLayout's deck, 732 in Magic's rules).

**Fix.** The via procedure draws its own 0.32 by 0.26 um metal 2 pad.

**Failure, the output buffer's bench.** A 12 ns run read 679 mV at ss_cold
against 675 mV at 30 ns, because the next stage's 1 pF input coupling was
still settling.

**Fix.** The bench runs 20 ns, which reads 676 mV.

**Failure, the output buffer's pair halves.** Each side of the buffer's
pair has 6 fingers in two halves of 3, and with an odd finger count each
half ends in a drain, so the A and B halves could not share their end
contacts.

**Fix.** The halves sit 0.62 um apart on separate diffusions, and each side
keeps four drain columns, so both drains carry 1.98 um2.

**Failure, the output buffer's tail line.** In the first drawing the tail
line on metal 3 crossed the outp drain track and not outn (3.26 against
3.21 fF to the tail).

**Fix.** The line runs past the outn track as well, and the two outputs
carry 7.43 and 7.42 fF in all.

**Failure, the input buffer's clock once drawn.** The first drawing of the
input buffer put 204.6 mV per side on the clock-pair gates at tt against
251.8 mV from its schematic in the same bench, 19% less.

**Cause.** Deleting groups of extracted capacitors showed drain coupling
to the tail, vss and the gates (mostly finger to finger in the pair) cost
about 12%, gate wiring 5% and the clock lines to substrate 4%.

**Fix.** The pair's columns carry one contact each where they meet their
track and no metal 1 along them, each drain track runs beside the other
device's gate (in phase with it), the loads stand 1.5 um apart, and each
drain turns outwards on metal 4 at once. Drain to tail fell from 7.25 to
2.71 fF and drain to drain from 1.69 to 0.55 fF. The drawn buffer loses
14 to 16% against its schematic, most of it in the MIM capacitors' own
plates (4.3 fF on each clock line, 1.1 fF on each drain).

**Failure, alternating periods of the drawn stage.** The first drawing of
the 4/5 stage met its own row, then the mean of ten periods, but its
periods alternated between 1.951 and 1.893 ns at ss_cold, and the whole
IP's dual bench read a worst period error of 23.4 ps at tt against 1.2 ps
on the schematic.

**Cause.** Each true and complement pair of the stage's high-impedance
nets ran on neighbouring metal 2 lanes for about 100 um, and coupling
inside a pair counts twice, so omp and omn carried 31 to 33 fF, lap and
lan 33 to 38 fF and the select lines 26 to 35 fF. The output multiplexer
then reached half its swing, and each state move came about 1.15 T after
its phase, so a-moves and b-moves left different periods. Delays with the
state held were within 8 ps of each other, so the phase paths themselves
were alike.

**Fix.** The eight nets run on metal 4 over the channel with no net beside
its complement, empty lanes keep the select lines away from omn, and the
rows are ordered so that the output multiplexer's run is half as long. The
stage's row now takes the single period furthest from 5 of ten, with the
judge's 0.5%, so that it catches the fault.

**Failure, the drawn stage's move.** With its periods right, the drawn
stage still moved its selection 0.95 T after the next phase's crossing at
tt and 1.09 T at ss_cold (modulus bench), and cleared its request at the
same time, against 0.43 and 0.58 T on the schematic and the plan's limit of
0.7 T. The modulus bench at ss_hot then judged a wrong period, so
dual_corners failed there.

**Cause.** The move runs through the look-ahead multiplexer's output
(about 4 kohm), the state latches' outputs, which drive every select switch
of six gates (5.4 kohm), and the output multiplexer's output (10 kohm), each
now loaded with 15 to 30 fF of wiring. The same extraction with every
wiring capacitor removed moved in 0.47 to 0.51 T, and with every wire at
half its capacitance it still read 0.79 to 0.84 T at ss_cold.

**Fix.** The move path runs at lower load resistance and proportionally
more tail current, so that every swing stays as it was: the look-ahead
multiplexer 32 units on 2.2 kohm, the state latches 32 units on 2.7 kohm
with 4 um pairs, the output multiplexer 16 units on 4.9 kohm, and both
exclusive ORs 16 units on 2.7 kohm. The move now reads 0.646 T at tt,
0.744 T at ss_cold and 0.846 T at ss_hot on the extraction (0.320 T at tt on
the schematic), and the clear about 0.99 T at both ss corners, and
dual_corners is met there. The move still misses 0.7 T at the two ss
corners, and signoff/pending lists it with these three attempts. The
4/5 mode's power at tt rose from 7.9 to 8.9 mW.

Two sizings on the way failed. Faster look-ahead and state latches alone
left the periods alternating by 12 to 15 ps, because the output
multiplexer's 10 kohm output settled over about one input period, which the
16-unit output multiplexer fixes. State latches of 32 units on the 2 um
pairs of the other latches divided by six on the schematic, with bit b
flipping while the look-ahead phase was low, which the 4 um pairs fix.

**Failure, DRC of the drawn bias block.** The first drawing had three rule
errors: the iref array's 1 um long dummy came 0.13 um from the last cut
switch (difftap.3), the via stack from pmirror to metal 4 left too little
metal 3 (met3.6), and the pd via2 sat under the kick capacitor, because the
kit's capacitor cell is not centred on its origin (capm.8).

**Fix.** The array moved 0.6 um, the stack has its own metal 3 pad, and the
via2 sits outside the capacitor and reaches the bottom plate through a metal
3 strip.

**Failure, gate fingers of the input pair.** The first drawing of the input
pair left gate fingers unconnected (17 nfets against 3 in LVS), because its
row procedure found the gate pad's side only for turned devices with an
odd finger count, and single fingers drawn by the generator had their
contacts 0.44 um apart with pads on both sides.

**Fix.** Each pad's side is counted from finger 0, and single fingers are
drawn with one bottom gate contact at the 0.44 um pitch and turned where
their pad must be on top.

23.3. Whole-IP run time
-----------------------

The clean-clone CI run at commit 65ea9e4, with every block extracted, took
47 min 54 s and 317 minutes of CPU time on 8 cores, against 24 min 51 s and
178 minutes at 32760a7 with only the core drawn. A second one at e2ce088
took 47 min 2 s and 305 minutes, with the same figures. signoff's spec check of
signoff/todiv.toml took 2654 s. Its longest benches were the model bench
(30 min, from 13 min into the check), the lockrange search (26 min, from
the start) and the modulus bench (10 to 12 min a corner). The five block
configurations ran beside it and took 1 to 2 minutes each.

To see what the extractions cost, the typical deck ran five times side by
side on an otherwise idle machine, once with every block extracted and
once with each block in turn on its schematic. The table gives the CPU
time of each run.

=====================================  ========
Configuration                          CPU (s)
=====================================  ========
Every block extracted                  81.2
Input buffer on its schematic          67.4
4/5 stage on its schematic             68.4
Bias block on its schematic            76.9
Output buffers on their schematic      77.5
=====================================  ========

The table below splits the spec check's simulations by bench, as the
time from each deck's writing to its last output, summed over the bench's
runs in the same CI run. These are wall times on a loaded machine, so they
give shares, not CPU time.

============  ====  =======  =====
Bench         Runs  Minutes  Share
============  ====  =======  =====
model         46    145.7    33.8%
band          43    83.7     19.4%
lockrange     13    80.5     18.7%
modulus       20    59.5     13.8%
quadrature    30    49.1     11.4%
others        35    12.7     2.9%
============  ====  =======  =====

The model bench's own search of the transistors' code-4 edges took 26 of
its runs and 134.3 of its minutes, because the model's upper edge lay
6.5% under the transistors' and its brackets had to move outward. With the
lockrange bench's 13 trials, the two searches of the same two edges took
half of all the simulation time.

The time points and iterations of a run do not change with the
extractions, so the cost lies in each time point. The input buffer costs
most, because the IP's buffer and the three next-stage loads all take its
extraction, and the stage follows. Dropping every extracted capacitor
under 0.1 fF (581 of the stage's 990, 11.6 fF in all) saved 4% of a run
of the typical deck, so the number of capacitors is not the cause. The
machine also runs each simulation about half as fast again with eight at
once as with one. No cut of the benches was made in this run, and the
30 minutes aimed at stand in signoff/pending.

23.4. Figures
-------------

The CI run at 65ea9e4 met every row but model_agreement at every corner,
with every block extracted: divide_corners 650 mV, wake 14.0 ns (ss_hot),
lock_range 89.4%, quadrature -2.84 / +3.32 deg, supply_pushing 4.40%,
power 4.92 mW, powerdown_current 0.0048 uA, bias_stability 70.0 deg,
dual_typical 5.0001, dual_power 8.92 mW, dual_corners 420 mV (ss_cold) and
small_input 628 mV. model_agreement read 6.54%. Every block's own
configuration ended SIGNOFF PASS, and the three planted faults of the whole
IP were caught.

Two planted faults of the whole IP changed with the drawing. The stage's
patch no longer applied once its move path was resized, and a patch of a
drawn block's schematic alone makes signoff refuse the block's extraction,
so the row fails without the fault being simulated. The stage's fault (the
request's exclusive OR on bit b) now patches both views. The bias fault
that sized XMpvbn as its tail cannot be drawn in the PMOS mirror array, so
it is kept in tests/faults/tried/, and a fault that wires XMvbnoff's gate
to band2 in both views, which holds vbn near ground while the IP runs,
took its place.

23.5. Timing of mc and the band pick on the drawn IP
----------------------------------------------------

Two statements of the datasheet came from runs made before the 4/5 stage
was drawn or before the power cut, and did not hold for the IP with every
block extracted. Both were run again at commit 706f75a with every block
extracted, and the datasheet now gives those runs.

**Failure, the timing of mc.** The datasheet gave a window for the
counter's delay after outd rises, up to 1.2 ns at tt and ss_cold and
1.3 ns at ff_hot, from the mctiming bench with the stage on its schematic
(section 22.3). On the drawn stage a counter that changed mc at the pin
about 1.1 ns after outd's crossing lost 5T requests at ss_cold.

**Cause.** The mctiming bench had not been run on the drawn stage, which
moves its selection later than its schematic (0.744 T against 0.518 T at
ss_cold, section 23.2). Its window shrank most at ss, where the move is
latest.

**Fix.** ``signoff sim signoff/todiv.toml mctiming --corner C --samples 0``
ran at all five corners, and ``make dual-figures`` now runs it at all five.
Each corner's simulations took 2 min 7 s to 2 min 21 s of wall time, with
at most two corners and one band run side by side on 8 cores. Delays up to
0.6 ns divided at ss_cold and ss_hot (code 7), and up to 1.0 ns at tt (code
4) and at ff_cold and ff_hot (code 2). 1.0 ns failed at ss and 1.2 ns at
the other corners, and every delay above those failed too. In each failing
run two 5T requests that followed a 4T period gave 4T periods, and with 1.4
ns at ss one 4T request after a 5T period also gave 5T. mc crossed half the
supply at the pin 0.095 to 0.120 ns after the delay, counted from the zero
crossing of outd, read from the runs' saved waveforms. The datasheet
(section 6.2) gives the window and the setup bounds at the pin. The comment
of benches/mctiming.py, which counted the delay from the comparator to the
pin, now counts it as the state machine's own delay after the comparator.

**Failure, the band pick with 200 mV.** The datasheet said that the code
that the procedure picks divides all three inputs at both amplitudes at
every corner, so that its step 5 was never needed, and that the code picked
at either temperature of a process divides the band at the other at both
amplitudes. Both came from ``make codes`` at commit 2f235cd. In the CI run
at 65ea9e4 the band search took code 6 at ss_hot with 200 mV.

**Cause.** The codes bench had not been run since the power cut, which
halved the input buffer's tail, and the drawing of the other blocks. At
ss_hot code 7, the procedure's pick at 894.9 MHz quiet, divided 2.60 GHz
but not 2.30 or 2.45 GHz with 200 mV within the 52.2 ns runs (division
ratios 3.40 and 3.62), while code 6 at 848.6 MHz divided all three with
649 mV and 12.7 ns (``signoff sim signoff/todiv.toml band --corner ss_hot
--samples 0 --at vin_pp=0.2``). In both failing runs the output ran near
677 MHz, so a 200 mV input no longer pulls code 7's ring down to a quarter
of 2.30 or 2.45 GHz there. How the buffer's cut and the extractions split
this was not analysed. Code 7 is also the pick at ss_cold.

**Fix.** The datasheet (section 5.1) now says that with 200 mV at ss_hot
code 7 fails and step 5 takes code 6, narrows the temperature statement
to 400 mV, and marks beside the code tables that code 7 at ss_hot with
200 mV now fails. The codes bench was not run again, so the other entries
of those tables still come from 2f235cd.
