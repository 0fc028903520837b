* knob_step: port offset settling after knob code changes, bias, knobs and port networks
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/offset_dac.spice

.param vdd=1.8
.param dwell=1u

* MULTIPLIER PORT
* P and N gates returned through 45k to the knob's RP and RN, coupled to the adder output
.subckt port RP RN DRIVE VSS gate=0.27p
XRP gp RP VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XRN gn RN VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XCP gp DRIVE sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCN gn DRIVE sky130_fd_pr__cap_mim_m3_1 w=32 l=32
CGP gp VSS {gate}
CGN gn VSS {gate}
.ends port

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VADDER adder 0 {vdd-0.3}

* KNOB CODE
* one code for all four knobs, 16 then 0, 31, 15 and 16, each held for one dwell, pins behind 1k
VCODE code 0 pwl(0 16 {dwell} 16 {dwell+1n} 0 {2*dwell} 0 {2*dwell+1n} 31
+ {3*dwell} 31 {3*dwell+1n} 15 {4*dwell} 15 {4*dwell+1n} 16)
BO0 o0s 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BO1 o1s 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BO2 o2s 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BO3 o3s 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BO4 o4s 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
RO0 o0s ofs0 1k
RO1 o1s ofs1 1k
RO2 o2s ofs2 1k
RO3 o3s ofs3 1k
RO4 o4s ofs4 1k

* BIAS WITH KNOBS
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper vbk vbs vdd 0 bias
XKIL ofs0 ofs1 ofs2 ofs3 ofs4 ilp iln vb_lower vbk vb_lower 0 offset_dac
XKQL ofs0 ofs1 ofs2 ofs3 ofs4 qlp qln vb_lower vbk vb_lower 0 offset_dac
XKIU ofs0 ofs1 ofs2 ofs3 ofs4 iup iun vb_upper vbk vb_lower 0 offset_dac
XKQU ofs0 ofs1 ofs2 ofs3 ofs4 qup qun vb_upper vbk vb_lower 0 offset_dac
XPIL ilp iln adder 0 port gate=0.27p
XPQL qlp qln adder 0 port gate=0.27p
XPIU iup iun adder 0 port gate=0.42p
XPQU qup qun adder 0 port gate=0.42p

* WIRES
* the lines' and pins' estimates from the whole circuit's netlist
CWVBK vbk 0 30f
CWLOW vb_lower 0 80f
CWUP vb_upper 0 60f

.csparam dwell_s={dwell}
.tran 1n {5*dwell} 0 2n

.control
run
let il = (v(xpil.gp) - v(xpil.gn))*1e3
let ql = (v(xpql.gp) - v(xpql.gn))*1e3
let iu = (v(xpiu.gp) - v(xpiu.gn))*1e3
let qu = (v(xpqu.gp) - v(xpqu.gn))*1e3
let dwell = 0*time + dwell_s
set wr_singlescale
set wr_vecnames
wrdata knob_step.dat il ql iu qu dwell
.endc
.end
