* power_down: supply current after PD rises on the running circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/polyphase.spice
.include cells/adder_axis.spice
.include cells/adder_diagonal.spice
.include cells/multiplier.spice
.include cells/phase_shifter.spice
.include cells/trim_dac.spice
.include cells/doubler_core.spice
.include cells/quad_doubler.spice

.param vdd=1.8
.param code=16
.param edge=100n
.param window_start=1.5u
.param window_stop=2u
.csparam edge_s={edge}
.csparam start_s={edge+window_start}
.csparam stop_s={edge+window_stop}
.csparam vdd_v={vdd}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u

* VCO
* held at its 0.9 V common mode, because a running input changes nothing with the blocks off
* and would cost 400 MHz time steps over the whole record
VINP vcop 0 0.9
VINN vcon 0 0.9
RSP vcop inp 50
RSN vcon inn 50

* TRIM CODE
VC0 c0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
VC1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 c3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 c4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
RC0 c0s code0 1k
RC1 c1s code1 1k
RC2 c2s code2 1k
RC3 c3s code3 1k
RC4 c4s code4 1k

* POWER-DOWN
* low at the operating point, then a 100 ps edge behind 1k as the code pins are driven
VPD pds 0 pwl(0 0 {edge} 0 {edge+100p} {vdd})
RPD pds pd 1k

XDUT inp inn ioutp ioutn qoutp qoutn iref code0 code1 code2 code3 code4 pd vdd 0 quad_doubler

* LOADS
CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) i(VDD)
.tran 1n {edge+window_stop} 0 2n

.control
run
let idd = -i(VDD)
let edge = 0*time + edge_s
let start = 0*time + start_s
let stop = 0*time + stop_s
let supply = 0*time + vdd_v
set wr_singlescale
set wr_vecnames
wrdata power_down.dat ioutp ioutn qoutp qoutn idd edge start stop supply
.endc
.end
