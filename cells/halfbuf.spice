* Half-rate CML output, div2 retimed by the 4 GHz clock, switched
.subckt halfbuf in_p in_n clk_p clk_n out_p out_n ibias half_en vdd vss

* enable
* With half_en low the 50 uA leg is steered into a dummy diode instead of
* being opened. An open leg drove the bias block's output device into triode,
* which kicked the shared pgate and stepped the oscillator by 1.3 MHz.
Xen_n half_en_b half_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives only the switches
Xen_p half_en_b half_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42  $ twice the nfet for a mid-supply trip
* Each switch is a transmission gate. An nfet alone, with its source at the
* diode's 0.8 V, was barely on when slow and cold, and left the leg in triode.
XMswitch ibias half_en tail_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 0.2 V drop at 50 uA when slow and hot, keeps the bias output saturated
XMswitch_p ibias half_en_b tail_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ passes the leg where the nfet's body effect leaves it weak
XMdump ibias half_en_b dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the switch, so ibias sits where it does when enabled
XMdump_p ibias half_en dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XMswitch_p
XMdump_diode dump dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ copy of the tail diode
XMclamp tail_gate half_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds every tail off

* tail mirror, 50 uA diode
* The diode is twice outbuf's unit, so every tail runs at a lower overdrive.
* The clock followers leave the flop's tails about 0.12 V when slow and cold
* at 1.71 V, and at outbuf's overdrive they starved there.
XMbias tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 8 um unit at 0.5 um

* clock followers, 0.2 mA a side
* The flop's clock pairs sit at the bottom of its latches and need a clock
* near 1.1 V, while outbuf's common mode is about 1.55 V. Each follower's gate
* is therefore coupled to outbuf and biased from vdd, which puts the clock one
* Vgs under vdd.
XCclock_p clk_p follow_gate_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 35 fF, three times the follower's gate, so outbuf sees about 7 fF
XCclock_n clk_n follow_gate_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ matches the other side
XRclock_p vdd follow_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=18  $ 19 kOhm, corner near 250 MHz
XRclock_n vdd follow_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=18  $ matches the other side
XMfollow_p vdd follow_gate_p clock_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 10 um: low Vgs and gm for the clock pairs, at about 7 fF on outbuf
XMfollow_n vdd follow_gate_n clock_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ matches the other side
XMfollow_tail_p clock_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 4 units of the diode
XMfollow_tail_n clock_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ matches the other side

* retiming flop, master 0.3 mA
* The master tracks div2 while clk_n is high and holds from the rising edge
* of clk_p, half a tank period after div2 moved on the falling edge.
XMmaster_tail master_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ 6 units of the diode
XMmaster_clock_track master_track clock_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ steers 0.3 mA on the followers' 0.35 V, wide so its tail stays saturated
XMmaster_clock_hold master_hold clock_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matches the track side
XMmaster_track_p master_n in_p master_track vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ about 3 fF on div2, its offset only moves the sampling point
XMmaster_track_n master_p in_n master_track vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ matches the other half
XMmaster_hold_p master_n master_p master_hold vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ as wide as the track pair, loop gain over 1
XMmaster_hold_n master_p master_n master_hold vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ matches the other half
XRmaster_load_p vdd master_p vss sky130_fd_pr__res_high_po w=1.41 l=5.7  $ 1.6 kOhm, 0.48 V swing to switch the slave's pairs fully
XRmaster_load_n vdd master_n vss sky130_fd_pr__res_high_po w=1.41 l=5.7

* retiming flop, slave 0.6 mA
* The slave passes the master on the rising edge of clk_p, so both edges of
* out_half come from that edge, one tank period apart.
XMslave_tail slave_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54  $ 12 units of the diode
XMslave_clock_track slave_track clock_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ steers 0.6 mA on the followers' 0.35 V, wide so its tail stays saturated
XMslave_clock_hold slave_hold clock_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ matches the track side
XMslave_track_p slave_n master_p slave_track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 75 uA/um, switches fully on the master's 0.48 V
XMslave_track_n slave_p master_n slave_track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matches the other half
XMslave_hold_p slave_n slave_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ as wide as the track pair
XMslave_hold_n slave_p slave_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matches the other half
XRslave_load_p vdd slave_p vss sky130_fd_pr__res_high_po w=2.85 l=9.5  $ 1.22 kOhm, 0.73 V swing to switch the output pair fully when slow
XRslave_load_n vdd slave_n vss sky130_fd_pr__res_high_po w=2.85 l=9.5

* output stage, 2.4 mA into the converter
XMout_tail out_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42  $ 48 units of the diode
XMout_p out_n slave_p out_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ switches 2.4 mA on the slave's 0.73 V
XMout_n out_p slave_n out_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ matches the other half
XRout_load_n1 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8  $ 350 Ohm as three units, 0.65 V swing, 70 ps into 200 fF
XRout_load_n2 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8
XRout_load_n3 vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=8
XRout_load_p1 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8
XRout_load_p2 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8
XRout_load_p3 vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=8

* wire estimates
Cclock_p clock_p vss 5f  $ wire estimate
Cclock_n clock_n vss 5f  $ wire estimate
Cmaster_p master_p vss 2f  $ wire estimate
Cmaster_n master_n vss 2f  $ wire estimate
Cslave_p slave_p vss 3f  $ wire estimate
Cslave_n slave_n vss 3f  $ wire estimate
Cout_p out_p vss 10f  $ wire estimate inside the block
Cout_n out_n vss 10f  $ wire estimate inside the block
Ctail_gate tail_gate vss 10f  $ wire estimate
Cen half_en_b vss 2f  $ wire estimate
Cfollow_gate_p follow_gate_p vss 2f  $ wire estimate
Cfollow_gate_n follow_gate_n vss 2f  $ wire estimate
.ends halfbuf
