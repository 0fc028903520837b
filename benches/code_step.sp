* code_step: output phase settling after trim code changes through the CODE pins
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
* windows of two cycles scatter by only 0.0004 deg in steady state
.param fit_cycles=2
.param first_step=100n
.param segment=160n
.param edge=100p

* CODE SEQUENCE
* 15 to 16 crosses the major carry, then 16 to 0 and 0 to 31 are the largest steps either way
.param code_a=15
.param code_b=16
.param code_c=0
.param code_d=31
.param step_1={first_step}
.param step_2={first_step+segment}
.param step_3={first_step+2*segment}
.csparam fin_hz={fin_mhz*1e6}
.csparam window_cycles={fit_cycles}
.csparam step_1_s={step_1}
.csparam step_2_s={step_2}
.csparam step_3_s={step_3}
.csparam code_a_value={code_a}
.csparam code_b_value={code_b}
.csparam code_c_value={code_c}
.csparam code_d_value={code_d}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u

* VCO
.param ramp_cycles=5
BINP vcop 0 V = 0.9 + {ain_mvp*0.5e-3} * envelope(time) * sin(2*pi*{fin_mhz*1e6}*time)
BINN vcon 0 V = 0.9 - {ain_mvp*0.5e-3} * envelope(time) * sin(2*pi*{fin_mhz*1e6}*time)
.func envelope(t) {0.5 - 0.5*cos(pi*min(t*fin_mhz*1e6/ramp_cycles, 1))}
RSP vcop inp 50
RSN vcon inn 50

* TRIM CODE
* CMOS levels with 100 ps edges behind 1k
.func level(c, weight) {vdd*(floor(c/weight)-2*floor(c/(2*weight)))}
VC0 c0s 0 pwl(0 {level(code_a,1)} {step_1} {level(code_a,1)} {step_1+edge} {level(code_b,1)}
+ {step_2} {level(code_b,1)} {step_2+edge} {level(code_c,1)} {step_3} {level(code_c,1)} {step_3+edge} {level(code_d,1)})
VC1 c1s 0 pwl(0 {level(code_a,2)} {step_1} {level(code_a,2)} {step_1+edge} {level(code_b,2)}
+ {step_2} {level(code_b,2)} {step_2+edge} {level(code_c,2)} {step_3} {level(code_c,2)} {step_3+edge} {level(code_d,2)})
VC2 c2s 0 pwl(0 {level(code_a,4)} {step_1} {level(code_a,4)} {step_1+edge} {level(code_b,4)}
+ {step_2} {level(code_b,4)} {step_2+edge} {level(code_c,4)} {step_3} {level(code_c,4)} {step_3+edge} {level(code_d,4)})
VC3 c3s 0 pwl(0 {level(code_a,8)} {step_1} {level(code_a,8)} {step_1+edge} {level(code_b,8)}
+ {step_2} {level(code_b,8)} {step_2+edge} {level(code_c,8)} {step_3} {level(code_c,8)} {step_3+edge} {level(code_d,8)})
VC4 c4s 0 pwl(0 {level(code_a,16)} {step_1} {level(code_a,16)} {step_1+edge} {level(code_b,16)}
+ {step_2} {level(code_b,16)} {step_2+edge} {level(code_c,16)} {step_3} {level(code_c,16)} {step_3+edge} {level(code_d,16)})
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

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.tran 5p {step_3+segment} 0 20p

.control
run
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let fin = 0*time + fin_hz
let cycles = 0*time + window_cycles
let step_1 = 0*time + step_1_s
let step_2 = 0*time + step_2_s
let step_3 = 0*time + step_3_s
let code_a = 0*time + code_a_value
let code_b = 0*time + code_b_value
let code_c = 0*time + code_c_value
let code_d = 0*time + code_d_value
set wr_singlescale
set wr_vecnames
wrdata code_step.dat vi vq fin cycles step_1 step_2 step_3 code_a code_b code_c code_d
.endc
.end
