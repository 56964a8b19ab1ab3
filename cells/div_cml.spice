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
XRTOP vdd clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=80
* 81 kOhm, 9 uA divider
XRBOT clock_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=125
* 125 kOhm, clock bias at 0.61 vdd
XCB clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 fF bias decoupling

* master latch, tracks while clk_p is high
XMTAIL master_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* about 16x the cml_bias diode, saturated at 0.3 V
XMCP master_track clock_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* wide for low overdrive, steers 0.8 mA on a small clock
XMCN master_hold clock_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* wide for low overdrive, steers 0.8 mA on a small clock
XMTP master_n out_n master_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* half the clock pair, switches fully on 0.3 V
XMTN master_p out_p master_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* half the clock pair, switches fully on 0.3 V
XMHP master_n master_p master_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* as wide as the track pair, still regenerates at 0.4 mA
XMHN master_p master_n master_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* as wide as the track pair, still regenerates at 0.4 mA
XRMP vdd master_p vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz
XRMN vdd master_n vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz

* slave latch, tracks while clk_n is high
XSTAIL slave_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* about 16x the cml_bias diode, saturated at 0.3 V
XSCN slave_track clock_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* wide for low overdrive, steers 0.8 mA on a small clock
XSCP slave_hold clock_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* wide for low overdrive, steers 0.8 mA on a small clock
XSTP out_n master_p slave_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* half the clock pair, switches fully on 0.3 V
XSTN out_p master_n slave_track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* half the clock pair, switches fully on 0.3 V
XSHP out_n out_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* as wide as the track pair, still regenerates at 0.4 mA
XSHN out_p out_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* as wide as the track pair, still regenerates at 0.4 mA
XRSP vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz
XRSN vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=2.6
* 880 Ohm, self-oscillation near 2.9 GHz

* wire estimates
CWCP clock_p vss 4f
* wire estimate
CWCN clock_n vss 4f
* wire estimate
CWMP master_p vss 5f
* wire estimate
CWMN master_n vss 5f
* wire estimate
CWSP out_p vss 5f
* wire estimate
CWSN out_n vss 5f
* wire estimate
CWMT master_tail vss 2f
* wire estimate
CWST slave_tail vss 2f
* wire estimate
.ends div_cml
