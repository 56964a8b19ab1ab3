* LC oscillator: cross-coupled pair, varactors, coarse and fine banks
.subckt vco tank_p tank_n vctrl coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 force_mid ibias vdd vss

* tank wiring, per side
C_wire_p tank_p vss 20f  $ wire estimate
C_wire_n tank_n vss 20f  $ wire estimate

* cross-coupled pair
XM1 tank_p tank_n source_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ loop gain about 1.6 on the slowest band at slow 125 C
XM2 tank_n tank_p source_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ matches XM1

* source degeneration, bypassed at the carrier
XR1 source_p tail vss sky130_fd_pr__res_high_po w=10 l=2.3  $ about 120 ohm, linearises the pair at low frequency
XR2 source_n tail vss sky130_fd_pr__res_high_po w=10 l=2.3  $ matches XR1
XC1 source_p tail sky130_fd_pr__cap_mim_m3_1 w=41 l=41  $ 3.4 pF, 13 ohm at the carrier keeps most of the pair's gm
XC2 source_n tail sky130_fd_pr__cap_mim_m3_1 w=41 l=41  $ matches XC1

* tail mirror, 50 uA in, 4.5 mA out
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference unit, long for matching
XM4 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.68  $ 90 reference units, 3.5 mA at slow 125 C for 0.4 V of swing
XR3 ibias tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=100  $ reference noise filter, 2 MHz corner with XC3
XC3 tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF

* varactor gate bias ladder, 10 uA
XR4 vdd bias_mid vss sky130_fd_pr__res_high_po w=0.35 l=68.6  $ mid group at 0.63 vdd
XR5 bias_mid bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=60.2  $ with XR5b, keeps the low and mid taps
XR5b bias_fine bias_low vss sky130_fd_pr__res_high_po w=0.35 l=10  $ fine-unit diffusions at 0.30 vdd, same ladder total
XR6 bias_low vss vss sky130_fd_pr__res_high_po w=0.35 l=43.4  $ ladder foot, 180 kohm in all
XC4 bias_mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ ladder decoupling
XC5 bias_low vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ ladder decoupling
XC5b bias_fine vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ ladder decoupling

* varactors, well on vctrl
* Three groups per side have their gates biased at 0.24 vdd, 0.63 vdd and vdd,
* so that one group's C-V slope takes over as the next one flattens. The low and
* mid groups keep their diffusions on vss rather than on the well: with no source
* of holes the channel never inverts, so C falls monotonically with vctrl even at
* 125 C. The top group's gate sits above any vctrl, so its diffusions stay on vctrl.
XC_var_p_low tank_p var_p_low sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.0 pF coupling, 7 to 12 times the varactor
XR_var_p_low var_p_low bias_low vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm bias feed
XM_var_p_low vss var_p_low vss vctrl sky130_fd_pr__pfet_01v8 w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ long, for little diffusion on vctrl
XC_var_p_mid tank_p var_p_mid sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.0 pF coupling, 7 to 12 times the varactor
XR_var_p_mid var_p_mid bias_mid vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm bias feed
XM_var_p_mid vss var_p_mid vss vctrl sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ long, for little diffusion on vctrl
XC_var_p_top tank_p var_p_top sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.0 pF coupling, 7 to 12 times the varactor
XR_var_p_top var_p_top vdd vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm bias feed
XM_var_p_top vctrl var_p_top vctrl vctrl sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ long, for little diffusion on vctrl
XC_var_n_low tank_n var_n_low sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.0 pF coupling, 7 to 12 times the varactor
XR_var_n_low var_n_low bias_low vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm bias feed
XM_var_n_low vss var_n_low vss vctrl sky130_fd_pr__pfet_01v8 w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ long, for little diffusion on vctrl
XC_var_n_mid tank_n var_n_mid sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.0 pF coupling, 7 to 12 times the varactor
XR_var_n_mid var_n_mid bias_mid vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm bias feed
XM_var_n_mid vss var_n_mid vss vctrl sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ long, for little diffusion on vctrl
XC_var_n_top tank_n var_n_top sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.0 pF coupling, 7 to 12 times the varactor
XR_var_n_top var_n_top vdd vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 kohm bias feed
XM_var_n_top vctrl var_n_top vctrl vctrl sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ long, for little diffusion on vctrl

* fixed tank capacitance
XC6 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=19.55 l=19.55  $ centres the bands on 4.0 GHz
XC7 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=19.55 l=19.55  $ matches XC6

* coarse bank, binary in repeated units
XC_coarse0_0_p tank_p coarse0_0_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse0_0_n tank_n coarse0_0_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse0_0 coarse0_0_p coarse0 coarse0_0_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse0_0_p coarse0_0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse0_0_n coarse0_0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side
XC_coarse1_0_p tank_p coarse1_0_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse1_0_n tank_n coarse1_0_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse1_0 coarse1_0_p coarse1 coarse1_0_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse1_0_p coarse1_0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse1_0_n coarse1_0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side
XC_coarse1_1_p tank_p coarse1_1_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse1_1_n tank_n coarse1_1_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse1_1 coarse1_1_p coarse1 coarse1_1_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse1_1_p coarse1_1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse1_1_n coarse1_1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side
XC_coarse2_0_p tank_p coarse2_0_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse2_0_n tank_n coarse2_0_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse2_0 coarse2_0_p coarse2 coarse2_0_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse2_0_p coarse2_0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse2_0_n coarse2_0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side
XC_coarse2_1_p tank_p coarse2_1_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse2_1_n tank_n coarse2_1_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse2_1 coarse2_1_p coarse2 coarse2_1_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse2_1_p coarse2_1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse2_1_n coarse2_1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side
XC_coarse2_2_p tank_p coarse2_2_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse2_2_n tank_n coarse2_2_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse2_2 coarse2_2_p coarse2 coarse2_2_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse2_2_p coarse2_2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse2_2_n coarse2_2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side
XC_coarse2_3_p tank_p coarse2_3_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ 66 to 101 MHz step over the bands
XC_coarse2_3_n tank_n coarse2_3_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9  $ matches the p side
XM_coarse2_3 coarse2_3_p coarse2 coarse2_3_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ Q about 50 when on
XR_coarse2_3_p coarse2_3_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ grounds the switch, little loss
XR_coarse2_3_n coarse2_3_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

* fine slew bias, mirrored from the reference
XM5 slew_p ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1/76 of the reference
XM6 slew_p slew_p slew_p_top vdd sky130_fd_pr__pfet_01v8 w=3.36 l=8 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1  $ eight unit fingers, each unit gets 1/8
XM7 slew_p_top force_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off while forced
XM8 slew_n slew_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=8 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1  $ copy for the nmos reference
XM9 slew_n slew_n slew_n_bottom vss sky130_fd_pr__nfet_01v8 w=3.36 l=8 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1  $ eight unit fingers, each unit gets 1/8
XM10 slew_n_bottom force_mid_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off while forced
XM11 slew_p force_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ full drive while forced
XM12 slew_n force_mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ full drive while forced
XM13 force_mid_b force_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
XM14 force_mid_b force_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter

* fine bank, thermometer units with slewed gates
* Each side of a unit is an lvt gate capacitor whose diffusions sit at 0.30 vdd
* behind a large coupling MIM. The step is set by the oxide, not the MIM, so it
* holds within a few percent over the cap corners, and the channel forms over
* about 1 V of gate swing.
* Each gate is driven from its own code pin through two starved devices whose
* sources sit on the pin: the pfet charges the gate while the pin is high, the
* nfet discharges it while the pin is low, each at one unit finger's current.

XM_fine0_up fine0_gate slew_p fine0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine0_down fine0_gate slew_n fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine0_slew fine0_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine0_p tank_p fine0_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine0_n tank_n fine0_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine0_p fine0_p fine0_gate fine0_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine0_n fine0_n fine0_gate fine0_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine0_p fine0_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine0_n fine0_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine1_up fine1_gate slew_p fine1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine1_down fine1_gate slew_n fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine1_slew fine1_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine1_p tank_p fine1_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine1_n tank_n fine1_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine1_p fine1_p fine1_gate fine1_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine1_n fine1_n fine1_gate fine1_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine1_p fine1_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine1_n fine1_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine2_up fine2_gate slew_p fine2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine2_down fine2_gate slew_n fine2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine2_slew fine2_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine2_p tank_p fine2_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine2_n tank_n fine2_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine2_p fine2_p fine2_gate fine2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine2_n fine2_n fine2_gate fine2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine2_p fine2_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine2_n fine2_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine3_up fine3_gate slew_p fine3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine3_down fine3_gate slew_n fine3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine3_slew fine3_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine3_p tank_p fine3_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine3_n tank_n fine3_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine3_p fine3_p fine3_gate fine3_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine3_n fine3_n fine3_gate fine3_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine3_p fine3_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine3_n fine3_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine4_up fine4_gate slew_p fine4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine4_down fine4_gate slew_n fine4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine4_slew fine4_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine4_p tank_p fine4_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine4_n tank_n fine4_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine4_p fine4_p fine4_gate fine4_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine4_n fine4_n fine4_gate fine4_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine4_p fine4_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine4_n fine4_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine5_up fine5_gate slew_p fine5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine5_down fine5_gate slew_n fine5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine5_slew fine5_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine5_p tank_p fine5_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine5_n tank_n fine5_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine5_p fine5_p fine5_gate fine5_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine5_n fine5_n fine5_gate fine5_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine5_p fine5_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine5_n fine5_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine6_up fine6_gate slew_p fine6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine6_down fine6_gate slew_n fine6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine6_slew fine6_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine6_p tank_p fine6_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine6_n tank_n fine6_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine6_p fine6_p fine6_gate fine6_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine6_n fine6_n fine6_gate fine6_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine6_p fine6_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine6_n fine6_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine7_up fine7_gate slew_p fine7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine7_down fine7_gate slew_n fine7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine7_slew fine7_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine7_p tank_p fine7_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine7_n tank_n fine7_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine7_p fine7_p fine7_gate fine7_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine7_n fine7_n fine7_gate fine7_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine7_p fine7_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine7_n fine7_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine8_up fine8_gate slew_p fine8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine8_down fine8_gate slew_n fine8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine8_slew fine8_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine8_p tank_p fine8_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine8_n tank_n fine8_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine8_p fine8_p fine8_gate fine8_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine8_n fine8_n fine8_gate fine8_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine8_p fine8_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine8_n fine8_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine9_up fine9_gate slew_p fine9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine9_down fine9_gate slew_n fine9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine9_slew fine9_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine9_p tank_p fine9_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine9_n tank_n fine9_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine9_p fine9_p fine9_gate fine9_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine9_n fine9_n fine9_gate fine9_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine9_p fine9_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine9_n fine9_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine10_up fine10_gate slew_p fine10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine10_down fine10_gate slew_n fine10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine10_slew fine10_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine10_p tank_p fine10_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine10_n tank_n fine10_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine10_p fine10_p fine10_gate fine10_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine10_n fine10_n fine10_gate fine10_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine10_p fine10_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine10_n fine10_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine11_up fine11_gate slew_p fine11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine11_down fine11_gate slew_n fine11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine11_slew fine11_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine11_p tank_p fine11_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine11_n tank_n fine11_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine11_p fine11_p fine11_gate fine11_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine11_n fine11_n fine11_gate fine11_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine11_p fine11_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine11_n fine11_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine12_up fine12_gate slew_p fine12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine12_down fine12_gate slew_n fine12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine12_slew fine12_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine12_p tank_p fine12_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine12_n tank_n fine12_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine12_p fine12_p fine12_gate fine12_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine12_n fine12_n fine12_gate fine12_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine12_p fine12_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine12_n fine12_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine13_up fine13_gate slew_p fine13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine13_down fine13_gate slew_n fine13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine13_slew fine13_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine13_p tank_p fine13_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine13_n tank_n fine13_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine13_p fine13_p fine13_gate fine13_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine13_n fine13_n fine13_gate fine13_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine13_p fine13_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine13_n fine13_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine14_up fine14_gate slew_p fine14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine14_down fine14_gate slew_n fine14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine14_slew fine14_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine14_p tank_p fine14_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine14_n tank_n fine14_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine14_p fine14_p fine14_gate fine14_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine14_n fine14_n fine14_gate fine14_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine14_p fine14_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine14_n fine14_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

XM_fine15_up fine15_gate slew_p fine15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XM_fine15_down fine15_gate slew_n fine15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one unit finger, about 80 nA
XC_fine15_slew fine15_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ 0.74 pF, sets the gate slew
XC_fine15_p tank_p fine15_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF coupling, 8 times the unit
XC_fine15_n tank_n fine15_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matches the p side
XM_fine15_p fine15_p fine15_gate fine15_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 MHz per unit
XM_fine15_n fine15_n fine15_gate fine15_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the p side
XR_fine15_p fine15_p bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ diffusion bias, little loss
XR_fine15_n fine15_n bias_fine vss sky130_fd_pr__res_high_po w=0.35 l=200  $ matches the p side

.ends vco
