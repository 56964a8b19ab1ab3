* Window comparators on vctrl
.subckt window_cmp vctrl above below vdd vss

* ladder from vdd, 5.4 uA
* Every segment is built from the same w=0.35 l=10 unit, so the head
* resistance cancels in the tap ratios.
* upper segment
XRtop0 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=10  $ ten 10.9 kOhm units
XRtop1 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop2 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop3 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop4 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop5 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop6 top6 top7 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop7 top7 top8 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop8 top8 top9 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRtop9 top9 upper_high vss sky130_fd_pr__res_high_po w=0.35 l=10
* upper hysteresis step
XRupper_step1 upper_high upper_low vss sky130_fd_pr__res_high_po w=0.35 l=10  $ four in parallel, vdd/122
XRupper_step2 upper_high upper_low vss sky130_fd_pr__res_high_po w=0.35 l=10
XRupper_step3 upper_high upper_low vss sky130_fd_pr__res_high_po w=0.35 l=10
XRupper_step4 upper_high upper_low vss sky130_fd_pr__res_high_po w=0.35 l=10
* middle segment
XRmiddle0 upper_low middle1 vss sky130_fd_pr__res_high_po w=0.35 l=10  $ ten units
XRmiddle1 middle1 middle2 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle2 middle2 middle3 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle3 middle3 middle4 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle4 middle4 middle5 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle5 middle5 middle6 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle6 middle6 middle7 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle7 middle7 middle8 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle8 middle8 middle9 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRmiddle9 middle9 lower_high vss sky130_fd_pr__res_high_po w=0.35 l=10
* lower hysteresis step
XRlower_step1 lower_high lower_low vss sky130_fd_pr__res_high_po w=0.35 l=10  $ four in parallel
XRlower_step2 lower_high lower_low vss sky130_fd_pr__res_high_po w=0.35 l=10
XRlower_step3 lower_high lower_low vss sky130_fd_pr__res_high_po w=0.35 l=10
XRlower_step4 lower_high lower_low vss sky130_fd_pr__res_high_po w=0.35 l=10
* lower segment
XRbottom0 lower_low bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=10  $ ten units
XRbottom1 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom2 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom3 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom4 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom5 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom6 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom7 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom8 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.35 l=10
XRbottom9 bottom9 vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* tap selection for hysteresis
* above trips up at upper_high and back at upper_low
XSupper_high_n upper_high above_b upper_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives a gate only
XSupper_high_p upper_high above upper_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XSupper_low_n upper_low above upper_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XSupper_low_p upper_low above_b upper_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
* below trips up at lower_low and back at lower_high
XSlower_high_n lower_high below lower_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XSlower_high_p lower_high below_b lower_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XSlower_low_n lower_low below_b lower_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XSlower_low_p lower_low below lower_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* bias
XRbias vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=240  $ 240 kOhm, about 4.5 uA
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for matching
XMpbias_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one diode unit
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold for headroom

* above, nmos pair near two thirds of vdd
XMupper_tail upper_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 9 uA, two diode units
XMupper_ref upper_mirror upper_ref upper_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2 for a few mV of offset
XMupper_in upper_stage1 vctrl upper_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMupper_ref
XMupper_load_d upper_mirror upper_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold keeps the pair out of triode
XMupper_load upper_stage1 upper_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMupper_load_d
XMupper_gain upper_stage2 upper_stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same density as the load
XMupper_sink upper_stage2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 9 uA
Xupper_invert upper_stage2 vss vss vdd vdd above_b sky130_fd_sc_hd__inv_1
Xupper_drive above_b vss vss vdd vdd above sky130_fd_sc_hd__inv_2

* below, pmos pair near a third of vdd
XMlower_tail lower_tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 9 uA, two diode units
XMlower_ref lower_stage1 lower_ref lower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold keeps the tail out of triode at 1.71 V
XMlower_in lower_mirror vctrl lower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMlower_ref
XMlower_load_d lower_mirror lower_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for matching
XMlower_load lower_stage1 lower_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMlower_load_d
XMlower_gain lower_stage2 lower_stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same density as the load
XMlower_source lower_stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 9 uA
Xlower_invert lower_stage2 vss vss vdd vdd below_b sky130_fd_sc_hd__inv_1
Xlower_drive below_b vss vss vdd vdd below sky130_fd_sc_hd__inv_2

* wire estimates
Cvctrl vctrl vss 3f
Cupper_ref upper_ref vss 2f
Clower_ref lower_ref vss 2f
Cabove above vss 3f
Cbelow below vss 3f
.ends window_cmp
