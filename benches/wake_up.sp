* wake_up: outputs settling after PD falls, after a late IREF and after a supply ramp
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

* start = 0: PD falls on the powered circuit, the input running throughout
* start = 1: IREF arrives 1 us after VDD has risen in 100 ns
* start = 2: VDD and IREF ramp from zero in 10 us
* Every case is timed from its last event, and in cases 1 and 2 the input starts just before it.
.param vdd=1.8
.param start=0
.param fin_mhz=201.75
.param ain_mvp=200
.param code=16
.param fit_cycles=8
* The port bias lines settle with about 0.45 us, so the record runs about 1 us past the wake-up
* before the settled amplitude can be trusted to a quarter of the 0.1 dB band.
.param record=3.4u
.param pd_fall=50n
.param lead=50n
.param rise={start==2 ? 10u : 100n}
.param event={start==0 ? pd_fall : (start==1 ? rise+1u : rise)}
.param signal_start={start==0 ? 0 : event-lead}
.csparam fin_hz={fin_mhz*1e6}
.csparam window_cycles={fit_cycles}
.csparam event_s={event}

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 {start==0 ? vdd : 0} {rise} {vdd})
BIREF vdd iref I = 20u * reference(time)
.func reference(t) {start==0 ? 1 : (start==1 ? min(max((t-event)/1n, 0), 1) : min(t/rise, 1))}

* VCO
* 50 ohm a leg, common mode following the supply ramp, amplitude raised over five cycles
.param ramp_cycles=5
BINP vcop 0 V = common(time) + {ain_mvp*0.5e-3} * envelope(time) * sin(2*pi*{fin_mhz*1e6}*time)
BINN vcon 0 V = common(time) - {ain_mvp*0.5e-3} * envelope(time) * sin(2*pi*{fin_mhz*1e6}*time)
.func common(t) {start==0 ? 0.9 : 0.9*min(t/rise, 1)}
.func envelope(t) {0.5 - 0.5*cos(pi*min(max(t-signal_start, 0)*fin_mhz*1e6/ramp_cycles, 1))}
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
* high at the operating point in case 0, then a 100 ps falling edge behind 1k
VPD pds 0 pwl(0 {start==0 ? vdd : 0} {event} {start==0 ? vdd : 0} {event+100p} 0)
RPD pds pd 1k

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

XDUT inp inn ioutp ioutn qoutp qoutn iref code0 code1 code2 code3 code4 pd
+ ilo0 ilo1 ilo2 ilo3 ilo4 iup0 iup1 iup2 iup3 iup4 qlo0 qlo1 qlo2 qlo3 qlo4 qup0 qup1 qup2 qup3 qup4
+ vdd 0 quad_doubler

* LOADS
CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.tran 5p {event+record} 0 20p

.control
run
let vi = v(ioutp) - v(ioutn)
let vq = v(qoutp) - v(qoutn)
let fin = 0*time + fin_hz
let cycles = 0*time + window_cycles
let event = 0*time + event_s
set wr_singlescale
set wr_vecnames
wrdata wake_up.dat vi vq fin cycles event
.endc
.end
