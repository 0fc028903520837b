* core: doubler core alone, exact quadrature behind 1 kOhm a leg, phase shifter as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/adder_axis.spice
.include cells/adder_diagonal.spice
.include cells/multiplier.spice
.include cells/doubler_core.spice
.include cells/phase_shifter.spice
.include cells/trim_dac.spice

.param vdd=1.8
.param fin_mhz=201.75
.param ain_mvp=100
.param filter_gain=0.388
.param settle_cycles=20
.param fit_cycles=8
.csparam fin_hz={fin_mhz*1e6}
.csparam window_cycles={fit_cycles}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 20u
* knob units and top-ups off, as this bench carries no knobs
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper 0 vbs vdd 0 bias

* QUADRATURE PHASES
* V0 = cos, V90 = -sin leads it by 90 deg; the amplitude is what the filter gives for ain_mvp at the pins
.param leg_v={filter_gain*ain_mvp*0.5e-3}
.func envelope(t) {0.5 - 0.5*cos(pi*min(t*fin_mhz*1e6/5, 1))}
BP0 p0s 0 V = V(vcm) + {leg_v}*envelope(time)*cos(2*pi*{fin_mhz*1e6}*time)
BP180 p180s 0 V = V(vcm) - {leg_v}*envelope(time)*cos(2*pi*{fin_mhz*1e6}*time)
BP90 p90s 0 V = V(vcm) - {leg_v}*envelope(time)*sin(2*pi*{fin_mhz*1e6}*time)
BP270 p270s 0 V = V(vcm) + {leg_v}*envelope(time)*sin(2*pi*{fin_mhz*1e6}*time)
RP0 p0s p0 1k
RP90 p90s p90 1k
RP180 p180s p180 1k
RP270 p270s p270 1k

XCORE p0 p90 p180 p270 mip min mqp mqn vbn vbm vcm vb_lower vb_lower vb_upper vb_upper vb_lower vb_lower vb_upper vb_upper vdd 0 doubler_core

* LOAD
* phase shifter and DAC at code 16
VC4 code4 0 {vdd}
XDAC 0 0 0 0 code4 tip tin tqp tqn vbn vbcn vdd 0 trim_dac
XPS mip min mqp mqn ioutp ioutn qoutp qoutn vbn vbm vbcm vbs tip tin tqp tqn vdd 0 phase_shifter
CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.save v(mip) v(min) v(mqp) v(mqn) v(p0) v(p90) v(p180) v(p270) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.tran 5p {(settle_cycles+fit_cycles)/(fin_mhz*1e6)} 0 20p

.control
set wr_singlescale
set wr_vecnames
foreach drive 100 200 400
  alterparam ain_mvp = $drive
  reset
  run
  let vi = v(mip) - v(min)
  let vq = v(mqp) - v(mqn)
  let v0 = v(p0) - v(p180)
  let v90 = v(p90) - v(p270)
  let vo_i = v(ioutp) - v(ioutn)
  let vo_q = v(qoutp) - v(qoutn)
  let fin = 0*time + fin_hz
  let cycles = 0*time + window_cycles
  let drive_mvp = 0*time + $drive
  wrdata core_{$drive}.dat vi vq v0 v90 vo_i vo_q fin cycles drive_mvp
  rusage time
  destroy all
end
.endc
.end
