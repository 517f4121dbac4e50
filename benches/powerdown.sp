Todiv powerdown: pd high with the input running
* ============================================================================
* powerdown.sp          Power-down supply current from a transient
* ============================================================================
.include ../spice/todiv.spice
.include harness.spice

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

* pd held high, code 7 so every bank gate is low
Vpd pdsrc 0 {vdd}
Vb2 b2src 0 {vdd}
Vb1 b1src 0 {vdd}
Vb0 b0src 0 {vdd}

* The noise currents make most of the few nA read here.
Xh vdd vddl vddr 0 pdsrc b2src b1src b0src 0 0 vinp vinn outip outin outqp outqn outdp outdn todiv_harness fin=2.45e9

.save i(vdd) v(xh.xdut.vbn) v(xh.xdut.vck) v(xh.xdut.vbin)
.tran 10p 20n

* The first 10 ns are left out so that the supply's initial charge is not averaged.
.control
option num_threads=1
option klu
run
meas tran idd_avg avg i(vdd) from=10n to=20n
meas tran vbn_max max v(xh.xdut.vbn) from=10n to=20n
meas tran vck_max max v(xh.xdut.vck) from=10n to=20n
meas tran vbin_max max v(xh.xdut.vbin) from=10n to=20n
let idd_ua = -idd_avg * 1e6
let bias_mv = max(max(vbn_max, vck_max), vbin_max) * 1e3
print idd_ua
print bias_mv
.endc
.end
