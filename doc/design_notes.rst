.. ============================================================================
.. design_notes.rst          Design failures, their causes and the fixes
.. ============================================================================

===================
Todiv design notes
===================

Each note below records a failure met while the first cut was built, its
cause and the fix. Figures name the run that made them. Runs named
``signoff sim`` were made with ``signoff sim signoff/todiv.toml BENCH
--corner CORNER`` on the committed netlists, with the kit's models through
signoff's own header.

1. Simulator mode
=================

**Failure.** The first ring sizes free-ran and locked in hand-written
ngspice decks, but under signoff the same core did not free-run on code 4 at
tt, and a base device of five 0.42 um fingers stopped the run with "could
not find a valid modelname".

**Cause.** signoff starts ngspice with ``ngbehavior=hsa``. In that mode a
multi-finger device conducts as the sum of its fingers, while the default
mode does not. The early decks ran in the default mode, which gave the
50-finger tails about 60% more current and the bank about 10% more
resistance than signoff sees. Separately, 2.1 um over 5 fingers rounds just
below the 0.42 um edge of a pfet_01v8 model bin.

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

SWEEP_TABLE

b = 5 puts the target inside the code span at both corners, with code 7 as
the top of the span at ss_hot and code 1 or 2 in use at ff_cold. Adjacent
codes are 9 to 15% apart near the target, well inside the locking range of
the code in use (section 7).

4. Node capacitance
===================

**Failure.** A MIM capacitor on each latch output widened the corner spread
of the free-running frequency.

**Cause.** The kit's high capacitor corner comes with the ss devices, so the
slow corner got both the weak load and the larger capacitor.

**Fix.** Each output carries an inverted NMOS gate (5 um by 1 um) instead.
Its capacitance follows the oxide and does not add the MIM corner.

5. Tail mirror
==============

**Failure.** A plain diode reference left the 0.15 um tails about 30% below
their mirror ratio.

**Cause.** DIBL. The reference diode sits at 0.75 V and the ring tails near
0.35 V.

**Fix.** The vbn diode in todiv_bias is cascoded by a copy of a clock
device on vck, so its drain sits at the tail level. The ring tails carry
0.46 to 0.50 mA over the corners.

6. Output buffer and quadrature
===============================

**Failure.** With a placeholder output buffer whose load time constant was
near 400 ps, one mismatch sample showed 6.3 degrees of quadrature error at
the outputs while latches 1 and 3 were 0.6 degrees apart.

**Cause.** Resistor and capacitor mismatch in a slow output stage turns
directly into delay between I and Q.

**Fix.** The output buffer drives its load through 1.8 kohm with a pole
near 1 GHz, and the input pair is 12 um wide. The ring alone, with a matched
reference, gave a mean plus three sigma of 1.2 degrees over 12 samples.

7. Figures of the first cut
===========================

FIGURES

8. Simulation time
==================

CPU_TIMES
