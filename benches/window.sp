* window_cmp thresholds and hysteresis, vctrl ramped slowly up and then down
.options method=gear

* supply and the comparators
Vsupply vdd 0 {vdd}
Xwindow vctrl above below vdd 0 window_cmp

* D inputs of the synchroniser flops in the control logic, as drawn in
* sky130_fd_sc_hd__dfrtp_1
Xabove_load_n above_load above 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xabove_load_p above_load above vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbelow_load_n below_load below 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbelow_load_p below_load below vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vctrl from 0.4 to 1.4 V and back. It crosses 0.31 to 0.36 and 0.64 to 0.69
* of vdd in 4 us each, about 23 mV/us, where the comparators' delay of about
* 20 ns moves a threshold by 0.5 mV. A DC sweep can't be used: ngspice leaves
* the latched branch at the first point past the threshold, so both
* directions read the same.
Vctrl vctrl 0 pwl(0 0.4 1u 0.4
+ 1.2u {0.31*vdd} 5.2u {0.36*vdd} 5.4u {0.64*vdd} 9.4u {0.69*vdd} 9.6u 1.4 10.1u 1.4
+ 10.3u {0.69*vdd} 14.3u {0.64*vdd} 14.5u {0.36*vdd} 18.5u {0.31*vdd} 18.7u 0.4)

* Trap rang on the output edge at the fast corner with 4 ns steps, which
* read as a second crossing. Gear damps the edge, so steps of 5 ns hold the
* thresholds within 0.3 mV of trap's at 2 ns at a third less CPU.
.tran 1n 19u 0 5n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* Each output must switch exactly once each way and rest at the right level
* at both ends, or no figure is printed.
let above_high = v(above) gt half
let below_high = v(below) gt half
let last = length(above_high) - 1
let above_edges = last * mean(abs(above_high[1,last] - above_high[0,last-1]))
let below_edges = last * mean(abs(below_high[1,last] - below_high[0,last-1]))
let wrong_ends = above_high[0] + above_high[last] + (1 - below_high[0]) + (1 - below_high[last])

if abs(above_edges - 2) < 0.5 and abs(below_edges - 2) < 0.5 and wrong_ends < 0.5
  meas tran above_rising_v find v(vctrl) when v(above)=$&half rise=1
  meas tran above_falling_v find v(vctrl) when v(above)=$&half fall=1
  meas tran below_rising_v find v(vctrl) when v(below)=$&half fall=1
  meas tran below_falling_v find v(vctrl) when v(below)=$&half rise=1
  let above_hysteresis = (above_rising_v - above_falling_v) * 1000
  let below_hysteresis = (below_rising_v - below_falling_v) * 1000
  echo above_hysteresis_mv = $&above_hysteresis
  echo below_hysteresis_mv = $&below_hysteresis
else
  echo comparators switched $&above_edges and $&below_edges times with $&wrong_ends wrong ends, no figures
end

* CPU time of this run
shell python3 $ROOT/haytank/process_cpu.py
.endc
.end
