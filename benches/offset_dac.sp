* offset_dac: knob offsets over the 32 codes, with the port lines against a bias whose knobs are off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/offset_dac.spice

.param vdd=1.8
.param code=16
.param pd=0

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

* SUPPLY, REFERENCE AND POWER-DOWN
VDD vdd 0 {vdd}
IREF vdd iref 20u
VPD pds 0 {pd}
RPD pds pd 1k
VADDER adder 0 {vdd-0.3}

* KNOB CODE
* one code for all four knobs, each pin behind 1k, swept as the DC level of VCODE
VCODE code 0 {code}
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
XB iref pd vbn vbcn vbm vbcm vcm vb_lower vb_upper vbk vbs vdd 0 bias
* each knob's return current comes in through a source of its own
XKIL ofs0 ofs1 ofs2 ofs3 ofs4 ilp iln vbil vbk vb_lower 0 offset_dac
XKQL ofs0 ofs1 ofs2 ofs3 ofs4 qlp qln vbql vbk vb_lower 0 offset_dac
XKIU ofs0 ofs1 ofs2 ofs3 ofs4 iup iun vbiu vbk vb_lower 0 offset_dac
XKQU ofs0 ofs1 ofs2 ofs3 ofs4 qup qun vbqu vbk vb_lower 0 offset_dac
VKIL vb_lower vbil 0
VKQL vb_lower vbql 0
VKIU vb_upper vbiu 0
VKQU vb_upper vbqu 0
XPIL ilp iln adder 0 port gate=0.27p
XPQL qlp qln adder 0 port gate=0.27p
XPIU iup iun adder 0 port gate=0.42p
XPQU qup qun adder 0 port gate=0.42p

* KNOBS OFF
* 1 TOhm for the sweep, 1 Ohm for the lines without knobs, which holds VBK at VSS
RKOFF vbk 0 1T
* The knob feed from VB_LOWER belongs to the knob line, so its first inner node is held at VB_LOWER
* for the same points and no feed current leaves the line. The node is labelled in the layout, so
* the extraction has it too.
EFEED feed 0 vb_lower 0 1
RFEED feed xb.kf1 1T

.csparam vdd_v={vdd}

.control
set knobs = ( il ql iu qu )
dc vcode 0 31 1

* OFFSETS AND STEPS
* reach is the shorter side of the worst knob, as in the whole-circuit knob bench
let step_max = -1
let step_min = 1
let reach = 100
foreach k $knobs
  let off = (v(xp{$k}.gp) - v(xp{$k}.gn))*1e3
  let code0 = off[0]
  let zero = abs(off[16])
  let code31 = off[31]
  echo "knob_{$k}_code0_mv = $&code0"
  echo "knob_{$k}_zero_mv = $&zero"
  echo "knob_{$k}_code31_mv = $&code31"
  let step = off[1,31] - off[0,30]
  let step_max = max(step_max, vecmax(step))
  let step_min = min(step_min, vecmin(step))
  let reach = min(reach, min(off[16] - off[0], off[31] - off[16]))
end
echo "knob_reach_mv = $&reach"
echo "knob_step_max_mv = $&step_max"
echo "knob_step_min_mv = $&step_min"

* BIT WEIGHTS
* mean of the four knobs, each bit alone against code 0
foreach b 0 1 2 3 4
  let weight = 0
  foreach k $knobs
    let off = (v(xp{$k}.gp) - v(xp{$k}.gn))*1e3
    let weight = weight + (off[2^$b] - off[0])/4
  end
  echo "knob_bit{$b}_mv = $&weight"
end

* PORT LINES
* movement over every code against the same lines with the knobs off
set sweep = $curplot
alter rkoff = 1
alter rfeed = 1
op
set off = $curplot
alter rkoff = 1e12
alter rfeed = 1e12
setplot $sweep
let move = max(abs(v(vb_lower) - {$off}.v(vb_lower)), abs(v(vb_upper) - {$off}.v(vb_upper)))
let line_move_mv = vecmax(move)*1e3
let lower_min = vecmin(v(vb_lower))
let upper_max = vecmax(v(vb_upper))
echo "line_move_mv = $&line_move_mv"
echo "vb_lower_min_v = $&lower_min"
echo "vb_upper_max_v = $&upper_max"

* UNIT DRAINS
* the lowest drain node of any unit over the codes
let drain = 10
foreach k $knobs
  foreach n s0 s1 s2 s3 s4 xs
    let drain = min(drain, vecmin(v(xk{$k}.{$n})))
  end
end
let drain_mv = drain*1e3
echo "knob_unit_drain_min_mv = $&drain_mv"

* SUPPLY CURRENT AT CODE 16
op
let knob_idd = abs(@m.xb.xmpkf.msky130_fd_pr__pfet_01v8[id] + @m.xb.xmptld.msky130_fd_pr__pfet_01v8[id] + @m.xb.xmptl.msky130_fd_pr__pfet_01v8[id] + @m.xb.xmptud.msky130_fd_pr__pfet_01v8[id] + @m.xb.xmptu.msky130_fd_pr__pfet_01v8[id])*1e6
echo "knob_idd_ua = $&knob_idd"
let feed_ua = abs(@m.xb.xmpkf.msky130_fd_pr__pfet_01v8[id])*1e6
echo "knob_feed_ua = $&feed_ua"
echo "vbk_v = $&v(vbk)"

* POWER-DOWN
* every knob branch, in the bias and in the four arrays, with PD high
alter vpd dc = $&vdd_v
op
let leak = 0
foreach dev xmpkf xmptld xmptl xmptud xmptu
  let leak = leak + abs(@m.xb.{$dev}.msky130_fd_pr__pfet_01v8[id])
end
foreach dev xmkd xmktl xmktu
  let leak = leak + abs(@m.xb.{$dev}.msky130_fd_pr__nfet_01v8[id])
end
* The arrays are taken by their return currents, which holds on the extraction too.
foreach k $knobs
  let leak = leak + abs(i(vk{$k}))
end
let pd_knob_na = leak*1e9
echo "pd_knob_current_na = $&pd_knob_na"
.endc
.end
