* Current-steering charge pump
.subckt pump up up_b dn dn_b vctrl ibias force_mid pump_en vdd vss

* bias
* 13 uA a finger at about 0.7 V
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* enable
* minimum, drives three gates
Xen_n en_b pump_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_p en_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch drive
* pump_en low sends both currents to the dump node. Each switch gate comes
* through one gate from the opposite output of the detector, so both
* switches of a pair cross together. Driving the switches straight from the
* detector left 5 fC a cycle of net down charge in lock, so keep the gates.
* The two NAND gates share their pump_en footer and the two NOR gates their
* en_b header. In lock both gates on a shared device switch together.
* sized for two gates
Xnand_foot nand_x pump_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_head nor_x en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* up_on_b = nand(up, pump_en)
Xuon_n up_on_b up nand_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xuon_p up_on_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xuon_en up_on_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dn_dump = nand(dn, pump_en)
Xddp_n dn_dump dn nand_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xddp_p dn_dump dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xddp_en dn_dump pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up_dump_b = nor(up_b, en_b)
Xudp_p up_dump_b up_b nor_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xudp_n up_dump_b up_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xudp_en up_dump_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dn_on = nor(dn_b, en_b)
Xdon_p dn_on dn_b nor_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdon_n dn_on dn_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdon_en dn_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* up branch, 130 uA
* lvt keeps vp above the servo pair's source at the top of the window. L = 1
* matches it to the replica source, since at L = 0.5 this pair alone spread
* the up/down mismatch by 2.6 % sigma.
Xup_source up_node vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
* 0.11 V drop at ss
Xup_switch vctrl up_on_b up_node vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=10 ad=2.436 as=2.923 pd=19.7 ps=23.64
Xup_dump dump up_dump_b up_node vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=10 ad=2.436 as=2.923 pd=19.7 ps=23.64

* down branch, 130 uA
* five times the replica sink. L = 2 matches the two, since at L = 0.5 they
* spread the up/down mismatch by 4.4 % sigma. The input diode stays at
* L = 0.5 for the pump's other mirrors, so the width sets the current.
Xdn_sink dn_node ibias vss vss sky130_fd_pr__nfet_01v8 w=33 l=2 nf=10 ad=4.785 as=5.742 pd=35.9 ps=43.08
* 0.15 V drop at ss
Xdn_switch vctrl dn_on dn_node vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=10 ad=1.218 as=1.462 pd=11.3 ps=13.56
Xdn_dump dump dn_dump dn_node vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=10 ad=1.218 as=1.462 pd=11.3 ps=13.56

* replica at one fifth, switches held on
Xrep_source rep_up vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* one fifth of each switch
Xrep_up_switch replica vss rep_up vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
Xrep_dn_switch replica vdd rep_dn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
* 26 uA at the input diode's gate voltage
Xrep_sink rep_dn ibias vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=2 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36
* 0.25 pF, dominant pole of the servo loop. The replica slews with vctrl on
* the servo's bounded current, so a larger plate costs mismatch during a
* move (1 pF gave 40 % at the slow corner).
XCreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* mismatch servo
* The amplifier's output current adds to a fixed floor in the vp diode, so
* if its pair runs out of headroom at the bottom of the window the sources
* fall back to their nominal current instead of turning off. Its tail is
* about half the floor, which keeps the up current within about 0.5 to 1.5
* times nominal however far vctrl moves. The servo reads vctrl through the
* buffer's input select, so while force_mid pulls vctrl in from a rail it
* sees mid and keeps the up current nominal.
* a tenth of the up source, 13 uA at balance
Xvp_diode vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 13 uA floor, half the replica sink, so the nominal up current follows the
* long-channel sinks over corners and the servo is left a small correction
Xvp_floor vp ibias vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=2 ad=0.957 as=0.957 pd=7.18 ps=7.18
* about 6 uA tail, the servo's range
Xservo_tail servo_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide for a low gate voltage at the bottom of the window
Xservo_vctrl vp buf_in servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xservo_replica servo_load replica servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* source current density, so both input drains sit at vp
Xservo_load_diode servo_load servo_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xservo_load_out vp servo_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mid-supply divider, 9 uA
XRmid1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=100
XRmid2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* buffer input select
* minimum, drives one pass gate
Xfm_n fm_b force_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfm_p fm_b force_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gate loads only
Xsel_vctrl_n buf_in fm_b vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_vctrl_p buf_in force_mid vctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_mid buf_in force_mid mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vctrl to the buffer output, within 3 mV of mid 1 us after a rail at ss
Xclamp vctrl force_mid dump vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* dump buffer, unity gain from buf_in to dump
* 26 uA tail, for the slew on first
Xbuf_tail buf_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wide for a low gate voltage at the bottom of the window
Xbuf_in first buf_in buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbuf_fb buf_load dump buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* current density of the output device, so first sits at its gate voltage
Xbuf_load_diode buf_load buf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=0.5 ad=2.378 as=2.378 pd=16.98 ps=16.98
Xbuf_load_out first buf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=0.5 ad=2.378 as=2.378 pd=16.98 ps=16.98
* low threshold and width keep first above the input pair's source at the top of the window
Xout_drive dump first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64
* 143 uA sink covers a whole pump current
Xout_sink dump sink_gate vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.5 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48
* The sink's gate follows first through 0.5 pF, so a step of pump current
* into dump is taken by both output devices at once. The 300 kohm returns it
* to the ibias level within about 150 ns.
XCab first sink_gate sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XRab ibias sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=300
* Miller compensation, 0.5 pF and about 1 kohm
XCmiller first miller sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XRmiller miller dump vss sky130_fd_pr__res_high_po w=1.41 l=3

* 0.25 pF to vdd holds vp against the switch edges
XCvp vp vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 1 pF holds dump while a switch steers a whole pump current onto it
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimates
* vp across both sources
Cvp vp vss 10f
* switch drain runs
Cup_node up_node vss 5f
Cdn_node dn_node vss 5f
Cdump dump vss 10f
.ends pump
