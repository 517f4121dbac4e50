* ============================================================================
* todiv_outbuf.spice          CML output buffer with poly loads
* ============================================================================
.subckt todiv_outbuf inp inn outp outn vbn vdd vss

* input pair
XMp    outn inp  tail vss  sky130_fd_pr__nfet_01v8   w=12 l=0.15 nf=6  ad=1.74 as=2.32 pd=13.74 ps=18.32 $ full switching on 0.3 V, 19 fF per side
XMn    outp inn  tail vss  sky130_fd_pr__nfet_01v8   w=12 l=0.15 nf=6  ad=1.74 as=2.32 pd=13.74 ps=18.32 $ full switching on 0.3 V, 19 fF per side

* loads
XRlp   vdd  outp vss       sky130_fd_pr__res_high_po w=2  l=10                                           $ 1.8 kohm, 0.57 V p-p minimum at 650 MHz
XRln   vdd  outn vss       sky130_fd_pr__res_high_po w=2  l=10                                           $ 1.8 kohm, 0.57 V p-p minimum at 650 MHz

* tail
XMtail tail vbn  vss  vss  sky130_fd_pr__nfet_01v8   w=28 l=0.15 nf=28 ad=4.06 as=4.35 pd=36.12 ps=38.7  $ 28 units, 0.3 mA with the tail near 0.5 V

.ends todiv_outbuf
