Todiv blockpower: supply power of each block at 2.45 GHz, code 4
* ============================================================================
* blockpower.sp          Whole IP at 2.45 GHz with one supply per block
* ============================================================================
.include todiv_split.spice
.include loads.spice

.param fin=2.45e9 vin_pp=0.4

* supplies, one per block
Vbias vddbias 0 {vdd}
Vin   vddin   0 {vdd}
Vcore vddcore 0 {vdd}
Vouti vddouti 0 {vdd}
Voutq vddoutq 0 {vdd}
Vdual vdddual 0 {vdd}
Vddl  vddl    0 {vdd}
Vddr  vddr    0 {vdd}

* VCO, 100 ohm differential, as in benches/harness.spice
Vvcop vcop_src 0 sin(0.9 {vin_pp/4} {fin} 0 0 0)
Vvcon vcon_src 0 sin(0.9 {vin_pp/4} {fin} 0 0 180)
Rvcop vcop_src vinp 50
Rvcon vcon_src vinn 50

* reference current, own supply
Iref vddr iref 50u

* pd falls at 0.2 ns, code 4, 1 kohm drive
Vpd pdsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vb2 b2src 0 {vdd}
Vb1 b1src 0 0
Vb0 b0src 0 0
Rpd pdsrc pd    1k
Rb2 b2src band2 1k
Rb1 b1src band1 1k
Rb0 b0src band0 1k

* device under test
Xdut vinp vinn iref pd band2 band1 band0 0 0 outip outin outqp outqn outdp outdn vddbias vddin vddcore vddouti vddoutq vdddual 0 todiv_split

* next-stage loads and seeded latch noise, as in benches/harness.spice
Xlbias vddl vddr 0 lvbn lvck lvbin todiv_load_bias
Xloadi outip outin lvbn lvbin lvck vddl 0 todiv_load
Xloadq outqp outqn lvbn lvbin lvck vddl 0 todiv_load
Xloadd outdp outdn lvbn lvbin lvck vddl 0 todiv_load
Xnoise xdut.ringip xdut.ringin xdut.xcore.l2p xdut.xcore.l2n
+ xdut.ringqp xdut.ringqn xdut.xcore.l4p xdut.xcore.l4n todiv_noise

.save v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) i(vbias) i(vin) i(vcore) i(vouti) i(voutq) i(vdual)
.tran 10p 52.2n

.control
option num_threads=1
option klu
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) i(vbias) i(vin) i(vcore) i(vouti) i(voutq) i(vdual)
.endc
.end
