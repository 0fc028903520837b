* adder bench: filter, four adders and both multipliers, sine input at fin_mhz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/polyphase.spice
.include cells/adder_axis.spice
.include cells/adder_diagonal.spice
.include cells/multiplier.spice
.param vdd=1.8
.param fin_mhz=201.75
.param ain_mvp=400
.param period={1e-6/fin_mhz}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 20u
* knob units and top-ups off, as this bench carries no knobs
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper 0 vbs vdd 0 bias
* adder supply taken apart to read its current
VDDA vdd vdda 0

* SOURCE
* 100 ohm differential source, amplitude given as its open-circuit voltage
VINP srcp 0 sin(0.9 {ain_mvp*0.5e-3} {fin_mhz*1e6} 0 0 0)
VINN srcn 0 sin(0.9 {ain_mvp*0.5e-3} {fin_mhz*1e6} 0 0 180)
RSP srcp inp 50
RSN srcn inn 50

* FILTER
XPP inp inn p0 p90 p180 p270 vcm 0 polyphase
* wire from each filter output to its four adders
CWP0 p0 0 30f
CWP90 p90 0 30f
CWP180 p180 0 30f
CWP270 p270 0 30f

* ADDERS
XA0 p0 p180 p0 p180 a0p a0n vbn vcm vdda 0 adder_axis
XA90 p90 p270 p90 p270 a90p a90n vbn vcm vdda 0 adder_axis
XA45 p0 p180 p90 p270 a45p a45n vbn vdda 0 adder_diagonal
XA135 p90 p270 p180 p0 a135p a135n vbn vdda 0 adder_diagonal

* MULTIPLIERS
XMI a45p a45n a135p a135n mip min vbm vb_lower vb_lower vb_upper vb_upper vdd 0 multiplier
XMQ a0p a0n a90p a90n mqp mqn vbm vb_lower vb_lower vb_upper vb_upper vdd 0 multiplier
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

* 24 cycles: 14 to settle the coupling networks, 10 whole cycles fitted
.tran {period/256} {24*period} {14*period} {period/256}

.control
set num_threads=1
save v(a0p) v(a0n) v(a45p) v(a45n) v(a90p) v(a90n) v(a135p) v(a135n) i(vdda)
run
linearize
let n = length(time)
let span = time[n-1] - time[0]
let w = 2 * pi / (span / 10)

* harmonic fit by the trapezoid rule over whole cycles, exact on a uniform grid
let wt = (time - time[0]) * w
let weight = unitvec(n)
let weight[0] = 0.5
let weight[n-1] = 0.5
let norm = 2 * n / (n - 1)

let out = v(a0p) - v(a0n)
let h1 = norm * sqrt(mean(weight * out * cos(wt))^2 + mean(weight * out * sin(wt))^2)
let h3 = norm * sqrt(mean(weight * out * cos(3 * wt))^2 + mean(weight * out * sin(3 * wt))^2)
let a0_mvp = h1 * 1e3
let hd3_a0 = db(h3 / h1)

let out = v(a45p) - v(a45n)
let h1 = norm * sqrt(mean(weight * out * cos(wt))^2 + mean(weight * out * sin(wt))^2)
let h3 = norm * sqrt(mean(weight * out * cos(3 * wt))^2 + mean(weight * out * sin(3 * wt))^2)
let a45_mvp = h1 * 1e3
let hd3_a45 = db(h3 / h1)

let out = v(a90p) - v(a90n)
let h1 = norm * sqrt(mean(weight * out * cos(wt))^2 + mean(weight * out * sin(wt))^2)
let h3 = norm * sqrt(mean(weight * out * cos(3 * wt))^2 + mean(weight * out * sin(3 * wt))^2)
let a90_mvp = h1 * 1e3
let hd3_a90 = db(h3 / h1)

let out = v(a135p) - v(a135n)
let h1 = norm * sqrt(mean(weight * out * cos(wt))^2 + mean(weight * out * sin(wt))^2)
let h3 = norm * sqrt(mean(weight * out * cos(3 * wt))^2 + mean(weight * out * sin(3 * wt))^2)
let a135_mvp = h1 * 1e3
let hd3_a135 = db(h3 / h1)

let a0_a45_ratio_db = db(a0_mvp / a45_mvp)
let a90_a135_ratio_db = db(a90_mvp / a135_mvp)
let hd3_all = unitvec(4)
let hd3_all[0] = hd3_a0
let hd3_all[1] = hd3_a45
let hd3_all[2] = hd3_a90
let hd3_all[3] = hd3_a135
let hd3_db = vecmax(hd3_all)
let idd_adders_ma = mean(i(vdda)) * 1e3

echo "a0_mvp = $&a0_mvp"
echo "a45_mvp = $&a45_mvp"
echo "a90_mvp = $&a90_mvp"
echo "a135_mvp = $&a135_mvp"
echo "a0_a45_ratio_db = $&a0_a45_ratio_db"
echo "a90_a135_ratio_db = $&a90_a135_ratio_db"
echo "hd3_a0_db = $&hd3_a0"
echo "hd3_a45_db = $&hd3_a45"
echo "hd3_a90_db = $&hd3_a90"
echo "hd3_a135_db = $&hd3_a135"
echo "hd3_db = $&hd3_db"
echo "idd_adders_ma = $&idd_adders_ma"
.endc
.end
