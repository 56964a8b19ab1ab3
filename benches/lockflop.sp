* lock_flop window at 0, 100 and 200 ps from the loop's lock point, fb lagging and leading
.param period=4n edge=80p lock=0 lag=0
.options method=trap

* supplies, the lock flop on its own
Vsupply vdd 0 {vdd}
Vlock vdd_lock 0 {vdd}

* bias block, consumer diodes on the outputs the pump does not use
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias
Xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcml_diode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuf_diode ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhalf_diode ibias_half ibias_half 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ref and fb clocks, fb delayed by lock plus lag, in ps
Vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb_source 0 pulse(0 {vdd} {1n+(lock+lag)*1p} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref 100
Rfb fb_source fb 100

* detector, pump and lock flop as in the loop, vctrl held at the window's middle
Vforce force_mid 0 0
Venable pump_en 0 {vdd}
Vctrl vctrl 0 0.9
Xpfd ref fb up up_b dn dn_b vdd 0 pfd
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd 0 pump
Xlock ref up dn in_window vdd_lock 0 lock_flop

* wire estimates, as in pll_top
Cw_ref ref 0 15f
Cw_fb fb 0 15f
Cw_up up 0 5f
Cw_up_b up_b 0 5f
Cw_dn dn 0 5f
Cw_dn_b dn_b 0 5f
Cw_ibias_pump ibias_pump 0 10f

* D input of the first synchroniser flop, as drawn in sky130_fd_sc_hd__dfrtp_1
Xsync_n sync in_window 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync_p sync in_window vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* lock point
* Each trial integrates the net pump charge into vctrl over one cycle that
* starts from a reset detector. From a reset DC state that is the first
* cycle, whose charge is within 0.05 fC of the settled cycles'. A mismatch
* sample's DC solution may hold up or dn set, and its first cycle then
* carries about 185 fC against about 1 fC once the flop clears, so there
* each trial runs a second cycle after the first edges have reset the
* detector and integrates over that one. The step is held at 10 ps, since
* at 20 ps the charge read 2 ps of skew off. The first trial aims at the
* lock point with the nominal 130 uA.
* The charge moves faster than that with skew (about 180 uA at typical), so
* the trial overshoots a little and the lock point is interpolated between
* the two. A gain under 65 uA, no sign change within three steps or a lock
* point over 100 ps from zero skew gives no figures. Each run opens a new
* plot, so values carried between runs are kept as variables.
tran 1p 20p 0 10p
let detector_set = v(up)[0] gt v(vdd)[0] / 2 or v(dn)[0] gt v(vdd)[0] / 2
set trial_from = 0
set trial_to = 2.5n
if detector_set
  set trial_from = 2.5n
  set trial_to = 6.5n
end
echo detector_set_at_dc = $&detector_set

set previous_skew = 0
reset
tran 1p $trial_to 0 10p
meas tran charge integ i(Vctrl) from=$trial_from to=$trial_to
set previous_charge = $&charge
let step = -charge / 130e-6 * 1e12
if abs(step) < 5
  let step = 5
  if charge > 0
    let step = -5
  end
end
set step = $&step
set lock_found = 0
set tries = 0
while $tries < 3
  let trial = $previous_skew + $step
  set trial = $&trial
  alterparam lock = $trial
  reset
  tran 1p $trial_to 0 10p
  meas tran charge integ i(Vctrl) from=$trial_from to=$trial_to
  let gain = (charge - $previous_charge) / (($trial - $previous_skew) * 1e-12)
  if charge * $previous_charge <= 0
    if gain > 65e-6
      let lock = $previous_skew - $previous_charge / gain * 1e12
      if abs(lock) <= 100
        set lock = $&lock
        set lock_found = 1
      end
    end
    break
  end
  set previous_skew = $trial
  set previous_charge = $&charge
  let tries = $tries + 1
  set tries = $&tries
end

if $lock_found = 1
  echo lock_point_ps = $lock

  * window, each case from the DC state
  * The first evaluation starts from the DC state, so the second and third
  * are judged. At 100 steps a cycle the window's edges sit within 2 ps of
  * their place at 400.
  alterparam lock = $lock
  foreach lag 0 100 200 -100 -200
    alterparam lag = $lag
    reset
    tran 5p 10n 0 40p

    meas tran low min v(in_window) from=6n to=10n
    meas tran high max v(in_window) from=6n to=10n
    meas tran mean avg v(in_window) from=6n to=10n
    let supply = v(vdd)[0]
    let level = mean / supply
    if high < 0.1 * supply
      let level = 0
    end
    if low > 0.9 * supply
      let level = 1
    end

    let lagv = $lag
    if lagv < 0
      let lead = -lagv
      set label = lead_$&lead
    else
      set label = $lag
    end
    set name = in_window_{$label}ps
    echo $name = $&level

    if lagv = 0
      meas tran lock_supply avg i(Vlock) from=6n to=10n
      let current = -lock_supply * 1e6
      echo current_ua = $&current
    end
  end
else
  echo no lock point found, no figures
end

* CPU time of this run
shell python3 $ROOT/haytank/process_cpu.py
.endc
.end
