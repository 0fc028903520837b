* phase shifter and trim DAC block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/phase_shifter.spice
.param vdd=1.8
.param code=16
.param vin=0.06

* SUPPLIES
* the bias and the common-mode copy have their own source, so idd covers the phase shifter and the DAC alone
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 20u
* knob units and top-ups off, as this bench carries no knobs
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper 0 vbs vddb 0 bias

* TRIM CODE
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
VC0 c0s 0 {b0*vdd}
VC1 c1s 0 {b1*vdd}
VC2 c2s 0 {b2*vdd}
VC3 c3s 0 {b3*vdd}
VC4 c4s 0 {b4*vdd}
RC0 c0s code0 1k
RC1 c1s code1 1k
RC2 c2s code2 1k
RC3 c3s code3 1k
RC4 c4s code4 1k
XDAC code0 code1 code2 code3 code4 tip tin tqp tqn vbn vbcn vdd 0 trim_dac

* MULTIPLIER OUTPUTS
* The common mode comes from a DC copy of one multiplier output branch (R_M, two quads, a lower-pair
* device and a tail on VBM), so it follows the corner as the real output does. The four legs carry
* balanced currents, so the copy sees no signal. Each leg is 1.2 kOhm, I leading Q by 90 deg.
XRM vddb cm 0 sky130_fd_pr__res_high_po w=5.73 l=19.88
XMRQ cm vb_upper rdq 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 mult=2 m=2
XMRL rdq vb_lower rtail 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMRT rtail vbm 0 0 sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
VIP sip cm dc 0 ac {vin/2} 0
VIN sin cm dc 0 ac {vin/2} 180
VQP sqp cm dc 0 ac {vin/2} -90
VQN sqn cm dc 0 ac {vin/2} 90
RIP sip iinp 1.2k
RIN sin iinn 1.2k
RQP sqp qinp 1.2k
RQN sqn qinn 1.2k
CIP iinp 0 80f
CIN iinn 0 80f
CQP qinp 0 80f
CQN qinn 0 80f

XPS iinp iinn qinp qinn ioutp ioutn qoutp qoutn vbn vbm vbcm vbs tip tin tqp tqn vdd 0 phase_shifter
CLIP ioutp 0 100f
CLIN ioutn 0 100f
CLQP qoutp 0 100f
CLQN qoutn 0 100f

.control
set num_threads=1
let f2 = 403.5e6

* CODE SWEEP
* phase error of every code at 2f, kept in a plot of its own across the runs
setplot new
set store = $curplot
let perr = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 403.5meg 403.5meg
  let vi = v(ioutp) - v(ioutn)
  let vq = v(qoutp) - v(qoutn)
  let raw = ph(vi) - ph(vq) - pi/2
  let err = 180/pi*(raw - 2*pi*ceil((raw - pi)/(2*pi)))
  let gain_i = mag(vi)/mag(v(iinp) - v(iinn))
  let gain_q = mag(vq)/mag(v(qinp) - v(qinn))
  * capacitive part of the IINP pin load, less the multiplier's own 80 fF
  let cin = imag((v(sip) - v(iinp))/1.2e3/v(iinp))/(2*pi*f2) - 80e-15
  let lag = -ph(vi/(v(iinp) - v(iinn)))
  set run = $curplot
  setplot $store
  let perr[code] = {$run}.err
  if code = 16
    let gi = {$run}.gain_i
    let gq = {$run}.gain_q
    let cinp = {$run}.cin
    let pole = tan({$run}.lag)
  end
  let code = code + 1
end

* TRIM FIGURES
let steps = perr[1,31] - perr[0,30]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let p0 = perr[0]
let p16 = perr[16]
let p31 = perr[31]
let reach_neg = p16 - p0
let reach_pos = p31 - p16
echo "phase_deg_code0 = $&p0"
echo "phase_deg_code16 = $&p16"
echo "phase_deg_code31 = $&p31"
echo "reach_negative_deg = $&reach_neg"
echo "reach_positive_deg = $&reach_pos"
echo "step_max_deg = $&step_max"
echo "step_min_deg = $&step_min"

* bit k alone: phase(2^k) - phase(0), the other bits at the code-0 pattern
let bit0 = perr[1] - p0
let bit1 = perr[2] - p0
let bit2 = perr[4] - p0
let bit3 = perr[8] - p0
let bit4 = perr[16] - p0
echo "bit0_deg = $&bit0"
echo "bit1_deg = $&bit1"
echo "bit2_deg = $&bit2"
echo "bit3_deg = $&bit3"
echo "bit4_deg = $&bit4"

* GAIN AT CODE 16
* vout_mvp is the smaller output for 60 mVp differential on the input pins
let gmin = min(gi, gq)
let gain_db = 20*log10(gmin)
let vout = 60*gmin
let cin_ff = cinp*1e15
echo "gain_db = $&gain_db"
echo "vout_mvp = $&vout"
echo "cin_ff = $&cin_ff"
echo "output_f_over_fp = $&pole"
print steps

* OPERATING POINT AND HEADROOM
* margin is V_DS - V_dsat, less the single-ended output peak on devices with a drain on an output
let vse = vout/2e3
set vsev = "$&vse"
set pairs = ( xmi1 xmi2 xmq1 xmq2 xni1 xni2 xpi1 xpi2 xnq1 xnq2 xpq1 xpq2 )
set tails = ( xmit xmqt )
set tail_cascodes = ( xmic xmqc )
set units = ( xmips xmins xmixs xmqps xmqns xmqxs xmi0s xmi1s xmi2s xmi3s xmi4s xmq0s xmq1s xmq2s xmq3s xmq4s )
set unit_cascodes = ( xmipc xminc xmixc xmqpc xmqnc xmqxc xmi0c xmi1c xmi2c xmi3c xmi4c xmq0c xmq1c xmq2c xmq3c xmq4c )

* worst over the codes, kept in a plot of its own
setplot new
set worst = $curplot
let tail = 10
let tail_cascode = 10
let dac = 10
let dac_cascode = 10
let reference = 10
let reference_cascode = 10

foreach c 16 0 31
  alterparam code = $c
  reset
  op
  set run = $curplot
  let idd = -i(vdd)*1e3
  if $c = 16
    echo "idd_ma = $&idd"
  end

  let hm = 10
  foreach dev $pairs
    let h = @m.xps.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xps.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat] - $vsev
    let hm = min(hm, h)
  end
  let ht = 10
  foreach dev $tails
    let h = @m.xps.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xps.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let ht = min(ht, h)
  end
  let htc = 10
  foreach dev $tail_cascodes
    let h = @m.xps.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xps.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let htc = min(htc, h)
  end
  let hu = 10
  foreach dev $units
    let h = @m.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let hu = min(hu, h)
  end
  let huc = 10
  foreach dev $unit_cascodes
    let h = @m.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let huc = min(huc, h)
  end
  let hr = @m.xb.xm0.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xm0.msky130_fd_pr__nfet_01v8[vdsat]
  let hrc = @m.xb.xmc0.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xmc0.msky130_fd_pr__nfet_01v8[vdsat]

  let hm_mv = hm*1e3
  let ht_mv = min(ht, htc)*1e3
  let hd_mv = min(hu, huc)*1e3
  echo "code $c: idd $&idd mA, signal devices $&hm_mv mV, tails $&ht_mv mV, DAC $&hd_mv mV"
  if $c = 16
    echo "headroom_signal_mv = $&hm_mv"
  end
  if $c = 0
    echo "headroom_dac_code0_mv = $&hd_mv"
  end
  if $c = 31
    echo "headroom_dac_code31_mv = $&hd_mv"
  end

  setplot $worst
  let tail = min(tail, {$run}.ht)
  let tail_cascode = min(tail_cascode, {$run}.htc)
  let dac = min(dac, {$run}.hu)
  let dac_cascode = min(dac_cascode, {$run}.huc)
  let reference = min(reference, {$run}.hr)
  let reference_cascode = min(reference_cascode, {$run}.hrc)
end

* MARGINS
let margin_tail = tail*1e3
let margin_tail_cascode = tail_cascode*1e3
let margin_dac = dac*1e3
let margin_dac_cascode = dac_cascode*1e3
let margin_reference = reference*1e3
let margin_reference_cascode = reference_cascode*1e3
let headroom_tail = min(margin_tail, margin_tail_cascode)
let headroom_dac = min(margin_dac, margin_dac_cascode)
let headroom_reference = min(margin_reference, margin_reference_cascode)
echo "margin_tail_mv = $&margin_tail"
echo "margin_tail_cascode_mv = $&margin_tail_cascode"
echo "margin_dac_mv = $&margin_dac"
echo "margin_dac_cascode_mv = $&margin_dac_cascode"
echo "margin_reference_mv = $&margin_reference"
echo "margin_reference_cascode_mv = $&margin_reference_cascode"
echo "headroom_tail_mv = $&headroom_tail"
echo "headroom_dac_mv = $&headroom_dac"
echo "headroom_reference_mv = $&headroom_reference"
.endc
.end
