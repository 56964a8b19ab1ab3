* lock_flop window under mismatch, fb skew stepped through 100 and 200 ps late and early
.param edge=80p
.options method=trap

* supplies, the lock flop on its own
Vsupply vdd 0 {vdd}
Vlock vdd_lock 0 {vdd}

* ref at 250 MHz
Vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)

* fb 100 ps late for three cycles, then 200 ps late, 100 ps early and 200 ps
* early for two cycles each, so the verdict must change at every step
Vfb fb_source 0 pwl(0 0
+ 1.1n 0 1.18n {vdd} 3.1n {vdd} 3.18n 0
+ 5.1n 0 5.18n {vdd} 7.1n {vdd} 7.18n 0
+ 9.1n 0 9.18n {vdd} 11.1n {vdd} 11.18n 0
+ 13.2n 0 13.28n {vdd} 15.2n {vdd} 15.28n 0
+ 17.2n 0 17.28n {vdd} 19.2n {vdd} 19.28n 0
+ 20.9n 0 20.98n {vdd} 22.9n {vdd} 22.98n 0
+ 24.9n 0 24.98n {vdd} 26.9n {vdd} 26.98n 0
+ 28.8n 0 28.88n {vdd} 30.8n {vdd} 30.88n 0
+ 32.8n 0 32.88n {vdd} 34.8n {vdd} 34.88n 0)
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

* D input of the first synchroniser flop, as drawn in sky130_fd_sc_hd__dfrtp_1
Xsync_n sync in_window 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync_p sync in_window vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 200 steps a cycle. The step stays at its limit throughout, so the run's
* cost follows it.
.tran 5p 37n 0 20p

.control
set num_threads=1
run

* Each step is judged over the second of its cycles, which holds the first
* cycle's verdict until its own, and ends before the next step's first edge.
compose starts values 9n 17n 25n 33n
let supply = v(vdd)[0]
let index = 0
foreach label 100 200 lead_100 lead_200
  let from = starts[index]
  let to = from + 3.5n
  meas tran low min v(in_window) from=$&from to=$&to
  meas tran high max v(in_window) from=$&from to=$&to
  meas tran mean avg v(in_window) from=$&from to=$&to
  let level = mean / supply
  if high < 0.1 * supply
    let level = 0
  end
  if low > 0.9 * supply
    let level = 1
  end
  set name = in_window_{$label}ps
  echo $name = $&level
  let index = index + 1
end

* CPU time of this run
shell python3 $ROOT/haytank/process_cpu.py
.endc
.end
