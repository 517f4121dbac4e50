Todiv dual: divide-by-4/5 stage at 2.45 GHz, code 4, mc held high
* ============================================================================
* dual.sp          Whole IP in the 4/5 mode with every period stretched
* ============================================================================
.include ../spice/todiv.spice
.include harness.spice

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

* pd falls at 0.2 ns, code 4, den and mc high
Vpd pdsrc  0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vb2 b2src  0 {vdd}
Vb1 b1src  0 0
Vb0 b0src  0 0
Vmc mcsrc  0 {vdd}
Vde densrc 0 {vdd}

Xh vdd vddl vddr 0 pdsrc b2src b1src b0src mcsrc densrc vinp vinn outip outin outqp outqn outdp outdn todiv_harness fin=2.45e9

.save v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) v(outdp) v(outdn) v(xh.mc) i(vdd)
+ v(xh.xdut.xdual.ap) v(xh.xdut.xdual.an) v(xh.xdut.xdual.bp) v(xh.xdut.xdual.bn)
+ v(xh.xdut.xdual.sp) v(xh.xdut.xdual.sn) v(xh.xdut.xdual.up) v(xh.xdut.xdual.un)
.tran 10p 52.2n

.control
option num_threads=1
option klu
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) v(outdp) v(outdn) v(xh.mc) i(vdd)
+ v(xh.xdut.xdual.ap) v(xh.xdut.xdual.an) v(xh.xdut.xdual.bp) v(xh.xdut.xdual.bn)
+ v(xh.xdut.xdual.sp) v(xh.xdut.xdual.sn) v(xh.xdut.xdual.up) v(xh.xdut.xdual.un)
.endc
.end
