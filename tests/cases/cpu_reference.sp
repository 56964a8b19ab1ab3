* CPU reference for the run-time budget: a ring of kit inverters with res_high_po and MIM loads
* Never change this deck: every budget in the README is a multiple of its CPU time.
.include models.spice
.param vdd=1.8
.temp 27
.options method=trap reltol=1e-3

* supply
Vsupply vdd 0 {vdd}

.subckt stage in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR out load vss sky130_fd_pr__res_high_po w=0.35 l=2
XC load vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends stage

* ring
X0 n0 n1 vdd 0 stage
X1 n1 n2 vdd 0 stage
X2 n2 n3 vdd 0 stage
X3 n3 n4 vdd 0 stage
X4 n4 n5 vdd 0 stage
X5 n5 n6 vdd 0 stage
X6 n6 n7 vdd 0 stage
X7 n7 n8 vdd 0 stage
X8 n8 n9 vdd 0 stage
X9 n9 n10 vdd 0 stage
X10 n10 n11 vdd 0 stage
X11 n11 n12 vdd 0 stage
X12 n12 n13 vdd 0 stage
X13 n13 n14 vdd 0 stage
X14 n14 n15 vdd 0 stage
X15 n15 n16 vdd 0 stage
X16 n16 n17 vdd 0 stage
X17 n17 n18 vdd 0 stage
X18 n18 n19 vdd 0 stage
X19 n19 n20 vdd 0 stage
X20 n20 n21 vdd 0 stage
X21 n21 n22 vdd 0 stage
X22 n22 n23 vdd 0 stage
X23 n23 n24 vdd 0 stage
X24 n24 n25 vdd 0 stage
X25 n25 n26 vdd 0 stage
X26 n26 n27 vdd 0 stage
X27 n27 n28 vdd 0 stage
X28 n28 n29 vdd 0 stage
X29 n29 n30 vdd 0 stage
X30 n30 n0 vdd 0 stage

* kick
.ic v(n0)=0 v(n1)=1.8

.save v(n0)
.tran 2p 700n 0 5p
.control
set num_threads=1
set norefvalue
run
meas tran period trig v(n0) val=0.9 rise=5 targ v(n0) val=0.9 rise=6
.endc
.end
