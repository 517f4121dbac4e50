* ============================================================================
* todiv_inbuf.spice           VCO input buffer and clock-line drive
* ============================================================================
.subckt todiv_inbuf inp inn ckp ckn vbn vbin vck vdd vss

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
XCinp  inp    gatep                sky130_fd_pr__cap_mim_m3_1 w=22  l=22                                                $ 1 pF, 87 % of the VCO swing on the gate
XCinn  inn    gaten                sky130_fd_pr__cap_mim_m3_1 w=22  l=22                                                $ 1 pF, 87 % of the VCO swing on the gate
XRgp   gatep  vbin   vss           sky130_fd_pr__res_high_po  w=1   l=5                                                 $ 2 kohm, 2 ns with the input cap
XRgn   gaten  vbin   vss           sky130_fd_pr__res_high_po  w=1   l=5                                                 $ 2 kohm, 2 ns with the input cap

* ----------------------------------------------------------------------------
* Pair and loads
* ----------------------------------------------------------------------------
XMp    drainn gatep  tail   vss    sky130_fd_pr__nfet_01v8    w=30  l=0.15 nf=15  ad=4.35  as=4.64  pd=38.7   ps=41.28  $ 0.38 mA at 12 uA/um, gain at 2.6 GHz
XMn    drainp gaten  tail   vss    sky130_fd_pr__nfet_01v8    w=30  l=0.15 nf=15  ad=4.35  as=4.64  pd=38.7   ps=41.28  $ 0.38 mA at 12 uA/um, gain at 2.6 GHz
XRlp   vdd    drainp vss           sky130_fd_pr__res_high_po  w=1.41 l=7.5                                              $ 2 kohm, 0.75 V drop as before, narrow against node capacitance
XRln   vdd    drainn vss           sky130_fd_pr__res_high_po  w=1.41 l=7.5                                              $ 2 kohm, 0.75 V drop as before, narrow against node capacitance
XMtail tail   vbn    vss    vss    sky130_fd_pr__nfet_01v8    w=88  l=0.15 nf=88  ad=12.76 as=13.05 pd=113.52 ps=116.1  $ 88 units, 0.75 mA at a 0.25 V tail

* ----------------------------------------------------------------------------
* Clock lines
* ----------------------------------------------------------------------------
XCckp  drainp ckp                  sky130_fd_pr__cap_mim_m3_1 w=11  l=11                                                $ 0.25 pF against 40 fF of line load
XCckn  drainn ckn                  sky130_fd_pr__cap_mim_m3_1 w=11  l=11                                                $ 0.25 pF against 40 fF of line load
XRbp   ckp    vck    vss           sky130_fd_pr__res_high_po  w=1   l=12                                                $ 4.7 kohm, light shunt on the clock, line settles in 6 ns
XRbn   ckn    vck    vss           sky130_fd_pr__res_high_po  w=1   l=12                                                $ 4.7 kohm, light shunt on the clock, line settles in 6 ns

.ends todiv_inbuf
