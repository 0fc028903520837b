* bias: cascoded NMOS reference, VCM and multiplier port bias generators

.subckt bias IREF PD VBN VBCN VBM VBCM VCM VB_LOWER VB_UPPER VDD VSS

* REFERENCE
* low-voltage cascode diode: 20 uA at 5 uA/um, bottom VDS held near 0.3 V by VBCN
XMC0 IREF VBCN nref VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM0 nref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN LINE
* gates draw no current, so VBN equals the diode voltage
* the 10 pF of tail gates on VBN already filters it, and IREF must slew that charge at start-up
XRBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=1.4

* PMOS DISTRIBUTION
* plain mirror, so the PMOS current never depends on a cascode line and the loop has no zero-current state
XM1 npd IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 npd npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 VBCM npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VCM npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 VB_LOWER nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 VB_UPPER nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBCN
* cascode gate of the reference and the DAC units, one bottom VDS (20 uA x 15k) above a 5 uA/um diode
XMP7 VBCN npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRBCN VBCN nbcn VSS sky130_fd_pr__res_high_po w=0.35 l=15.2
XMBCN nbcn nbcn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBCN VBCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VBCM
* cascode gate of the phase shifter tails, built the same way
XRBCM VBCM nbcm VSS sky130_fd_pr__res_high_po w=0.35 l=15.2
XMBCM nbcm nbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBCM VBCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VCM
* replica of the adder unit device at unit density, so the adder tails keep 0.3 V
XRCM VCM ncm VSS sky130_fd_pr__res_high_po w=0.35 l=15.2
XMCM ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VBM LINE
* Delta-V_GS over R: MA at IREF and MB at eight times its width share a gate, so R_P carries
* about VT ln(8 IREF/I) and the current rises with T/R. MB's gate is fixed by IREF, so there is no loop
* and no zero-current state.
XMP5 npa npd VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA npa npa VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMB nptp npa nsb VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 mult=8 m=8
XRP nsb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10
XMPT nptp nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP6 VBM nptp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* multiplier tail replica, 6 uA/um at tt
XMVM VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCVM VBM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VB_LOWER
* lower-pair replica at its density, fed from the VBM line, tail VDS 0.3 V at 24 uA
XMLR VB_LOWER VB_LOWER nlr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLR nlr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12.6
XCLR VB_LOWER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VB_UPPER
* quad replica at its density, quad sources 0.7 V up at 24 uA. The drop grows with T, so at 1.62 V
* and 85 C the PMOS feeding it runs out of room first and VB_UPPER stops near 1.43 V.
XMUR VB_UPPER VB_UPPER nur VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRUR nur VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30.5
XCUR VB_UPPER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* POWER-DOWN
* PD high steers IREF to VSS, lifts both PMOS gate lines to VDD and pulls every tail and cascode
* line to VSS, so no branch conducts. VCM and the port lines float down through their replicas.
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIREF IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBM VBM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBCN VBCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBCM VBCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNPD npd pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNPTP nptp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
