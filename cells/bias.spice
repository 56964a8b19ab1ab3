* Bias generator
.subckt bias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd vss

* vdd/4 tap, about 9 uA
XRtap1 vdd tap_high vss sky130_fd_pr__res_high_po w=0.35 l=50
XRtap2 tap_high tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=50
XRtap3 tap_mid vref vss sky130_fd_pr__res_high_po w=0.35 l=50
XRtap4 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* Reference resistor. Three units of the loop filter's own 6.25 kohm unit
* (same width and length), so Icp times the filter R tracks vdd alone.
XRref1 vres ref_a vss sky130_fd_pr__res_high_po w=1.41 l=25.9
XRref2 ref_a ref_b vss sky130_fd_pr__res_high_po w=1.41 l=25.9
XRref3 ref_b vss vss sky130_fd_pr__res_high_po w=1.41 l=25.9

* reference source, 12 fingers of 2 uA
Xref vres pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

* amplifier holding vres at vref
* 4 uA tail
Xtail tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* pmos pair for the 0.45 V input
Xamp_ref pgate vref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamp_res sense vres tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror for a low systematic offset
Xload_in sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_out pgate sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole and supply tracking on pgate
XCpgate vdd pgate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start-up
* One reference finger feeds a sense diode. The amplifier's own diode can't
* be the sense, because it turns off when vres overshoots and start-up then
* holds pgate low for good.
Xsense_source started pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA sense diode
Xsense_diode started started vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* under 2 uA pull-up
Xstart_pull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four times the diode's W/L, wins once current flows
Xstart_sense kick started vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls pgate low while everything is off
Xstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, 2 uA a finger
* 50 uA
Xout_vco ibias_vco pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54
* 25 uA, wider fingers rather than half a finger
Xout_cml ibias_cml pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 nf=12 ad=1.856 as=2.165 pd=16.28 ps=18.99
* 26 uA, 13/12 of the reference so the pump gets Icp/5
Xout_pump ibias_pump pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 nf=13 ad=2.03 as=2.03 pd=18.06 ps=18.06
* 50 uA
Xout_buf ibias_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54
* 50 uA, kept flowing by halfbuf when it is disabled
Xout_half ibias_half pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54

* runs to the consumers, wire estimate
Cvco ibias_vco vss 20f
Ccml ibias_cml vss 20f
Cpump ibias_pump vss 20f
Cbuf ibias_buf vss 20f
Chalf ibias_half vss 20f
* pgate across the block, wire estimate
Cpgate pgate vss 10f
.ends bias
