* A transistor whose width is garbled
.subckt area_garbled in out vss
XM out in vss vss sky130_fd_pr__nfet_01v8 w=1.5x l=0.15
.ends area_garbled
