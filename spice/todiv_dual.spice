* ============================================================================
* todiv_dual.spice          Divide-by-4/5 phase-switching stage
* ============================================================================
* Every gate is CML at one logic level: high at vdd, low 0.4 to 0.7 V below.
* Stacked select and clock pairs take the same level as the data pairs and
* work as triode switches, which leaves the tails 0.4 V or more at 1.62 V.

* ----------------------------------------------------------------------------
* D latch, transparent while trk is above hld, reset to 0
* ----------------------------------------------------------------------------
.subckt todiv_dual_latch dp dn trk hld qp qn rst vbt vdd vss units=8 rl=4.5 wd=2
XRp  vdd qp vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ 5.4 kohm at l=4.5, 0.4 V on 8 units
XRn  vdd qn vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as XRp
XMdp qn  dp  trk_s vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}       $ full switching on 0.5 V
XMdn qp  dn  trk_s vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}       $ as XMdp
XMhp qn  qp  hld_s vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}       $ loop gain above 2 in hold
XMhn qp  qn  hld_s vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}       $ as XMhp
XMct trk_s trk tail vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}      $ triode switch, 60 mV at the tail current
XMch hld_s hld tail vss sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}      $ as XMct
XMt  tail vbt vss vss sky130_fd_pr__nfet_01v8 w={units} l=0.5 nf={units} ad={units*0.145} as={units*0.145+0.29} pd={units*1.29} ps={units*1.29+2.58}  $ 1 um units of about 7.5 uA, long against DIBL
XMr  qp  rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reset sink, several tail currents
.ends todiv_dual_latch

* ----------------------------------------------------------------------------
* Master latch with a 2:1 select, q follows s ? x1 : x0 while trk is high
* ----------------------------------------------------------------------------
.subckt todiv_dual_mlatch x1p x1n x0p x0n sp sn trk hld qp qn rst vbt vdd vss units=8 rl=4.5
XRp  vdd qp vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XRn  vdd qn vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XM1p qn  x1p s1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ data for s high
XM1n qp  x1n s1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM1p
XM0p qn  x0p s0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ data for s low
XM0n qp  x0n s0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM0p
XMs1 s1  sp  trk_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ select switch
XMs0 s0  sn  trk_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as XMs1
XMhp qn  qp  hld_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as todiv_dual_latch
XMhn qp  qn  hld_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as XMhp
XMct trk_s trk tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ clock switch
XMch hld_s hld tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ as XMct
XMt  tail vbt vss vss sky130_fd_pr__nfet_01v8 w={units} l=0.5 nf={units} ad={units*0.145} as={units*0.145+0.29} pd={units*1.29} ps={units*1.29+2.58}  $ as todiv_dual_latch
XMr  qp  rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as todiv_dual_latch
.ends todiv_dual_mlatch

* ----------------------------------------------------------------------------
* D latch whose data is a xor b, transparent while trk is above hld
* ----------------------------------------------------------------------------
.subckt todiv_dual_xlatch ap an bp bn trk hld qp qn rst vbt vdd vss units=8 rl=4.5
XRp  vdd qp vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XRn  vdd qn vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XM1p qp  bp  a1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ a high: q = not b
XM1n qn  bn  a1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM1p
XM0p qn  bp  a0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ a low: q = b
XM0n qp  bn  a0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM0p
XMap a1  ap  trk_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ select switch
XMan a0  an  trk_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as XMap
XMhp qn  qp  hld_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as todiv_dual_latch
XMhn qp  qn  hld_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as XMhp
XMct trk_s trk tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ clock switch
XMch hld_s hld tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ as XMct
XMt  tail vbt vss vss sky130_fd_pr__nfet_01v8 w={units} l=0.5 nf={units} ad={units*0.145} as={units*0.145+0.29} pd={units*1.29} ps={units*1.29+2.58}  $ as todiv_dual_latch
XMr  qp  rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as todiv_dual_latch
.ends todiv_dual_xlatch

* ----------------------------------------------------------------------------
* Exclusive OR, q = a xor b
* ----------------------------------------------------------------------------
.subckt todiv_dual_xor ap an bp bn qp qn vbt vdd vss units=8 rl=4.5
XRp  vdd qp vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XRn  vdd qn vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XM1p qp  bp  a1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ a high: q = not b
XM1n qn  bn  a1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM1p
XM0p qn  bp  a0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ a low: q = b
XM0n qp  bn  a0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM0p
XMap a1  ap  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ select switch
XMan a0  an  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ as XMap
XMt  tail vbt vss vss sky130_fd_pr__nfet_01v8 w={units} l=0.5 nf={units} ad={units*0.145} as={units*0.145+0.29} pd={units*1.29} ps={units*1.29+2.58}  $ as todiv_dual_latch
.ends todiv_dual_xor

* ----------------------------------------------------------------------------
* 4:1 multiplexer, (a, b) = 00, 10, 11, 01 selects in0 to in3
* ----------------------------------------------------------------------------
* A current tree, so every state passes exactly one input, and a change of
* one state bit moves the current from one leaf to the next.
.subckt todiv_dual_mux4 in0p in0n in1p in1n in2p in2n in3p in3n ap an bp bn qp qn vbt vdd vss units=8 rl=4.5 wd=2
XRp  vdd qp vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XRn  vdd qn vss   sky130_fd_pr__res_high_po_0p35 l={rl}                                           $ as todiv_dual_latch
XM0p qn  in0p l0 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ low threshold and density lift the tree's nodes
XM0n qp  in0n l0 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XM1p qn  in1p l1 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XM1n qp  in1n l1 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XM2p qn  in2p l2 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XM2n qp  in2n l2 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XM3p qn  in3p l3 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XM3n qp  in3n l3 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}         $ as XM0p
XMa0 l0  an  b0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ select switch
XMa1 l1  ap  b0  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XMa0
XMa2 l2  ap  b1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XMa0
XMa3 l3  an  b1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XMa0
XMb0 b0  bn  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ as XMa0
XMb1 b1  bp  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ as XMa0
XMt  tail vbt vss vss sky130_fd_pr__nfet_01v8 w={units} l=0.5 nf={units} ad={units*0.145} as={units*0.145+0.29} pd={units*1.29} ps={units*1.29+2.58}  $ as todiv_dual_latch
.ends todiv_dual_mux4

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------
.subckt todiv_dual ip in qp qn mc den pd vbn outdp outdn vdd vss

* enable
XMdip  denb den  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static, low leakage
XMdin  denb den  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static

* tail bias, a mirror of vbn while den is high
* The stage keeps its own diode, so that its tail gates load vbn with one
* device and den moves no charge on vbn while the ring runs.
XMbs   pbias vbn  bsw  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 units, 80 uA into the stage's diode
XMbsw  bsw  den  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 mV at 80 uA
XMbpd  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ copy of XMbpm
XMbpm  vbd  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ long L against supply steps
XMbnd  vbd  vbd  vss  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 units, vbn's density
XMboff vbd  denb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds every tail off

* reset, released about 15 ns after the tail bias starts
* A copy of the bias current charges the timing node, so the delay starts
* with the tails at every corner and after pd or den alike. pd or a low den
* pulls the node down at once, so every wake gets the whole delay.
XMrc   rtime pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 10 uA, an eighth of XMbpd
XCrst  vss  rtime vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ about 0.2 pF
XMrpd  rtime pd   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast discharge in power-down
XMrde  rtime denb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast discharge with den low

* reset line, high from enable until the timing node passes vdd/2
* den and pd gate it too, because every reset sink draws its load's current.
XMr1p  rs1   rtime vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series stack
XMr2p  rs2   denb  rs1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMr1p
XMr3p  rst   pd    rs2  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMr1p
XMr1n  rst   rtime vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static
XMr2n  rst   denb  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static
XMr3n  rst   pd    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static

* mc to CML
XMmip  mcb  mc   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static
XMmin  mcb  mc   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static
XRmp   vdd  mcp  vss  sky130_fd_pr__res_high_po_0p35 l=9                                        $ 10 kohm on 4 units
XRmn   vdd  mcn  vss  sky130_fd_pr__res_high_po_0p35 l=9                                        $ as XRmp
XMmp   mcn  mc   mtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ rail-to-rail gates
XMmn   mcp  mcb  mtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMmp
XMmt   mtail vbd vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units, mc changes once a period

* phase multiplexers, P0 = I, P1 = Q, P2 = -I, P3 = -Q
Xout ip in qp qn in ip qn qp ap an bp bn omp omn vbd vdd vss todiv_dual_mux4 units=16 rl=4 wd=4    $ 4.9 kohm, so omp/omn settle within a period
Xla  qp qn in ip qn qp ip in ap an bp bn lap lan vbd vdd vss todiv_dual_mux4 units=32 rl=1.25 wd=4  $ 2.2 kohm against the clock lines' wiring

* request, mc xor parity, sampled while the output is low
Xpar ap an bp bn sp sn vbd vdd vss todiv_dual_xor units=16 rl=1.75  $ 2.7 kohm, clear path
Xr   mcp mcn sp sn omn omp rp rn rst vbd vdd vss todiv_dual_xlatch
Xu   ap an rp rn up un vbd vdd vss todiv_dual_xor units=16 rl=1.75  $ as Xpar

* state, two-bit Gray count clocked by the look-ahead phase
* An advance is armed while r differs from the parity, and the move itself
* flips the parity, so the early edge of the next phase finds it cleared.
Xma  ap an up un sp sn lan lap map man rst vbd vdd vss todiv_dual_mlatch
Xsa  map man lap lan ap an rst vbd vdd vss todiv_dual_latch units=32 rl=1.75 wd=4  $ 2.7 kohm against the select lines' wiring, wd keeps the pairs' current density
Xmb  up un bp bn sp sn lan lap mbp mbn rst vbd vdd vss todiv_dual_mlatch
Xsb  mbp mbn lap lan bp bn rst vbd vdd vss todiv_dual_latch units=32 rl=1.75 wd=4  $ as Xsa

* output buffer
* The next stage's input is AC-coupled, so its baseline follows the duty
* cycle, which changes whenever a period stretches. A quarter of the load
* resistance of todiv_outbuf keeps the edge shift that this gives under 0.3%
* of a period.
XMop   outdn omp otail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ little Miller charge back to the multiplexer
XMon   outdp omn otail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ as XMop
XRop   vdd  outdp vss sky130_fd_pr__res_high_po w=8 l=10                                        $ 0.46 kohm, see above
XRon   vdd  outdn vss sky130_fd_pr__res_high_po w=8 l=10                                        $ as XRop
XMot   otail vbd vss  vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=84 ad=12.18 as=12.47 pd=108.36 ps=110.94 $ 84 units, 0.6 mA, 0.27 V a side

.ends todiv_dual
