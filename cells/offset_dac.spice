* offset_dac: signed 5-bit current knob between a multiplier port's two bias returns

.subckt offset_dac OFS0 OFS1 OFS2 OFS3 OFS4 RP RN VB VBK VSW VSS

* RETURN RESISTORS
* R_S 1.64k at tt, midway between 15 steps covering 4 sigma of the port offset (3.93 mV) at ff, 1.62 V
* and half the largest step, at ss, 1.98 V, leaving -45 dBc of f
XRSP RP VB VSS sky130_fd_pr__res_high_po w=0.69 l=2.36
XRSN RN VB VSS sky130_fd_pr__res_high_po w=0.69 l=2.36

* BIT DRIVERS
* Two inverters a bit, on VSW (VB_LOWER) rather than VDD, so the switch gates sit at a fixed level
* and hold the unit drains still when the supply moves. L 0.5 keeps their leakage low with PD high.
XDA0N bn0 OFS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA0P bn0 OFS0 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB0N bp0 bn0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB0P bp0 bn0 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1N bn1 OFS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA1P bn1 OFS1 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1N bp1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB1P bp1 bn1 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2N bn2 OFS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2P bn2 OFS2 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB2N bp2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB2P bp2 bn2 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3N bn3 OFS3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA3P bn3 OFS3 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB3N bp3 bn3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB3P bp3 bn3 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA4N bn4 OFS4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA4P bn4 OFS4 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB4N bp4 bn4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB4P bp4 bn4 VSW VSW sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EXTRA UNIT
* always on RP, so code 16 sits at zero; its switch is held on to give it the others' drain voltage
XUX xs VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSX RP VSW xs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BITS
* One unit is W=1 L=4 on VBK, about 84 nA. A bit's units always switch together, so each bit is one
* device of its unit count, whose mismatch the kit scales by the square root of that count.
* Switches run at the unit's density, so every bit's units see the same drain voltage and the steps
* stay even. They also cascode the units, which matters on VB_UPPER near 1.45 V at 1.62 V.
XU0 s0 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0P RP bn0 s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0N RN bp0 s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 s1 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XS1P RP bn1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XS1N RN bp1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XU2 s2 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XS2P RP bn2 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XS2N RN bp2 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XU3 s3 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XS3P RP bn3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XS3N RN bp3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XU4 s4 VBK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XS4P RP bn4 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XS4N RN bp4 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16

* HELD-OFF PARTNERS
* Two units share each drain strip of the array, so bit 0, the extra unit and the two halves of
* bit 1 (split across the rows for a common centroid) each pair with a finger whose gate sits on VSS.
XH0 s0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1 s1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XHX xs VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends offset_dac
