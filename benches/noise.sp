Todiv noise: latch output noise current at the quiet operating point
* ============================================================================
* noise.sp          Latch .noise run that sizes the injected noise
* ============================================================================
.include ../spice/todiv_latch.spice

Vdd vdd 0 {vdd}

* half of a 0.5 mA tail, as in the quiet ring
Iref vdd ref 10u
XR   ref ref 0 0 sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT   src ref 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.625 as=3.915 pd=32.5 ps=35.08

* code 4
Vb2 bk2 0 0
Vb1 bk1 0 {vdd}
Vb0 bk0 0 {vdd}

* Inputs follow the opposite outputs through 1 Gohm, which holds the latch
* at its balanced point at DC and grounds the inputs for the noise run.
Rfp inp outn 1g
Rfn inn outp 1g
Cfp inp 0 10n
Cfn inn 0 10n

XL inp inn outp outn src bk2 bk1 bk0 vdd 0 todiv_latch
Iinj outp outn dc 0 ac 0

.control
option num_threads=1
noise v(outp,outn) iinj lin 1 1e9 1e9
let inoise_pa = inoise_spectrum * 1e12
let sigma_ua = inoise_spectrum * sqrt(1 / (2 * 100e-12)) * 1e6
print inoise_pa
print sigma_ua
.endc
.end
