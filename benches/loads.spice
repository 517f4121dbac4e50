* ============================================================================
* loads.spice          Next-stage loads and seeded latch noise
* ============================================================================

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
* Each output pair drives the input of a powered todiv_inbuf, whose clock
* lines carry 40 fF each. The loads have a supply and a reference of their
* own, so their current stays out of the IP's power.
.subckt todiv_load_bias vddl vddr vss lvbn lvck lvbin
Irefl  vddr irefl 50u
Xlbias irefl vss vss vss vss lvbn lvck lvbin lbk2 lbk1 lbk0 vddl vss todiv_bias
.ends todiv_load_bias

.subckt todiv_load inp inn lvbn lvbin lvck vddl vss
Xload  inp inn lckp lckn lvbn lvbin lvck vddl vss todiv_inbuf
Clckp  lckp vss 40f
Clckn  lckn vss 40f
.ends todiv_load

* ----------------------------------------------------------------------------
* Seeded latch noise
* ----------------------------------------------------------------------------
* Transient devices are silent, so each latch output pair gets a seeded
* Gaussian current sized from the latch .noise run (noise bench). 0.32 uA is
* the smallest corner's figure at 100 ps steps rounded down, so that no corner
* starts from more noise than its own. ngspice cuts its time step at every
* step of the noise, and 50 ps steps cost 18% more time points than 100 ps.
.subckt todiv_noise l1p l1n l2p l2n l3p l3n l4p l4n
+ inoise=0.32u tnoise=100p
Inz1 l1p l1n dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
Inz2 l2p l2n dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
Inz3 l3p l3n dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
Inz4 l4p l4n dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
.ends todiv_noise
