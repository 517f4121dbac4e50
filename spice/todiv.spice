* ============================================================================
* todiv.spice          Todiv top level with estimated wire loads
* ============================================================================
* The leaf blocks (todiv_bias, todiv_inbuf, todiv_core, todiv_outbuf) are
* supplied beside this file by the simulation flow.

.subckt todiv vcop vcon iref pd band2 band1 band0 outip outin outqp outqn vdd vss

* blocks
Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd vss todiv_bias
Xin   vcop vcon ckp ckn vbn vbin vck vdd vss                      todiv_inbuf
Xcore ckp ckn vbn bk2 bk1 bk0 ringip ringin ringqp ringqn vdd vss todiv_core
Xouti ringip ringin outip outin vbn vdd vss                       todiv_outbuf
Xoutq ringqp ringqn outqp outqn vbn vdd vss                       todiv_outbuf

* wire load estimates
* Ideal capacitors, estimated from a 2x2 core of about 60 um a side with the
* buffers beside it. They go once each block is drawn and extracted.
Cwckp  ckp    vss 12f   $ estimate, 60 um of clock line
Cwckn  ckn    vss 12f   $ estimate, as ckp
Cwrip  ringip vss 6f    $ estimate, latch 1 to the I buffer
Cwrin  ringin vss 6f    $ estimate, as ringip
Cwrqp  ringqp vss 6f    $ estimate, latch 3 to the Q buffer
Cwrqn  ringqn vss 6f    $ estimate, as ringqp
Cwvbn  vbn    vss 30f   $ estimate, mirror gate line to four blocks
Cwvck  vck    vss 8f    $ estimate
Cwoip  outip  vss 10f   $ estimate, output route to the next stage
Cwoin  outin  vss 10f   $ estimate
Cwoqp  outqp  vss 10f   $ estimate
Cwoqn  outqn  vss 10f   $ estimate

.ends todiv
