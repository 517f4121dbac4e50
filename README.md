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
16e9274 (the CI run), which ended SIGNOFF OPEN with model_agreement open.
Every transistor row simulates the drawn core from its extraction (`make
extract`), with the input buffer, output buffers, bias block and
divide-by-4/5 stage on their schematics and the routes between blocks as
estimated wire loads. The rows of the divide-by-4 mode are judged with the
stage present and den low. signoff's own table labels these rows "met on
the schematic", because the configuration is of kind models, while the
cells file of every run names the core as extracted. The core alone signs
off in signoff/todiv_core.toml (DRC, LVS, extraction and its own row at
tt), which ended SIGNOFF PASS in the same run. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the band codes and how the
SoC picks one, the divide-by-4/5 mode, power, input admittance, noise
estimate, model and curves.

| Row | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| divide_typical: division ratio, typical | 3.99 to 4.01 | 4.0000 | tt, code 4, 2.45 GHz | extracted core | CI run |
| divide_corners: output swing, every corner | at least 300 mV | 664 mV | ss_cold, code 6 | extracted core | CI run |
| wake: wake from pd release | at most 30 ns | 11.3 ns | ss_hot, code 7 | extracted core | CI run |
| lock_range: locking range, code 4 | at least 25% | 84.2% (1.41 to 3.46 GHz) | tt | extracted core | CI run |
| quadrature: quadrature error | within 4 deg | -3.29 / +2.42 deg | tt, 30 samples | extracted core | CI run |
| supply_pushing: supply pushing, code 4 | at most 12% / 100 mV | 4.38% | tt, 1.7 to 1.9 V | extracted core | CI run |
| power: power, 2.45 GHz | at most 10 mW | 6.44 mW | tt | extracted core | CI run |
| powerdown_current: power-down current | at most 2 uA | 0.0045 uA | ff_hot | extracted core | CI run |
| bias_stability: bias loop phase margin | at least 45 deg | 60.8 deg | ss_hot, vck loop | extracted core | CI run |
| model_agreement: model locking edges | within 5% | 4.76% (error, see below) | tt, code 4 | model against extracted core | CI run |
| dual_typical: divide-by-4/5 ratio, mc high | 4.99 to 5.01 | 5.0000 | tt, code 4, 2.45 GHz | extracted core | CI run |
| dual_power: power in the 4/5 mode | at most 10 mW | 9.40 mW | tt | extracted core | CI run |
| dual_corners: outd swing, every corner, under a counter | at least 300 mV | 437 mV | ss_cold, code 6 | extracted core | CI run |
| small_input (stretch): swing, 200 mV input | at least 300 mV | 654 mV | ss_cold, 200 mV p-p | extracted core (stretch) | CI run |
| Model locking windows, every code and corner | none | datasheet, section 5.2 | five corners | model | make model-corners at 9a263f6 |
| Band codes that divide the band, every corner | none | datasheet, section 5.1 | five corners | extracted core | make codes at 2f235cd |

The quadrature error is the mean minus and plus three sigma over 30
mismatch samples. The lockrange bench found each edge to 3.0% of the centre
frequency. The model bench found the transistors' code-4 edges at 1.382 and
3.458 GHz against the model's 1.440 and 3.293 GHz. The locked limits mark
model_agreement out of reach with its four attempts, and signoff reads each
of those records as the name of a file, finds none and reports the row as
an error, so it stays in signoff/pending although its figure is now under
5%. Against the CI run at becf35a, the divide-by-4 figures moved with the
stage's load on the I and Q outputs and with the latch noise, which is now
injected at 100 ps steps of 0.32 uA, the same density as before (design
notes, section 22.1). The modulus bench moved the selection at ss_cold and
2.60 GHz within 0.518 input periods of the next phase's crossing and
cleared the request within 0.700, against limits of 0.7 and 1 less the
register's setup (datasheet, section 6.4). The whole CI run took 27 min 46 s
on 8 cores and 195 minutes of CPU time. A second clean-clone run, at commit
666c609, took 25 min 24 s, and a third, at commit 32760a7, 24 min 51 s,
both with the same figures.

## 4. Set-up

The commands below cover everyday work.

| Command | What it runs |
|---|---|
| `make sim` | the typical bench at tt (code 4, 2.45 GHz) through `signoff sim` |
| `make layout` | layout/todiv_core.tcl in Magic, which writes build/layout/todiv_core.gds |
| `make extract` | layout/extract.tcl, the flat extraction of that GDS with merged fingers, build/extract/todiv_core.spice |
| `make layout-png` | doc/todiv_core_layout.png from the GDS, through KLayout |
| `make model` | the real-number model (model/) under Verilator, build/model/todiv_model |
| `make test` | `make model`, the Python tests, `make extract`, then `signoff run` on signoff/todiv_core.toml and signoff/todiv.toml |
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
| magic | the drawn core and its extraction, with the sky130A device generators and magicrc from $PDK_ROOT |
| klayout | the kit's DRC deck, run by signoff, and the layout picture |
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
capacitor and a 2 kohm res_high_po to vck on each line). The amplitude was
chosen from a sizing run of the whole IP at tt, not kept in the project, in
which the input buffer put 0.595 V p-p on each clock line; 0.66 V gives
about the same on the core's lines. A todiv_bias on its
own reference sets vbn, vck and the bank gates, each latch output pair drives
a todiv_outbuf loaded as in the IP, and the seeded noise is the one above.
Division is judged at the latch outputs ip, in, qp and qn.

The design sweeps below run outside CI, and their figures are recorded in
doc/design_notes.rst.

| Target | What it runs |
|---|---|
| `make sweep` | the quiet bench at ss_hot and ff_cold |
| `make coverage` | the quiet bench at ss and ff over 1.62, 1.8 and 1.98 V and -40, 27 and 85 C |
| `make crossed` | benches/crossed.toml: typical, band, powerdown and stability at four crossed corners (ss with low passives, ff at 1.62 V with high passives, supply against temperature) |
| `make noise` | the latch .noise run at tt, ss_hot and ff_cold |
| `make figures` | the gatetuned, inputcap, blockpower and jitter benches at tt |
| `make dual-figures` | the dual and quaddual benches over 30 mismatch samples at tt, dualcap with den high and low, and mctiming at tt, ss_cold and ff_hot |
| `make model-corners` | the model bench at the five corners, and doc/model_windows.rst from its records (generated) |
| `make codes` | the codes bench at the five corners, and doc/code_table.rst from its records (generated) |
| `make curves` | doc/curves/*.png from named runs (generated; installs matplotlib in a venv of its own) |

## 6. Layout

The core is drawn by layout/todiv_core.tcl from the kit's device generators
(41.65 um by 46.04 um). Latches 1 and 2 sit over latches 4 and 3 around a
band that holds the steered clock pairs and the tails. Sense pairs and clock
pairs are common-centroid, the tails form a cross-coupled quad, the load
units of each latch alternate between its two outputs, and every array has
dummies at its ends. The inverting crossing is on the link from latch 4 to
latch 1, and the link from latch 2 to latch 3 carries a matched double
crossing, so that the I and Q nets carry the same wiring.

The table below gives the figures of `signoff run signoff/todiv_core.toml`
in the CI run at commit becf35a, which ended SIGNOFF PASS.

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 64 devices and 12 ports match, shorted dummies dropped |
| Area | 1917.6 um2 (41.65 um by 46.04 um) |
| Extracted wiring | 404.6 fF, capacitance only |
| core_divide, the core alone at tt, code 4, 2.45 GHz | ratio 4.0000, swing 1385 mV p-p differential at the latch outputs |
| Planted layout fault (one sense-pair sub-device on the other input) | caught by LVS |

In the extraction the I nets (ip, in) and the Q nets (qp, qn) carry the same
capacitance within 0.01 fF (design notes, section 17). The picture below is
generated from the GDS by `make layout-png`.

![Drawn core, from the layout](doc/todiv_core_layout.png)

## 7. Open items

signoff/pending lists what is not met yet, and CI prints it on every run.
model_agreement read 4.76% in the CI run, under its 5%, and the locked
limits mark it out of reach with four recorded attempts (design notes,
section 19). signoff reads each of those records as a file name and reports
the row as an error, so the row stays on the list. The spread of the
divide-by-4/5 mode's stretched period over mismatch misses its
budget of 3 ps at three sigma by a wide margin (design notes, section
22.3), and stands on the list although no locked row judges it. The
planted stage fault feeds the request's exclusive OR with the wrong state
bit, because a first candidate, the state register clocked by the output
multiplexer, still divided by five (design notes, section 22).

## 8. Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the datasheet: function, pins, conditions, every row with its source and run, band codes, power, input, noise, the model and the curves |
| doc/design_review.rst | review findings, their fixes and covering runs |
| doc/design_notes.rst | design failures met, their causes and fixes, recorded sweeps and run times |
| doc/todiv_core_layout.png | picture of the drawn core, generated by `make layout-png` |
