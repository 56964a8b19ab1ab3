* Tail bias for the two CML divider stages
.subckt cml_bias ibias nbias1 nbias2 vdd vss

* input mirror
XNIN ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* takes the 25 uA reference
XNMIR pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:1, 25 uA into the PMOS diode
XPDIODE pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit PMOS, 25 uA

* first stage, 50 uA diode for 0.8 mA tails
XP1 nbias1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* two units, 50 uA
XD1 nbias1 nbias1 vss vss sky130_fd_pr__nfet_01v8 w=3.05 l=0.5 ad=0.8845 as=0.8845 pd=6.68 ps=6.68
* 50 uA gives 0.8 mA tails at their 0.34 V drain
XC1 nbias1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* holds nbias1 against tail kickback

* second stage, 25 uA diode for 0.4 mA tails
XP2 nbias2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit, 25 uA
XD2 nbias2 nbias2 vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78
* 25 uA gives 0.4 mA tails at their 0.39 V drain
XC2 nbias2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* holds nbias2 against tail kickback

.ends cml_bias
