* multiplier: Gilbert cell with R_M loads and RC-biased ports

.subckt multiplier LOP LON UPP UPN OUTP OUTN VBM LRP LRN URP URN VDD VSS

* PORT COUPLING
* bottom plate (c1) on the driven adder side, top plate on the gate
XCLP lgp LOP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCLN lgn LON sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCUP ugp UPP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCUN ugn UPN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 45k with 2 pF puts the high-pass corner near 1.8 MHz
* Each gate returns on a pin of its own, where the port's offset knob sets its DC level.
XRLP lgp LRP VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XRLN lgn LRN VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XRUP ugp URP VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
XRUN ugn URN VSS sky130_fd_pr__res_high_po w=0.35 l=47.5

* LOWER PAIR
* 25 um2 each for 0.7 mV offset sigma, in weak inversion so more of the tail is signal current
XML1 dq1 lgp tail VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XML2 dq2 lgn tail VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* No degeneration, so the product gain follows the tail current, which rises with T/R and holds the
* output at the hot corners. Both multipliers compress alike, so the balance does not suffer.
* 300 uA a side at tt, 6 uA/um
XMT1 tail VBM VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMT2 tail VBM VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* QUAD
* Regular VT at 25 um2 for 0.7 mV offset sigma. A quad offset mixes the tail current with the
* quad's own 2f switching into the output, about 0.9 deg per mV at tt, so matching outranks the upper-port load.
XMQ1 OUTP ugp dq1 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMQ2 OUTN ugn dq1 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMQ3 OUTP ugn dq2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMQ4 OUTN ugp dq2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* R_M LOADS
* 5.73 um wide for match; 1.2k keeps the drop at 0.3 V
XRMP VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=19.88
XRMN VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=19.88

.ends multiplier
