* bias: start-up with the supply and IREF rising together
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice

.param vdd=1.8
.param ramp=100n

* SUPPLY AND REFERENCE
* both rise from zero in 100 ns
VDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 0 {ramp} 20u)
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper vdd 0 bias

* GATE LOADS
* tail gates of the whole IP at 2/3 of C_ox: 1,715 um2 on VBN (adder tails, DAC units), 436 um2 on VBM
CVBN vbn 0 10p
CVBM vbm 0 3p
CVBCN vbcn 0 1p
CVBCM vbcm 0 1p

.tran 1n 2u 0 5n uic

.control
run
set wr_singlescale
set wr_vecnames
let idd = -i(VDD)
wrdata bias.dat vbn vbcn vbcm vbm vcm vb_lower vb_upper idd
.endc
.end
