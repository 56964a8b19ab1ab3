* Phase-window lock flop
.subckt lock_flop ref up dn in_window vdd vss
* ref is left unused: the first of up and dn starts every evaluation.

* first edge of up or dn
Xfirst_up_p vdd up first_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores the ramp within the cycle
Xfirst_dn_p first_stack dn first_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xfirst_up_p
Xfirst_up_n first_b up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a sharp start for the ramp
Xfirst_dn_n first_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xfirst_up_n

* window delay
* The ramp is loaded only by the clock inverter's gate, which is wide so
* that its threshold matches to about 4 mV where the ramp is slow.
XRwindow first_b ramp vss sky130_fd_pr__res_high_po w=0.35 l=24.7  $ 25.5 kOhm, with the inverter gate sets the window
Xclock_p clock ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ threshold matching and the ramp load
Xclock_n clock ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ threshold matching and the ramp load

* second edge
Xboth_up_p both_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restores only
Xboth_dn_p both_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restores only
Xboth_up_n both_b up both_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice minimum
Xboth_dn_n both_stack dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xboth_up_n

* second edge delay
* Two slow inverters delay the second edge by about 100 ps on purpose. They
* slow down at the slow corner as the ramp resistor and the clock inverter do,
* and speed up with them at the fast corner, which holds the window within
* 143 to 153 ps over the corners.
Xdelay_first_p delay_first both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.24 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long for the corner tracking
Xdelay_first_n delay_first both_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long for the corner tracking
Xdelay_second_p delay_second delay_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.24 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xdelay_first_p
Xdelay_second_n delay_second delay_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xdelay_first_n
Xboth_p both delay_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ an edge as sharp as the clock's
Xboth_n both delay_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* arbiter between clock and both
* The side whose input rises first pulls its output low and locks the other
* side out. both falls at the PFD reset while clock is still high, so each
* side holds its own decision until the clock falls. The hold is cleared
* before every evaluation and never depends on the previous verdict.
Xlate_other_p late_b early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xlate_clock_p late_b clock late_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked restore
Xlate_both_p late_pull both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked restore
Xlate_hold_p late_pull late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_both_p
Xlate_other_n late_b early_b late_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice minimum
Xlate_clock_n late_stack clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xearly_both_n
Xlate_both_n late_stack both late_hold_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only, minimum
Xlate_hold_n late_hold_stack late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only, minimum
Xlate_out_p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ balanced edges
Xlate_out_n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xearly_other_p early_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xlate_other_p
Xearly_both_p early_b both early_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_clock_p
Xearly_clock_p early_pull clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_both_p
Xearly_hold_p early_pull early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_hold_p
Xearly_other_n early_b late_b early_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_other_n
Xearly_both_n early_stack both vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_clock_n
Xearly_clock_n early_stack clock early_hold_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only, minimum
Xearly_hold_n early_hold_stack early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold only, minimum
Xearly_out_p early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xlate_out_p
Xearly_out_n early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xlate_out_n

* verdict, held between evaluations
Xverdict_early_p verdict_stack early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice minimum
Xverdict_hold_p verdict_b verdict verdict_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice minimum
Xverdict_early_n verdict_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_hold_n verdict_b verdict vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_late_p verdict_b_stack late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xverdict_early_p
Xverdict_b_hold_p verdict verdict_b verdict_b_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xverdict_hold_p
Xverdict_late_n verdict late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_b_hold_n verdict verdict_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* output
Xout_p in_window verdict_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ balanced edges into the synchroniser
Xout_n in_window verdict_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* wire estimates
Cramp ramp vss 1f
Cclock clock vss 2f
Cboth both vss 1f
.ends lock_flop
