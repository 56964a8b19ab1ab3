* Phase-window lock flop
.subckt lock_flop ref up dn in_window vdd vss

* up delayed by the window
Xup_drive up vss vss vdd vdd up_ramp_b sky130_fd_sc_hd__inv_2
XRup up_ramp_b up_ramp vss sky130_fd_pr__res_high_po w=0.35 l=10  $ 10.9 kOhm, 145 ps window with the gate load
XCup vss up_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gate load, offsets the resistor's corner spread
Xup_receive up_ramp vss vss vdd vdd up_late sky130_fd_sc_hd__inv_1

* dn delayed by the window
Xdn_drive dn vss vss vdd vdd dn_ramp_b sky130_fd_sc_hd__inv_2
XRdn dn_ramp_b dn_ramp vss sky130_fd_pr__res_high_po w=0.35 l=10  $ matches XRup
XCdn vss dn_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches XCup
Xdn_receive dn_ramp vss vss vdd vdd dn_late sky130_fd_sc_hd__inv_1

* undelayed copies through the same gates
Xup_fast1 up vss vss vdd vdd up_fast_b sky130_fd_sc_hd__inv_2
Xup_fast2 up_fast_b vss vss vdd vdd up_early sky130_fd_sc_hd__inv_1
Xdn_fast1 dn vss vss vdd vdd dn_fast_b sky130_fd_sc_hd__inv_2
Xdn_fast2 dn_fast_b vss vss vdd vdd dn_early sky130_fd_sc_hd__inv_1

* arbiters
* Each request enters pin A of its NAND, so the two sides are identical and
* the window is set by the delay lines alone, not by a flop's setup time.
Xlag_late up_late lag_dn_b vss vss vdd vdd lag_up_b sky130_fd_sc_hd__nand2_1
Xlag_early dn_early lag_up_b vss vss vdd vdd lag_dn_b sky130_fd_sc_hd__nand2_1
Xlead_late dn_late lead_up_b vss vss vdd vdd lead_dn_b sky130_fd_sc_hd__nand2_1
Xlead_early up_early lead_dn_b vss vss vdd vdd lead_up_b sky130_fd_sc_hd__nand2_1

* dummies balance the latch loads
Xlag_dummy lag_up_b vdd vss vss vdd vdd lag_dummy sky130_fd_sc_hd__nand2_1
Xlead_dummy lead_dn_b vdd vss vss vdd vdd lead_dummy sky130_fd_sc_hd__nand2_1

* dn no later than up plus the window
Xlag_set lag_dn_b lag_q_b vss vss vdd vdd lag_q sky130_fd_sc_hd__nand2_1
Xlag_clear lag_q clear_b vss vss vdd vdd lag_q_b sky130_fd_sc_hd__nand2_1

* up no later than dn plus the window
Xlead_set lead_up_b lead_q_b vss vss vdd vdd lead_q sky130_fd_sc_hd__nand2_1
Xlead_clear lead_q clear_b vss vss vdd vdd lead_q_b sky130_fd_sc_hd__nand2_1

Xboth lag_q lead_q vss vss vdd vdd both sky130_fd_sc_hd__and2_1

* verdict at the falling ref edge
Xref_invert ref vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_1
Xhold ref_b both vdd vss vss vdd vdd in_window sky130_fd_sc_hd__dfrtp_1

* latch clear after the verdict
* The clear starts two gates after the hold flop's clock, so the verdict is
* stored before the latches move.
Xclear_start1 ref vss vss vdd vdd clear_start1 sky130_fd_sc_hd__inv_1
Xclear_start2 clear_start1 vss vss vdd vdd clear_start2 sky130_fd_sc_hd__buf_1
Xclear_end ref vss vss vdd vdd clear_end sky130_fd_sc_hd__dlygate4sd3_1
Xclear clear_start2 clear_end vss vss vdd vdd clear_b sky130_fd_sc_hd__nand2_1

* wire estimates
Cup_ramp up_ramp vss 1f
Cdn_ramp dn_ramp vss 1f
Cclear clear_b vss 2f
.ends lock_flop
