* ============================================================================
* gatetuned_latch.spice          Latch with one gate-tuned PMOS load per side
* ============================================================================
* Bench-only variant of todiv_latch for the gatetuned bench. The sense pair,
* poly base and node capacitance are those of todiv_latch.
.subckt todiv_latch_gated inp inn outp outn src tune vdd vss

* sense pair
XMsp outn inp src vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as todiv_latch
XMsn outp inn src vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ as todiv_latch

* load of outp: poly base plus one PMOS whose gate voltage sets the frequency
XLpb vdd outp vss sky130_fd_pr__res_high_po_1p41 l=13 $ base, as todiv_latch
XLpt outp tune vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.35 nf=7 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ all 7 bank units, so code 4 needs a gate inside the supply range

* load of outn
XLnb vdd outn vss sky130_fd_pr__res_high_po_1p41 l=13 $ as XLpb
XLnt outn tune vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.35 nf=7 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ as XLpt

* node capacitance
XCp vss outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as todiv_latch
XCn vss outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as todiv_latch

.ends todiv_latch_gated
