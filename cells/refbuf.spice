* Reference input buffer
.subckt refbuf ref_in ref vdd vss

* input coupling, 0.46 pF against a few fF of gate
XCin ref_in in_ac sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 50 kohm self-bias, corner near 7 MHz, settles in about 100 ns
XRbias stage1 in_ac vss sky130_fd_pr__res_high_po w=0.35 l=50

* self-biased first stage
* long channel keeps the crossbar current low at the self-biased trip point,
* where the stage rests until the reference's first edge
Xin_n stage1 in_ac vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trip point near vdd/2
Xin_p stage1 in_ac vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78

* edge restoring chain
* fanout about 3
Xsq_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsq_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fanout 2
Xmid_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmid_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the detector flop and a TSPC clock, about 25 fF
Xout_n ref stage3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xout_p ref stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ref run to the detector and the divider, wire estimate
Cref ref vss 15f
.ends refbuf
