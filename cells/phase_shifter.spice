* phase_shifter: main pairs with P and N cross pairs into shared R_O loads

.subckt phase_shifter IINP IINN QINP QINN IOUTP IOUTN QOUTP QOUTN VBN VBM VBC VBS TIP TIN TQP TQN VDD VSS

* INPUT COUPLING
* The pairs' gates sit on VBS rather than the multiplier's output common mode, which falls with heat
* and left the tail stacks short of room. Bottom plates (c1) on the driven multiplier side.
XCIP gip IINP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCIN gin IINN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCQP gqp QINP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCQN gqn QINN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 30k with 1.8 pF puts the high-pass corner near 3 MHz
XRIP gip VBS VSS sky130_fd_pr__res_high_po w=0.35 l=31.6
XRIN gin VBS VSS sky130_fd_pr__res_high_po w=0.35 l=31.6
XRQP gqp VBS VSS sky130_fd_pr__res_high_po w=0.35 l=31.6
XRQN gqn VBS VSS sky130_fd_pr__res_high_po w=0.35 l=31.6

* I MAIN PAIR
* lvt, so VBS stays low enough for the pair to keep its room below R_O at 1.62 V
* L=0.18 halves the output conductance of L=0.15 for 7% less gm
XMI1 IOUTN gip si VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMI2 IOUTP gin si VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* neutralization of the pair's gate-drain overlap, which a gain of 5 multiplies into most of the input load
XCNI1 gip IOUTP sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCNI2 gin IOUTN sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
* tail 0.75 mA at tt from the VBM line, rising with T to hold the gain at 85 C
* the cascode is short and wide, about 60 mV of V_dsat at ff_hot, to leave the tail its margin at 1.62 V
* at 0.8 times the VBCM replica's density it sits about 10 mV lower, which the tail needs with low R and C
XMIC si VBC ti VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=25 ad=90.48 as=90.48 pd=631.54 ps=631.54 mult=2 m=2
XMIT ti VBM VSS VSS sky130_fd_pr__nfet_01v8 w=118 l=1 nf=10 ad=17.11 as=20.532 pd=120.9 ps=145.08

* Q INTO I
* weak inversion, so each pair's gm follows its DAC tail current linearly
XNI1 IOUTN gqp TIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNI2 IOUTP gqn TIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPI1 IOUTP gqp TIP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPI2 IOUTN gqn TIP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Q MAIN PAIR
XMQ1 QOUTN gqp sq VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMQ2 QOUTP gqn sq VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XCNQ1 gqp QOUTP sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCNQ2 gqn QOUTN sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMQC sq VBC tq VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=25 ad=90.48 as=90.48 pd=631.54 ps=631.54 mult=2 m=2
XMQT tq VBM VSS VSS sky130_fd_pr__nfet_01v8 w=118 l=1 nf=10 ad=17.11 as=20.532 pd=120.9 ps=145.08

* I INTO Q
XNQ1 QOUTN gip TQN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNQ2 QOUTP gin TQN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPQ1 QOUTP gip TQP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPQ2 QOUTN gin TQP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* R_O LOADS
* 5.73 um wide for match
XROIP VDD IOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=32
XROIN VDD IOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=32
XROQP VDD QOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=32
XROQN VDD QOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=32

* BLEED
* PMOS sources carry about a third of each output's current from VBM, so R_O is longer for the
* gain lost in the input coupling while its drop leaves the pairs the room the raised tail node took
XMBN pb VBM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBR pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMBIP IOUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 mult=12 m=12
XMBIN IOUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 mult=12 m=12
XMBQP QOUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 mult=12 m=12
XMBQN QOUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 mult=12 m=12

* DUMMIES
* main pair row ends and centres, and the R_O row ends, tied off
XDM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
XRD1 VDD VDD VSS sky130_fd_pr__res_high_po w=5.73 l=32
XRD2 VDD VDD VSS sky130_fd_pr__res_high_po w=5.73 l=32

.ends phase_shifter
