* quad_doubler: top level

.subckt quad_doubler INP INN IOUTP IOUTN QOUTP QOUTN IREF CODE0 CODE1 CODE2 CODE3 CODE4 PD VDD VSS

XBIAS IREF PD VBN VBCN VBM VBCM VCM VB_LOWER VB_UPPER VBS VDD VSS bias
XFILTER INP INN P0 P90 P180 P270 VCM VSS polyphase
XCORE P0 P90 P180 P270 MIP MIN MQP MQN VBN VBM VCM VB_LOWER VB_UPPER VDD VSS doubler_core
XSHIFT MIP MIN MQP MQN IOUTP IOUTN QOUTP QOUTN VBN VBM VBCM VBS TIP TIN TQP TQN VDD VSS phase_shifter
XDAC CODE0 CODE1 CODE2 CODE3 CODE4 TIP TIN TQP TQN VBN VBCN VDD VSS trim_dac

* WIRE ESTIMATES
* multiplier outputs cross to the phase shifter, bias lines span the macro
CWMIP MIP VSS 15f
CWMIN MIN VSS 15f
CWMQP MQP VSS 15f
CWMQN MQN VSS 15f
CWVBN VBN VSS 50f
CWVBCN VBCN VSS 30f
CWVBCM VBCM VSS 30f
CWVBS VBS VSS 30f

.ends quad_doubler
