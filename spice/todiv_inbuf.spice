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
XMp    drainn gatep  tail   vss    sky130_fd_pr__nfet_01v8    w=60  l=0.15 nf=30  ad=8.7   as=9.28  pd=68.7   ps=73.28  $ 0.75 mA at 12 uA/um, gain at 2.6 GHz
XMn    drainp gaten  tail   vss    sky130_fd_pr__nfet_01v8    w=60  l=0.15 nf=30  ad=8.7   as=9.28  pd=68.7   ps=73.28  $ 0.75 mA at 12 uA/um, gain at 2.6 GHz
XRlp   vdd    drainp vss           sky130_fd_pr__res_high_po  w=3   l=8                                                 $ 1 kohm, largest load with headroom at 1.62 V
XRln   vdd    drainn vss           sky130_fd_pr__res_high_po  w=3   l=8                                                 $ 1 kohm, largest load with headroom at 1.62 V
XMtail tail   vbn    vss    vss    sky130_fd_pr__nfet_01v8    w=176 l=0.15 nf=176 ad=25.52 as=25.81 pd=227.04 ps=229.62 $ 176 units, 1.5 mA at a 0.25 V tail

* ----------------------------------------------------------------------------
* Clock lines
* ----------------------------------------------------------------------------
XCckp  drainp ckp                  sky130_fd_pr__cap_mim_m3_1 w=11  l=11                                                $ 0.25 pF against 40 fF of line load
XCckn  drainn ckn                  sky130_fd_pr__cap_mim_m3_1 w=11  l=11                                                $ 0.25 pF against 40 fF of line load
XRbp   ckp    vck    vss           sky130_fd_pr__res_high_po  w=1   l=5                                                 $ 2 kohm, line settles 3.4 ns after vck
XRbn   ckn    vck    vss           sky130_fd_pr__res_high_po  w=1   l=5                                                 $ 2 kohm, line settles 3.4 ns after vck

.ends todiv_inbuf
