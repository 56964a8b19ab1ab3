* Loop filter
.subckt loop_filter vctrl vss

* R, two units of the bias block's reference resistor (6.25 kohm each)
XR1 vctrl r_mid vss sky130_fd_pr__res_high_po w=1.41 l=25.9
XR2 r_mid c1_top vss sky130_fd_pr__res_high_po w=1.41 l=25.9

* C1, ten 1.5 pF plates for 15 pF
XC1a c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1b c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1c c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1d c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1e c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1f c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1g c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1h c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1i c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
XC1j c1_top vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25

* C2 is 1.0 pF in all on vctrl. The oscillator's varactor branches supply the
* rest, so only the difference is drawn here. Set this line from the vco
* bench's measured vctrl load, less the wire estimate below (14 x 14 gives
* 0.40 pF at typical).
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* vctrl run to the pump and the oscillator, wire estimate
Cvctrl vctrl vss 20f
.ends loop_filter
