* polyphase filter bench: V0 and V90 into the four adders at fin_mhz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/polyphase.spice
.include cells/adder_axis.spice
.include cells/adder_diagonal.spice
.include cells/multiplier.spice
.param vdd=1.8
.param fin_mhz=201.75
.param ain_mvp=200

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 20u
XB iref vbn vbc vbm vcm vb_lower vb_upper vdd 0 bias

* SOURCE
* 100 ohm differential source, amplitude given as its open-circuit voltage
VINP srcp 0 dc 0.9 ac {ain_mvp*0.5e-3}
VINN srcn 0 dc 0.9 ac {ain_mvp*0.5e-3} 180
RSP srcp inp 50
RSN srcn inn 50

* FILTER
XPP inp inn p0 p90 p180 p270 vcm 0 polyphase

* ADDERS
XA0 p0 p180 p0 p180 a0p a0n vbn vcm vdd 0 adder_axis
XA90 p90 p270 p90 p270 a90p a90n vbn vcm vdd 0 adder_axis
XA45 p0 p180 p90 p270 a45p a45n vbn vdd 0 adder_diagonal
XA135 p90 p270 p180 p0 a135p a135n vbn vdd 0 adder_diagonal

* MULTIPLIERS
XMI a45p a45n a135p a135n mip min vbm vb_lower vb_upper vdd 0 multiplier
XMQ a0p a0n a90p a90n mqp mqn vbm vb_lower vb_upper vdd 0 multiplier
CMIP mip 0 120f
CMIN min 0 120f
CMQP mqp 0 120f
CMQN mqn 0 120f

* WIRE ESTIMATES
* drawn cells carry none, so the schematic runs take them here: 20 fF of adder output wire and
* 25 fF of coupling bottom plate on each multiplier port, 20 fF on each multiplier output
CWA0P a0p 0 45f
CWA0N a0n 0 45f
CWA45P a45p 0 45f
CWA45N a45n 0 45f
CWA90P a90p 0 45f
CWA90N a90n 0 45f
CWA135P a135p 0 45f
CWA135N a135n 0 45f
CWMIP mip 0 20f
CWMIN min 0 20f
CWMQP mqp 0 20f
CWMQN mqn 0 20f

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
echo "v0_mvp = $&v0_mvp"
echo "v90_mvp = $&v90_mvp"
echo "quad_phase_deg = $&quad_phase_deg"
echo "amplitude_ratio_db = $&amplitude_ratio_db"
.endc
.end
