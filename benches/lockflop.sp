* lock_flop window at 0, 100 and 200 ps of phase error, fb lagging and leading
.param period=4n edge=80p skew=0
.options method=trap

* supplies, the lock flop on its own
Vsupply vdd 0 {vdd}
Vlock vdd_lock 0 {vdd}

* ref and fb clocks, skew in ps
Vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb_source 0 pulse(0 {vdd} {1n+skew*1p} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref 100
Rfb fb_source fb 100
* ref and fb runs, wire estimates
Cref ref 0 15f
Cfb fb 0 15f

Xpfd ref fb up up_b dn dn_b vdd 0 pfd
Xlock ref up dn in_window vdd_lock 0 lock_flop

* pump switch gates
Xup_load 0 up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_load 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first synchroniser flop
Xsync clock in_window vdd 0 0 vdd vdd sync sky130_fd_sc_hd__dfrtp_1
Vclock clock 0 0

* The first evaluation starts from the DC state, so the second and third are judged
.tran 5p 11n

.control
foreach lag 0 100 200 -100 -200
  alterparam skew = $lag
  reset
  run

  meas tran low min v(in_window) from=6n to=11n
  meas tran high max v(in_window) from=6n to=11n
  meas tran mean avg v(in_window) from=6n to=11n
  let level = mean / vdd
  if high < 0.1 * vdd
    let level = 0
  end
  if low > 0.9 * vdd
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
    meas tran supply avg i(Vlock) from=6n to=11n
    let current = -supply * 1e6
    echo current_ua = $&current
  end
end

* CPU time of this run
shell python3 $ROOT/haytank/process_cpu.py
.endc
.end
