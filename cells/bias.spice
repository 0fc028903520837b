* bias: cascoded NMOS reference, VCM and multiplier port bias generators

.subckt bias IREF PD VBN VBCN VBM VBCM VCM VB_LOWER VB_UPPER VBK VBS VDD VSS

* REFERENCE
* low-voltage cascode diode: 20 uA at 5 uA/um, cascode gate on its own line VBCR
XMC0 IREF VBCR nref VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0 nref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN LINE
* gates draw no current, so VBN equals the diode voltage
* the 10 pF of tail gates on VBN already filters it, and IREF must slew that charge at start-up
XRBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=1.4

* PMOS DISTRIBUTION
* plain mirror, so the PMOS current never depends on a cascode line and the loop has no zero-current state
XM1 npd IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 npd npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VCM npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XMP3 VB_LOWER nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XMP4 VB_UPPER nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2

* CASCODE GATE LINES
* Each line is a stacked replica fed like the stack it biases: a diode at the real cascode's density
* on a bottom device 1.6 to 2.3 times wider than the real one's density, which holds it in triode.
* The triode V_DS rises only about a third as much as V_dsat from ss_cold to ff_hot, so most of the
* offset is a poly drop from a current that rises with T/R. The resistor lengths are set on the
* phase_shifter bench, where ss_cold and ff_hot at 1.62 V leave 7 to 40 mV to spare.

* OFFSET SINK
* Takes the nptp offset current of VBCR and VBCN back out below its resistor, so their replicas carry
* npd current alone. It has its own diode because VBM settles late under 3 pF and the lines overshot.
XMPK nsk nptp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK nsk nsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBCR
* XMC0 has a line of its own, so XM0 keeps 0.1 V over V_dsat and stays as close as that allows to
* the adder tails' V_DS. XMC0 runs at forty times the DAC cascodes' current per square, so on VBCN
* XM0 would fall to about its V_dsat. Resized to their density it would sit 40 mV higher than needed,
* because the DAC unit's V_dsat is that much above XM0's.
XMPRF gr npd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMC0's 5 uA/um
XMRC gr gr yr VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* 1.6 times XM0's width for its current
XMRB yr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMPRO VBCR nptp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the drop runs about 10% short at low R, so XRRO is sized at ss with low R and C
XRRO VBCR gr VSS sky130_fd_pr__res_high_po w=0.35 l=22
XMRS gr nsk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBCN
* DAC cascodes, replica at half the DAC cascode's width, which leaves the units about 25 mV more room
XMPNF gn npd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eleven cascodes at the unit current
XMNC gn gn yn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=11 m=11
XRNS yn xn VSS sky130_fd_pr__res_high_po w=0.35 l=8
* 24 units, 2.3 times the width for the current
XMNB xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24
* 24 uA keeps XRNO short, so the line's source stays near 30k under 2 pF of cascode gates
XMPNO VBCN nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNO VBCN gn VSS sky130_fd_pr__res_high_po w=0.35 l=8.8
XMNS gn nsk VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* VBCM
* phase shifter tail cascodes, fed from nptp like the tails, so the drop across XRMS rises with T/R
XMPMF VBCM nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the tail cascode's density and length, written as its drawn fingers because the kit's corners give
* nf fingers and m copies different currents
XMMC VBCM VBCM ym VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 mult=3 m=3
XRMS ym xm VSS sky130_fd_pr__res_high_po w=0.35 l=10.5
* 1.8 times the tail's width for the current
XMMB xm VBM VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XCBCM VBCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VCM
* replica of the adder unit device at unit density, so the adder tails keep 0.3 V
* 60 uA, because the line recharges 20 pF of filter couplings at wake-up
XRCM VCM ncm VSS sky130_fd_pr__res_high_po w=0.35 l=15.2 mult=3 m=3
XMCM ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=3 m=3
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VBM LINE
* Delta-V_GS over R: MA at IREF and MB at eight times its width share a gate, so R_P carries
* about VT ln(8 IREF/I) and the current rises with T/R. MB's gate is fixed by IREF, so there is no loop
* and no zero-current state.
XMP5 npa npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* both written finger by finger, as drawn in units of five
XMA npa npa VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=10 m=10
XMB nptp npa nsb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=80 m=80
XRP nsb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10
XMPT nptp nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP6 VBM nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* multiplier tail replica, 6 uA/um at tt
XMVM VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCVM VBM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VB_LOWER
* lower-pair replica at its density, fed from the VBM line, tail VDS 0.3 V at 48 uA
* twice the first current, because the line recharges about 10 pF of port couplings at wake-up
XMLR VB_LOWER VB_LOWER nlr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XRLR nlr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12.6 mult=2 m=2
XCLR VB_LOWER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VB_UPPER
* quad replica at its density, quad sources 0.7 V up at 48 uA. The drop grows with T, so at 1.62 V
* and 85 C the PMOS feeding it runs out of room first and VB_UPPER stops near 1.43 V.
XMUR VB_UPPER VB_UPPER nur VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
XRUR nur VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30.5 mult=2 m=2
XCUR VB_UPPER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VBK
* knob unit line, a diode at the offset_dac unit's density fed from the PMOS distribution and from
* VB_LOWER through poly. The poly share falls as R_S rises and the PMOS share rises with the devices,
* so the knob step u R_S holds within 3 % over the corners, where R_S alone moves 20 %.
XMPKF VBK npd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 394k, about 27 % of the feed at tt, drawn as nine units whose heads add 8.7k, so each unit is
* shortened to 43.03 um
XRKF0 VB_LOWER kf1 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF1 kf1 kf2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF2 kf2 kf3 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF3 kf3 kf4 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF4 kf4 kf5 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF5 kf5 kf6 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF6 kf6 kf7 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF7 kf7 kf8 VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XRKF8 kf8 VBK VSS sky130_fd_pr__res_high_po w=0.35 l=43.03
XMKD VBK VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64
* Each port line feeds two knobs of 32 units through R_S. A reference on VBK gives the line twice
* its current back through a PMOS mirror, so the line sits where it sits with the knobs off. The
* VB_LOWER reference has 40 units, because that line also feeds XRKF.
XMKTL ktl VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40
XMPTLD ktl ktl VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPTL VB_LOWER ktl VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
XMKTU ktu VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMPTUD ktu ktu VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPTU VB_UPPER ktu VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
* npd rises to VDD in power-down and stops the feed
XSVBK VBK PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBS
* Phase shifter input gates: a pair device at its density on a poly drop and a tail replica held in
* triode, so the pairs' common source leaves the tail cascode its margin. The drop rises with T like
* the tail's V_dsat. At 1.62 V and 85 C the PMOS feeding it runs out of room first, which only
* lowers the drop.
* 36 uA, because the line recharges four 1.8 pF input couplings at wake-up
XMPS VBS nptp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
XMSD VBS VBS ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as wide as R_P, so the drop follows the T/R current over the resistor corners
XRSS ns xs VSS sky130_fd_pr__res_high_po w=1.41 l=47.6
* 1.8 times the tail's width for the current
XMSB xs VBM VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=1 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XCBS VBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XSVBS VBS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* PD high steers IREF to VSS, lifts both PMOS gate lines to VDD and pulls every line to VSS, so
* no branch conducts. VCM and the port lines are pulled down too, so that no line floats. Left to
* float down through their replicas, the port lines drain the multiplier's coupling capacitors
* through the adders' R_L for tens of microseconds.
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIREF IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBM VBM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBCN VBCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBCR VBCR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBCM VBCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVCM VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBL VB_LOWER PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBU VB_UPPER PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MB is 400 um wide with its drain held at VDD, so its gate must not float down through MA
XSNPA npa PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNSK nsk PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNPD npd pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNPTP nptp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMMIES
* the ends of the drawn rows, every terminal on its rail
XDR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRK VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNB VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XDNC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
XDNS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XDCM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=2 m=2
XDMC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XDSD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDAB VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=20 m=20
* two dummy fingers at the ends of each of the six rows of the VBK array
XDK VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
XDS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XDPD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XDPT VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
XDPS VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

.ends bias
