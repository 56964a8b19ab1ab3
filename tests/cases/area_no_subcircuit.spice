* The file's subcircuit has another name
.subckt area_other in out vss
XR in out vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends area_other
