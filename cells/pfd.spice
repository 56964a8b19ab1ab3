* Phase-frequency detector
.subckt pfd ref fb up up_b dn dn_b vdd vss

* flops, D tied high
Xup_flop ref vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
Xdn_flop fb vdd reset_b vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1

* reset and its delay
* 0.44 ns pulse at ss against the 0.8 ns budget
Xboth up_q dn_q vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
Xdelay1 both_b vss vss vdd vdd delay_n sky130_fd_sc_hd__inv_1
* drives both reset pins
Xdelay2 delay_n vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_2
* the two reset pins and the run between the flops, wire estimate
Creset reset_b vss 4f

* up outputs: two inverters for up, a pass gate and one inverter for up_b
Xup_invert up_q vss vss vdd vdd up_n sky130_fd_sc_hd__inv_1
Xup_drive up_n vss vss vdd vdd up sky130_fd_sc_hd__inv_2
* up_b within 8 ps of up at every corner
Xup_pass_n up_q vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* matches the nfet half
Xup_pass_p up_q vss up_t vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xup_b_drive up_t vss vss vdd vdd up_b sky130_fd_sc_hd__inv_2

* dn outputs, same as up
Xdn_invert dn_q vss vss vdd vdd dn_n sky130_fd_sc_hd__inv_1
Xdn_drive dn_n vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
* dn_b within 8 ps of dn at every corner
Xdn_pass_n dn_q vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* matches the nfet half
Xdn_pass_p dn_q vss dn_t vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xdn_b_drive dn_t vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_2

* output runs to the pump switches, wire estimate
Cup up vss 5f
Cup_b up_b vss 5f
Cdn dn vss 5f
Cdn_b dn_b vss 5f
.ends pfd
