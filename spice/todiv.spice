* ============================================================================
* todiv.spice          Todiv top level with estimated wire loads
* ============================================================================
* The leaf blocks (todiv_bias, todiv_inbuf, todiv_core, todiv_outbuf,
* todiv_dual) are supplied beside this file by the simulation flow.

.subckt todiv vcop vcon iref pd band2 band1 band0 mc den outip outin outqp outqn outdp outdn vdd vss

* blocks
Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd vss todiv_bias
Xin   vcop vcon ckp ckn vbn vbin vck vdd vss                      todiv_inbuf
Xcore ckp ckn vbn bk2 bk1 bk0 ringip ringin ringqp ringqn vdd vss todiv_core
Xouti ringip ringin outip outin vbn vdd vss                       todiv_outbuf
Xoutq ringqp ringqn outqp outqn vbn vdd vss                       todiv_outbuf
Xdual outip outin outqp outqn mc den pd vbn outdp outdn vdd vss     todiv_dual

* wire load estimates
* Ideal capacitors for the routes between blocks, at about 0.2 fF/um. Every
* block is drawn, and each one's own wiring comes from its extraction, so
* these stand only for the routes between them.
Cwckp  ckp    vss 4f    $ estimate, 20 um from the input buffer to the core edge
Cwckn  ckn    vss 4f    $ estimate, as ckp
Cwrip  ringip vss 4f    $ estimate, 20 um from the core edge to the I buffer
Cwrin  ringin vss 4f    $ estimate, as ringip
Cwrqp  ringqp vss 4f    $ estimate, 20 um from the core edge to the Q buffer
Cwrqn  ringqn vss 4f    $ estimate, as ringqp
Cwvbn  vbn    vss 20f   $ estimate, 100 um from the bias to the input buffer, core and both output buffers
Cwvck  vck    vss 8f    $ estimate, 40 um from the bias to the input buffer's clock-line resistors
Cwoip  outip  vss 10f   $ estimate, 50 um output route to the next stage
Cwoin  outin  vss 10f   $ estimate, as outip
Cwoqp  outqp  vss 10f   $ estimate, as outip
Cwoqn  outqn  vss 10f   $ estimate, as outip
Cwdip  outip  vss 6f    $ estimate, 30 um from the I buffer to the 4/5 stage
Cwdin  outin  vss 6f    $ estimate, as outip to the stage
Cwdqp  outqp  vss 6f    $ estimate, 30 um from the Q buffer to the 4/5 stage
Cwdqn  outqn  vss 6f    $ estimate, as outqp to the stage
Cwvbd  vbn    vss 8f    $ estimate, 40 um more of vbn to the 4/5 stage
Cwodp  outdp  vss 10f   $ estimate, 50 um output route to the next stage
Cwodn  outdn  vss 10f   $ estimate, as outdp

.ends todiv
