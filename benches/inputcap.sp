Todiv inputcap: input admittance at 2.45 GHz, pd low, code 4
* ============================================================================
* inputcap.sp          Differential and common-mode input admittance
* ============================================================================
.include ../spice/todiv.spice
.include loads.spice

* The AC drive is 0.5 V on each side, antiphase (acn = -0.5) for the
* differential run and in phase for the common-mode run.
.param fin=2.45e9 acp=0.5 acn=-0.5

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

* VCO, 100 ohm differential, held at its 0.9 V common mode
Vvcop vcop_src 0 dc 0.9 ac {acp}
Vvcon vcon_src 0 dc 0.9 ac {acn}
Rvcop vcop_src vinp 50
Rvcon vcon_src vinn 50

* reference current, own supply
Iref vddr iref 50u

* pd low, code 4, 1 kohm drive
Vpd pdsrc 0 0
Vb2 b2src 0 {vdd}
Vb1 b1src 0 0
Vb0 b0src 0 0
Rpd pdsrc pd    1k
Rb2 b2src band2 1k
Rb1 b1src band1 1k
Rb0 b0src band0 1k

* device under test
Xdut vinp vinn iref pd band2 band1 band0 0 0 outip outin outqp outqn outdp outdn vdd 0 todiv

* next-stage loads, as in benches/harness.spice
Xlbias vddl vddr 0 lvbn lvck lvbin todiv_load_bias
Xloadi outip outin lvbn lvbin lvck vddl 0 todiv_load
Xloadq outqp outqn lvbn lvbin lvck vddl 0 todiv_load
Xloadd outdp outdn lvbn lvbin lvck vddl 0 todiv_load

* The currents into vinp and vinn come from the drops across the 50 ohm
* source resistors.
.control
option num_threads=1
option klu
let omega = 2 * pi * 2.45e9

* differential
ac lin 1 2.45e9 2.45e9
let iinp = (v(vcop_src) - v(vinp)) / 50
let iinn = (v(vcon_src) - v(vinn)) / 50
let ydiff = ((iinp - iinn) / 2) / (v(vinp) - v(vinn))
let cin_diff_ff = imag(ydiff) / omega * 1e15
let rin_diff_ohm = 1 / real(ydiff)
print cin_diff_ff
print rin_diff_ohm

* common mode, each side on its own
alterparam acn=0.5
reset
ac lin 1 2.45e9 2.45e9
let iinp = (v(vcop_src) - v(vinp)) / 50
let iinn = (v(vcon_src) - v(vinn)) / 50
let cin_cmp_ff = imag(iinp / v(vinp)) / omega * 1e15
let cin_cmn_ff = imag(iinn / v(vinn)) / omega * 1e15
print cin_cmp_ff
print cin_cmn_ff
.endc
.end
