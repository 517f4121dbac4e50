* ============================================================================
* todiv_bias.spice            Prescaler bias, clock-line bias and power-down
* ============================================================================
.subckt todiv_bias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd vss

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
* Every PMOS that is off in power-down has L of 0.25 um or more. At L=0.15
* the pfet leaks about 60 nA/um at ff, 85 C.
XMpdp        enable        pd            vdd           vdd           sky130_fd_pr__pfet_01v8    w=2   l=0.25       ad=0.58 as=0.58  pd=4.58  ps=4.58  $ small load, low leakage
XMpdn        enable        pd            vss           vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ small load

* ----------------------------------------------------------------------------
* Reference and PMOS mirror
* ----------------------------------------------------------------------------
* iref keeps flowing in power-down and the sense devices are cut at the
* source, so the mirror starts on the pd edge. Cutting the drains instead
* leaves the sense devices in triode and kicks iref on wake.
XMref        iref          iref          refsource     vss           sky130_fd_pr__nfet_01v8    w=4   l=1          ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 50 uA diode, long L against DIBL
XMrefcut     refsource     vdd           vss           vss           sky130_fd_pr__nfet_01v8    w=4   l=0.15       ad=1.16 as=1.16  pd=8.58  ps=8.58  $ copy of XMsense1cut
XMsense1     pmirror       iref          sense1source  vss           sky130_fd_pr__nfet_01v8    w=4   l=1          ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 50 uA, copy of XMref
XMsense1cut  sense1source  enable        vss           vss           sky130_fd_pr__nfet_01v8    w=4   l=0.15       ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 10 mV at 50 uA
XMsense2     pmirror       iref          sense2source  vss           sky130_fd_pr__nfet_01v8    w=4   l=1          ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 50 uA, copy of XMref
XMsense2cut  sense2source  enable        vss           vss           sky130_fd_pr__nfet_01v8    w=4   l=0.15       ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 10 mV at 50 uA
XMpdiode     pmirror       pmirror       vdd           vdd           sky130_fd_pr__pfet_01v8    w=40  l=0.5  nf=10 ad=5.8  as=6.96  pd=42.9  ps=51.48 $ 10 uA per 4 um finger
XMpoff       pmirror       enable        vdd           vdd           sky130_fd_pr__pfet_01v8    w=1   l=0.25       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ mirror off in power-down

* The falling pd edge pulls pmirror down by about 0.6 V, which saves 1 ns of
* wake. That is less than the smallest Vsg of XMpdiode, so it never overshoots.
XCkick       pmirror       pd                                        sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6                                           $ 0.12 pF against 0.2 pF of gate

* ----------------------------------------------------------------------------
* Clock-device replica
* ----------------------------------------------------------------------------
XMpreplica   replica       pmirror       vdd           vdd           sky130_fd_pr__pfet_01v8    w=20  l=0.5  nf=5  ad=3.48 as=3.48  pd=25.74 ps=25.74 $ 50 uA, 25 uA of it for XMshift
XMreplica    replica       replica       replicasource vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ 25 uA/um, near the clock devices
XRreplica    replicasource vss           vss                         sky130_fd_pr__res_high_po  w=1   l=33                                            $ 0.28 V, ring tail 0.34 V at tt
XMreplicaoff replica       pd            vss           vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ leakage only

* Level shift for both followers. XRshift sets vbin about 0.17 V under vck
* for drain headroom in the input buffer at 1.62 V.
XMshift      shift         shift         replica       replica       sky130_fd_pr__pfet_01v8    w=16  l=0.15 nf=4  ad=2.32 as=3.48  pd=17.16 ps=25.74 $ low Vsg in its own well
XRshift      shift         shiftlow      vss                         sky130_fd_pr__res_high_po  w=1   l=24                                            $ 0.2 V at 25 uA
XMshiftsink  shiftlow      iref          vss           vss           sky130_fd_pr__nfet_01v8    w=2   l=1          ad=0.58 as=0.58  pd=4.58  ps=4.58  $ 25 uA from iref

* ----------------------------------------------------------------------------
* vck follower
* ----------------------------------------------------------------------------
* Flipped followers supply the charge of the coupling caps on wake. They sink
* only their bias current, so nothing upstream may overshoot.
XMckin       clockgate     shift         vck           vck           sky130_fd_pr__pfet_01v8    w=16  l=0.15 nf=4  ad=2.32 as=3.48  pd=17.16 ps=25.74 $ copy of XMshift
XMckout      vck           clockgate     clocksupply   vdd           sky130_fd_pr__pfet_01v8    w=32  l=0.5  nf=8  ad=4.64 as=5.8   pd=34.32 ps=42.9  $ 0.35 mA peak at ss on wake
XMckon       clocksupply   pd            vdd           vdd           sky130_fd_pr__pfet_01v8    w=48  l=0.25 nf=12 ad=6.96 as=8.12  pd=51.48 ps=60.06 $ under 0.1 V drop on wake
XMcksink     clockgate     iref          vss           vss           sky130_fd_pr__nfet_01v8    w=2   l=1          ad=0.58 as=0.58  pd=4.58  ps=4.58  $ 25 uA from iref
XMckoff      vck           pd            vss           vss           sky130_fd_pr__nfet_01v8    w=8   l=0.15 nf=2  ad=1.16 as=2.32  pd=8.58  ps=17.16 $ drains the clock lines in 2 ns

* ----------------------------------------------------------------------------
* vbin follower
* ----------------------------------------------------------------------------
* At 25 uA XMbin sits in triode at ff, 85 C and vbin creeps for 10 ns after
* wake. 50 uA lowers bingate enough to avoid it.
XMbin        bingate       shiftlow      vbin          vbin          sky130_fd_pr__pfet_01v8    w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ low Vsg, out of triode at ff, 85 C
XMbinout     vbin          bingate       binsupply     vdd           sky130_fd_pr__pfet_01v8    w=32  l=0.5  nf=8  ad=4.64 as=5.8   pd=34.32 ps=42.9  $ 0.5 mA peak at ss on wake
XMbinon      binsupply     pd            vdd           vdd           sky130_fd_pr__pfet_01v8    w=48  l=0.25 nf=12 ad=6.96 as=8.12  pd=51.48 ps=60.06 $ under 0.1 V drop on wake
XMbinsink    bingate       iref          vss           vss           sky130_fd_pr__nfet_01v8    w=4   l=1          ad=1.16 as=1.16  pd=8.58  ps=8.58  $ 50 uA from iref
XMbinoff     vbin          pd            vss           vss           sky130_fd_pr__nfet_01v8    w=8   l=0.15 nf=2  ad=1.16 as=2.32  pd=8.58  ps=17.16 $ drains the input caps in 4 ns

* ----------------------------------------------------------------------------
* vbn
* ----------------------------------------------------------------------------
* An L=0.15 tail loses about 30 % of its current from 0.75 V to 0.35 V on
* the drain, so the vbn diode is cascoded and its drain sits at the level of
* a clocked ring tail. XMtail needs at least 8 fingers to share the model
* bin of the tails it sets (w=5 nf=5 fails the BSIM checks at ss).
XMpvbn       vbn           pmirror       vdd           vdd           sky130_fd_pr__pfet_01v8    w=48  l=0.5  nf=12 ad=6.96 as=8.12  pd=51.48 ps=60.06 $ 120 uA, settles vbn in 5 ns
XMcascode    vbn           replica       tailreplica   vss           sky130_fd_pr__nfet_01v8    w=24  l=0.15 nf=12 ad=3.48 as=4.06  pd=27.48 ps=32.06 $ tailreplica 0.4 V at tt
XMtail       tailreplica   vbn           vss           vss           sky130_fd_pr__nfet_01v8    w=12  l=0.15 nf=12 ad=1.74 as=2.03  pd=15.48 ps=18.06 $ 12 units at 10 uA
XMvbnoff     vbn           pd            vss           vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ holds every tail off

* ----------------------------------------------------------------------------
* Bank gate drivers
* ----------------------------------------------------------------------------
XMbk2p       bk2           band2         vdd           vdd           sky130_fd_pr__pfet_01v8    w=2   l=0.25       ad=0.58 as=0.58  pd=4.58  ps=4.58  $ static load, low leakage
XMbk2n       bk2           band2         vss           vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ static load
XMbk1p       bk1           band1         vdd           vdd           sky130_fd_pr__pfet_01v8    w=2   l=0.25       ad=0.58 as=0.58  pd=4.58  ps=4.58  $ static load, low leakage
XMbk1n       bk1           band1         vss           vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ static load
XMbk0p       bk0           band0         vdd           vdd           sky130_fd_pr__pfet_01v8    w=2   l=0.25       ad=0.58 as=0.58  pd=4.58  ps=4.58  $ static load, low leakage
XMbk0n       bk0           band0         vss           vss           sky130_fd_pr__nfet_01v8    w=1   l=0.15       ad=0.29 as=0.29  pd=2.58  ps=2.58  $ static load

.ends todiv_bias
