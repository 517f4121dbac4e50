Todiv core: drawn core clocked at 2.45 GHz, code 4
* ============================================================================
* core.sp          Drawn core on a clock through the input-buffer lines
* ============================================================================
.include ../spice/todiv_bias.spice
.include ../spice/todiv_inbuf.spice
.include ../spice/todiv_outbuf.spice
.include loads.spice

.param fin=2.45e9 vclk_pp=0.66

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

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
Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd 0 todiv_bias

* clock, antiphase trapezoids behind 50 ohm
* vclk_pp puts about 0.6 V p-p on each clock line. The drawn input buffer
* gives about 0.5 V p-p at tt and 2.6 GHz from a 400 mV p-p VCO signal.
Vclkp clkp 0 pulse(0 {vclk_pp} 0 50p 50p {0.5/fin - 50p} {1/fin})
Vclkn clkn 0 pulse({vclk_pp} 0 0 50p 50p {0.5/fin - 50p} {1/fin})
Rclkp clkp drivep 50
Rclkn clkn driven 50

* clock lines, as in todiv_inbuf
XCckp drivep ckp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCckn driven ckn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRbp  ckp vck 0  sky130_fd_pr__res_high_po w=1 l=12
XRbn  ckn vck 0  sky130_fd_pr__res_high_po w=1 l=12

* device under test
Xcore ckp ckn vbn bk2 bk1 bk0 ip in qp qn vdd 0 todiv_core

* routes between blocks, as estimated in spice/todiv.spice
Cwckp ckp  0 4f
Cwckn ckn  0 4f
Cwrip ip   0 4f
Cwrin in   0 4f
Cwrqp qp   0 4f
Cwrqn qn   0 4f
Cwvbn vbn  0 20f
Cwvck vck  0 8f

* output buffers
Xouti ip in outip outin vbn vdd 0 todiv_outbuf
Xoutq qp qn outqp outqn vbn vdd 0 todiv_outbuf
Cwoip outip 0 10f
Cwoin outin 0 10f
Cwoqp outqp 0 10f
Cwoqn outqn 0 10f

* next-stage loads and seeded latch noise, as in the whole-IP benches
Xlbias vddl vddr 0 lvbn lvck lvbin todiv_load_bias
Xloadi outip outin lvbn lvbin lvck vddl 0 todiv_load
Xloadq outqp outqn lvbn lvbin lvck vddl 0 todiv_load
Xnoise ip in xcore.l2p xcore.l2n qp qn xcore.l4p xcore.l4n todiv_noise

.save v(clkp) v(clkn) v(ip) v(in) v(qp) v(qn)
.tran 10p 52.2n

.control
option num_threads=1
option klu
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clkp) v(clkn) v(ip) v(in) v(qp) v(qn)
.endc
.end
