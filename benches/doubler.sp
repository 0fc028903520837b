* doubler: whole circuit at code 16, 200 mVp differential from 100 ohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/polyphase.spice
.include cells/adder_axis.spice
.include cells/adder_diagonal.spice
.include cells/multiplier.spice
.include cells/phase_shifter.spice
.include cells/trim_dac.spice
.include cells/offset_dac.spice
.include cells/doubler_core.spice
.include cells/quad_doubler.spice

.param vdd=1.8
.param fin_mhz=201.75
.param ain_mvp=200
.param code=16
.param settle_cycles=20
.param fit_cycles=8
.csparam fin_hz={fin_mhz*1e6}
.csparam window_cycles={fit_cycles}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u

* VCO
* 50 ohm a leg, 0.9 V common mode
* The amplitude rises over five cycles, as a starting oscillator's does. An abrupt start leaves
* a decaying offset on every AC coupling that mixes into an input-frequency term in the fit window.
.param ramp_cycles=5
BINP vcop 0 V = 0.9 + {ain_mvp*0.5e-3} * envelope(time) * sin(2*pi*{fin_mhz*1e6}*time)
BINN vcon 0 V = 0.9 - {ain_mvp*0.5e-3} * envelope(time) * sin(2*pi*{fin_mhz*1e6}*time)
.func envelope(t) {0.5 - 0.5*cos(pi*min(t*fin_mhz*1e6/ramp_cycles, 1))}
RSP vcop inp 50
RSN vcon inn 50

* TRIM CODE
* static CMOS levels behind 1k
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

* KNOB CODES
* static CMOS levels behind 1k, 16 for zero offset
.param ilo=16 iup=16 qlo=16 qup=16
.subckt knob_pins B0 B1 B2 B3 B4 code=16 supply=1.8
V0 s0 0 {supply*(floor(code/1)-2*floor(code/2))}
V1 s1 0 {supply*(floor(code/2)-2*floor(code/4))}
V2 s2 0 {supply*(floor(code/4)-2*floor(code/8))}
V3 s3 0 {supply*(floor(code/8)-2*floor(code/16))}
V4 s4 0 {supply*(floor(code/16)-2*floor(code/32))}
R0 s0 B0 1k
R1 s1 B1 1k
R2 s2 B2 1k
R3 s3 B3 1k
R4 s4 B4 1k
.ends knob_pins
XKIL ilo0 ilo1 ilo2 ilo3 ilo4 knob_pins code={ilo} supply={vdd}
XKIU iup0 iup1 iup2 iup3 iup4 knob_pins code={iup} supply={vdd}
XKQL qlo0 qlo1 qlo2 qlo3 qlo4 knob_pins code={qlo} supply={vdd}
XKQU qup0 qup1 qup2 qup3 qup4 knob_pins code={qup} supply={vdd}

XDUT inp inn ioutp ioutn qoutp qoutn iref code0 code1 code2 code3 code4 0
+ ilo0 ilo1 ilo2 ilo3 ilo4 iup0 iup1 iup2 iup3 iup4 qlo0 qlo1 qlo2 qlo3 qlo4 qup0 qup1 qup2 qup3 qup4
+ vdd 0 quad_doubler

* LOADS
CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) i(VDD)
.tran 5p {(settle_cycles+fit_cycles)/(fin_mhz*1e6)} 0 20p

.control
run
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let idd = -i(VDD)
let fin = 0*time + fin_hz
let cycles = 0*time + window_cycles
set wr_singlescale
set wr_vecnames
wrdata doubler.dat vi vq idd fin cycles
.endc
.end
