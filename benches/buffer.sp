* outbuf and halfbuf duty cycle, driven from the oscillator
* KLU gives the same figures as the default solver for about half the CPU
.options method=trap klu

* supply
Vsupply vdd 0 {vdd}

* oscillator at coarse 4, fine 8, vctrl 0.9 V
Xcoil tank_p tank_n vdd 0 coil
Xvco tank_p tank_n vctrl 0 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 ibias_vco vdd 0 vco
Vctrl control 0 0.9
Rctrl control vctrl 1k

* bias feeds from vdd, 50 uA and 25 uA
XRbias_vco vdd ibias_vco 0 sky130_fd_pr__res_high_po w=0.35 l=18
XRbias_buffer vdd ibias_buffer 0 sky130_fd_pr__res_high_po w=0.35 l=18
XRbias_divider vdd ibias_divider 0 sky130_fd_pr__res_high_po w=0.35 l=37
XRbias_half vdd ibias_half 0 sky130_fd_pr__res_high_po w=0.35 l=18

Xbuffer tank_p tank_n out_p out_n half_clock_p half_clock_n ibias_buffer vdd 0 outbuf

* converter input
Cload_p out_p 0 150f
Cload_n out_n 0 150f

* divider chain on the same tank, through cml2cmos
Xdivider_bias ibias_divider nbias1 nbias2 vdd 0 cml_bias
Xhalf tank_p tank_n half_p half_n nbias1 vdd 0 div_cml
Xquarter half_p half_n quarter_p quarter_n nbias2 vdd 0 div_cml

* half-rate buffer on the first stage, its own supply, enabled through a driver's resistance
Vhalf vdd_half 0 {vdd}
Rhalf_en vdd half_en 2k
Xhalf_buffer half_p half_n half_clock_p half_clock_n out_half_p out_half_n ibias_half half_en vdd_half 0 halfbuf
Cwire_half_clock_p half_clock_p 0 10f
Cwire_half_clock_n half_clock_n 0 10f
Cwire_half_p out_half_p 0 40f
Cwire_half_n out_half_n 0 40f
Cload_half_p out_half_p 0 150f
Cload_half_n out_half_n 0 150f

Xconverter quarter_p quarter_n clock vdd 0 cml2cmos
* stand-in for the div_tspc clock input
Xclock_load_n 0 clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock_load_p vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick the tank with a current pulse so the symmetric corner runs start at
* once. An .ic on the tank steps both sides at the start and leaves an offset
* on the varactor feeds, whose 0.6 us time constant holds the duty over 0.1
* points high for the rest of the run.
Ikick tank_n tank_p pulse(0 8m 0 20p 20p 100p 1)

.tran 5p 2.8n

.control
run
let difference = v(out_p) - v(out_n)
* Four cycles from 1.2 ns read within 0.013 points of twenty from 4 ns at
* every corner. Keep the count a multiple of four, the period of the divider
* load.
let from_time = 1.2n
let cycles = 4
meas tran first_rise when difference=0 rise=1 td=$&from_time

* whole periods, each fall checked to lie between its rises
let rise_time = first_rise
let high = 0
let ordered = 1
let k = 0
while k < cycles
  meas tran fall_time when difference=0 fall=1 td=$&rise_time
  meas tran next_rise when difference=0 rise=1 td=$&fall_time
  if fall_time <= rise_time
    let ordered = 0
  end
  if next_rise <= fall_time
    let ordered = 0
  end
  let high = high + fall_time - rise_time
  let rise_time = next_rise
  let k = k + 1
end

if ordered = 1
  let duty = 100 * high / (rise_time - first_rise)
  echo duty_pct = $&duty
else
  echo buffer crossings out of order, no figures
end

* half-rate output over two periods, again one period of the quarter-rate load
let half_difference = v(out_half_p) - v(out_half_n)
meas tran half_first_rise when half_difference=0 rise=1 td=$&from_time
meas tran half_fall when half_difference=0 fall=1 td=$&half_first_rise
meas tran half_middle_rise when half_difference=0 rise=1 td=$&half_fall
meas tran half_second_fall when half_difference=0 fall=1 td=$&half_middle_rise
meas tran half_last_rise when half_difference=0 rise=1 td=$&half_second_fall
let half_high = half_fall - half_first_rise + half_second_fall - half_middle_rise
let half_duty = 100 * half_high / (half_last_rise - half_first_rise)
echo half_duty_pct = $&half_duty
meas tran half_top max half_difference from=$&half_first_rise to=$&half_last_rise
meas tran half_bottom min half_difference from=$&half_first_rise to=$&half_last_rise
let half_swing = (half_top - half_bottom) / 2
echo half_swing_v = $&half_swing

* Retiming margin: time from each rising edge of halfbuf's flop clock, where
* the master latches, to the nearer div2 crossing. div2 and the clock both
* cross once a tank period, so each clock edge lies between two consecutive
* div2 crossings.
let clock_difference = v(xhalf_buffer.clock_p) - v(xhalf_buffer.clock_n)
let divider_difference = v(half_p) - v(half_n)
meas tran divider_before when divider_difference=0 cross=1 td=$&from_time
let margin = 1
let k = 0
while k < 4
  meas tran clock_edge when clock_difference=0 rise=1 td=$&divider_before
  meas tran divider_after when divider_difference=0 cross=1 td=$&clock_edge
  let setup = clock_edge - divider_before
  let hold = divider_after - clock_edge
  if setup < margin
    let margin = setup
  end
  if hold < margin
    let margin = hold
  end
  let divider_before = divider_after
  let k = k + 1
end
let margin_ps = 1e12 * margin
echo half_margin_ps = $&margin_ps

* CPU time of this run
shell python3 $ROOT/haytank/process_cpu.py
.endc
.end
