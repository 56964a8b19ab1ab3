* Tapered CML output buffer
.subckt outbuf in_p in_n out_p out_n tap_p tap_n ibias vdd vss

* tail mirror, 50 uA diode
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um unit at 0.5 um, about 0.15 V overdrive

* first stage, 1.6 mA
* The input is DC-coupled to the tank, so this pair sits at the vdd common
* mode. Its offset sees only the bare tank slope, which at the slow corner is
* about 6 V/ns, so the pair is sized for matching at the cost of tank load.
XMfirst_tail first_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86  $ 32 units of the bias diode
XMfirst_p first_n in_p first_tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ regular Vt for 1.5 mV sigma, lvt mismatches twice as much at short l
XMfirst_n first_p in_n first_tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ matches the other half
XRfirst_load_n1 vdd first_n vss sky130_fd_pr__res_high_po w=2.85 l=3.73  $ 284 Ohm with its twin, 0.45 V swing, wide against head mismatch
XRfirst_load_n2 vdd first_n vss sky130_fd_pr__res_high_po w=2.85 l=3.73
XRfirst_load_p1 vdd first_p vss sky130_fd_pr__res_high_po w=2.85 l=3.73
XRfirst_load_p2 vdd first_p vss sky130_fd_pr__res_high_po w=2.85 l=3.73

* second stage, 2.0 mA, also the retiming clock of halfbuf
XMsecond_tail second_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18  $ 40 units of the bias diode
XMsecond_p tap_n first_p second_tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ gain near 2 into the third pair
XMsecond_n tap_p first_n second_tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matches the other half
XRsecond_load_n1 vdd tap_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8  $ 229 Ohm as four units, 0.46 V swing
XRsecond_load_n2 vdd tap_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRsecond_load_n3 vdd tap_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRsecond_load_n4 vdd tap_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRsecond_load_p1 vdd tap_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRsecond_load_p2 vdd tap_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRsecond_load_p3 vdd tap_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRsecond_load_p4 vdd tap_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8

* third stage, 2.8 mA
XMthird_tail third_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=224 l=0.5 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82  $ 56 units of the bias diode
XMthird_p out_n tap_p third_tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ same pair as the second stage
XMthird_n out_p tap_n third_tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matches the other half
XRthird_load_n1 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8  $ 153 Ohm as six units, 0.43 V swing into the 150 fF load
XRthird_load_n2 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_n3 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_n4 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_n5 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_n6 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_p1 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_p2 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_p3 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_p4 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_p5 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8
XRthird_load_p6 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=6.8

* wire estimates
Cfirst_p first_p vss 3f  $ wire estimate
Cfirst_n first_n vss 3f  $ wire estimate
Csecond_p tap_p vss 5f  $ wire estimate
Csecond_n tap_n vss 5f  $ wire estimate
Cout_p out_p vss 20f  $ wire estimate
Cout_n out_n vss 20f  $ wire estimate
Cibias ibias vss 5f  $ wire estimate
.ends outbuf
