* adder_axis: two degenerated 12-unit pairs and two 5-unit make-up pairs into one R_L pair

.subckt adder_axis AP AN BP BN OUTP OUTN VBN VCM VDD VSS

* R_L LOADS
* same R_L as the diagonal adder
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=33.98
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=33.98

* PAIR A, 12 UNITS
XMA1 OUTN AP sa1 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=12 m=12
XMA2 OUTP AN sa2 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=12 m=12
XREA sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.19 mult=12 m=12
XTA1 sa1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=12 m=12
XTA2 sa2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=12 m=12

* PAIR B, 12 UNITS
XMB1 OUTN BP sb1 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=12 m=12
XMB2 OUTP BN sb2 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=12 m=12
XREB sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.19 mult=12 m=12
XTB1 sb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=12 m=12
XTB2 sb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=12 m=12

* MAKE-UP UNITS, 5 FOR EACH PAIR
* Gates sit at VCM and the units keep their R_E, so R_L sees the diagonal adder's
* current and output conductance and the gain is exactly 12/17 of it.
XMCA1 OUTN VCM sca1 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=5 m=5
XMCA2 OUTP VCM sca2 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=5 m=5
XRECA sca1 sca2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.19 mult=5 m=5
XTCA1 sca1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=5 m=5
XTCA2 sca2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=5 m=5

XMCB1 OUTN VCM scb1 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=5 m=5
XMCB2 OUTP VCM scb2 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=5 m=5
XRECB scb1 scb2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.19 mult=5 m=5
XTCB1 scb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=5 m=5
XTCB2 scb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=5 m=5

.ends adder_axis
