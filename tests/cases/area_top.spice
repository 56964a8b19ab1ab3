* Known area, two leaves, a doubled resistor and a wire estimate
.subckt area_top a b vdd vss
xfirst a middle vdd vss area_leaf
xsecond middle b vdd vss area_leaf
XR a b vss sky130_fd_pr__res_high_po w=1.41 l=2.6 mult=2
Cwire a vss 5f
.ends area_top
