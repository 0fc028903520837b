* bias: start-up with the supply and IREF rising together, every line loaded as the macro loads it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/offset_dac.spice

.param vdd=1.8
.param ramp=100n
.param code=16

* Gate loads are 2/3 of C_ox at 5.8 fF/um2, the figure ngspice gives for these devices at their
* operating points. Wire estimates on the core's nets come from its extraction.

* MULTIPLIER PORT
* P and N gates returned through 45k to RP and RN, which a knob joins to the port's bias line,
* coupled to the adder output that drives them
.subckt port LINE DRIVE OFS0 OFS1 OFS2 OFS3 OFS4 VBK VSW VSS gate=0.27p
XRP gp rp VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XRN gn rn VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XK OFS0 OFS1 OFS2 OFS3 OFS4 rp rn LINE VBK VSW VSS offset_dac
XCP gp DRIVE sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCN gn DRIVE sky130_fd_pr__cap_mim_m3_1 w=32 l=32
CGP gp VSS {gate}
CGN gn VSS {gate}
.ends port

* FILTER OUTPUT
* one of P0 to P270, returned to VCM and coupled to the last filter stage
.subckt filter_output VCM DRIVE VSS
XRB p VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XCO p DRIVE sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* 58 adder units of 2.35 um2, 136 um2, with 175 fF of wire
CP p VSS 0.97p
.ends filter_output

* SUPPLY AND REFERENCE
* both rise from zero in 100 ns, and the DC values serve the operating points at the end
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF vdd iref dc 20u pwl(0 0 {ramp} 20u)
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper vbk vbs vdd 0 bias

* KNOB CODE
* one code for the four knobs, pins rising with the supply behind 1k
VO0 o0s 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pwl(0 0 {ramp} {vdd*(floor(code/1)-2*floor(code/2))})
VO1 o1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
VO2 o2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
VO3 o3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 0 {ramp} {vdd*(floor(code/8)-2*floor(code/16))})
VO4 o4s 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 0 {ramp} {vdd*(floor(code/16)-2*floor(code/32))})
RO0 o0s ofs0 1k
RO1 o1s ofs1 1k
RO2 o2s ofs2 1k
RO3 o3s ofs3 1k
RO4 o4s ofs4 1k

* SIGNAL SIDES
* The driven sides of the coupling capacitors are AC grounds here. They rise with the supply to
* the adder output common mode and to the input common mode.
VADDER adder 0 dc {vdd-0.3} pwl(0 0 {ramp} {vdd-0.3})
VFILTER filter 0 dc 0.9 pwl(0 0 {ramp} 0.9)

* TAIL AND CASCODE LINES
* VBN: adder tails 68 x 2.07 um2 a cell, DAC units 192 x 6.7 um2, 1,850 um2, with 425 fF of wire
CVBN vbn 0 11.2p
* VBM: multiplier tails 2 x 50 um2 a cell, phase shifter tails 2 x 118 um2, 436 um2, with 132 fF of wire
CVBM vbm 0 2.7p
* VBCN: DAC cascodes 192 x 4 um2 at 17.2 fF each (twice the ngspice cgg of W 4 L 0.5), with 30 fF of wire
CVBCN vbcn 0 3.33p
* VBCM: phase shifter main tail cascodes 2 x 180 um2 at 0.78 pF each (1.25 times the ngspice cgg of
* W 960 L 0.15), with 30 fF of wire
CVBCM vbcm 0 1.59p

* VB_LOWER
* lower pair gate 25 um2 with 120 fF of wire
XLOWI vb_lower adder ofs0 ofs1 ofs2 ofs3 ofs4 vbk vb_lower 0 port gate=0.27p
XLOWQ vb_lower adder ofs0 ofs1 ofs2 ofs3 ofs4 vbk vb_lower 0 port gate=0.27p
CWLOW vb_lower 0 81f

* VB_UPPER
* two quad gates 50 um2 with 130 fF of wire
XUPI vb_upper adder ofs0 ofs1 ofs2 ofs3 ofs4 vbk vb_lower 0 port gate=0.42p
XUPQ vb_upper adder ofs0 ofs1 ofs2 ofs3 ofs4 vbk vb_lower 0 port gate=0.42p
CWUP vb_upper 0 60f

* VCM
XP0 vcm filter 0 filter_output
XP90 vcm filter 0 filter_output
XP180 vcm filter 0 filter_output
XP270 vcm filter 0 filter_output
* make-up units 20 x 2.35 um2 a cell, 94 um2, with 227 fF of wire
CVCM vcm 0 0.78p

* VBS
* phase shifter gates, each returned to the line and coupled to a multiplier output
.subckt shifter_input LINE DRIVE VSS
XRB g LINE VSS sky130_fd_pr__res_high_po w=0.35 l=31.6
XCC g DRIVE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* main pair 7.2 um2 and a cross pair 5 um2 of lvt gate, with 20 fF of wire
CG g VSS 0.1p
.ends shifter_input
XSIP vbs adder 0 shifter_input
XSIN vbs adder 0 shifter_input
XSQP vbs adder 0 shifter_input
XSQN vbs adder 0 shifter_input
CWVBS vbs 0 30f

* VBK
* four knobs of 33 units at 4 um2, with 40 fF of wire
CVBK vbk 0 0.55p

* KNOBS OFF
* 1 TOhm in the transient. The operating points at the end bring it to 1 Ohm, which holds VBK at VSS
* and stops the units and the top-ups, for the lines without knobs.
RKOFF vbk 0 1T
* The knob feed from VB_LOWER belongs to the knob line, so its first inner node is held at VB_LOWER
* for the same points and no feed current leaves the line. The node is labelled in the layout, so
* the extraction has it too.
EFEED feed 0 vb_lower 0 1
RFEED feed xb.kf1 1T

.csparam vdd_v={vdd}
.tran 1n 6u 0 5n uic

.control
run
set wr_singlescale
set wr_vecnames
let idd = -i(VDD)
wrdata bias.dat vbn vbcn vbcm vbm vcm vb_lower vb_upper vbk vbs idd

* LINE MOVEMENT
* port lines at codes 0, 16 and 31 against the same lines with the knobs off
alter rkoff = 1
alter rfeed = 1
op
let lower_off = v(vb_lower)
let upper_off = v(vb_upper)
alter rkoff = 1e12
alter rfeed = 1e12
set keep = $curplot
let move = 0
foreach c 0 16 31
  let rest = $c
  foreach b 0 1 2 3 4
    let level = (rest - 2*floor(rest/2))*vdd_v
    let rest = floor(rest/2)
    alter vo$b dc = $&level
  end
  op
  set run = $curplot
  let lower = (v(vb_lower) - {$keep}.lower_off)*1e3
  let upper = (v(vb_upper) - {$keep}.upper_off)*1e3
  echo "code $c: VB_LOWER $&lower mV, VB_UPPER $&upper mV"
  let worst = max(abs(lower), abs(upper))
  setplot $keep
  let move = max(move, {$run}.worst)
end
echo "line_move_mv = $&move"
.endc
.end
