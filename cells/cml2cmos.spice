* CML to rail-to-rail converter
.subckt cml2cmos in_p in_n out vdd vss

* coupling and self-biased inverters
XCP in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 fF, ten times the inverter gate
XCN in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 fF, ten times the inverter gate
XRP gate_p amp_p vss sky130_fd_pr__res_high_po w=0.35 l=50
* 50 kOhm feedback, corner near 60 MHz
XRN gate_n amp_n vss sky130_fd_pr__res_high_po w=0.35 l=50
* 50 kOhm feedback, corner near 60 MHz
XNAP amp_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* DC gain near 12, 40 uA at the trip point
XPAP amp_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* trip near mid-supply
XNAN amp_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* DC gain near 12, 40 uA at the trip point
XPAN amp_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* trip near mid-supply

* output and matching dummy
XNO out amp_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives one div_tspc clock and wire
XPO out amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal rise and fall
XND dummy amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same load on amp_n as on amp_p
XPD dummy amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same load on amp_n as on amp_p

* wire estimates
CWAP amp_p vss 2f
* wire estimate
CWAN amp_n vss 2f
* wire estimate
CWO out vss 3f
* wire estimate
.ends cml2cmos
