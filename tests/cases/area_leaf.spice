* Known area, one transistor, one MIM and one resistor
.subckt area_leaf in out vdd vss
XM out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58
XC in out sky130_fd_pr__cap_mim_m3_1 w=10 l=5
XR out vdd vss sky130_fd_pr__res_high_po w = 0.35 l = 10
.ends area_leaf
