* phase_shifter: main pairs with P and N cross pairs into shared R_O loads

.subckt phase_shifter IINP IINN QINP QINN IOUTP IOUTN QOUTP QOUTN VBN VBM VBC TIP TIN TQP TQN VDD VSS

* I MAIN PAIR
* lvt, because the regular device leaves the source near 0.4 V at 1.32 V input common mode and starves the tail cascode
* L=0.18 halves the output conductance of L=0.15 for 7% less gm
XMI1 IOUTN IINP si VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMI2 IOUTP IINN si VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* neutralization of the pair's gate-drain overlap, which a gain of 5 multiplies into most of the input load
XCNI1 IINP IOUTP sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCNI2 IINN IOUTN sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
* tail 0.75 mA at tt from the VBM line, rising with T to hold the gain at 85 C
* the cascode is short and wide, about 60 mV of V_dsat at ff_hot, to leave the tail its margin at 1.62 V
XMIC si VBC ti VSS sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=40 ad=139.2 as=146.16 pd=971.6 ps=1020.18
XMIT ti VBM VSS VSS sky130_fd_pr__nfet_01v8 w=118 l=1 nf=10 ad=17.11 as=20.532 pd=120.9 ps=145.08

* Q INTO I
* weak inversion, so each pair's gm follows its DAC tail current linearly
XNI1 IOUTN QINP TIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNI2 IOUTP QINN TIN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPI1 IOUTP QINP TIP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPI2 IOUTN QINN TIP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Q MAIN PAIR
XMQ1 QOUTN QINP sq VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMQ2 QOUTP QINN sq VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XCNQ1 QINP QOUTP sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCNQ2 QINN QOUTN sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMQC sq VBC tq VSS sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=40 ad=139.2 as=146.16 pd=971.6 ps=1020.18
XMQT tq VBM VSS VSS sky130_fd_pr__nfet_01v8 w=118 l=1 nf=10 ad=17.11 as=20.532 pd=120.9 ps=145.08

* I INTO Q
XNQ1 QOUTN IINP TQN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNQ2 QOUTP IINN TQN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPQ1 QOUTP IINP TQP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPQ2 QOUTN IINN TQP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* R_O LOADS
* 5.73 um wide for match
XROIP VDD IOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=22.16
XROIN VDD IOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=22.16
XROQP VDD QOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=22.16
XROQN VDD QOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=22.16
* wire estimate, with the neutralization bottom plate
CWIP IOUTP VSS 17f
CWIN IOUTN VSS 17f
CWQP QOUTP VSS 17f
CWQN QOUTN VSS 17f

.ends phase_shifter
