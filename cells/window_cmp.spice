* Window comparators on vctrl
.subckt window_cmp vctrl above below vdd vss

* ladder from vdd, 5.6 uA
* Each segment is one resistor with the same two heads, so the taps hold
* their fractions of vdd over the corners.
XRtop vdd upper vss sky130_fd_pr__res_high_po w=0.35 l=106.3  $ 106.7 kOhm, upper tap at two thirds of vdd
XRmiddle upper lower_high vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100.5 kOhm
XRlower_step lower_high lower vss sky130_fd_pr__res_high_po w=0.35 l=8.7  $ 9.6 kOhm, 15 mV at the lower tap
XRbottom lower foot vss sky130_fd_pr__res_high_po w=0.35 l=97.5  $ 98.0 kOhm, lower tap at a third of vdd
XRupper_step foot vss vss sky130_fd_pr__res_high_po w=0.35 l=7.8  $ 8.7 kOhm, 15 mV at the upper tap

* hysteresis
* The upper step sits at the foot of the ladder, where an nfet switch sees the
* full vdd on its gate. Shorting it lowers the upper tap once above is set.
Xupper_short foot above vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.4 kOhm against the 8.7 kOhm step
Xlower_short lower_high below lower vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 V of drive at the tap, 0.4 kOhm

* above, nfet pair at two thirds of vdd
XRupper_tail upper_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=60  $ 60.7 kOhm, about 7 uA
Xupper_ref upper_mirror upper upper_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2 for a few mV of offset
Xupper_in upper_out vctrl upper_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches Xupper_ref
Xupper_load_d upper_mirror upper_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold keeps the pair out of triode
Xupper_load upper_out upper_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches Xupper_load_d
Xabove_p above upper_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the synchroniser and the switch
Xabove_n above upper_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, upper_out never falls below the tail

* below, pfet pair at a third of vdd
XRlower_tail vdd lower_tail vss sky130_fd_pr__res_high_po w=0.35 l=60  $ 60.7 kOhm, about 7 uA
Xlower_ref lower_out lower lower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold leaves the tail headroom at 1.71 V
Xlower_in lower_mirror vctrl lower_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches Xlower_ref
Xlower_load_d lower_mirror lower_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for matching
Xlower_load lower_out lower_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches Xlower_load_d
Xbelow_p below lower_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, lower_out never rises above the tail
Xbelow_n below lower_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the synchroniser and the switch

* wire estimates
Cvctrl vctrl vss 3f
Cabove above vss 3f
Cbelow below vss 3f
.ends window_cmp
