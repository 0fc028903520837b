* quad_doubler: top level

.subckt quad_doubler INP INN IOUTP IOUTN QOUTP QOUTN IREF CODE0 CODE1 CODE2 CODE3 CODE4 PD
+ ILO0 ILO1 ILO2 ILO3 ILO4 IUP0 IUP1 IUP2 IUP3 IUP4 QLO0 QLO1 QLO2 QLO3 QLO4 QUP0 QUP1 QUP2 QUP3 QUP4
+ VDD VSS

XBIAS IREF PD VBN VBCN VBM VBCM VCM VB_LOWER VB_UPPER VBK VBS VDD VSS bias
XFILTER INP INN P0 P90 P180 P270 VCM VSS polyphase
XCORE P0 P90 P180 P270 MIP MIN MQP MQN VBN VBM VCM RILP RILN RIUP RIUN RQLP RQLN RQUP RQUN VDD VSS doubler_core
XSHIFT MIP MIN MQP MQN IOUTP IOUTN QOUTP QOUTN VBN VBM VBCM VBS TIP TIN TQP TQN VDD VSS phase_shifter
XDAC CODE0 CODE1 CODE2 CODE3 CODE4 TIP TIN TQP TQN VBN VBCN VDD VSS trim_dac

* FEEDTHROUGH KNOBS
* one on each multiplier port, between its two gate returns and the port's line
XKIL ILO0 ILO1 ILO2 ILO3 ILO4 RILP RILN VB_LOWER VBK VB_LOWER VSS offset_dac
XKIU IUP0 IUP1 IUP2 IUP3 IUP4 RIUP RIUN VB_UPPER VBK VB_LOWER VSS offset_dac
XKQL QLO0 QLO1 QLO2 QLO3 QLO4 RQLP RQLN VB_LOWER VBK VB_LOWER VSS offset_dac
XKQU QUP0 QUP1 QUP2 QUP3 QUP4 RQUP RQUN VB_UPPER VBK VB_LOWER VSS offset_dac

* WIRE ESTIMATES
* each filter output runs to four adders
CWP0 P0 VSS 30f
CWP90 P90 VSS 30f
CWP180 P180 VSS 30f
CWP270 P270 VSS 30f
* the phase shifter's outputs run to the macro's edge
CWIOP IOUTP VSS 5f
CWION IOUTN VSS 5f
CWQOP QOUTP VSS 5f
CWQON QOUTN VSS 5f
* multiplier outputs cross to the phase shifter, bias lines span the macro
CWMIP MIP VSS 15f
CWMIN MIN VSS 15f
CWMQP MQP VSS 15f
CWMQN MQN VSS 15f
CWVBN VBN VSS 50f
CWVBCN VBCN VSS 30f
CWVBCM VBCM VSS 30f
CWVBS VBS VSS 30f
* the port lines now end at the knobs beside the core, the knob line runs past all four
CWVBL VB_LOWER VSS 80f
CWVBU VB_UPPER VSS 60f
CWVBK VBK VSS 30f
* returns from the core's pads to the knob arrays
CWRILP RILP VSS 5f
CWRILN RILN VSS 5f
CWRIUP RIUP VSS 5f
CWRIUN RIUN VSS 5f
CWRQLP RQLP VSS 5f
CWRQLN RQLN VSS 5f
CWRQUP RQUP VSS 5f
CWRQUN RQUN VSS 5f

.ends quad_doubler
