* polyphase: three-stage RC polyphase filter with AC-coupled outputs biased to VCM

.subckt polyphase INP INN P0 P90 P180 P270 VCM VSS

* STAGE 1
* The 0 and 90 inputs share INP and the 180 and 270 inputs share INN. Each output takes
* R from its own phase and C from the phase before it, so V90 leads V0.
* 300 ohm with 3.215 pF, pole near 165 MHz
XR1_0 INP n1_0 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XR1_90 INP n1_90 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XR1_180 INN n1_180 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XR1_270 INN n1_270 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XC1_0 n1_0 INN sky130_fd_pr__cap_mim_m3_1 w=39.95 l=39.95
XC1_90 n1_90 INP sky130_fd_pr__cap_mim_m3_1 w=39.95 l=39.95
XC1_180 n1_180 INP sky130_fd_pr__cap_mim_m3_1 w=39.95 l=39.95
XC1_270 n1_270 INN sky130_fd_pr__cap_mim_m3_1 w=39.95 l=39.95
* bottom-plate and wire estimate
CW1_0 INN VSS 53f
CW1_90 INP VSS 53f
CW1_180 INP VSS 53f
CW1_270 INN VSS 53f

* STAGE 2
* 500 ohm with 1.576 pF, pole near 202 MHz
XR2_0 n1_0 n2_0 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XR2_90 n1_90 n2_90 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XR2_180 n1_180 n2_180 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XR2_270 n1_270 n2_270 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XC2_0 n2_0 n1_270 sky130_fd_pr__cap_mim_m3_1 w=27.92 l=27.92
XC2_90 n2_90 n1_0 sky130_fd_pr__cap_mim_m3_1 w=27.92 l=27.92
XC2_180 n2_180 n1_90 sky130_fd_pr__cap_mim_m3_1 w=27.92 l=27.92
XC2_270 n2_270 n1_180 sky130_fd_pr__cap_mim_m3_1 w=27.92 l=27.92
* bottom-plate and wire estimate
CW2_0 n1_270 VSS 29f
CW2_90 n1_0 VSS 29f
CW2_180 n1_90 VSS 29f
CW2_270 n1_180 VSS 29f

* STAGE 3
* 800 ohm with 0.802 pF, pole near 248 MHz
XR3_0 n2_0 n3_0 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XR3_90 n2_90 n3_90 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XR3_180 n2_180 n3_180 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XR3_270 n2_270 n3_270 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XC3_0 n3_0 n2_270 sky130_fd_pr__cap_mim_m3_1 w=19.88 l=19.88
XC3_90 n3_90 n2_0 sky130_fd_pr__cap_mim_m3_1 w=19.88 l=19.88
XC3_180 n3_180 n2_90 sky130_fd_pr__cap_mim_m3_1 w=19.88 l=19.88
XC3_270 n3_270 n2_180 sky130_fd_pr__cap_mim_m3_1 w=19.88 l=19.88
* bottom-plate and wire estimate
CW3_0 n2_270 VSS 17f
CW3_90 n2_0 VSS 17f
CW3_180 n2_90 VSS 17f
CW3_270 n2_180 VSS 17f

* OUTPUT COUPLING
* 4.0 pF against about 0.3 pF of adder gates
XCO_0 P0 n3_0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCO_90 P90 n3_90 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCO_180 P180 n3_180 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCO_270 P270 n3_270 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* bottom-plate estimate
CWO_0 n3_0 VSS 65f
CWO_90 n3_90 VSS 65f
CWO_180 n3_180 VSS 65f
CWO_270 n3_270 VSS 65f
* 13.3k to VCM puts the high-pass corner near 3 MHz
XRB_0 P0 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XRB_90 P90 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XRB_180 P180 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XRB_270 P270 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
* wire estimate, each output runs to four adders
CWP0 P0 VSS 30f
CWP90 P90 VSS 30f
CWP180 P180 VSS 30f
CWP270 P270 VSS 30f

.ends polyphase
