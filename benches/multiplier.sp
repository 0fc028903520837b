* multiplier block bench: adder-like ports 90 deg apart, phase shifter as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/multiplier.spice
.include cells/trim_dac.spice
.include cells/phase_shifter.spice

.param vdd=1.8
.param fin_mhz=201.75
.param port_mvp=100
.param fit_cycles=8
.csparam fin_hz={fin_mhz*1e6}
.csparam window_cycles={fit_cycles}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
* knob units and top-ups off, as this bench carries no knobs
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper 0 vbs vdd 0 bias

* ADDER OUTPUTS
* 2k R_L and 0.7 V drop as in the adders; the upper port leads by 90 deg
.func envelope(t) {0.5 - 0.5*cos(pi*min(t*fin_mhz*1e6/5, 1))}
BLP slp 0 V = {vdd-0.7} + {port_mvp*0.5e-3}*envelope(time)*sin(2*pi*{fin_mhz*1e6}*time)
BLN sln 0 V = {vdd-0.7} - {port_mvp*0.5e-3}*envelope(time)*sin(2*pi*{fin_mhz*1e6}*time)
BUP sup 0 V = {vdd-0.7} + {port_mvp*0.5e-3}*envelope(time)*cos(2*pi*{fin_mhz*1e6}*time)
BUN sun 0 V = {vdd-0.7} - {port_mvp*0.5e-3}*envelope(time)*cos(2*pi*{fin_mhz*1e6}*time)
RLP slp lop 2k
RLN sln lon 2k
RUP sup upp 2k
RUN sun upn 2k

XM lop lon upp upn mip min vbm vb_lower vb_lower vb_upper vb_upper vdd 0 multiplier

* WIRE ESTIMATES
* coupling bottom plate and wire on each port, wire on each output
CWLOP lop 0 25f
CWLON lon 0 25f
CWUPP upp 0 25f
CWUPN upn 0 25f
CWMIP mip 0 20f
CWMIN min 0 20f

* LOAD
* phase shifter at code 16, its Q inputs held at the multiplier common mode behind R_M
VQCM qcm 0 {vdd-0.36}
RQP qcm qinp 1.2k
RQN qcm qinn 1.2k
VC4 code4 0 {vdd}
XDAC 0 0 0 0 code4 tip tin tqp tqn vbn vbcn vdd 0 trim_dac
XPS mip min qinp qinn ioutp ioutn qoutp qoutn vbn vbm vbcm vbs tip tin tqp tqn vdd 0 phase_shifter
CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.tran 5p {(20+fit_cycles)/(fin_mhz*1e6)} 0 20p

.control
op
let tail_vds_v = v(xm.tail)
let lower_vds_v = v(xm.dq1) - v(xm.tail)
let quad_vds_v = v(mip) - v(xm.dq1)
let out_cm_v = v(mip)
echo "tail_vds_v = $&tail_vds_v"
echo "lower_vds_v = $&lower_vds_v"
echo "quad_vds_v = $&quad_vds_v"
echo "out_cm_v = $&out_cm_v"
run
let vm = v(mip) - v(min)
let fin = 0*time + fin_hz
let cycles = 0*time + window_cycles
set wr_singlescale
set wr_vecnames
wrdata multiplier.dat vm fin cycles
.endc
.end
