* pump up and down currents over the vctrl window, for mismatch samples

* supply and bias block
Vsupply vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias

* consumer diodes on the unused bias outputs
Xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcml_diode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuf_diode ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhalf_diode ibias_half ibias_half 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* up held on and dn off, swapped for the second sweep
Vup up 0 {vdd}
Vup_b up_b 0 0
Vdn dn 0 0
Vdn_b dn_b 0 {vdd}
Vforce force_mid 0 0
Venable pump_en 0 {vdd}
Vctrl vctrl 0 0.9
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd 0 pump

* Newton from the previous point never converges here, with either the dump
* buffer's loop or the servo's, so every point ends in dynamic gmin stepping.
* Going there at once, with at most 15 iterations a try, halves the CPU and
* gives the same currents. Under about 8 a try the gmin steps fail and the
* sweep is several times slower.
.options noopiter itl2=15

.control
set num_threads=1

* up current, into the vctrl source
* The largest share lies at a window end or on a broad hump inside it, so
* steps of 90 mV read it within 0.005 points of 50 mV steps. They keep 0.9 V
* for icp_ua.
dc Vctrl 0.45 1.35 0.09
let up_current = i(Vctrl)
let supply = v(vdd)[0]

* down current, out of it
alter Vup dc = 0
alter Vup_b dc = $&supply
alter Vdn dc = $&supply
alter Vdn_b dc = 0
dc Vctrl 0.45 1.35 0.09
let down_current = -i(Vctrl)
let up_current = dc1.up_current

* A pump that is off in either direction would read as a huge or a
* negative share, so it prints no figure.
let points = length(up_current)
let least = vecmin(up_current)
if vecmin(down_current) < least
  let least = vecmin(down_current)
end
if points = 11 and least > 20u
  let share = 100 * abs(up_current - down_current) / (0.5 * (up_current + down_current))
  let worst = vecmax(share)
  let icp = 0.5 * (up_current[5] + down_current[5]) * 1e6
  echo mismatch_pct = $&worst
  echo icp_ua = $&icp
else
  echo pump sweep of $&points points with a least current of $&least A, no figures
end

* CPU time of this run
shell python3 $ROOT/haytank/process_cpu.py
.endc
.end
