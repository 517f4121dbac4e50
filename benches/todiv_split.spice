* ============================================================================
* todiv_split.spice          Todiv top level with one supply per block
* ============================================================================
* Bench-only copy of spice/todiv.spice for the blockpower bench. Only the
* supply pins differ, and tests/test_split.py keeps the two alike.

.subckt todiv_split vcop vcon iref pd band2 band1 band0 mc den outip outin outqp outqn outdp outdn vddbias vddin vddcore vddouti vddoutq vdddual vss

* blocks
Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vddbias vss todiv_bias
Xin   vcop vcon ckp ckn vbn vbin vck vddin vss                      todiv_inbuf
Xcore ckp ckn vbn bk2 bk1 bk0 ringip ringin ringqp ringqn vddcore vss todiv_core
Xouti ringip ringin outip outin vbn vddouti vss                     todiv_outbuf
Xoutq ringqp ringqn outqp outqn vbn vddoutq vss                     todiv_outbuf
Xdual outip outin outqp outqn mc den pd vbn outdp outdn vdddual vss todiv_dual

* wire load estimates, as in spice/todiv.spice
Cwckp  ckp    vss 4f
Cwckn  ckn    vss 4f
Cwrip  ringip vss 4f
Cwrin  ringin vss 4f
Cwrqp  ringqp vss 4f
Cwrqn  ringqn vss 4f
Cwvbn  vbn    vss 20f
Cwvck  vck    vss 8f
Cwoip  outip  vss 10f
Cwoin  outin  vss 10f
Cwoqp  outqp  vss 10f
Cwoqn  outqn  vss 10f
Cwdip  outip  vss 6f
Cwdin  outin  vss 6f
Cwdqp  outqp  vss 6f
Cwdqn  outqn  vss 6f
Cwvbd  vbn    vss 8f
Cwodp  outdp  vss 10f
Cwodn  outdn  vss 10f

.ends todiv_split
