* wake_up: outputs settling after PD falls, after a late IREF and after a supply ramp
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

XDUT inp inn ioutp ioutn qoutp qoutn iref code0 code1 code2 code3 code4 pd vdd 0 quad_doubler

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
