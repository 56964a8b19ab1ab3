* haytank-clock with a behavioural oscillator and feedback divider
* The oscillator and the divide-by-16 are replaced by one phase integrator
* fitted to the vco bench at the corner being run; every other block is the
* transistor cell. This is the specification's fallback settling form, never
* a sign-off of the transistor loop.
.subckt pll_behavioural ref_in out_p out_n out_half_p out_half_n tank_p tank_n coarse0 coarse1 coarse2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ force_mid pump_en half_en above below in_window clk_logic clk_count vdd vdd_half vss
+ params: vcentre=0.9 fcentre=4e9 slope=220e6 curvature=0 cvctrl=0.6p theta0=0

* bias
xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd vss bias
rvco_load ibias_vco vss 20k
rbuf_load ibias_buf vss 20k
rhalf_load ibias_half vss 20k
rcml_load ibias_cml vss 30k

* oscillator phase in fb cycles, 1 V a cycle
bphase vss theta i = (fcentre + slope*(v(vctrl)-vcentre) + curvature*(v(vctrl)-vcentre)^2) / 16 * 1e-9
ctheta theta vss 1n
cvaractor vctrl vss {cvctrl}

* feedback divider output with finite edges
bfb fb_ideal vss v = v(vdd) / 2 * (1 + tanh(20 * sin(6.283185307 * v(theta))))
rfb fb_ideal fb 200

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

* idle tank and output ports
rtank_p tank_p vdd 1k
rtank_n tank_n vdd 1k
rout_p out_p vdd 1k
rout_n out_n vdd 1k

* The phase integrator has no first divider stage, so halfbuf is left out.
* Its outputs idle at their own supply, which then draws nothing, and
* half_en sees only its wire.
rout_half_p out_half_p vdd_half 1k
rout_half_n out_half_n vdd_half 1k

* wire estimates between blocks
cw_half_en half_en vss 5f
cw_fb fb vss 15f
cw_count2 count2 vss 3f
cw_ref ref vss 15f
cw_logic2 logic2 vss 3f
cw_up up vss 5f
cw_up_b up_b vss 5f
cw_dn dn vss 5f
cw_dn_b dn_b vss 5f
cw_vctrl vctrl vss 10f
cw_ibias_pump ibias_pump vss 10f
.ends pll_behavioural
