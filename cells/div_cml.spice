* CML master-slave divide-by-2
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss

* input coupling and clock bias
XCP clk_p clock_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 200 fF, four times the clock gate
XCN clk_n clock_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 200 fF, four times the clock gate
XRBP clock_p clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=9.5
* 10 kOhm, settles in 2 ns, corner near 70 MHz
XRBN clock_n clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=9.5
* 10 kOhm, settles in 2 ns, corner near 70 MHz
XRTOP1 vdd top_1 vss sky130_fd_pr__res_high_po w=0.35 l=40
* 81 kOhm in all, 9 uA divider, drawn as two straight 40 um segments to keep the extracted netlist short
XRTOP2 top_1 clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=40
* second of two
XRBOT1 clock_bias bottom_1 vss sky130_fd_pr__res_high_po w=0.35 l=41.665
* 125 kOhm in all, clock bias at 0.61 vdd, drawn as three straight 41.665 um segments beside the taller core
XRBOT2 bottom_1 bottom_2 vss sky130_fd_pr__res_high_po w=0.35 l=41.665
* second of three
XRBOT3 bottom_2 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.665
* last of three
XCB clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 fF bias decoupling

* master latch, tracks while clk_p is high
XMTAIL master_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* about 16x the cml_bias diode, saturated at 0.3 V, in four 12 um fingers as its gate carries only DC
XMCPA master_track clock_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half of 24 um, wide for low overdrive, steers 0.8 mA on a small clock. One 12 um finger, gate fed from both ends, split so the pair sits symmetric about the axis
XMCPB master_track clock_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* other half, mirrored across the axis
XMCNA master_hold clock_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half of 24 um, wide for low overdrive, steers 0.8 mA on a small clock. One 12 um finger, gate fed from both ends, split so the pair sits symmetric about the axis
XMCNB master_hold clock_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* other half, mirrored across the axis
XMTP master_n out_n master_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* half the clock pair, switches fully on 0.3 V, two 8 um fingers around one drain strip
XMTN master_p out_p master_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* half the clock pair, switches fully on 0.3 V, two 8 um fingers around one drain strip
XMHP master_n master_p master_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* as wide as the track pair, still regenerates at 0.4 mA, two 8 um fingers
XMHN master_p master_n master_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* as wide as the track pair, still regenerates at 0.4 mA, two 8 um fingers
XRMP vdd master_p vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz
XRMN vdd master_n vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz

* slave latch, tracks while clk_n is high
XSTAIL slave_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* about 16x the cml_bias diode, saturated at 0.3 V, in four 12 um fingers as its gate carries only DC
XSCNA slave_track clock_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half of 24 um, wide for low overdrive, steers 0.8 mA on a small clock. One 12 um finger, gate fed from both ends, split so the pair sits symmetric about the axis
XSCNB slave_track clock_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* other half, mirrored across the axis
XSCPA slave_hold clock_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half of 24 um, wide for low overdrive, steers 0.8 mA on a small clock. One 12 um finger, gate fed from both ends, split so the pair sits symmetric about the axis
XSCPB slave_hold clock_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* other half, mirrored across the axis
XSTP out_n master_p slave_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* half the clock pair, switches fully on 0.3 V, two 8 um fingers around one drain strip
XSTN out_p master_n slave_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* half the clock pair, switches fully on 0.3 V, two 8 um fingers around one drain strip
XSHP out_n out_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* as wide as the track pair, still regenerates at 0.4 mA, two 8 um fingers
XSHN out_p out_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* as wide as the track pair, still regenerates at 0.4 mA, two 8 um fingers
XRSP vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz
XRSN vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz

.ends div_cml
