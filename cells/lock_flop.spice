* Phase-window lock flop
.subckt lock_flop ref up dn in_window vdd vss
* ref is left unused: the first of up and dn starts every evaluation.

* The first of up and dn charges first_ramp from vss, and the second charges
* both_ramp, which a divider of the same resistors holds at 0.32 of vdd
* between evaluations. Once both are charging, the two nodes see the same
* network and follow the same waveform shifted in time, so the comparator can
* sample them at any time after both_ramp has started and still reads which
* one came first. The window is the time first_ramp takes to rise from vss to
* 0.32 of vdd, a res_high_po and gate-oxide time constant. The drivers and
* the comparator's timing cancel between the two sides, and only the
* comparator's offset is left.

* dn held back
* In lock the pump's switching puts dn ahead of up by up to 17 ps (fast), and
* the flop would read that as phase error. dn therefore reaches the flop
* through a small resistor, which centres the window on the lock point.
XRdn_delay dn dn_late vss sky130_fd_pr__res_high_po w=0.35 l=2.5  $ 3.5 kOhm into the six dn_late gates, about 15 ps

* first edge of up or dn
Xfirst_up_n first_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls down as the both stacks do
Xfirst_dn_n first_b dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xfirst_up_n
* stacked both ways so that up and dn see the same
Xfirst_up_p vdd up first_up_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores only, minimum
Xfirst_up_dn_p first_up_stack dn_late first_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores only, minimum
Xfirst_dn_p vdd dn_late first_dn_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xfirst_up_p
Xfirst_dn_up_p first_dn_stack up first_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xfirst_up_dn_p
Xfirst_on_p first_on first_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 5 % of the ramp's 29.8 kOhm
Xfirst_on_n first_on first_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ empties the ramp after the pulse

* second edge of up and dn, stacked both ways
Xboth_up_n both_b up both_up_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two stacks of two pull down as Xfirst_up_n
Xboth_up_dn_n both_up_stack dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xboth_up_n
Xboth_dn_n both_b dn_late both_dn_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xboth_up_n
Xboth_dn_up_n both_dn_stack up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xboth_up_n
Xboth_up_p both_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores only, minimum
Xboth_dn_p both_b dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xboth_up_p
* both_ramp sees the resistance of Xboth_on_p through the divider, scaled by
* the square of 0.68, so Xboth_on_p is that fraction of Xfirst_on_p.
Xboth_on_p both_on both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5  $ 0.46 of Xfirst_on_p
Xboth_on_n both_on both_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ramps
* first_ramp has both resistors on first_on, so once both_on is high the two
* ramps see the same network.
XRfirst_top first_on first_ramp vss sky130_fd_pr__res_high_po w=0.35 l=43  $ matches XRboth_top
XRfirst_bottom first_on first_ramp vss sky130_fd_pr__res_high_po w=0.35 l=92.4  $ matches XRboth_bottom
XRboth_top both_on both_ramp vss sky130_fd_pr__res_high_po w=0.35 l=43  $ 43.8 kOhm, with XRboth_bottom holds both_ramp at 0.32 of vdd
XRboth_bottom both_ramp vdd vss sky130_fd_pr__res_high_po w=0.35 l=92.4  $ 93.0 kOhm, 29.8 kOhm with XRboth_top sets the window
Xfirst_load vdd first_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverted ramp capacitance, keeps the resistors' own near a fifth
Xboth_load vdd both_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xfirst_load

* sampling clock, after both_ramp has started
Xsample_b_p sample_b both_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsample_b_n sample_b both_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xsample_p sample sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives the comparator's tail and precharge
Xsample_n sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ half Xsample_p

* comparator
* It must decide within the PFD pulse, before the ramps are released.
Xcmp_tail cmp_tail sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ decides 50 ps before the ramps are released at the fast corner
Xcmp_first_in first_drain first_ramp cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold for ramps near 0.8 V, about 12 mV of offset between the pair
Xcmp_both_in both_drain both_ramp cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches Xcmp_first_in
Xcmp_first_n first_out both_out first_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast regeneration
Xcmp_both_n both_out first_out both_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches Xcmp_first_n
Xcmp_first_p first_out both_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast regeneration
Xcmp_both_p both_out first_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches Xcmp_first_p
Xcmp_first_pre first_out sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, minimum
Xcmp_both_pre both_out sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xcmp_first_pre
Xcmp_tail_pre cmp_tail sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeps the pair off between samples
Xcmp_first_drain_pre first_drain sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, minimum
Xcmp_both_drain_pre both_drain sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xcmp_first_drain_pre

* verdict, held between evaluations
* both_out low sets in_window and first_out low clears it.
Xverdict_in_p verdict both_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_hold_p verdict verdict_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_in_n verdict both_out verdict_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_hold_n verdict_stack verdict_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xverdict_out_p verdict_b first_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xverdict_in_p
Xverdict_b_hold_p verdict_b verdict vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xverdict_hold_p
Xverdict_out_n verdict_b first_out verdict_b_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xverdict_in_n
Xverdict_b_hold_n verdict_b_stack verdict vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches Xverdict_hold_n

* output
Xout_p in_window verdict_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ balanced edges into the synchroniser
Xout_n in_window verdict_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* wire estimates
Cdn_late dn_late vss 0.5f
Cfirst_b first_b vss 1f
Cfirst_on first_on vss 1f
Cfirst_ramp first_ramp vss 1f
Cboth_b both_b vss 1f
Cboth_on both_on vss 1f
Cboth_ramp both_ramp vss 1f
Csample_b sample_b vss 0.5f
Csample sample vss 1f
Ccmp_tail cmp_tail vss 0.5f
Cfirst_drain first_drain vss 0.5f
Cboth_drain both_drain vss 0.5f
Cfirst_out first_out vss 1f
Cboth_out both_out vss 1f
Cverdict verdict vss 0.5f
Cverdict_b verdict_b vss 0.5f
.ends lock_flop
