* adder_diagonal: two degenerated NMOS pairs of 17 units summed into one R_L pair

.subckt adder_diagonal AP AN BP BN OUTP OUTN VBN VDD VSS

* R_L LOADS
* 2.0k from 5.73 um wide poly, where the head term no longer dominates the match
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=33.98
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=33.98

* PAIR A, 17 UNITS
* unit: W=4.7 L=0.5 at 10.3 uA per side, the current density of the VCM replica
XMA1 OUTN AP sa1 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=17 m=17
XMA2 OUTP AN sa2 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=17 m=17
* 44k per unit between split tails, 22k per side, for gm R_S above 2 at ff_hot
XREA sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.19 mult=17 m=17
XTA1 sa1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=17 m=17
XTA2 sa2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=17 m=17

* PAIR B, 17 UNITS
XMB1 OUTN BP sb1 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=17 m=17
XMB2 OUTP BN sb2 VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 nf=2 ad=0.68 as=1.36 pd=5.28 ps=10.56 mult=17 m=17
XREB sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.19 mult=17 m=17
XTB1 sb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=17 m=17
XTB2 sb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=1 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72 mult=17 m=17

.ends adder_diagonal
