Todiv output buffer: ring-level edges at 650 MHz into the next stage
* ============================================================================
* outbuf.sp          Output buffer swing into its next stage
* ============================================================================
.include ../spice/todiv_bias.spice
.include ../spice/todiv_inbuf.spice
.include ../spice/todiv_outbuf.spice
.include loads.spice

* rlatch is the output resistance of a ring latch on code 4 at tt, the
* 3 kohm poly base (XLpb) in parallel with the four 15 kohm units of bank
* bit 2 (XLp2). The sense pair adds nothing once its read phase ends.
.param fout=650e6 vring=0.45 tedge=100p rlatch=1.67k
.param period={1/fout} tstop=20n
.csparam period={period}
.csparam tstop={tstop}

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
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

* ring outputs, antiphase CML edges behind the latch resistance
Vringp ringp 0 pulse({vdd} {vdd - vring} 0 {tedge} {tedge} {period/2 - tedge} {period})
Vringn ringn 0 pulse({vdd - vring} {vdd} 0 {tedge} {tedge} {period/2 - tedge} {period})
Rringp ringp inp {rlatch}
Rringn ringn inn {rlatch}

* device under test
Xdut inp inn outp outn vbn vdd 0 todiv_outbuf

* output routes and the 4/5 stage, as estimated in spice/todiv.spice
Cwop outp 0 10f
Cwon outn 0 10f
Cwdp outp 0 6f
Cwdn outn 0 6f

* next stage
Xlbias vddl vddr 0 lvbn lvck lvbin todiv_load_bias
Xload  outp outn lvbn lvbin lvck vddl 0 todiv_load

* differential output
Ediff diff 0 outp outn 1

.save v(diff)
.tran 5p {tstop}

.control
option num_threads=1
option klu
run

* p-p swing in each of the last four periods, the smallest printed
linearize v(diff)
let step = time[1] - time[0]
let swings = vector(4)
let k = 0
while k < 4
  let first = floor((tstop - (4 - k) * period) / step)
  let last = floor((tstop - (3 - k) * period) / step)
  let window = v(diff)[first, last]
  let swings[k] = vecmax(window) - vecmin(window)
  let k = k + 1
end
let swing_mv = 1e3 * vecmin(swings)
print swing_mv
.endc
.end
