* Phase-window lock flop
.subckt lock_flop ref up dn in_window vdd vss
* ref is left unused: the first of up and dn clocks the flop every cycle.

* first edge of up or dn
Xfirst_up_p vdd up first_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only restores the ramp
Xfirst_dn_p first_stack dn first_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
Xfirst_up_n first_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, a fifth of the window resistor
Xfirst_dn_n first_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches Xfirst_up_n

* window delay
* The ramp is loaded by a gate rather than MIM. Gate capacitance holds within
* 1% over the corners, so only the resistor spread reaches the window.
XRwindow first_b ramp vss sky130_fd_pr__res_high_po w=0.35 l=23  $ 24 kOhm, with the gate load sets the window
XCwindow vss ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 3.4 fF
Xclock_p clock ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives four clock gates
Xclock_n clock ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* both up and dn, transparent while clock is low
* sample falls slowly on purpose. Its delay grows faster than the ramp's at
* the slow corner, which keeps the window from stretching there. At zero
* skew the clock must still rise before the PFD reset (0.27 ns pulse at the
* fast corner), and sample must reach ground within the pulse.
Xsample_clock vdd clock sample_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ restores the load within a cycle
Xsample_up_p sample_top up sample vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches Xsample_clock
Xsample_dn_p sample_top dn sample vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches Xsample_clock
Xsample_up_n sample up sample_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, sets the data delay with the load
Xsample_dn_n sample_stack dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches Xsample_up_n
Xsample_load vss sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 fF, centres the window over the corners

* second edge too late
Xin_time_p vdd clock in_time vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, precharge
Xin_time_n in_time sample in_time_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ overrides the keeper
Xin_time_clock in_time_stack clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches Xin_time_n
* The keeper holds in_time while the clock stays high, which happens when fb
* or ref stops and up or dn sticks high.
Xin_time_keep vdd in_window_b in_time vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, loses to the stack

* verdict
Xverdict_p in_window_b in_time vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ overrides the hold inverter
Xverdict_n in_window_b in_time verdict_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ overrides the hold inverter
Xverdict_clock verdict_stack clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches Xverdict_n

* output and static hold
Xout_p in_window in_window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ balanced edges into the synchroniser
Xout_n in_window in_window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
Xhold_p in_window_b in_window vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, holds the verdict between clocks
Xhold_n in_window_b in_window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak

* wire estimates
Cramp ramp vss 1f
Csample sample vss 1f
.ends lock_flop
