* ============================================================================
* todiv_core.spice          Four-latch divide-by-4 ring with steered tails
* ============================================================================
.include todiv_latch.spice

.subckt todiv_core ckp ckn vbn bk2 bk1 bk0 ip in qp qn vdd vss

* ring
* Latches 1 and 3 read on ckp, 2 and 4 on ckn. The inversion is on the
* link from latch 4 back to latch 1.
X1 l4n l4p ip  in  s1 bk2 bk1 bk0 vdd vss todiv_latch
X2 ip  in  l2p l2n s2 bk2 bk1 bk0 vdd vss todiv_latch
X3 l2p l2n qp  qn  s3 bk2 bk1 bk0 vdd vss todiv_latch
X4 qp  qn  l4p l4n s4 bk2 bk1 bk0 vdd vss todiv_latch

* clock pair A, latches 1 and 2
XKa1 s1 ckp taila vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ steers 0.5 mA with 250 mV of clock
XKa2 s2 ckn taila vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as XKa1

* clock pair B, latches 3 and 4
XKb3 s3 ckp tailb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as XKa1
XKb4 s4 ckn tailb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as XKa1

* tail mirrors
XTa taila vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ 50 units, 0.46 to 0.50 mA with the cascoded vbn diode
XTb tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ as XTa

* dummy loads of latches 2 and 4
* Each copies the input of an output buffer (18.8 fF differential, 7.1 fF
* common mode at tt). The long-L pair stays inverted on a few microamps.
XD2p  vdd  l2p dum2 vss sky130_fd_pr__nfet_01v8 w=1 l=2.85 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ differential part of the buffer input
XD2n  vdd  l2n dum2 vss sky130_fd_pr__nfet_01v8 w=1 l=2.85 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2p
XD2t  dum2 vbn vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6.6 uA at tt, 7.1 uA at most
XD2cp vss  l2p vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode part
XD2cn vss  l2n vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2cp
XD4p  vdd  l4p dum4 vss sky130_fd_pr__nfet_01v8 w=1 l=2.85 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2p
XD4n  vdd  l4n dum4 vss sky130_fd_pr__nfet_01v8 w=1 l=2.85 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2p
XD4t  dum4 vbn vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2t
XD4cp vss  l4p vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2cp
XD4cn vss  l4n vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XD2cp

.ends todiv_core
