Todiv bias: vbn settling after power-down release, code 4
* ============================================================================
* bias.sp          Bias block wake into the loads of the IP
* ============================================================================
.include ../spice/todiv_bias.spice

* Every vbn gate of the IP in one array: 88 units of the input buffer, 100
* of the core, 28 in each output buffer and the 8-unit mirror of the 4/5
* stage. The two l=0.3 dummy tails of the core are left out.
.param tails=252
.param tpd=2n tedge=100p
.csparam trelease={tpd + tedge / 2}

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}

* reference current, own supply
Iref vddr iref 50u

* pd falls after the operating point, code 4, 1 kohm drive
Vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd + tedge} 0)
Vb2 b2src 0 {vdd}
Vb1 b1src 0 0
Vb0 b0src 0 0
Rpd pdsrc pd    1k
Rb2 b2src band2 1k
Rb1 b1src band1 1k
Rb0 b0src band0 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd 0 todiv_bias

* ----------------------------------------------------------------------------
* Loads of the IP
* ----------------------------------------------------------------------------
* vbn: every tail, drains near a ring tail's level, and the route estimates
Vtails tails 0 0.3
XMtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 w={tails} l=0.15 nf={tails}
+ ad={0.145 * tails} as={0.145 * tails} pd={2.58 * tails} ps={2.58 * tails}
Cwvbn vbn 0 20f
Cwvbd vbn 0 8f

* vck: both clock lines of the input buffer, coupling caps to a quiet drain
XRbp ckp vck  0 sky130_fd_pr__res_high_po w=1 l=5
XRbn ckn vck  0 sky130_fd_pr__res_high_po w=1 l=5
XCckp vdd ckp   sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCckn vdd ckn   sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Clckp ckp 0 40f
Clckn ckn 0 40f
Cwvck vck 0 8f

* vbin: both gate resistors into the input caps, VCO side quiet
XRgp gatep vbin 0 sky130_fd_pr__res_high_po w=1 l=5
XRgn gaten vbin 0 sky130_fd_pr__res_high_po w=1 l=5
XCinp 0 gatep     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinn 0 gaten     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bank gates of four latches, two pfets of l=0.35 per bit each
Cbk2 bk2 0 56f
Cbk1 bk1 0 28f
Cbk0 bk0 0 14f

* ----------------------------------------------------------------------------
* Ten-unit copy of a ring tail
* ----------------------------------------------------------------------------
Vcopy copy 0 0.35
XMcopy copy vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10
+ ad=1.45 as=1.45 pd=12.9 ps=12.9

.save i(vcopy)
.tran 10p 32n 0 20p

* The settling time is the last time point outside 5 % of the final
* current, which the last 2 ns average.
.control
option num_threads=1
option klu
run
meas tran copy_final avg i(vcopy) from=30n to=32n
let outside = abs(i(vcopy) / copy_final - 1) gt 0.05
let settle_ns = (vecmax(outside * time) - trelease) * 1e9
let copy_ua = -copy_final * 1e6
print settle_ns
print copy_ua
.endc
.end
