Todiv pushing: free-running frequency at vdd - 0.1, vdd and vdd + 0.1, code 4
* ============================================================================
* pushing.sp          Supply pushing of the quiet ring, code 4
* ============================================================================
.include ../spice/todiv.spice
.include harness.spice

.param step=0

* supplies
Vdd  vdd  0 {vdd + step}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

* pd falls at 0.2 ns, code 4 at the stepped supply
Vpd pdsrc 0 pwl(0 {vdd + step} 0.2n {vdd + step} 0.25n 0)
Vb2 b2src 0 {vdd + step}
Vb1 b1src 0 0
Vb0 b0src 0 0

* input quiet: the sources stay connected at their common mode
Xh vdd vddl vddr 0 pdsrc b2src b1src b0src 0 0 vinp vinn outip outin outqp outqn outdp outdn todiv_harness fin=2.45e9 vin_pp=0

.save v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn)
.tran 10p 40n

.control
option num_threads=1
option klu
set wr_singlescale
set wr_vecnames
alterparam step=-0.1
reset
run
wrdata wave_low.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn)
alterparam step=0
reset
run
wrdata wave_mid.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn)
alterparam step=0.1
reset
run
wrdata wave_high.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
