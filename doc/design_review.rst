.. ============================================================================
.. design_review.rst          Review findings and the runs that cover them
.. ============================================================================

==========================
Todiv design review record
==========================

1. Findings on the architecture
===============================

The architecture was reviewed before any circuit was drawn. Every finding below came
with a failing case worked through by hand. The table gives that case, its
severity, the change made, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_hot the load conductance falls to about 0.65 of tt and code 7
       centres near 1.94 GHz, so no code divides 2.3 GHz (b = 6 span
       centred below the corner spread).
     - Serious
     - b = 5, chosen from the quiet sweep (design notes, section 3). The
       node capacitance is inverted NMOS gates, not MIM, so the capacitor
       corner does not add to the device spread.
     - band bench at all five corners (divide_corners, wake); ``make sweep``
       and ``make coverage``
   * - R2
     - An AC-coupled clock on a biased tail gate drew 0.5 to 0.6 mA peaks
       through a load that passes 0.17 mA in triode, so the read side
       collapsed and the supply current rose 2.8 times.
     - Serious
     - The two latches of a pair share one mirrored tail that a clock pair
       steers (todiv_core), so the read current is the tail current.
     - typical bench (power), band bench (swing at every corner)
   * - R3
     - A 40 ns run cannot confirm a wake later than about 26 ns at 2.3 GHz,
       and a run that never locks could print a wake of 0.
     - Serious
     - Every wake run lasts 52 ns after pd falls. A run that never divides
       prints its run length as the wake time.
     - ``test_late_lock_reports_wake``, ``test_wandering_phase_never_locks``;
       wake row at every corner
   * - R4
     - With 16.7% code steps and a 30 to 35% locking range a band edge can
       sit at 0.8 of the half range, where lock-in takes up to 31 ns.
     - Serious
     - The search takes the code whose free-running frequency is nearest the
       band target, then its neighbour if one input fails. The target was
       moved from 611 MHz to 925 MHz (design notes, section 2).
     - band bench (prints the code, its free-running frequency and every
       run); wake row
   * - R5
     - The model fault (bank bit 2 sized as 2 units) moves the model and the
       transistors together, so model_agreement cannot see it.
     - Serious
     - The fault is aimed at divide_typical and the model bench prints its
       code-4 edges. Bank bit 2 sized as 2 units was tried and still
       divides, so the planted slip is the vbn mirror sized as the tail
       device below it (design notes, section 20).
     - [[fault]] vbn_mirror_sized_as_tail, fails spec:divide_typical
   * - R6
     - A ring free-running within 3 MHz of a quarter rate passes a period
       and ratio test.
     - Minor
     - The I phase at every fourth input edge must drift less than 5 degrees
       over the judged periods.
     - ``test_ring_off_quarter_rate_does_not_divide``
   * - R7
     - One ring crossing in the 2 by 2 placement loads latch 4 with about
       1 fF more, which is 0.4 to 0.55 degrees of quadrature error.
     - Minor
     - A matched double crossing on the latch 2 to 3 link, output nets equal
       within 0.5 fF. In the extraction the I and Q nets agree within
       0.01 fF (design notes, section 17).
     - quadrature on the extracted core; the net capacitances of
       ``make extract``
   * - R8
     - Four identical real-number latches starting at zero stay at zero, and
       the model judged lock over another window.
     - Minor
     - The model starts from the benches' seeded perturbation and uses the
       same Python judge over the same 60 periods.
     - model bench (model_agreement); ``tests/test_model.py``
   * - R9
     - Biased dummy pairs and clock rectification put the supply near
       3.6 mA against a 2.4 mA budget.
     - Minor
     - Steered tails, and dummy loads biased by one short mirror device
       each.
     - power row (typical bench)
   * - R10
     - A trial 11 MHz past a lock edge slips once in about 20 ns, which a
       20 ns window misses.
     - Minor
     - Lock trials start with the bias settled and judge 60 output periods.
       The search prints its resolution.
     - lockrange bench

2. Cases from the second review
===============================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With b = 3 the step from code 0 to code 1 is 33%, so a part between
       the corners (a load factor of 1.94) can leave 2.3 to 2.6 GHz between
       two code windows.
     - Serious
     - Already handled by the built design. b = 5 steps 8 to 16% between
       codes near the band target, and code 4 at tt locks over about 100%
       of its centre. A sweep of all eight codes at ss and ff over three
       supplies and three temperatures found a code within 12.3% of the
       target at every point (design notes, section 4).
     - ``make coverage``; band bench at all five corners

3. Findings on the first cut
============================

The first cut was reviewed on its netlists, benches and waveforms. The table
gives each finding with its failing case, the change made, and the run that
covers it.

No block is self-biased. The tail mirror, the clock-line bias and the
input-gate bias all run from the reference current on iref, so no block
has a second stable state at zero current and no start-up row applies.
The ring's own start from power-down, from the seeded noise to correct
division, is the wake row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The flipped followers of vck and vbin and the cascoded vbn diode are
       feedback loops with a high-impedance gate node and a heavily loaded
       output, and no row showed them stable. A ringing vck would move the
       clock common mode at every corner.
     - Serious
     - The stability bench breaks each loop at the gate of its output device
       and takes the loop gain by Tian's method. The smallest margin at the
       locked corners is 61.1 degrees (vck loop, ss_hot), so no loop needed
       a change (design notes, section 13).
     - bias_stability at every corner; ``tests/test_loop.py``
   * - S2
     - Swapping the two identical devices of a common-centroid pair onto
       each other's nets gives the same netlist, so the planned layout fault
       could never fail LVS.
     - Minor
     - The layout fault is a wiring slip that changes the netlist: one
       sub-device of a sense pair has its gate on the other device's input.
     - layout [[fault]] of signoff/todiv_core.toml, aimed at LVS
   * - S3
     - Code 4 at tt locks from 1.19 to 3.65 GHz, so bank bit 2 sized as 2
       units may still divide 2.45 GHz and pass divide_typical.
     - Minor
     - Tried on a patched copy, bank bit 2 as 2 units moved code 4 to
       837 MHz and still divided 2.45 GHz, so it is not an entry. The
       planted slip gives the vbn mirror the size of the tail device below
       it, which cuts every tail and fails divide_typical with a ratio of
       127 (design notes, section 20).
     - [[fault]] vbn_mirror_sized_as_tail
   * - S4
     - Extraction adds wiring capacitance and lowers every free-running
       frequency. ss_cold already used code 7 at 811 MHz, 12.3% under the
       band target, with no higher code left.
     - Serious
     - Extraction lowered every code by about 25%, and ss_cold missed
       divide_corners on code 7 at 721 MHz. The node capacitor shrank from
       5 um to 1 um wide, which brought ss_cold back to the band target
       and left every point of the coverage sweep within 5.1% of it
       (design notes, section 16).
     - divide_corners and wake on the extracted core; ``make sweep`` and
       ``make coverage`` on the extracted core
   * - S5
     - Supply pushing was 11.1% against 12%, the thinnest row, and the
       property that sets the design apart.
     - Serious
     - The always-on base of each load is a 3 kohm poly resistor, so only
       the bank follows the supply. Pushing fell to 4.4% (design notes,
       section 14).
     - supply_pushing; the gatetuned bench, which gives 4.3% for the bank
       against 8.0% for one gate-tuned PMOS on the same schematic ring
       (datasheet, section 10)
   * - X1
     - The locked corners pair ss with high resistors and capacitors and ff
       with low ones, and supply with temperature. A part between them
       (ss with low passives, ff at 1.62 V and 85 C) was never run.
     - Minor
     - Four crossed corners run every block's shortest bench, on the
       schematic and again on the extracted core. Every block worked and
       every row held (design notes, section 15).
     - ``make crossed`` (benches/crossed.toml), outside CI

4. Review of the model, the CI time and the band code
=====================================================

The specification stood with one binding row unmet when the model, the CI
run and the datasheet were reviewed together. The table gives the three
findings and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The model's code-4 window was wider than the transistors' at both
       edges at tt (5.66% against 5%), and at ss_cold and ss_hot the
       transistors stopped dividing 8% under the model's upper edge, where
       the transistor search gave up.
     - Serious
     - A fourth attempt in five recorded steps (design notes, section 19):
       the clock at the gates from a transient of the extracted IP, and a
       time constant for the reading and the holding latch from the load
       conductance in each state. The load conductance is kept, because it
       agreed best at tt (5.26%). It pulled the window in by about 10% at
       both edges, past the transistors', so the row stays unmet. The
       transistor search now moves a bracket that does not hold its edge,
       and every corner has a transistor figure.
     - model_agreement at tt; ``make model-corners`` at every corner
   * - M2
     - The whole CI took 26 to 32 minutes of wall time and 171 minutes of
       CPU time on 8 cores, so the divide-by-4/5 stage, which adds devices
       to every whole-IP run, had no room.
     - Serious
     - Every whole-IP transient injects its latch noise at 50 ps steps, with
       the density of the 10 ps steps before, which cut the CPU time of
       those benches by 55 to 64%. The band bench runs its inputs one after
       another, the latch slice runs at a 10 ps step, and the next-stage
       loads and noise live in one file. The whole CI then took 11 min 14 s
       and 11 min 42 s in two clean-clone runs. The profile and every
       candidate are in the design notes, section 10.
     - the clean-clone CI times recorded in the design notes, section 10
   * - M3
     - The datasheet said how the band search of the benches picks a code,
       but not how the SoC does, nor whether one code serves every corner.
     - Minor
     - The codes bench runs every code at every corner at the three band
       inputs with 400 and 200 mV. Code 2 divides the band at every corner
       at both amplitudes, and the datasheet gives a procedure that counts
       the quiet ring against the reference with its accuracy and the cases
       where it does not hold.
     - ``make codes`` and its table (datasheet, section 5)

5. Review of the divide-by-4/5 stage
====================================

The design of the phase-switching stage was reviewed by reading, with the
netlists and figures of the divide-by-4 IP at hand, before the stage was
built. The table gives the five findings, the change made for each and the
run that covers it now. The figures are those of the runs named in the
design notes, section 22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At ss_cold and 2.6 GHz the move (look-ahead multiplexer, state
       latch, output multiplexer select) took about 310 ps against 0.7 T
       (270 ps), counted from one stage too late.
     - Serious
     - The move is counted from the crossing of the next phase at the
       stage's inputs. The state latches carry twice the current of the
       other gates and steer the multiplexers with 0.6 V, and the
       multiplexers are current trees, so the select acts on one level.
       The move reads 0.518 T at ss_cold and 2.6 GHz, inside 0.7 T, against
       the 0.5 T target.
     - move_t of the modulus bench at every corner and of the dual bench
       at tt; dual_corners
   * - D2
     - After a move the look-ahead phase rises again one input period
       later, and a request still standing then advances the state twice,
       so mc held high divides by six.
     - Serious
     - The request is the parity of the state sampled while the output is
       low, exclusive-ORed with mc, so the move itself flips the parity
       and clears the request with one gate delay after the state latch.
       The clear reads 0.700 T at ss_cold and 2.6 GHz against the 0.8 T
       target. A state latch that leaked through weak clocking divided by
       six at ss_hot in an early sizing (design notes, section 22).
     - clear_t of the modulus and dual benches; dual_typical
   * - D3
     - With pd high or den low every tail is off, so the state comes up
       from balance, both multiplexers pass the sum of all four phases and
       the look-ahead clock never moves.
     - Serious
     - The state is two bits in Gray order, and each multiplexer is a
       current tree in which every value of the state steers the tail to
       exactly one phase. A reset sink on one output of each state and
       request latch holds them at state 0 until a copy of the stage's
       bias current has charged a timing node, so the reset is released
       4.2 to 8.0 ns after the tails reach 90% of their bias at the five
       corners. den and pd gate the reset line, so that it draws nothing
       in power-down. The benches inject seeded noise at the four state
       latches, and the modulus bench raises den after the ring has
       locked.
     - the den run of the modulus bench at every corner, with its figure
       reset_after_tails_ns; dual_typical
   * - D4
     - The stage and a third next-stage load add about half again to
       every whole-IP run, and the CI had no room for it.
     - Serious
     - The typical deck was timed with and without the stage before any
       new bench was written: 14.75 s and 37.18 s of CPU time at tt, which
       is 2.5 times, not the 1.4 to 1.6 times estimated, and the whole CI
       then took 36 min 47 s. KLU for every transient, the latch noise at
       100 ps steps of the same density, the pushing and power-down decks
       on that noise, and the modulus runs one after another brought it to
       27 min 46 s in a clean-clone run (design notes, section 22).
     - the recorded clean-clone CI time
   * - D5
     - Each I and Q pair drives two phases into both multiplexers, so four
       input pairs hang on it, and pairs sized for two gave about 40 fF.
     - Minor
     - The multiplexer inputs are low-threshold pairs of 4 um at a low
       current density, which also keeps their sources high enough for the
       select switches to turn fully off. The stage loads each I and Q pair
       with 7.0 fF differential with den high and 5.7 fF with den low.
       divide_corners, quadrature and wake are met with the stage present
       and den low, and the quadrature error with den high read -3.34 /
       +2.46 deg over the 30 samples. The spread of the stretched period
       over mismatch misses the 3 ps budget (design notes, section 22).
     - divide_corners, quadrature and wake; the quadrature bench with den
       high and the dual bench over mismatch, outside CI

6. Review of the power cut and the drawn blocks
===============================================

B1 to B3 were met while the power was cut and the input buffer, output
buffer, bias block and 4/5 stage were drawn, and each changed a circuit. B4
was met on the drawn IP and changed the datasheet. The figures are those of
the runs named in the design notes, section 23.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - With the input buffer's tail halved to 0.75 mA the clock per side
       at 2.6 GHz fell by a fifth, and with a 200 mV p-p input no code
       divided 2.30 to 2.60 GHz at ss_hot, on the schematic and more so on
       the first drawing, which lost another fifth.
     - Serious
     - The clock lines' bias resistors are 4.7 kohm in place of 2 kohm,
       which shunted the lines at 2.6 GHz, and the redrawn buffer keeps
       its drains clear of the tail and of each other, so it loses 14 to
       16% against its schematic in place of 19%.
     - small_input; inbuf_clock of signoff/todiv_inbuf.toml
   * - B2
     - The bias block cut to half its mirror current and 80 uA in the vbn
       diode settled 9.48 ns after pd release at ss_cold once drawn,
       against the 8 ns of the wake budget.
     - Moderate
     - The mirror and the vbn diode keep their currents, the vbin
       follower's sink is cut from 100 to 50 uA instead, and the redrawn
       block keeps pmirror, enable, vbn and pd short. It settles in
       7.04 ns at ss_cold.
     - bias_settle of signoff/todiv_bias.toml; wake
   * - B3
     - The drawn 4/5 stage moved its selection 1.09 T after the next
       phase's crossing at ss_cold, against 0.7 T, and divided wrongly at
       ss_hot under the modulus bench.
     - Serious
     - The move path (look-ahead multiplexer, state latches, output
       multiplexer, both exclusive ORs) runs at about half the load
       resistance with twice the tail current. The move reads 0.744 T at
       ss_cold and 0.846 T at ss_hot, still over 0.7 T, and stands in
       signoff/pending.
     - dual_corners; move_t and clear_t of the modulus bench; dual_move
       in signoff/pending
   * - B4
     - The datasheet's mc window and band pick predated the drawing and
       power cut, and fail on the drawn IP.
     - Moderate
     - mctiming rerun at five corners, band at ss_hot with 200 mV;
       datasheet 5.1 and 6.2 rewritten.
     - mctiming; band
