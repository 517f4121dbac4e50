* ============================================================================
* harness.spice          Todiv testbench harness: source, loads, noise
* ============================================================================
* Supplies and digital pin sources stay in each deck, so that every supply
* follows {vdd}.
.include loads.spice

.subckt todiv_harness vdd vddl vddr vss pdsrc b2src b1src b0src mcsrc densrc vinp vinn outip outin outqp outqn outdp outdn
+ fin=2.45e9 vin_pp=0.4 tin=0 inoise=0.32u tnoise=100p

* VCO, 100 ohm differential, vin_pp differential peak to peak
Vvcop vcop_src vss sin(0.9 {vin_pp/4} {fin} {tin} 0 0)
Vvcon vcon_src vss sin(0.9 {vin_pp/4} {fin} {tin} 0 180)
Rvcop vcop_src vinp 50
Rvcon vcon_src vinn 50

* reference current, own supply
Iref vddr iref 50u

* digital pins, 1 kohm drive
Rpd pdsrc pd    1k
Rb2 b2src band2 1k
Rb1 b1src band1 1k
Rb0 b0src band0 1k
Rmc mcsrc mc    1k
Rde densrc den  1k

* device under test
Xdut vinp vinn iref pd band2 band1 band0 mc den outip outin outqp outqn outdp outdn vdd vss todiv

* next-stage loads and seeded latch noise (benches/loads.spice)
Xlbias vddl vddr vss lvbn lvck lvbin todiv_load_bias
Xloadi outip outin lvbn lvbin lvck vddl vss todiv_load
Xloadq outqp outqn lvbn lvbin lvck vddl vss todiv_load
Xloadd outdp outdn lvbn lvbin lvck vddl vss todiv_load
Xnoise xdut.ringip xdut.ringin xdut.xcore.l2p xdut.xcore.l2n
+ xdut.ringqp xdut.ringqn xdut.xcore.l4p xdut.xcore.l4n todiv_noise inoise={inoise} tnoise={tnoise}
Xnoised xdut.xdual.map xdut.xdual.man xdut.xdual.ap xdut.xdual.an
+ xdut.xdual.mbp xdut.xdual.mbn xdut.xdual.bp xdut.xdual.bn todiv_noise inoise={inoise} tnoise={tnoise}

.ends todiv_harness
