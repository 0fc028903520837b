* polyphase: three-stage RC polyphase filter with AC-coupled outputs biased to VCM

.subckt polyphase INP INN P0 P90 P180 P270 VCM VSS

* STAGE 1
* The 0 and 90 inputs share INP and the 180 and 270 inputs share INN. Each output takes
* R from its own phase and C from the phase before it, so V90 leads V0.
* 300 ohm with 3.215 pF, pole near 165 MHz
* Every capacitor is drawn as two or four equal units with the area of its single square, so that
* the four phases' units of a stage interleave about one centroid and stay within the MIM generator's
* 30 um. The units' longer perimeter adds 0.6 to 0.9 % to each capacitor, alike on every phase.
* Bottom plates (second terminal) sit on the driven side.
XR1_0 INP n1_0 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XR1_90 INP n1_90 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XR1_180 INN n1_180 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XR1_270 INN n1_270 VSS sky130_fd_pr__res_high_po w=2.85 l=9.26 mult=4 m=4
XC1_0 n1_0 INN sky130_fd_pr__cap_mim_m3_1 w=19.975 l=19.975 m=4
XC1_90 n1_90 INP sky130_fd_pr__cap_mim_m3_1 w=19.975 l=19.975 m=4
XC1_180 n1_180 INP sky130_fd_pr__cap_mim_m3_1 w=19.975 l=19.975 m=4
XC1_270 n1_270 INN sky130_fd_pr__cap_mim_m3_1 w=19.975 l=19.975 m=4

* STAGE 2
* 500 ohm with 1.576 pF, pole near 202 MHz
XR2_0 n1_0 n2_0 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XR2_90 n1_90 n2_90 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XR2_180 n1_180 n2_180 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XR2_270 n1_270 n2_270 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51 mult=2 m=2
XC2_0 n2_0 n1_270 sky130_fd_pr__cap_mim_m3_1 w=19.745 l=19.745 m=2
XC2_90 n2_90 n1_0 sky130_fd_pr__cap_mim_m3_1 w=19.745 l=19.745 m=2
XC2_180 n2_180 n1_90 sky130_fd_pr__cap_mim_m3_1 w=19.745 l=19.745 m=2
XC2_270 n2_270 n1_180 sky130_fd_pr__cap_mim_m3_1 w=19.745 l=19.745 m=2

* STAGE 3
* 800 ohm with 0.802 pF, pole near 248 MHz
XR3_0 n2_0 n3_0 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XR3_90 n2_90 n3_90 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XR3_180 n2_180 n3_180 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XR3_270 n2_270 n3_270 VSS sky130_fd_pr__res_high_po w=2.85 l=12.77 mult=2 m=2
XC3_0 n3_0 n2_270 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06 m=2
XC3_90 n3_90 n2_0 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06 m=2
XC3_180 n3_180 n2_90 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06 m=2
XC3_270 n3_270 n2_180 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06 m=2

* OUTPUT COUPLING
* 4.0 pF against about 0.3 pF of adder gates
XCO_0 P0 n3_0 sky130_fd_pr__cap_mim_m3_1 w=22.285 l=22.285 m=4
XCO_90 P90 n3_90 sky130_fd_pr__cap_mim_m3_1 w=22.285 l=22.285 m=4
XCO_180 P180 n3_180 sky130_fd_pr__cap_mim_m3_1 w=22.285 l=22.285 m=4
XCO_270 P270 n3_270 sky130_fd_pr__cap_mim_m3_1 w=22.285 l=22.285 m=4
* 13.3k to VCM puts the high-pass corner near 3 MHz
XRB_0 P0 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XRB_90 P90 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XRB_180 P180 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38
XRB_270 P270 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.38

.ends polyphase
