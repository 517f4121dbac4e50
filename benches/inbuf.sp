Todiv input buffer: clock at the clock-pair gates, 2.6 GHz, 400 mV p-p input
* ============================================================================
* inbuf.sp          Input buffer clock drive into the ring core
* ============================================================================
.include ../spice/todiv_bias.spice
.include ../spice/todiv_inbuf.spice
.include ../spice/todiv_core.spice
.include loads.spice

* The fundamental is taken over 8 input periods from tstart, on a grid of
* 64 points a period, so that the ring's quarter-rate kickback falls
* between the bins of the transform.
.param fin=2.6e9 vamp=0.1 tstart=4n
.param step={1/(64 * fin)} tstop={tstart + 8 / fin}
.csparam fin={fin}
.csparam tstart={tstart}

* supplies
Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}

* reference current, own supply
Iref vddr iref 50u

* bias on from the start, code 4, 1 kohm drive
Vpd pdsrc 0 0
Vb2 b2src 0 {vdd}
Vb1 b1src 0 0
Vb0 b0src 0 0
Rpd pdsrc pd    1k
Rb2 b2src band2 1k
Rb1 b1src band1 1k
Rb0 b0src band0 1k
Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd 0 todiv_bias

* VCO, antiphase sines about 0.9 V behind 50 ohm a side
Vvcop vcop 0 dc 0.9 sin(0.9 {vamp} {fin} 0 0 0)
Vvcon vcon 0 dc 0.9 sin(0.9 {vamp} {fin} 0 0 180)
Rvcop vcop inp 50
Rvcon vcon inn 50

* device under test
Xdut inp inn ckp ckn vbn vbin vck vdd 0 todiv_inbuf

* ring core on the clock lines, started by seeded latch noise
Xcore ckp ckn vbn bk2 bk1 bk0 ip in qp qn vdd 0 todiv_core
Xnoise ip in xcore.l2p xcore.l2n qp qn xcore.l4p xcore.l4n todiv_noise

* routes between blocks, as estimated in spice/todiv.spice
Cwckp ckp 0 4f
Cwckn ckn 0 4f
Cwrip ip  0 4f
Cwrin in  0 4f
Cwrqp qp  0 4f
Cwrqn qn  0 4f

.save v(ckp) v(ckn)
.tran {step} {tstop}

.control
option num_threads=1
option klu
run

* fundamental of (ckp - ckn) / 2 over 512 grid points
linearize v(ckp) v(ckn)
let dt = time[1] - time[0]
let first = floor(tstart / dt + 0.999)
let last = first + 511
let half = (v(ckp)[first, last] - v(ckn)[first, last]) / 2
let phase = 2 * pi * fin * time[first, last]
let re = mean(half * cos(phase))
let im = mean(half * sin(phase))
let clock_mv = 2e3 * sqrt(re * re + im * im)
print clock_mv
.endc
.end
