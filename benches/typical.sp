Todiv typical: code 4, 2.45 GHz, pd released at the start
* ============================================================================
* typical.sp          Whole IP at 2.45 GHz, code 4
* ============================================================================
.include ../spice/todiv.spice
.include harness.spice

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

* pd falls at 0.2 ns, code 4
Vpd pdsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vb2 b2src 0 {vdd}
Vb1 b1src 0 0
Vb0 b0src 0 0

Xh vdd vddl vddr 0 pdsrc b2src b1src b0src 0 0 vinp vinn outip outin outqp outqn outdp outdn todiv_harness fin=2.45e9

.save v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) i(vdd)
.tran 10p 52.2n

.control
option num_threads=1
option klu
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) i(vdd)
.endc
.end
