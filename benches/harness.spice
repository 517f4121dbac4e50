* ============================================================================
* harness.spice          Todiv testbench harness: source, loads, noise
* ============================================================================
* Supplies and digital pin sources stay in each deck, so that every supply
* follows {vdd}.

.subckt todiv_harness vdd vddl vddr vss pdsrc b2src b1src b0src vinp vinn outip outin outqp outqn
+ fin=2.45e9 vin_pp=0.4 tin=0 inoise=1.0u tnoise=10p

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

* device under test
Xdut vinp vinn iref pd band2 band1 band0 outip outin outqp outqn vdd vss todiv

* next-stage loads on their own supply and bias
Irefl vddr irefl 50u
Xlbias irefl vss vss vss vss lvbn lvck lvbin lbk2 lbk1 lbk0 vddl vss todiv_bias
Xloadi outip outin lckip lckin lvbn lvbin lvck vddl vss todiv_inbuf
Xloadq outqp outqn lckqp lckqn lvbn lvbin lvck vddl vss todiv_inbuf
Clckip lckip vss 40f
Clckin lckin vss 40f
Clckqp lckqp vss 40f
Clckqn lckqn vss 40f

* seeded latch noise
* Transient devices are silent, so each latch output pair gets a seeded
* Gaussian current sized from the latch .noise run (noise bench). 1.0 uA is
* the smallest corner's figure rounded down, so that no corner starts from
* more noise than its own.
Inz1 xdut.ringip   xdut.ringin   dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
Inz2 xdut.xcore.l2p xdut.xcore.l2n dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
Inz3 xdut.ringqp   xdut.ringqn   dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
Inz4 xdut.xcore.l4p xdut.xcore.l4n dc 0 trrandom(2 {tnoise} 0 {inoise} 0)

.ends todiv_harness
