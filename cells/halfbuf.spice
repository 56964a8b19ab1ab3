* Half-rate CML output buffer, switched
.subckt halfbuf in_p in_n out_p out_n ibias half_en vdd vss

* enable
* The bias switch opens the 50 uA leg too, so with half_en low the bias
* block's output rests in triode and only leakage flows.
Xen_n half_en_b half_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives only the clamp
Xen_p half_en_b half_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42  $ twice the nfet for a mid-supply trip
XMswitch ibias half_en tail_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 0.2 V drop at 50 uA when slow and hot, keeps the bias output saturated
XMclamp tail_gate half_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds both tails off

* tail mirror, 50 uA diode
XMbias tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um unit at 0.5 um, as in outbuf

* first stage, 0.8 mA
XMfirst_tail first_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ 16 units of the diode
XMfirst_p first_n in_p first_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ 9 fF a side on div2 with its Miller share, about as large as the 12 fF budget allows, for matching
XMfirst_n first_p in_n first_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ matches the other half
XRfirst_load_n vdd first_n vss sky130_fd_pr__res_high_po w=2.85 l=7  $ 940 Ohm, 0.6 V swing to switch the second pair fully when slow, 35 ps
XRfirst_load_p vdd first_p vss sky130_fd_pr__res_high_po w=2.85 l=7

* second stage, 2.4 mA into the converter
XMsecond_tail second_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5  $ 48 units of the diode
XMsecond_p out_n first_p second_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ switches 2.4 mA on the first stage's 0.6 V
XMsecond_n out_p first_n second_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ matches the other half
XRsecond_load_n1 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8  $ 350 Ohm as three units, 0.65 V swing, 70 ps into 200 fF
XRsecond_load_n2 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8
XRsecond_load_n3 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8
XRsecond_load_p1 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8
XRsecond_load_p2 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8
XRsecond_load_p3 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8

* wire estimates
Cfirst_p first_p vss 3f  $ wire estimate
Cfirst_n first_n vss 3f  $ wire estimate
Cout_p out_p vss 10f  $ wire estimate inside the block
Cout_n out_n vss 10f  $ wire estimate inside the block
Ctail_gate tail_gate vss 10f  $ wire estimate
Cen half_en_b vss 2f  $ wire estimate
.ends halfbuf
