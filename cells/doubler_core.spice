* doubler_core: four adders and two multipliers, the drawn core

.subckt doubler_core P0 P90 P180 P270 MIP MIN MQP MQN VBN VBM VCM RILP RILN RIUP RIUN RQLP RQLN RQUP RQUN VDD VSS

* ADDERS
* A0 = V0 + V0 and A90 = V90 + V90 on the axis cells, A45 = V0 + V90 and A135 = V90 - V0 on the diagonal cells
XA0 P0 P180 P0 P180 a0p a0n VBN VCM VDD VSS adder_axis
XA90 P90 P270 P90 P270 a90p a90n VBN VCM VDD VSS adder_axis
XA45 P0 P180 P90 P270 a45p a45n VBN VDD VSS adder_diagonal
XA135 P90 P270 P180 P0 a135p a135n VBN VDD VSS adder_diagonal

* MULTIPLIERS
* I = A45 x A135 and Q = A0 x A90, each with its ports 90 deg apart
XMI a45p a45n a135p a135n MIP MIN VBM RILP RILN RIUP RIUN VDD VSS multiplier
XMQ a0p a0n a90p a90n MQP MQN VBM RQLP RQLN RQUP RQUN VDD VSS multiplier
.ends doubler_core
