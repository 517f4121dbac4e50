Todiv dualcap: load of the 4/5 stage on the I output at 600 MHz
* ============================================================================
* dualcap.sp          Stage input admittance on the I pair, den high and low
* ============================================================================
.include ../spice/todiv_dual.spice

* The I pair is driven differentially by 0.5 V a side around the outputs'
* common mode at 612.5 MHz, and Q sits at the same level. den is a deck
* parameter.
.param cm=1.53 den=1

* supplies
Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}

* stage bias from the bias block, pd low, code 4
Iref vddr iref 50u
Xbias iref 0 vdd 0 0 vbn vck vbin bk2 bk1 bk0 vdd 0 todiv_bias

* phases
Vip ip 0 dc {cm} ac 0.5
Vin in 0 dc {cm} ac -0.5
Vqp qp 0 dc {cm}
Vqn qn 0 dc {cm}
Vde densrc 0 {vdd*den}
Rde densrc den 1k

Xdual ip in qp qn 0 den 0 vbn outdp outdn vdd 0 todiv_dual
Cldp outdp 0 100f
Cldn outdn 0 100f

.control
option num_threads=1
option klu
let omega = 2 * pi * 0.6125e9
ac lin 1 0.6125e9 0.6125e9
let idiff = (i(vip) - i(vin)) / 2
let cin_diff_ff = -imag(idiff) / omega * 1e15
print cin_diff_ff
.endc
.end
