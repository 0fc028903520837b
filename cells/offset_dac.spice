* offset_dac: signed 5-bit current knob between a multiplier port's two bias returns

.subckt offset_dac OFS0 OFS1 OFS2 OFS3 OFS4 RP RN VB VBK VDD VSS

* RETURN RESISTORS
* R_S 2.15k at tt, so 15 steps of the 62 nA unit still reach 3.7 mV at ff_hot and 1.62 V
XRSP RP VB VSS sky130_fd_pr__res_high_po w=0.69 l=3.45
XRSN RN VB VSS sky130_fd_pr__res_high_po w=0.69 l=3.45

* BIT INVERTERS
* The pins are static CMOS, so each drives its RN switches itself and one inverter drives the RP
* switches. L 0.5, because drivers of minimum length leak about 26 nA each at ff_hot with PD high.
XINV0N bn0 OFS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV0P bn0 OFS0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1N bn1 OFS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1P bn1 OFS1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV2N bn2 OFS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2P bn2 OFS2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV3N bn3 OFS3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV3P bn3 OFS3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV4N bn4 OFS4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV4P bn4 OFS4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EXTRA UNIT
* always on RP, so code 16 sits at zero; its switch is held on to give it the others' drain voltage
XUX xs VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSX RP VDD xs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BITS
* One unit is W=1 L=4 on VBK, about 60 nA. A bit's units always switch together, so each bit is one
* device of its unit count, whose mismatch the kit scales by the square root of that count.
* Switches run at the unit's density, so every bit's units see the same drain voltage and the steps
* stay even. They also cascode the units, which matters on VB_UPPER near 1.45 V at 1.62 V.
XU0 s0 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0P RP bn0 s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0N RN OFS0 s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 s1 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XS1P RP bn1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XS1N RN OFS1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XU2 s2 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XS2P RP bn2 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XS2N RN OFS2 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XU3 s3 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XS3P RP bn3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XS3N RN OFS3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XU4 s4 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XS4P RP bn4 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XS4N RN OFS4 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16

.ends offset_dac
