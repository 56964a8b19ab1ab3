* outbuf duty cycle and current, driven from the oscillator
.options method=trap

* supplies, the buffer on its own
Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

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

Xbuffer tank_p tank_n out_p out_n ibias_buffer vdd_buffer 0 outbuf

* converter input
Cload_p out_p 0 150f
Cload_n out_n 0 150f

* divider chain on the same tank, through cml2cmos
Xdivider_bias ibias_divider nbias1 nbias2 vdd 0 cml_bias
Xhalf tank_p tank_n half_p half_n nbias1 vdd 0 div_cml
Xquarter half_p half_n quarter_p quarter_n nbias2 vdd 0 div_cml
Xconverter quarter_p quarter_n clock vdd 0 cml2cmos
* stand-in for the div_tspc clock input
Xclock_load_n 0 clock 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock_load_p vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick the tank so the symmetric corner runs start at once
.ic v(tank_p)={vdd+0.2} v(tank_n)={vdd-0.2}

.tran 5p 10n

.control
run
let difference = v(out_p) - v(out_n)
* The tank is still settling at 4 ns, but the duty read from there lies
* within 0.01 points of that read from 10 ns
let from_time = 4n
let cycles = 20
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
  meas tran supply avg i(Vbuffer) from=$&first_rise to=$&rise_time
  let current = -supply * 1000
  echo current_ma = $&current
else
  echo buffer crossings out of order, no figures
end
.endc
.end
