.. ============================================================================
.. datasheet.rst          Todiv datasheet
.. ============================================================================

================================================================================
Todiv, divide-by-4 quadrature prescaler for 2.4 GHz, with a divide-by-4/5 output
================================================================================

1. Description
==============

Todiv divides the 2.3 to 2.6 GHz differential output of a VCO by four into
quadrature CML outputs, I and Q, for the synthesizer of a low-power radio on
SKY130 (sky130A). It runs from one 1.62 to 1.98 V supply over -40 to 85 C,
draws 4.9 mW at 2.45 GHz, and divides correctly within 14.0 ns of power-down
release, so the synthesizer can be power cycled packet by packet. A
divide-by-4/5 stage behind the I and Q outputs gives a third output, outd,
for the pulse-swallow counter of an integer-N synthesizer, and raises the
power to 8.92 mW while den enables it (section 6).

The core is a ring of four dynamic CML latches with one inversion. Each latch
is a differential pair with no cross-coupled pair, so it has one dominant
pole. The two latches of a pair share one mirrored tail, which a clock pair
steers to the latch that reads, so the read current is the tail current at
every corner and input amplitude. Latches 1 and 3 read on the same clock
phase, one input period apart, and give I and Q, so the clock's duty cycle
does not enter the quadrature error.

Each latch load is a 3 kohm poly base beside a 1, 2 and 4 unit PMOS bank.
An enabled bank device has its gate at ground, a disabled one at the supply,
so the 3-bit band code changes the load's beta and every enabled device keeps
its full overdrive. Only the bank's share of the load follows the supply,
which holds supply pushing to 4.4% per 100 mV, against 8.2% for the same
ring tuned by one PMOS gate voltage (section 10).

The band code and pd are static CMOS pins that drive three inverters in the
bias block. The divide-by-4/5 stage's state and request are CML latches at
transistor level, clocked by the ring's own phases, so no standard-cell
logic, logic bench, reset test in Icarus, OpenROAD flow or logic fault
applies.

The block diagram below shows the five blocks, each of them drawn (section
13).

::

                 vdd                                            vdd
                  |                                              |
 vcop ---+   +-----------+  ckp  +----------------------+ ringi +-----------+
         +-->| todiv_    |------>| todiv_core           |------>| todiv_    |--> outip
 vcon ---+   | inbuf     |  ckn  |  latch 1 -> latch 2  |       | outbuf I  |--> outin
             | pair, MIM |------>|     ^          |     | ringq +-----------+
             +-----------+       |  latch 4 <- latch 3  |------>| todiv_    |--> outqp
                   ^  ^          |  (inverting link)    |       | outbuf Q  |--> outqn
                   |  | vck,vbin +----------------------+       +-----------+
 iref ---+   +-----------+   vbn      ^ vbn  ^ bk2..bk0              ^ vbn
 pd -----+-->| todiv_    |------------+------+-----------------------+
 band2:0 +-->| bias      |                                           |
             +-----------+               outip, outin, outqp, outqn  | vbn
                                                   |                 v
 mc -----------------------------------------> +-----------------------+
 den ----------------------------------------> | todiv_dual            |--> outdp
                                               | 4:1 muxes, Gray state |--> outdn
                                               +-----------------------+

2. Pins
=======

The top level (spice/todiv.spice) has the pins below.

================  =========  ===========================================================
Pin               Direction  Description
================  =========  ===========================================================
vdd, vss          supply     1.62 to 1.98 V
vcop, vcon        input      VCO signal, AC coupled inside, 400 mV p-p differential
                             nominal behind 100 ohm differential
iref              input      50 uA reference current sunk into the IP
pd                input      power-down, active high, CMOS
band2 to band0    input      band code, CMOS, static
outip, outin      output     I output, CML, each pair loaded by the next divider's input
outqp, outqn      output     Q output, lagging I by 90 degrees
mc                input      modulus control, CMOS, sampled at the rising edge of outd
                             (section 6.2)
den               input      enable of the divide-by-4/5 stage, CMOS, active high
outdp, outdn      output     divided output, CML, each period four or five input
                             periods as mc asks
================  =========  ===========================================================

3. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below. The five
corners of sign-off pair the slow process with high resistors and
capacitors, and the fast process with low ones.

=======================  ==========================================================
Condition                Value
=======================  ==========================================================
Supply                   1.62 to 1.98 V
Temperature              -40 to 85 C
Input frequency          2.30 to 2.60 GHz
Input amplitude          400 mV p-p differential behind 100 ohm (200 mV, stretch)
Reference                50 uA into iref
Output load              one todiv_inbuf per output pair (I, Q and outd), on its own
                         supply
mc, den, pd, band code   CMOS levels through 1 kohm with 50 ps edges
Corners                  tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
                         85 C), ff_cold (1.98 V, -40 C), ff_hot (1.98 V, 85 C)
=======================  ==========================================================

4. Electrical characteristics
=============================

The table below gives every row of the specification with its limit, its
worst figure and the corner of that figure. Every transistor figure
simulates every block (input buffer, core, both output buffers, bias block
and divide-by-4/5 stage) from its extraction, with only the routes between
blocks as estimated wire loads. The rows of the divide-by-4 mode are judged
with the stage present and den low. The model figure compares the
real-number model with those transistors. Every figure comes from the whole
sign-off run of ``.ci/run`` on a fresh clone of commit 65ea9e4, called the
CI run below.

==========================  ====================  ========================  ====================  ============================
Parameter                   Limit                 Worst figure              Where                 Source
==========================  ====================  ========================  ====================  ============================
Division ratio, typical     3.99 to 4.01          4.0000                    tt, code 4, 2.45 GHz  extracted blocks
Output swing, every corner  at least 300 mV       650 mV                    ss_cold, code 7       extracted blocks
Wake from pd release        at most 30 ns         14.0 ns                   ss_hot, code 7        extracted blocks
Locking range, code 4       at least 25%          89.4% (1.35 to 3.53 GHz)  tt                    extracted blocks
Quadrature error            within 4 deg          -2.84 / +3.32 deg         tt, 30 samples        extracted blocks
Supply pushing, code 4      at most 12% / 100 mV  4.40%                     tt, 1.7 to 1.9 V      extracted blocks
Power, 2.45 GHz             at most 10 mW         4.92 mW                   tt                    extracted blocks
Power-down current          at most 2 uA          0.0048 uA                 ff_hot                extracted blocks
Bias loop phase margin      at least 45 deg       70.0 deg                  ss_cold               extracted blocks
Model locking edges         within 5%             6.54% (error)             tt, code 4            model against extracted blocks
4/5 ratio, mc high          4.99 to 5.01          5.0001                    tt, code 4, 2.45 GHz  extracted blocks
Power, 4/5 mode, 2.45 GHz   at most 10 mW         8.92 mW                   tt                    extracted blocks
outd swing, every corner    at least 300 mV       420 mV                    ss_cold, code 7       extracted blocks
Swing, 200 mV input         at least 300 mV       628 mV                    ss_cold, 200 mV p-p   extracted blocks (stretch)
==========================  ====================  ========================  ====================  ============================

The quadrature error is the mean minus and plus three sigma. The locking
range was found to 3.0% of its centre. The model bench found the
transistors' code-4 edges at 1.330 and 3.529 GHz against the model's 1.391
and 3.298 GHz. The locked limits mark model_agreement out of reach with its
records, and signoff reads each of those records as a file name, finds no
such file and reports the row as an error, so it stands in signoff/pending
(section 11). outd's swing is the smallest over every judged period of the
modulus bench, which fails a run where any period differs from its command.
The band bench chose code 4 at tt, 7 at ss_cold and ss_hot and 2 at ff_cold
and ff_hot with 400 mV (section 5).

5. Band codes
=============

The band code is chosen at each corner by the band search, which takes the
code whose quiet free-running frequency is nearest 925 MHz and checks it at
2.30, 2.45 and 2.60 GHz. The quiet ring shares each tail between two
latches, while under the clock the reading latch takes all of it and runs
slower, so a code that free-runs near 925 MHz locks around 2.45 GHz. The
table below gives the quiet frequency of every code in MHz, on the extracted
core with the other blocks on their schematics, from the model bench runs of
``make model-corners`` at commit 9a263f6, before the power cut and the
drawing of the other blocks. It was not run again. In the CI run, with
every block extracted, each chosen code free-ran 4.5 to 4.8% below its
figure here.

====  ====  =======  ======  =======  ======
Code  tt    ss_cold  ss_hot  ff_cold  ff_hot
====  ====  =======  ======  =======  ======
0     679   610      563     818      745
1     752   659      620     921      838
2     827   711      677     1021     928
3     900   763      732     1118     1016
4     971   818      787     1209     1098
5     1039  871      838     1298     1179
6     1103  922      889     1381     1257
7     1166  971      937     1462     1333
====  ====  =======  ======  =======  ======

The band search of the CI run chose the codes below with 400 mV (with
200 mV, code 6 at ss_hot, section 5.1).

=======  ====  ======================
Corner   Code  Quiet frequency (MHz)
=======  ====  ======================
tt       4     926
ss_cold  7     926
ss_hot   7     895
ff_cold  2     973
ff_hot   2     886
=======  ====  ======================

5.1. Choosing the code in the SoC
---------------------------------

The band search picks a code in simulation at a named corner, while a part
in the SoC does not know its corner. The codes bench (benches/codes.py)
therefore runs the whole IP on every code at each corner of section 3, in
the band search's 52.2 ns runs from pd release at 2.30, 2.45 and 2.60 GHz,
with a 400 mV and with a 200 mV p-p differential input. It also counts the
quiet frequency of every code with the input off. Division and wake are
judged as for the divide_corners and wake rows. The tables below come from
``make codes`` at commit 2f235cd, which ran the bench at the five corners
on the extracted core with no mismatch. That commit still injected the
latch noise at 10 ps steps of 1.0 uA, which the benches now inject at
50 ps steps of 0.45 uA with the same density, so a wake in these tables can
differ from a run of today's benches by the scatter of the noise draw
(design notes, section 10).

.. include:: code_table.rst

These tables predate the power cut and the drawing of the other blocks,
and they no longer hold in full. With 200 mV at ss_hot code 7 now fails: on
the IP as it stands, with every block extracted, it divided 2.60 GHz but
not 2.30 or 2.45 GHz within the 52.2 ns runs (division ratios 3.40 and 3.62
in place of 4), where the 200 mV table gives it a wake of 11.4 ns. Code 6
divided all three inputs there, with a swing of 649 mV and a wake of
12.7 ns (band bench, ``signoff sim signoff/todiv.toml band --corner ss_hot
--samples 0 --at vin_pp=0.2`` at commit 706f75a). No other entry of the
tables was run again.

At 400 mV codes 2 to 5 divide all three inputs at every corner, and at
200 mV codes 1 and 2 do. Code 2 therefore serves every corner at both
amplitudes, with a worst wake of 10.5 ns (ss_cold, 400 mV) and a smallest
swing of 669 mV (ss_cold, 200 mV) in the same run. Its margin is one code
at two corners, because code 1 fails 2.60 GHz at ss_hot with 400 mV and
code 3 fails 2.30 GHz at ff_hot with 200 mV. Where these corners cover the
part, the band pins can be held at code 2 (band2 low, band1 high, band0
low).

The procedure below picks the code from the part's own quiet frequency,
which follows its process, supply and temperature. It needs a counter on
the I output, or behind the next divider's input, clocked by the SoC's
reference.

1. Stop the VCO, or hold its output at its common mode, so that the input
   is quiet, and release pd. A running input can lock the ring, and the
   count would then read a quarter of the VCO's frequency.
2. Set code 0, wait at least 20 ns, and count the rising edges of outip
   over a fixed gate of reference periods, for example 1 us.
3. Step the code up to 7 and count each code in the same way, from at
   least 5 ns after its step.
4. Take the code whose count is nearest 925 MHz times the gate, as a
   ratio.
5. Start the VCO and lock the synthesizer at both ends of the band. If
   either end fails, take the next nearest code. That is usually the
   code on the other side of 925 MHz. At ss_hot, where code 7 free-runs
   below 925 MHz, it is code 6.

The figures below come from ``make codes`` at commit 2f235cd, before the
power cut and the drawing of the other blocks, and were not run again,
except code 7 at ss_hot with 200 mV (above). In the CI run the band
search's first choice, the code that steps 2 to 4 pick, was 4 at tt, 7 at
ss_cold and ss_hot and 2 at both ff corners.

The quiet sweep of the bench counted code 0 from 13 ns after pd release and
every other code from 3 ns after its step, so the waits above leave margin.
A 1 us gate resolves 1 MHz, 0.1% of the target, so the accuracy of the
choice is set by the code step. The table below gives the code that steps
2 to 4 pick at each corner, from the same run, with its offset from
925 MHz, the quiet step to the codes on either side, and the longest wake
over the three inputs at each amplitude.

=======  ====  =====  ======  =============  ============  ============
Corner   Code  Quiet  Offset  Step down /    Wake, 400 mV  Wake, 200 mV
               (MHz)          up
=======  ====  =====  ======  =============  ============  ============
tt       3     900    -2.7%   8.1 / 7.8%     9.6 ns        9.0 ns
ss_cold  6     922    -0.3%   5.6 / 5.4%     10.4 ns       10.0 ns
ss_hot   7     937    +1.3%   5.2% / none    9.6 ns        11.4 ns
ff_cold  1     921    -0.5%   11.1 / 10.9%   7.8 ns        9.1 ns
ff_hot   2     929    +0.4%   9.7 / 9.5%     8.7 ns        9.1 ns
=======  ====  =====  ======  =============  ============  ============

At ss_hot with 200 mV code 7 now fails 2.30 and 2.45 GHz, so the 11.4 ns
of its row no longer holds (above).

The code step near 925 MHz is 5.2 to 11.1% of the quiet frequency, so the
picked code can lie up to about 5.5% from the target, and at the five
corners it lies within 2.7%. With 400 mV the picked code divides all three
inputs at every corner, in these tables and in the CI run. With 200 mV at
ss_hot the picked code 7 does not divide the whole band, and step 5 takes
code 6, as in the CI run. Every corner has a code that divides the whole
band at 200 mV (small_input in the CI run). The picks of the table above
were the codes of the band search in the CI run at 35e283f, before the
noise injection changed, with the same worst figures (676 mV and 10.4 ns at
ss_cold). With 400 mV the code picked at either temperature of a process
also divides the whole band at the other temperature (codes 6 and 7 at ss
and 1 and 2 at ff in the tables above, code 7 at ss and code 2 at ff in the
CI run), so it need not be picked again as the die warms or cools between
these corners. With 200 mV it does not hold at ss, because code 7, the pick
at ss_cold, fails at ss_hot.

The procedure does not hold everywhere with the margin above. At ff_hot
with 200 mV, code 2 at 929 MHz divides and code 3 at 1017 MHz fails 2.30
GHz, so there the highest quiet frequency that divides the band lies
between those two. A part near that corner whose nearest code sits more
than 0.4% above 925 MHz is not covered by these figures, and only step 5
brings it back to the code below. At ss_hot the picked code is the top of
the bank, so a slower part has no faster code to step to. The figures
cover the five corners at three input frequencies without mismatch. The
crossed corners of the design notes (section 15), and supplies and
temperatures between the corners, were not run with this bench.

5.2. Model locking windows
--------------------------

.. include:: model_windows.rst

6. Divide-by-4/5 mode
=====================

6.1. Operation
--------------

With den high, the stage (todiv_dual) takes the four phases P0 = I,
P1 = Q, P2 = -I and P3 = -Q from the output pins and passes one of them,
Pk, to outd. Each phase lags the one before by exactly one input period T,
because latches 1 and 3 of the ring read on the same clock phase. While
the selection stays on Pk, outd repeats Pk with a period of 4T. An advance
moves the selection to Pk+1 on the rising edge of Pk+1, while Pk is still
high, so outd stays high one input period longer and that period lasts 5T.
The advance is timed by a second multiplexer that passes Pk+1 and clocks
the two-bit Gray state, and the advance clears its own request, so one
request never gives more than one stretched period. A pulse-swallow counter
behind outd then divides by any N = 4P + S with S no larger than P.

With den low the stage's tails and reset are off, it draws leakage only,
and the I and Q outputs and every row of the divide-by-4 mode are as in
section 4. The stage loads each of the I and Q pairs with 7.0 fF
differential with den high and 5.7 fF with den low at 612.5 MHz
(dualcap bench, ``make dual-figures`` at commit 75868a9, the stage alone at its
balanced operating point), plus the route to the stage.

6.2. Timing of mc
-----------------

mc is sampled at the rising edge of outd. Its level at a rising edge sets
the length of the period that this edge starts: high gives 5T, low gives
4T. The next stage changes mc after a rising edge of outd, and that change
sets the next period. The mctiming bench runs the whole IP with every block
extracted at 2.60 GHz from pd release with den high and a 400 mV p-p input,
on the band search's code, under the modulus bench's pulse-swallow counter:
a comparator on outd clocks a state machine whose own delay is set to 0.05,
0.2, 0.6, 1.0, 1.2, 1.3 and 1.4 ns in turn, and a driver sets mc through 1
kohm. Every period from 30 ns after pd release is judged against its
command. The delay in the table is the state machine's own, after the
comparator switches. mc crosses half the supply at the pin 0.095 to 0.120
ns later than that delay after the zero crossing of outd, through the
comparator's 50 mV threshold and 50 ps, and the driver's 50 ps edge into
the pin's 1 kohm. The table gives the delays with which every period
divided as commanded and those with which some did not, and, from the same
runs, how long before the next rising edge of a 4T period (1.54 ns at 2.60
GHz) mc reached the pin, at the latest in the run, with the last delay that
divided and with the first that failed (``signoff sim signoff/todiv.toml
mctiming --corner C --samples 0`` at commit 706f75a, at each corner C).

=======  ====  ============  ============  ===============  ===============
Corner   Code  Delays that   Delays that   mc before edge,  mc before edge,
               divided (ns)  failed (ns)   last divided     first failed
=======  ====  ============  ============  ===============  ===============
tt       4     0.05 to 1.0   1.2 to 1.4    0.428 ns         0.228 ns
ss_cold  7     0.05 to 0.6   1.0 to 1.4    0.818 ns         0.421 ns
ss_hot   7     0.05 to 0.6   1.0 to 1.4    0.818 ns         0.419 ns
ff_cold  2     0.05 to 1.0   1.2 to 1.4    0.434 ns         0.236 ns
ff_hot   2     0.05 to 1.0   1.2 to 1.4    0.433 ns         0.235 ns
=======  ====  ============  ============  ===============  ===============

In every run that failed, a 5T request that followed a 4T period gave a 4T
period, two such periods a run. With 1.4 ns at ss_cold and ss_hot a 4T
request after a 5T period also gave a 5T period. The setup time of mc at
the pin therefore lies between the last two columns at each corner: more
than 0.41 ns at ss, with 0.82 ns enough, and more than 0.22 ns at tt and
ff, with 0.44 ns enough. Only the seven delays were tried, which sets how
wide these bounds are. The window is narrowest at ss, where the stage moves
its selection latest (section 6.4). A counter whose state machine sets mc
within 0.6 ns of the comparator, at most 0.72 ns after outd's crossing at
the pin, divided at all five corners. The shortest delay tried changed mc
at the pin 0.145 to 0.170 ns after outd's crossing and still set the next
period at every corner, so the hold time is shorter than that.

6.3. Start
----------

When den rises, or pd falls with den high, a copy of the stage's bias
current charges a timing node, and the state is held at P0 by a reset
current on one output of each state and request latch until the node
crosses its threshold. The reset is therefore released after the tails are
up at every corner, and the stage starts from a defined state rather than
from the balance in which both multiplexers would pass the sum of all four
phases. The modulus bench raises den 20 ns after pd falls, once the ring
has locked, in one of its three runs.

6.4. Figures at every corner
----------------------------

The table below gives the modulus bench of the CI run at each corner: the
band code that it chose as the band bench does, the smallest outd swing
over every judged period of its three runs (2.30 and 2.60 GHz from pd
release and 2.45 GHz with den rising at 20 ns, all under a seeded
pulse-swallow pattern), the move from the crossing of Pk+1 at the stage's
inputs to the crossing of the state bit at the output multiplexer, the
request clear from the same crossing to the register's inputs back at
hold, both in input periods at the worst advance, and the time from the
tails reaching 90% of their bias to the release of the reset. The move
must end within 0.7 T and the clear within T less the register's setup,
with targets of 0.5 T and 0.8 T at ss_cold and 2.60 GHz.

=======  ====  ==========  ========  =========  ==================
Corner   Code  outd swing  Move (T)  Clear (T)  Reset after tails
=======  ====  ==========  ========  =========  ==================
tt       4     555 mV      0.692     0.917      6.2 ns
ss_cold  7     420 mV      0.744     0.993      9.2 ns
ss_hot   7     524 mV      0.846     0.995      8.3 ns
ff_cold  2     592 mV      0.531     0.745      4.2 ns
ff_hot   2     646 mV      0.609     0.820      5.2 ns
=======  ====  ==========  ========  =========  ==================

The drawn stage moves later than its schematic, which read 0.518 T at
ss_cold before it was drawn, because its multiplexer outputs and select
lines carry 15 to 30 fF of wiring each. The move misses 0.7 T at ss_cold
and ss_hot, and the clear sits at 0.99 T there, yet every judged period
of every run is right. The register's setup was not measured, so the clear
is not judged against its limit. Both stand in signoff/pending (design
notes, section 23.2).

With mc held high at tt and 2.45 GHz the dual bench read a ratio of
5.0001, a worst period error of 1.7 ps, a move of 0.646 T and a clear of
0.872 T (CI run). Over the 30 mismatch samples at tt, with the stage on
its schematic before the power cut, the worst period of each run differed
from 5T by 14.9 ps on average, with a sigma of 6.6 ps and a worst of
26.7 ps (dual bench, ``make dual-figures`` at commit 75868a9). That misses
the budget of 3 ps at three sigma for the difference between two phase
paths, and 23 of the 30 runs held a period outside the judge's 0.5% of the
period (10.2 ps), so a part's stretched periods can be off by up to about
1.3% of 5T. No locked row judges mismatch in this mode, and the drawn
stage was not run over the samples. With the stage on, the quadrature
error of I and Q over the same samples read -3.34 / +2.46 deg, against
-3.29 / +2.42 deg with den low in the CI run of the time (16e9274).

6.5. Power
----------

The table below gives the supply power at tt with a 2.45 GHz input on code
4 in each mode, from the CI run (typical and dual benches). The stage's
share is the difference. Its output buffer takes 0.6 mA of it, because the
next stage's AC-coupled input moves its baseline with the duty cycle of
outd, and a 0.46 kohm load keeps the periods within 0.3% of their commands
(section 6.4). Its move path takes about 1 mW more than before it was
drawn, to carry its wiring (section 6.4).

=====================================  ========
Mode                                   Power
=====================================  ========
Divide-by-4 (den low)                  4.92 mW
Divide-by-4/5 (den high, mc high)      8.92 mW
Divide-by-4/5 stage                    4.00 mW
=====================================  ========

7. Power
========

The table below gives the power of each block at tt with a 2.45 GHz input
on code 4 in the divide-by-4 mode, from the blockpower bench, which runs
the typical deck with one supply per block on the extracted blocks
(``signoff sim signoff/todiv.toml blockpower --corner tt`` at commit
0422df6, the CI run's blocks). The input buffer's tail was cut from 1.5 to
0.75 mA and the vbin follower's sink from 100 to 50 uA, which took the IP
from 6.44 to 4.92 mW (design notes, section 23). With den low the stage
draws leakage only.

=================  ========  ===============
Block              Power     Before the cut
=================  ========  ===============
todiv_bias         0.611 mW  0.706 mW
todiv_inbuf        1.274 mW  2.640 mW
todiv_core         1.713 mW  1.764 mW
todiv_outbuf, I    0.663 mW  0.664 mW
todiv_outbuf, Q    0.662 mW  0.664 mW
todiv_dual         0.000 mW  0.000 mW
Total              4.924 mW  6.438 mW
=================  ========  ===============

The column before the cut comes from ``make figures`` at commit d558dbb,
on the extracted core with the other blocks on their schematics. With pd
high the supply current is 0.0048 uA at ff_hot (CI run), with the
reference excluded.

8. Input
========

The input admittance at 2.45 GHz below comes from an AC run of the whole IP
with every block extracted, pd low, code 4 and the quiet ring at its
operating point (inputcap bench, ``signoff sim signoff/todiv.toml inputcap
--corner tt`` at commit 0422df6). The differential figures are half the
difference of the input currents over vinp - vinn. The input pair is half
as wide as before the power cut, when the same bench read 56.9 fF and
2405 ohm differential.

===============================  ========
Figure                           Value
===============================  ========
Differential capacitance         37.5 fF
Differential resistance          2885 ohm
Common-mode capacitance, vinp    57.0 fF
Common-mode capacitance, vinn    56.9 fF
===============================  ========

9. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the added jitter below is an estimate, not a simulation of
the clocked circuit. The jitter bench (``signoff sim signoff/todiv.toml
jitter --corner tt`` at commit 0422df6, with every block extracted in the
typical run) runs .noise on a copy of latch 1 and the I output buffer held at the
balanced point with the whole tail, integrates the output noise from 10 MHz
to 100 GHz, and divides it by the mean edge slope of the same node in the
typical run. The floor assumes white jitter sampled once per output period.

================  ==========  ===========  ==========  ==============
Node              Noise rms   Edge slope   Jitter      Floor at 612.5
                                                       MHz
================  ==========  ===========  ==========  ==============
latch 1 output    965 uV      4.30 V/ns    224 fs      -149.2 dBc/Hz
I output          1605 uV     2.52 V/ns    636 fs      -140.1 dBc/Hz
================  ==========  ===========  ==========  ==============

The I output figure is pessimistic, because the buffer's small-signal gain
at the balanced point exceeds its gain through an edge. Before the power
cut and the drawing of the other blocks the same bench read 199 fs at the
latch and 689 fs at the I output (commit d558dbb).

10. Supply pushing against gate tuning
======================================

The gatetuned bench (``signoff sim signoff/todiv.toml gatetuned --corner
tt`` at commit 0422df6, with the other blocks extracted) runs the pushing
bench on two copies of the schematic core that differ only in the latch
load, one with the product bank on code 4 and one with a single PMOS of
all seven units per side, whose gate is held at a fixed voltage from
ground while the supply steps. The gate voltage was searched to the bank's
frequency at 1.8 V. The table below gives both, beside the product's row
figure on the extracted core.

==========================  =================================  =======
Load                        Quiet code 4 at 1.7 / 1.8 / 1.9 V  Pushing
==========================  =================================  =======
bank, schematic core        1304.4 / 1364.6 / 1420.3 MHz       4.41%
one PMOS, gate at 0.330 V   1252.6 / 1364.6 / 1468.0 MHz       8.21%
bank, extracted core (row)  885.0 / 925.8 / 963.6 MHz          4.40%
==========================  =================================  =======

The schematic core carries none of the extracted wiring, so it runs about
47% faster than the drawn core. The bank's pushing on it is within 0.1
point of the extracted figure, which comes from the CI run. Before the
power cut and the drawing of the other blocks the bench read 4.32% and
8.01% (commit d558dbb).

11. Real-number model
=====================

model/todiv_model.sv models the ring as four real-number latches under
Verilator (``make model``). Each latch relaxes toward a clock-steered,
saturating function of the previous latch's output. Its time constant
follows the load conductance of its outputs, which falls as the read
current flows through the PMOS bank, so a reading latch settles more
slowly than a holding one decays. The time constant's scale comes from the
code's quiet free-running frequency, its change with the tail from the
load conductance with the whole tail and with none, its gain and swing from
the latch bench at the whole tail and at half of it, the clock's steering
from the clock path's AC gain and the clock pair's steering voltage, and
the tail's rise after pd from the settling constant of vbn. The ring starts
from the seeded perturbation of the transistor benches, and lock is judged
by the same measurement over the same 60 output periods. The model bench
(benches/model.py) runs those block benches at its corner, sweeps every
code, and searches the transistors' code-4 edges again. The design notes
(section 19) give the model's equations and the four attempts at its
agreement.

The parameters of code 4 at each corner, from the runs of ``make
model-corners`` at commit 9a263f6, are given below. The load conductance
ratio is the conductance of one output's loads with the whole tail over
that with no tail.

=======  ============  ===========  ==========  ============  ===========  ============  =============  ===========
Corner   Quiet code 4  Gain, whole  Gain power  Swing, whole  Swing power  Steering      vbn settling   Load
         (MHz)         tail         p           tail (mV)     s            voltage (mV)  constant (ns)  conductance
                                                                                                        ratio
=======  ============  ===========  ==========  ============  ===========  ============  =============  ===========
tt       971           5.09         0.79        1060          1.30         210           1.26           0.728
ss_cold  818           6.72         0.82        1161          1.16         187           1.48           0.609
ss_hot   787           5.62         0.80        1050          0.99         246           1.35           0.682
ff_cold  1209          4.76         0.74        1040          1.50         181           1.26           0.770
ff_hot   1098          4.05         0.77        951           1.31         225           1.17           0.811
=======  ============  ===========  ==========  ============  ===========  ============  =============  ===========

The table below compares the model's code-4 edges with the transistors'
from the same runs. Each transistor edge is the last trial that divided,
and the resolution is the wider final bracket over the window's centre.

=======  ================  ================  ============  ==========  ==========
Corner   Model edges       Transistor edges  Lower edge    Upper edge  Resolution
         (GHz)             (GHz)             error         error
=======  ================  ================  ============  ==========  ==========
tt       1.440 / 3.293     1.368 / 3.458     +5.26%        -4.76%      1.36%
ss_cold  1.036 / 3.091     0.906 / 3.151     +14.27%       -1.90%      0.47%
ss_hot   1.252 / 3.028     1.084 / 2.956     +15.47%       +2.43%      0.57%
ff_cold  1.737 / 3.802     1.713 / 4.162     +1.40%        -8.65%      1.60%
ff_hot   1.970 / 3.371     1.958 / 3.649     +0.63%        -7.61%      1.49%
=======  ================  ================  ============  ==========  ==========

The model's window is narrower than the transistors' at tt and at the ff
corners, and at the ss corners its lower edge is 14 to 15% high while its
upper edge is within 2.5%. model_agreement, the edges within 5% at tt, was
therefore unmet at 5.26% in these runs, and the project's own goal of 5%
at every corner is missed at four corners. The tables predate the
divide-by-4/5 stage, the power cut and the drawing of the other blocks.
With every block extracted the CI run found the transistors' code-4 edges
at 1.330 and 3.529 GHz against the model's 1.391 and 3.298 GHz, built from
the block benches of that run, 6.54% at tt (section 4). The model does not
yet hold the stage, and ``make model-corners`` was not run again. The model is a guide to the codes'
windows within about 15%, not a replacement for the lockrange search
(design notes, section 19).

12. Curves
==========

The curves below are generated by doc/curves.py (``make curves``) from the
runs named on each. Each says whether it comes from the extracted core,
the schematic or the model. Every run named on them predates the power cut
and the drawing of the other blocks, and the curves were not generated
again.

.. image:: curves/free_running.png
.. image:: curves/lock_windows.png
.. image:: curves/wake.png
.. image:: curves/quadrature.png
.. image:: curves/pushing.png

13. Layout
==========

Every block is drawn by one Magic Tcl script from the kit's device
generators (layout/todiv_BLOCK.tcl), and each one signs off alone in a
configuration of its own (signoff/todiv_BLOCK.toml), with DRC in the kit's
KLayout deck and Magic's full rules, LVS, extraction and one row on the
block alone at the five corners. The table below gives those runs in the
CI run. Wiring is the extracted capacitance, which is all that the
extraction holds.

=============  ================  ==========  ========  ==============  ==================================================
Block          Size (um)         Area (um2)  Wiring    LVS             Own row, worst corner
=============  ================  ==========  ========  ==============  ==================================================
todiv_inbuf    68.12 by 37.00    2520.4      244.0 fF  13 devices      clock per side at 2.6 GHz, at least 150 mV: 230.1 mV (ss_hot)
todiv_core     41.65 by 46.04    1917.6      404.6 fF  64 devices      ratio at tt, 3.99 to 4.01: 4.0000
todiv_outbuf   11.65 by 26.43    307.9       45.5 fF   5 devices       swing into a todiv_inbuf, at least 300 mV: 679.4 mV (ss_cold)
todiv_bias     47.50 by 52.10    2474.3      455.3 fF  38 devices      settling after pd release, at most 8 ns: 7.04 ns (ss_cold)
todiv_dual     231.95 by 62.00   14380.9     894.3 fF  144 devices     worst period of four clean phases, 4.975 to 5.025: 4.9952 (ss_cold)
=============  ================  ==========  ========  ==============  ==================================================

DRC found no violation in any block, and LVS matched every device and
port, with shorted dummies dropped. With both output buffers the cells
cover 21909 um2, and the routes between them are not drawn.
spice/todiv.spice keeps an ideal capacitor for each route, named after the
blocks that it joins. The pictures below are generated from the GDS by
``make layout-png``, each on the scale of its block.

The input buffer (2520.4 um2) has its pair common-centroid (A B B A) in two
mirrored strips with dummies. The two input capacitors, the two line
capacitors, the gate resistors and the line resistors are each a mirrored
pair, and the tail is four rows of 22 units between dummies.

.. image:: todiv_inbuf_layout.png

The core (1917.6 um2) sets latches 1 and 2 over latches 4 and 3 around a
middle band that holds the steered clock pairs and the tails. Sense pairs
and clock pairs are common-centroid, the tails form a cross-coupled quad,
the load units of each latch alternate between its two outputs, and every
array has dummies at its ends. The inverting crossing is on the link from
latch 4 to latch 1, and the link from latch 2 to latch 3 carries a matched
double crossing, so that the I and Q nets carry the same wiring.

.. image:: todiv_core_layout.png

The output buffer (307.9 um2, one cell for I and Q) has its pair in
A BB A, its loads side by side between dummy resistors, and its tail in two
rows of 14 units.

.. image:: todiv_outbuf_layout.png

In the bias block (2474.3 um2) the 1 um long devices fed from iref form one
array of 2 um units with dummies at its ends, and the PMOS mirror is one array
of 27 fingers of 4 um with dummies, in which the diode, the vbn source and
the replica source interleave. The vbn diode's 12-unit tail lies between
dummies beside its cascode.

.. image:: todiv_bias_layout.png

In the 4/5 stage (14380.9 um2) the two multiplexers face each other across
the four phase lanes, so that each phase meets both with equal stubs and
crossings, and each multiplexer's eight data devices sit in one row with
dummies at both ends. The multiplexer outputs and the select lines run on
metal 4, with no net beside its complement.

.. image:: todiv_dual_layout.png

14. Design review
=================

The findings of the architecture review and of the review of the first
cut, each with its failing case, fix and covering run, are kept in
doc/design_review.rst.
