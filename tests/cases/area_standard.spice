* Two kit inverters from the test LEF
.subckt area_standard in out vdd vss
Xfirst in middle vss vss vdd vdd middle sky130_fd_sc_hd__inv_1
Xsecond middle vss vss vdd vdd out
+ sky130_fd_sc_hd__inv_1
.ends area_standard
