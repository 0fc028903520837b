* phase shifter and trim DAC block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/phase_shifter.spice
.param vdd=1.8
.param code=16
.param vin=0.06

* SUPPLIES
* the bias has its own source, so idd covers the phase shifter and the DAC alone
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 20u
XB iref 0 vbn vbcn vbm vbcm vcm vb_lower vb_upper vddb 0 bias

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
* each leg is R_M from a source at the output common mode, I leading Q by 90 deg
* 0.36 V is the multiplier's R_M drop at tt
VCM cm 0 {vdd-0.36}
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

XPS iinp iinn qinp qinn ioutp ioutn qoutp qoutn vbn vbm vbcm tip tin tqp tqn vdd 0 phase_shifter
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
foreach c 16 0 31
  alterparam code = $c
  reset
  op
  let idd = -i(vdd)*1e3
  if $c = 16
    echo "idd_ma = $&idd"
  end
  let hm = 10
  foreach dev m.xps.xmi1.msky130_fd_pr__nfet_01v8_lvt m.xps.xmi2.msky130_fd_pr__nfet_01v8_lvt m.xps.xmq1.msky130_fd_pr__nfet_01v8_lvt m.xps.xmq2.msky130_fd_pr__nfet_01v8_lvt m.xps.xni1.msky130_fd_pr__nfet_01v8_lvt m.xps.xni2.msky130_fd_pr__nfet_01v8_lvt m.xps.xpi1.msky130_fd_pr__nfet_01v8_lvt m.xps.xpi2.msky130_fd_pr__nfet_01v8_lvt m.xps.xnq1.msky130_fd_pr__nfet_01v8_lvt m.xps.xnq2.msky130_fd_pr__nfet_01v8_lvt m.xps.xpq1.msky130_fd_pr__nfet_01v8_lvt m.xps.xpq2.msky130_fd_pr__nfet_01v8_lvt
    let h = @{$dev}[vds] - @{$dev}[vdsat] - $vsev
    let hm = min(hm, h)
  end
  let ht = 10
  foreach dev m.xps.xmic.msky130_fd_pr__nfet_01v8 m.xps.xmit.msky130_fd_pr__nfet_01v8 m.xps.xmqc.msky130_fd_pr__nfet_01v8 m.xps.xmqt.msky130_fd_pr__nfet_01v8
    let h = @{$dev}[vds] - @{$dev}[vdsat]
    let ht = min(ht, h)
  end
  let hd = 10
  foreach dev m.xdac.xmips.msky130_fd_pr__nfet_01v8 m.xdac.xmipc.msky130_fd_pr__nfet_01v8 m.xdac.xmins.msky130_fd_pr__nfet_01v8 m.xdac.xminc.msky130_fd_pr__nfet_01v8 m.xdac.xmqps.msky130_fd_pr__nfet_01v8 m.xdac.xmqpc.msky130_fd_pr__nfet_01v8 m.xdac.xmqns.msky130_fd_pr__nfet_01v8 m.xdac.xmqnc.msky130_fd_pr__nfet_01v8 m.xdac.xmi0s.msky130_fd_pr__nfet_01v8 m.xdac.xmi0c.msky130_fd_pr__nfet_01v8 m.xdac.xmi1s.msky130_fd_pr__nfet_01v8 m.xdac.xmi1c.msky130_fd_pr__nfet_01v8 m.xdac.xmi2s.msky130_fd_pr__nfet_01v8 m.xdac.xmi2c.msky130_fd_pr__nfet_01v8 m.xdac.xmi3s.msky130_fd_pr__nfet_01v8 m.xdac.xmi3c.msky130_fd_pr__nfet_01v8 m.xdac.xmi4s.msky130_fd_pr__nfet_01v8 m.xdac.xmi4c.msky130_fd_pr__nfet_01v8 m.xdac.xmq0s.msky130_fd_pr__nfet_01v8 m.xdac.xmq0c.msky130_fd_pr__nfet_01v8 m.xdac.xmq1s.msky130_fd_pr__nfet_01v8 m.xdac.xmq1c.msky130_fd_pr__nfet_01v8 m.xdac.xmq2s.msky130_fd_pr__nfet_01v8 m.xdac.xmq2c.msky130_fd_pr__nfet_01v8 m.xdac.xmq3s.msky130_fd_pr__nfet_01v8 m.xdac.xmq3c.msky130_fd_pr__nfet_01v8 m.xdac.xmq4s.msky130_fd_pr__nfet_01v8 m.xdac.xmq4c.msky130_fd_pr__nfet_01v8
    let h = @{$dev}[vds] - @{$dev}[vdsat]
    let hd = min(hd, h)
  end
  let hm_mv = hm*1e3
  let ht_mv = ht*1e3
  let hd_mv = hd*1e3
  echo "code $c: idd $&idd mA, signal devices $&hm_mv mV, tails $&ht_mv mV, DAC $&hd_mv mV"
  if $c = 16
    echo "headroom_signal_mv = $&hm_mv"
    echo "headroom_tail_mv = $&ht_mv"
  end
  if $c = 0
    echo "headroom_dac_code0_mv = $&hd_mv"
  end
  if $c = 31
    echo "headroom_dac_code31_mv = $&hd_mv"
  end
end
.endc
.end
