* haytank-clock top level, coil outside
.subckt pll_top ref_in out_p out_n out_half_p out_half_n tank_p tank_n coarse0 coarse1 coarse2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ force_mid pump_en half_en above below in_window clk_logic clk_count vdd vdd_half vss

* bias
xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd vss bias

* oscillator
xvco tank_p tank_n vctrl coarse0 coarse1 coarse2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ force_mid ibias_vco vdd vss vco

* feedback divider, 4 GHz to 250 MHz
xcml_bias ibias_cml nbias1 nbias2 vdd vss cml_bias
xdiv1 tank_p tank_n div2_p div2_n nbias1 vdd vss div_cml
xdiv2 div2_p div2_n div4_p div4_n nbias2 vdd vss div_cml
xcml2cmos div4_p div4_n div4 vdd vss cml2cmos
xdiv8 div4 div8 vdd vss div_tspc
xdiv16 div8 fb vdd vss div_tspc

* count clock, fb / 4
xcount2 fb count2 vdd vss div_tspc
xcount4 count2 clk_count vdd vss div_tspc

* reference and logic clock, ref / 4
xrefbuf ref_in ref vdd vss refbuf
xlogic2 ref logic2 vdd vss div_tspc
xlogic4 logic2 clk_logic vdd vss div_tspc

* detector, pump and filter
xpfd ref fb up up_b dn dn_b vdd vss pfd
xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd vss pump
xfilter vctrl vss loop_filter

* window and lock detection
xwindow vctrl above below vdd vss window_cmp
xlock ref up dn in_window vdd vss lock_flop

* output buffer
xoutbuf tank_p tank_n out_p out_n half_clock_p half_clock_n ibias_buf vdd vss outbuf

* half-rate output from the first divider stage, retimed by outbuf's second stage, on its own supply pin
xhalfbuf div2_p div2_n half_clock_p half_clock_n out_half_p out_half_n ibias_half half_en vdd_half vss halfbuf

* wire estimates between blocks
cw_div2_p div2_p vss 8f
cw_div2_n div2_n vss 8f
cw_half_in_p div2_p vss 6f
cw_half_in_n div2_n vss 6f
cw_half_clock_p half_clock_p vss 10f
cw_half_clock_n half_clock_n vss 10f
cw_out_half_p out_half_p vss 40f
cw_out_half_n out_half_n vss 40f
cw_half_en half_en vss 5f
cw_div4_p div4_p vss 10f
cw_div4_n div4_n vss 10f
cw_div4 div4 vss 5f
cw_div8 div8 vss 5f
cw_fb fb vss 15f
cw_count2 count2 vss 3f
cw_ref ref vss 15f
cw_logic2 logic2 vss 3f
cw_up up vss 5f
cw_up_b up_b vss 5f
cw_dn dn vss 5f
cw_dn_b dn_b vss 5f
cw_vctrl vctrl vss 10f
cw_ibias_vco ibias_vco vss 10f
cw_ibias_cml ibias_cml vss 10f
cw_ibias_pump ibias_pump vss 10f
cw_ibias_buf ibias_buf vss 10f
cw_ibias_half ibias_half vss 10f
.ends pll_top
