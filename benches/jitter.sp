Todiv jitter: added jitter estimate from .noise and the running slope, code 4
* ============================================================================
* jitter.sp          Latch and output-buffer noise against the edge slope
* ============================================================================
.include ../spice/todiv.spice
.include ../spice/todiv_latch.spice
.include harness.spice

* ----------------------------------------------------------------------------
* Running IP, as benches/typical.sp
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

Vpd pdsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vb2 b2src 0 {vdd}
Vb1 b1src 0 0
Vb0 b0src 0 0

Xh vdd vddl vddr 0 pdsrc b2src b1src b0src 0 0 vinp vinn outip outin outqp outqn outdp outdn todiv_harness fin=2.45e9

* ----------------------------------------------------------------------------
* Noise copy of latch 1 and the I output buffer
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this copy sits on its own
* supply at the balanced point that a latch output passes at each edge.
* It reads with the whole tail through one clock device, as the latch that
* makes an edge does, and carries the next latch and the I buffer as load.
Vddn  vddn  0 {vdd}
Irefn vddn  irefn 50u
Xnbias irefn 0 vddn 0 0 nvbn nvck nvbin nbk2 nbk1 nbk0 vddn 0 todiv_bias

* reading latch, inputs held at the balanced point as in benches/noise.sp
XNK  nsrc  nvck ntail  0 sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as XKa1, on
XNT  ntail nvbn 0      0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ as XTa
XNL  ninp ninn nop non nsrc nbk2 nbk1 nbk0 vddn 0 todiv_latch
Rfp  ninp non 1g
Rfn  ninn nop 1g
Cfp  ninp 0 10n
Cfn  ninn 0 10n
Iinj nop non dc 0 ac 0

* next latch, holding, with its clock device off
XNK2 nsrc2 0    ntail2 0 sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=4  ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as XKa2, off
XNT2 ntail2 nvbn 0     0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ as XTa
XNL2 nop non nl2p nl2n nsrc2 nbk2 nbk1 nbk0 vddn 0 todiv_latch

* I output buffer and its next-stage load, routes as in spice/todiv.spice
XNout nop non noutp noutn nvbn vddn 0 todiv_outbuf
Cnrp  nop   0 4f
Cnrn  non   0 4f
Cnop  noutp 0 10f
Cnon  noutn 0 10f
Xnlbias vddn vddn 0 nlvbn nlvck nlvbin todiv_load_bias
Xnload  noutp noutn nlvbn nlvbin nlvck vddn 0 todiv_load

.tran 10p 52.2n

* A .save line would leave the noise runs with no data, so the transient's
* vectors are chosen by the save command after them. Each noise run leaves
* its integrated plot current, so its spectrum plot is named.

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
noise v(nop, non) iinj dec 20 1e6 1e11
setplot noise1
wrdata noise_latch.txt onoise_spectrum
noise v(noutp, noutn) iinj dec 20 1e6 1e11
setplot noise3
wrdata noise_output.txt onoise_spectrum
save v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) v(xh.xdut.ringip) v(xh.xdut.ringin)
run
wrdata wave.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) v(xh.xdut.ringip) v(xh.xdut.ringin)
.endc
.end
