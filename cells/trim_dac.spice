* trim_dac: binary unit arrays steered between the P and N cross-pair tails

.subckt trim_dac CODE0 CODE1 CODE2 CODE3 CODE4 TIP TIN TQP TQN VBN VBC VDD VSS

* BIT DRIVERS
* b drives the P switch, bn the N switch
XINV0N bn0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV0P bn0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF0N b0 bn0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF0P b0 bn0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1N bn1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1P bn1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF1N b1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF1P b1 bn1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV2N bn2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2P bn2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF2N b2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF2P b2 bn2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV3N bn3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV3P bn3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF3N b3 bn3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF3P b3 bn3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV4N bn4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV4P bn4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF4N b4 bn4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF4P b4 bn4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I PEDESTAL
* one unit is W=1 L=6.7 at VBN, 6.7 um2 for about 2% current match. L is 12% over the replica's
* 6 um, because the raised tail node and the output bleed turn each code about 7% further.
* cascodes W=8 L=0.5, so their V_dsat sits near the weak-inversion floor and the unit gets the room
* Twice the width of the VBCN replica's cascodes puts the unit about 25 mV higher than the line
* alone would, which it needs at ss with low R and C, 1.62 V and -20 C.
XMIPS ips VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMIPC TIP VBC ips VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=32 m=32
XMINS ins VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMINC TIN VBC ins VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=32 m=32
* extra unit on N, so the two tails balance at code 16
XMIXS ixs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIXC TIN VBC ixs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* I BITS
* switches grow with the bit current to hold their drop near 15 mV at 1.62 V
XMI0S i0s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0C i0d VBC i0s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSI0P TIP b0 i0d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSI0N TIN bn0 i0d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1S i1s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMI1C i1d VBC i1s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=2 m=2
XSI1P TIP b1 i1d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSI1N TIN bn1 i1d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2S i2s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMI2C i2d VBC i2s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=4 m=4
XSI2P TIP b2 i2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSI2N TIN bn2 i2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3S i3s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMI3C i3d VBC i3s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=8 m=8
XSI3P TIP b3 i3d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI3N TIN bn3 i3d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4S i4s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMI4C i4d VBC i4s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=16 m=16
XSI4P TIP b4 i4d VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSI4N TIN bn4 i4d VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Q PEDESTAL
XMQPS qps VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMQPC TQP VBC qps VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=32 m=32
XMQNS qns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMQNC TQN VBC qns VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=32 m=32
XMQXS qxs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQXC TQN VBC qxs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Q BITS
XMQ0S q0s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ0C q0d VBC q0s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSQ0P TQP b0 q0d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSQ0N TQN bn0 q0d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ1S q1s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMQ1C q1d VBC q1s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=2 m=2
XSQ1P TQP b1 q1d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSQ1N TQN bn1 q1d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ2S q2s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMQ2C q2d VBC q2s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=4 m=4
XSQ2P TQP b2 q2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSQ2N TQN bn2 q2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3S q3s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMQ3C q3d VBC q3s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=8 m=8
XSQ3P TQP b3 q3d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSQ3N TQN bn3 q3d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ4S q4s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMQ4C q4d VBC q4s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=16 m=16
XSQ4P TQP b4 q4d VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSQ4N TQN bn4 q4d VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* DUMMIES
* The ring of sources around each half's array. The end columns share their rows' VBN gate line,
* while the all-dummy rows above and below have theirs on VSS to keep their gates off VBN.
XDS VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XDSR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=56 m=56

.ends trim_dac
