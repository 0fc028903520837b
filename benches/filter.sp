* polyphase filter bench: V0 and V90 into the doubler core at fin_mhz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/polyphase.spice
.include cells/adder_axis.spice
.include cells/adder_diagonal.spice
.include cells/multiplier.spice
.include cells/doubler_core.spice
.param vdd=1.8
.param fin_mhz=201.75
.param ain_mvp=200

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 20u
* knob units and top-ups off, as this bench carries no knobs
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper 0 vbs vdd 0 bias

* SOURCE
* 100 ohm differential source, amplitude given as its open-circuit voltage
VINP srcp 0 dc 0.9 ac {ain_mvp*0.5e-3}
VINN srcn 0 dc 0.9 ac {ain_mvp*0.5e-3} 180
RSP srcp inp 50
RSN srcn inn 50

* FILTER
XPP inp inn p0 p90 p180 p270 vcm 0 polyphase
* wire from each filter output to its four adders
CWP0 p0 0 30f
CWP90 p90 0 30f
CWP180 p180 0 30f
CWP270 p270 0 30f

* CORE
* the drawn core as load, so the extracted view carries its input and wiring capacitance
XCORE p0 p90 p180 p270 mip min mqp mqn vbn vbm vcm vb_lower vb_lower vb_upper vb_upper vb_lower vb_lower vb_upper vb_upper vdd 0 doubler_core
CMIP mip 0 120f
CMIN min 0 120f
CMQP mqp 0 120f
CMQN mqn 0 120f

.ac lin 1 {fin_mhz*1e6} {fin_mhz*1e6}

.control
set num_threads=1
run
let v0 = v(p0) - v(p180)
let v90 = v(p90) - v(p270)
let v0_mvp = mag(v0) * 1e3
let v90_mvp = mag(v90) * 1e3
let quad_phase_deg = ph(v90 / v0) * 180 / pi
let amplitude_ratio_db = db(v90 / v0)
let quad_error_deg = abs(quad_phase_deg - 90)
echo "v0_mvp = $&v0_mvp"
echo "v90_mvp = $&v90_mvp"
echo "quad_phase_deg = $&quad_phase_deg"
echo "amplitude_ratio_db = $&amplitude_ratio_db"
echo "quad_error_deg = $&quad_error_deg"
.endc
.end
