Todiv stage: divide-by-4/5 stage alone on four 650 MHz phases, mc high
* ============================================================================
* stage.sp          Divide-by-4/5 stage on ideal quadrature phases
* ============================================================================
.include ../spice/todiv_bias.spice
.include ../spice/todiv_inbuf.spice
.include loads.spice

.param tvco=384.615p swing=0.5 tedge=100p

* supplies
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddr vddr 0 {vdd}

* reference current, own supply
Iref vddr iref 50u

* pd falls at 0.2 ns, code 4, den and mc high, 1 kohm drive
Vpd pdsrc  0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vb2 b2src  0 {vdd}
Vb1 b1src  0 0
Vb0 b0src  0 0
Vmc mcsrc  0 {vdd}
Vde densrc 0 {vdd}
Rpd pdsrc  pd    1k
Rb2 b2src  band2 1k
Rb1 b1src  band1 1k
Rb0 b0src  band0 1k
Rmc mcsrc  mc    1k
Rde densrc den   1k
Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd 0 todiv_bias

* phases P0 to P3, each one VCO period behind the one before
* Each source stands for an output buffer's side, 1.8 kohm to vdd, so a low
* input sits swing below vdd.
Vp0 drip 0 pulse({vdd} {vdd - swing} {2*tvco} {tedge} {tedge} {2*tvco - tedge} {4*tvco})
Vp1 drqp 0 pulse({vdd} {vdd - swing} {3*tvco} {tedge} {tedge} {2*tvco - tedge} {4*tvco})
Vp2 drin 0 pulse({vdd} {vdd - swing} {0*tvco} {tedge} {tedge} {2*tvco - tedge} {4*tvco})
Vp3 drqn 0 pulse({vdd} {vdd - swing} {1*tvco} {tedge} {tedge} {2*tvco - tedge} {4*tvco})
Rp0 drip outip 1.8k
Rp1 drqp outqp 1.8k
Rp2 drin outin 1.8k
Rp3 drqn outqn 1.8k

* device under test
Xdual outip outin outqp outqn mc den pd vbn outdp outdn vdd 0 todiv_dual

* routes, as estimated in spice/todiv.spice
Cwdip outip 0 6f
Cwdin outin 0 6f
Cwdqp outqp 0 6f
Cwdqn outqn 0 6f
Cwvbd vbn   0 8f
Cwodp outdp 0 10f
Cwodn outdn 0 10f

* next stage
Xlbias vddl vddr 0 lvbn lvck lvbin todiv_load_bias
Xloadd outdp outdn lvbn lvbin lvck vddl 0 todiv_load

.save v(outdp) v(outdn)
.tran 10p 52n

.control
option num_threads=1
option klu
run
let outd = v(outdp) - v(outdn)

* worst of ten single periods
* Each measure is cleared first, because a failed one keeps its old value,
* and a missing edge makes the figure 0 so that the row fails.
let worst = 5
let edge  = 1
while edge <= 10
  let next   = edge + 1
  let period = 0
  meas tran period trig outd val=0 rise=$&edge td=30n targ outd val=0 rise=$&next td=30n
  let ratio = period / 384.615e-12
  if ratio = 0
    let worst = 0
    break
  end
  if abs(ratio - 5) > abs(worst - 5)
    let worst = ratio
  end
  let edge = edge + 1
end
echo "ratio = $&worst"
.endc
.end
