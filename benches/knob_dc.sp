* knob_dc: DC offset of each feedthrough knob over its 32 codes, whole circuit at rest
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

* SUPPLY, REFERENCE AND INPUT AT REST
VDD vdd 0 {vdd}
IREF vdd iref 20u
VINP vcop 0 0.9
VINN vcon 0 0.9
RSP vcop inp 50
RSN vcon inn 50

* TRIM CODE
VC0 c0s 0 0
VC1 c1s 0 0
VC2 c2s 0 0
VC3 c3s 0 0
VC4 c4s 0 {vdd}
RC0 c0s code0 1k
RC1 c1s code1 1k
RC2 c2s code2 1k
RC3 c3s code3 1k
RC4 c4s code4 1k

* KNOB CODES
* all four knobs take the code set by the level of VKNOB, each pin behind 1k
VKNOB knob 0 16
.subckt knob_pins KNOB B0 B1 B2 B3 B4 supply=1.8
B0 s0 0 V = {supply}*(floor((v(knob)+0.5)/1) - 2*floor((v(knob)+0.5)/2))
B1 s1 0 V = {supply}*(floor((v(knob)+0.5)/2) - 2*floor((v(knob)+0.5)/4))
B2 s2 0 V = {supply}*(floor((v(knob)+0.5)/4) - 2*floor((v(knob)+0.5)/8))
B3 s3 0 V = {supply}*(floor((v(knob)+0.5)/8) - 2*floor((v(knob)+0.5)/16))
B4 s4 0 V = {supply}*(floor((v(knob)+0.5)/16) - 2*floor((v(knob)+0.5)/32))
R0 s0 B0 1k
R1 s1 B1 1k
R2 s2 B2 1k
R3 s3 B3 1k
R4 s4 B4 1k
.ends knob_pins
XKIL knob ilo0 ilo1 ilo2 ilo3 ilo4 knob_pins supply={vdd}
XKIU knob iup0 iup1 iup2 iup3 iup4 knob_pins supply={vdd}
XKQL knob qlo0 qlo1 qlo2 qlo3 qlo4 knob_pins supply={vdd}
XKQU knob qup0 qup1 qup2 qup3 qup4 knob_pins supply={vdd}

XDUT inp inn ioutp ioutn qoutp qoutn iref code0 code1 code2 code3 code4 0
+ ilo0 ilo1 ilo2 ilo3 ilo4 iup0 iup1 iup2 iup3 iup4 qlo0 qlo1 qlo2 qlo3 qlo4 qup0 qup1 qup2 qup3 qup4
+ vdd 0 quad_doubler

CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.control
set num_threads=1

* CODE SWEEP
* Under ngbehavior=hsa, as signoff runs its decks, every sweep point is solved from scratch, and
* the direct attempt never converges on this circuit, so the sweep goes straight to gmin stepping.
* With gentler gmin steps as well a point takes about 120 iterations instead of 340.
option noopiter gminfactor=2
dc vknob 0 31 1

* each knob's offset between its P and N gate returns
let ilo = 1e3*(v(xdut.rilp) - v(xdut.riln))
let iup = 1e3*(v(xdut.riup) - v(xdut.riun))
let qlo = 1e3*(v(xdut.rqlp) - v(xdut.rqln))
let qup = 1e3*(v(xdut.rqup) - v(xdut.rqun))
let line_lower = v(xdut.vb_lower)
let line_upper = v(xdut.vb_upper)

* FIGURES
* reach is the shorter side of the worst knob, steps are over all four knobs
let reach = 100
let step_max = -100
let step_min = 100
let zero = 0
foreach knob ilo iup qlo qup
  let off = {$knob}
  let steps = off[1,31] - off[0,30]
  let step_max = max(step_max, vecmax(steps))
  let step_min = min(step_min, vecmin(steps))
  let zero = max(zero, abs(off[16]))
  let reach = min(reach, min(off[16] - off[0], off[31] - off[16]))
  let o0 = off[0]
  let o16 = off[16]
  let o31 = off[31]
  echo "{$knob}_code0_mv = $&o0"
  echo "{$knob}_code16_mv = $&o16"
  echo "{$knob}_code31_mv = $&o31"
  echo "{$knob}_zero_mv = $&o0"
  let b0 = off[1] - off[0]
  let b1 = off[2] - off[0]
  let b2 = off[4] - off[0]
  let b3 = off[8] - off[0]
  let b4 = off[16] - off[0]
  echo "{$knob}_bit0_mv = $&b0"
  echo "{$knob}_bit1_mv = $&b1"
  echo "{$knob}_bit2_mv = $&b2"
  echo "{$knob}_bit3_mv = $&b3"
  echo "{$knob}_bit4_mv = $&b4"
end
let move_lower = 1e3*(vecmax(line_lower) - vecmin(line_lower))
let move_upper = 1e3*(vecmax(line_upper) - vecmin(line_upper))
echo "knob_reach_mv = $&reach"
echo "knob_step_max_mv = $&step_max"
echo "knob_step_min_mv = $&step_min"
echo "knob_zero_error_mv = $&zero"
echo "line_lower_code_move_mv = $&move_lower"
echo "line_upper_code_move_mv = $&move_upper"
.endc
.end
