# Todiv

Todiv is a divide-by-4 quadrature prescaler for the 2.4 GHz synthesizer of a
low-power radio SoC on SKY130 (sky130A). It divides the VCO's 2.3 to 2.6 GHz
differential output into quadrature CML outputs (I and Q) at a quarter of that
rate, from one 1.62 to 1.98 V supply over -40 to 85 C, and wakes from
power-down within 30 ns so that the synthesizer can be power cycled packet by
packet.

The core is a ring of four dynamic CML latches. Each latch is a clocked
differential pair with a single dominant pole and no cross-coupled pair. The
two latches of a pair share one mirrored tail, which a clock pair steers to
the latch that reads, so the read current is the tail current at every corner.
Each latch load is a 3 kohm poly base plus a 1, 2 and 4 unit PMOS bank whose
enabled devices have their gates at ground. The band code therefore changes
the load's beta, and every enabled device keeps its full overdrive. Only the
bank's share of the load follows the supply, which keeps supply pushing near
4% per 100 mV.

A divide-by-4/5 stage behind the two output buffers gives a third output,
outd, whose every period lasts four or five input periods as the pin mc
asks, for the pulse-swallow counter of an integer-N synthesizer. It is a
phase-switching stage in CML: one current-tree multiplexer passes one of the
four phases I, Q, -I and -Q to the output, a second passes the next phase
and clocks a two-bit Gray state, and each advance moves both selections by
one phase while both phases are high, so that period lasts one input period
more. den turns the stage on, and with den low it draws leakage only.

The band code, pd, den and mc are static or slow CMOS pins. The stage's
state and request latches are CML at transistor level and run with the
ring, so no standard-cell logic, logic bench, reset test in Icarus, OpenROAD
flow or logic fault applies.

## 1. Block diagram

```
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
```

## 2. Pins

The top level (spice/todiv.spice) has the pins below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vcop, vcon | input | VCO signal, AC coupled inside, 400 mV p-p differential nominal, common mode 0.6 to 1.2 V |
| iref | input | 50 uA reference current sunk into the IP |
| pd | input | power-down, active high, CMOS |
| band2, band1, band0 | input | band code, CMOS, static |
| outip, outin | output | I output, CML, each loaded by the next divider's input |
| outqp, outqn | output | Q output, lagging I by 90 degrees |
| mc | input | modulus control, CMOS, sampled at the rising edge of outd: high makes the period that this edge starts last five input periods |
| den | input | enable of the divide-by-4/5 stage, CMOS, active high |
| outdp, outdn | output | divided output, CML, each period four or five input periods, loaded like the other outputs |

## 3. Results

The table below gives every row of the locked specification, from the whole
`signoff run signoff/todiv.toml` of `.ci/run` on a fresh clone of commit
65ea9e4 (the CI run), which ended SIGNOFF OPEN with model_agreement open.
Every transistor row simulates every block (input buffer, core, both output
buffers, bias block and 4/5 stage) from its extraction (`make extract`),
with only the routes between blocks as estimated wire loads. The rows of
the divide-by-4 mode are judged with the stage present and den low.
signoff's own table labels these rows "met on the schematic", because the
configuration is of kind models, while the cells file of every run names
the blocks as extracted. Each block also signs off alone in its own
configuration (section 6), and each of those ended SIGNOFF PASS in the same
run. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the band
codes and how the SoC picks one, the divide-by-4/5 mode, power, input
admittance, noise estimate, model, layout and curves.

| Row | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| divide_typical: division ratio, typical | 3.99 to 4.01 | 4.0000 | tt, code 4, 2.45 GHz | extracted blocks | CI run |
| divide_corners: output swing, every corner | at least 300 mV | 650 mV | ss_cold, code 7 | extracted blocks | CI run |
| wake: wake from pd release | at most 30 ns | 14.0 ns | ss_hot, code 7 | extracted blocks | CI run |
| lock_range: locking range, code 4 | at least 25% | 89.4% (1.35 to 3.53 GHz) | tt | extracted blocks | CI run |
| quadrature: quadrature error | within 4 deg | -2.84 / +3.32 deg | tt, 30 samples | extracted blocks | CI run |
| supply_pushing: supply pushing, code 4 | at most 12% / 100 mV | 4.40% | tt, 1.7 to 1.9 V | extracted blocks | CI run |
| power: power, 2.45 GHz | at most 10 mW | 4.92 mW | tt | extracted blocks | CI run |
| powerdown_current: power-down current | at most 2 uA | 0.0048 uA | ff_hot | extracted blocks | CI run |
| bias_stability: bias loop phase margin | at least 45 deg | 70.0 deg | ss_cold | extracted blocks | CI run |
| model_agreement: model locking edges | within 5% | 6.54% (error, see below) | tt, code 4 | model against extracted blocks | CI run |
| dual_typical: divide-by-4/5 ratio, mc high | 4.99 to 5.01 | 5.0001 | tt, code 4, 2.45 GHz | extracted blocks | CI run |
| dual_power: power in the 4/5 mode | at most 10 mW | 8.92 mW | tt | extracted blocks | CI run |
| dual_corners: outd swing, every corner, under a counter | at least 300 mV | 420 mV | ss_cold, code 7 | extracted blocks | CI run |
| small_input (stretch): swing, 200 mV input | at least 300 mV | 628 mV | ss_cold, 200 mV p-p | extracted blocks (stretch) | CI run |
| Model locking windows, every code and corner | none | datasheet, section 5.2 | five corners | model, before the power cut | make model-corners at 9a263f6 |
| Band codes that divide the band, every corner | none | datasheet, section 5.1 | five corners | extracted core, other blocks on schematics before the power cut | make codes at 2f235cd |

The quadrature error is the mean minus and plus three sigma over 30
mismatch samples. The lockrange bench found each edge to 3.0% of the centre
frequency. The model bench found the transistors' code-4 edges at 1.330 and
3.529 GHz against the model's 1.391 and 3.298 GHz. The locked limits mark
model_agreement out of reach with its four attempts, and signoff reads each
of those records as the name of a file, finds none and reports the row as
an error, so it stays in signoff/pending. The input buffer's power was cut
before it was drawn (design notes, section 23), and the IP now draws
4.92 mW at tt in the divide-by-4 mode against 6.44 mW before. The band
codes and the model windows of the last two rows were not run again after
the cut. The modulus bench moved the selection within 0.744 input periods
of the next phase's crossing at ss_cold and 0.846 at ss_hot, over the 0.7
of the plan, which signoff/pending lists (datasheet, section 6.4). The CI
run took 47 min 54 s on 8 cores and 317 minutes of CPU time, over the 30
minutes aimed at, which signoff/pending also lists. A second clean-clone
run, at commit e2ce088 (documents, open items and the core bench's line
resistors), took 47 min 2 s and 305 minutes with the same figures, with
the gatetuned and jitter benches running beside it for its first half hour.

## 4. Set-up

The commands below cover everyday work.

| Command | What it runs |
|---|---|
| `make sim` | the typical bench at tt (code 4, 2.45 GHz) through `signoff sim` |
| `make layout` | every layout/todiv_BLOCK.tcl in Magic, each in a fresh folder, which writes build/layout/todiv_BLOCK.gds |
| `make extract` | layout/extract.tcl on each GDS, the flat extraction with merged fingers, build/extract/todiv_BLOCK.spice |
| `make layout-png` | doc/todiv_BLOCK_layout.png from each GDS, through KLayout (generated) |
| `make model` | the real-number model (model/) under Verilator, build/model/todiv_model |
| `make test` | `make model`, the Python tests, `make extract`, then `signoff run` on signoff/todiv.toml and, beside it, on each block's own configuration (signoff/todiv_inbuf.toml, todiv_core.toml, todiv_outbuf.toml, todiv_bias.toml and todiv_dual.toml), whose logs follow |
| `make dual-figures` | the divide-by-4/5 design benches outside CI (section 5) |

Further targets record design sweeps outside CI (section 5). `.ci/run`
installs what the tests use (a Python venv with numpy and pytest from
requirements.txt, and make and patch from Debian where they are missing),
prints the open items and calls `make test`.

The project needs these tools on PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line must read SIGNOFF PASS for the IP to be signed off. SIGNOFF OPEN means that all that failed is on the open-item list |
| ngspice | every bench, with the sky130A models from $PDK_ROOT |
| magic | the drawn blocks and their extractions, with the sky130A device generators and magicrc from $PDK_ROOT |
| klayout | the kit's DRC deck, run by signoff, and the layout pictures |
| python3 | post scripts, search benches and tests |
| verilator, c++ | the real-number model (model/), built by `make model` |

## 5. Benches

Every bench drives the VCO pins with two antiphase 100 mV sines at 0.9 V
common mode behind 50 ohm each, loads each of the three output pairs (I, Q
and outd) with a powered todiv_inbuf on a supply of its own, and feeds iref
from a 50 uA source on a supply of its own. Digital pins (pd, the band
code, mc and den) are driven through 1 kohm with 50 ps edges, and den and mc
are low in every bench of the divide-by-4 mode. Benches that start the ring
inject seeded Gaussian noise currents (trrandom, 0.32 uA at 100 ps steps)
across each latch output pair of the ring and across the four state
latches of the divide-by-4/5 stage, because devices are silent in a
transient. The figure comes from the latch .noise run of `make noise`
(design notes, sections 8 and 22.1). Every transient and AC deck uses
ngspice's KLU solver, and the noise and jitter decks, whose .noise runs it
breaks, use Sparse 1.3. The loads and the noise sources are subcircuits of
benches/loads.spice, which the harness and the core, inputcap, blockpower
and jitter decks place.

| Bench | Form | Figures |
|---|---|---|
| typical | benches/typical.sp with benches/post.py | ratio, power_mw |
| band | benches/band.py, a quiet run stepping all eight codes, then the code nearest 925 MHz free-running at 2.30, 2.45 and 2.60 GHz, one run after another (and its neighbour if one fails) | swing_mv, wake_ns, code, free_mhz |
| lockrange | benches/lockrange.py, code 4, three rounds of two trials per edge, 60 output periods judged | range_pct, f_low_ghz, f_high_ghz, resolution_pct |
| quadrature | the typical deck with one mismatch sample a run | error_deg |
| pushing | benches/pushing.sp, quiet ring at vdd - 0.1, vdd, vdd + 0.1 | pushing_pct, free_mhz |
| powerdown | benches/powerdown.sp, pd high with the input running, 10 ns average | idd_ua |
| model | benches/model.py, the latch, settle and quiet benches and the clock path's AC gain at the corner, the Verilator model's window on every code, then the transistors' code-4 edges by the lockrange trials from brackets 8% either side of the model's, each moved by its own width where it does not hold its edge | model_low_ghz, model_high_ghz, f_low_ghz, f_high_ghz, resolution_pct, edge_error_pct |
| dual | benches/dual.sp with benches/post.py, the whole IP at tt, code 4, 2.45 GHz, den and mc held high, every outd period from 30 ns after pd release judged against 5 input periods | ratio, power_mw, period_error_ps, move_t, clear_t |
| modulus | benches/modulus.py, the band bench's code choice, then 2.30 and 2.60 GHz from pd release and 2.45 GHz with den rising 20 ns after pd falls, each under a pulse-swallow counter in the bench (a comparator on outd clocks an XSPICE state machine that sets mc about 300 ps after each rising edge of outd), one run after another; every outd period from 30 ns after pd release or den rise is judged against the 4 or 5 input periods that mc commands | swing_mv (0 where any period is wrong), code, free_mhz, reset_after_tails_ns, move_t, clear_t |
| stability | benches/stability.py, AC loop gain of the vck, vbin and vbn loops of todiv_bias by Tian's probe at the gate of each output device, pd low, code 4, quiet input | phase_margin_deg |
| core | benches/core.sp with benches/post.py, the drawn core alone (below) | ratio, swing_mv |
| inbuf | benches/inbuf.sp, the drawn input buffer alone at 2.6 GHz with 400 mV p-p behind 50 ohm, its lines loaded by the core's schematic (below) | clock_mv |
| outbuf | benches/outbuf.sp, the drawn output buffer alone on 650 MHz ring-level edges behind 1.67 kohm into a todiv_inbuf (below) | swing_mv |
| bias | benches/bias.sp, the drawn bias block alone from pd release, with each output loaded as in the IP (below) | settle_ns, copy_ua |
| stage | benches/stage.sp, the drawn 4/5 stage alone on four clean phases at 650 MHz, mc held high (below) | ratio |
| quiet | band.py --quiet, no row (`make sweep`, `make coverage`) | free_mhz_code0 to 7 |
| codes | benches/codes.py, the quiet sweep, then every code at 2.30, 2.45 and 2.60 GHz with 400 and with 200 mV p-p in the band bench's runs from pd release, two runs at a time, with a JSON record of every run, no row (`make codes`) | codes_400mv, codes_200mv, nearest_code, nearest_free_mhz, nearest_offset_pct |
| noise | benches/noise.sp, latch .noise, no row (`make noise`) | inoise_pa, sigma_ua |
| latch | benches/latch.py, the latch slice (latch 1 driven, latches 2 to 4, clock pairs and tails as in the core, schematic latches) at DC, clocked at 2.45 GHz and in AC, with each output's load and node conductance with no tail, half the tail and the whole tail, and the clock path's gain in AC and in a transient of the whole IP (the clock bench), no row | gain_half_codeN, gain_read_codeN, swing_half_codeN, swing_read_codeN, steer_v, tail_ua, conductance_hold_codeN_us, load_read_codeN_us, cap_share_code4_pct, swing_clocked_mv, clock_gain_NNNNmhz, clock_wave_NNNNmhz and more |
| settle | benches/settle.py, the whole IP from pd release, no row | tau_vbn_ns, tau_vck_ns, tau_vbin_ns, t99_vbn_ns and more |
| gatetuned | benches/gatetuned.py, the pushing bench on the schematic core with the bank and with one gate-tuned PMOS per side (benches/gatetuned_latch.spice), whose gate is searched to the bank's code-4 frequency, no row (`make figures`) | pushing_bank_pct, pushing_gated_pct, vtune_v, free_bank_low_mhz to free_gated_high_mhz (each variant at vdd - 0.1, vdd, vdd + 0.1) |
| inputcap | benches/inputcap.sp, AC admittance at vinp and vinn at 2.45 GHz, pd low, code 4, no row (`make figures`) | cin_diff_ff, rin_diff_ohm, cin_cmp_ff, cin_cmn_ff |
| blockpower | benches/blockpower.sp on benches/todiv_split.spice, the typical run with one supply per block, no row (`make figures`) | ratio, bias_mw, inbuf_mw, core_mw, outbuf_i_mw, outbuf_q_mw, dual_mw, total_mw |
| quaddual | the dual deck with the quadrature post script, one mismatch sample a run, no row (`make dual-figures`) | error_deg |
| dualcap | benches/dualcap.sp, the stage alone at its balanced operating point, AC drive on the I pair at 612.5 MHz, den high or low, no row (`make dual-figures`) | cin_diff_ff |
| mctiming | benches/mctiming.py, the modulus bench's counter at 2.60 GHz with seven delays from 0.05 to 1.4 ns, no row (`make dual-figures`) | code, delay_min_ns, delay_max_ns, failed_delays |
| jitter | benches/jitter.sp with benches/post.py, .noise of a balanced copy of latch 1 and the I buffer against the edge slope of the typical run, an estimate, no row (`make figures`) | jitter_latch_fs, floor_latch_dbc, jitter_output_fs, floor_output_dbc |

Division is judged by python/todiv on the last eight output periods. Every
period must be four input periods within 0.5%, both outputs must swing at
least 300 mV p-p differential, Q must lag I by 90 degrees within 20 degrees,
and the I phase sampled at every fourth input edge must drift less than 5
degrees. The wake time is the first time after pd falls from which this
holds to the end of the run, and a run that never divides prints its length.
The divided output outd is judged by python/todiv/dual.py. Every period
from 30 ns after pd release (or after den rises) to the end of the run must
last the 4 or 5 input periods that mc commands at its first rising edge,
within 0.5%, and swing at least 300 mV p-p differential, and at least eight
periods must be judged.

The core bench of signoff/todiv_core.toml clocks the extracted core alone at
2.45 GHz on code 4. Two antiphase 0.66 V trapezoids with 50 ps edges drive it
behind 50 ohm each, through the clock lines of todiv_inbuf (a 0.25 pF MIM
capacitor and a 4.7 kohm res_high_po to vck on each line). The amplitude was
chosen from a sizing run of the whole IP at tt, not kept in the project, in
which the input buffer of the time put 0.595 V p-p on each clock line; the
drawn input buffer now gives about 0.5 V p-p at 2.6 GHz. A todiv_bias on its
own reference sets vbn, vck and the bank gates, each latch output pair drives
a todiv_outbuf loaded as in the IP, and the seeded noise is the one above.
Division is judged at the latch outputs ip, in, qp and qn.

Each other drawn block has a bench of its own in its configuration, on its
extraction and with its neighbours on their schematics. The inbuf bench
takes the fundamental of (ckp - ckn)/2 over eight input periods from 4 ns,
with a todiv_bias on its own reference, the core's schematic with the seeded
noise on the lines and the 4 fF route estimates. Its limit of 150 mV per side
sits above the clock of the small_input row, which divides on about half of
it. The outbuf bench drives the buffer from antiphase 650 MHz edges 0.45 V
below vdd with 100 ps edges behind 1.67 kohm, a ring latch's output
resistance on code 4 (the 3 kohm base in parallel with bank bit 2), and
loads each output with a todiv_inbuf, 10 fF and 6 fF, taking the smallest
p-p swing of the last four periods of 20 ns. The bias bench releases pd
behind 1 kohm and loads vbn with the 252 tail units that it drives in the
IP, vck with the two clock lines, vbin with the two input gate resistors
and capacitors and the bank lines with the banks' gates. Its figure is the
time until a 10-unit copy of the ring tail, its drain held at 0.35 V, stays
within 5% of its final current, against the 8 ns that the wake budget
gives the bias lines. The stage bench drives the four phases from CML edges
0.5 V below vdd with 100 ps edges behind 1.8 kohm, the output buffer's
load, holds mc and den high and loads outd with a todiv_inbuf and 10 fF.
Its figure is the period of the ten after 30 ns that lies furthest from 5
input periods, judged to 0.5%.

The design sweeps below run outside CI, and their figures are recorded in
doc/design_notes.rst.

| Target | What it runs |
|---|---|
| `make sweep` | the quiet bench at ss_hot and ff_cold |
| `make coverage` | the quiet bench at ss and ff over 1.62, 1.8 and 1.98 V and -40, 27 and 85 C |
| `make crossed` | benches/crossed.toml: typical, band, powerdown and stability at four crossed corners (ss with low passives, ff at 1.62 V with high passives, supply against temperature) |
| `make noise` | the latch .noise run at tt, ss_hot and ff_cold |
| `make figures` | the gatetuned, inputcap, blockpower and jitter benches at tt |
| `make dual-figures` | the dual and quaddual benches over 30 mismatch samples at tt, dualcap with den high and low, and mctiming at the five corners |
| `make model-corners` | the model bench at the five corners, and doc/model_windows.rst from its records (generated) |
| `make codes` | the codes bench at the five corners, and doc/code_table.rst from its records (generated) |
| `make curves` | doc/curves/*.png from named runs (generated; installs matplotlib in a venv of its own) |

## 6. Layout

Every block is drawn by one Magic Tcl script from the kit's device
generators (layout/todiv_inbuf.tcl, todiv_core.tcl, todiv_outbuf.tcl,
todiv_bias.tcl and todiv_dual.tcl), and each signs off alone in a
configuration of its own, with DRC in the kit's KLayout deck and Magic's
full rules, LVS, extraction and one row on the block alone at the five
corners. The table below gives those runs in the CI run, where each ended
SIGNOFF PASS. Wiring is the extracted capacitance.

| Block | Size (um) | Area (um2) | Wiring | LVS | Own row, worst corner |
|---|---|---|---|---|---|
| todiv_inbuf | 68.12 by 37.00 | 2520.4 | 244.0 fF | 13 devices, 9 ports | inbuf_clock, at least 150 mV: 230.1 mV (ss_hot) |
| todiv_core | 41.65 by 46.04 | 1917.6 | 404.6 fF | 64 devices, 12 ports | core_divide at tt, 3.99 to 4.01: 4.0000 |
| todiv_outbuf | 11.65 by 26.43 | 307.9 | 45.5 fF | 5 devices, 7 ports | outbuf_swing, at least 300 mV: 679.4 mV (ss_cold) |
| todiv_bias | 47.50 by 52.10 | 2474.3 | 455.3 fF | 38 devices, 13 ports | bias_settle, at most 8 ns: 7.04 ns (ss_cold) |
| todiv_dual | 231.95 by 62.00 | 14380.9 | 894.3 fF | 144 devices, 12 ports | stage_divide, 4.975 to 5.025: 4.9952 (ss_cold) |

DRC found no violation in any block, and LVS dropped shorted dummies. Input
and output pairs are common-centroid with dummies, matched capacitors and
resistors sit in mirrored pairs, mirror and tail arrays have dummies at
their ends, and the two multiplexers of the 4/5 stage face each other
across the four phase lanes, with their outputs and the select lines on
metal 4. The core's planted layout fault (one sense-pair sub-device on the
other input) is caught by LVS. The routes between blocks are not drawn, and
spice/todiv.spice keeps an ideal capacitor for each, named after the blocks
that it joins. The datasheet, section 13, describes each block's drawing
beside its picture, which `make layout-png` generates from the GDS.

![Drawn input buffer, from the layout](doc/todiv_inbuf_layout.png)
![Drawn core, from the layout](doc/todiv_core_layout.png)
![Drawn output buffer, from the layout](doc/todiv_outbuf_layout.png)
![Drawn bias block, from the layout](doc/todiv_bias_layout.png)
![Drawn 4/5 stage, from the layout](doc/todiv_dual_layout.png)

## 7. Open items

signoff/pending lists what is not met yet, and CI prints it on every run.
model_agreement read 6.54% in the CI run against its 5%, and the locked
limits mark it out of reach with four recorded attempts (design notes,
section 19). signoff reads each of those records as a file name and reports
the row as an error, so the row stays on the list. The drawn 4/5 stage
moves its selection too late at the two ss corners (0.744 and 0.846 input
periods against 0.7), though every period is right (design notes, section
23.2). The spread of the divide-by-4/5 mode's stretched period over
mismatch misses its budget of 3 ps at three sigma by a wide margin (design
notes, section 22.3), measured with the stage on its schematic. No locked
row judges either. The whole CI run takes about 48 minutes with every block
extracted, against the 30 aimed at (design notes, section 23.3).

## 8. Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the datasheet: function, pins, conditions, every row with its source and run, band codes, power, input, noise, the model and the curves |
| doc/design_review.rst | review findings, their fixes and covering runs |
| doc/design_notes.rst | design failures met, their causes and fixes, recorded sweeps and run times |
| doc/todiv_*_layout.png | pictures of the drawn blocks, generated by `make layout-png` |
