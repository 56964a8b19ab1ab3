* A flop that the test LEF lacks
.subckt area_no_flop clock data reset_b vdd vss q
Xflop clock data reset_b vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
.ends area_no_flop
