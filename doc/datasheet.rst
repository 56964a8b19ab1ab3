haytank-clock datasheet
=======================

haytank-clock is an integer-N charge-pump PLL for SKY130 at 1.8 V that
multiplies a 250 MHz reference by 16 to a 4.0 GHz sampling clock. The LC
oscillator uses an NMOS cross-coupled pair with MIM-bypassed source
degeneration, pfet varactors, a 3-bit coarse MIM bank and a 16-unit fine bank.
The coil sits outside the IP as a centre-tapped pi model.

Every figure below names its source. "Schematic" means an ngspice run of the
transistor netlists in ``cells/`` with estimated wire loads, in which the two
CML divider stages and their bias are the netlist extracted from their layout
(capacitance only). That holds for every bench whose deck contains the
dividers: vco, pump (its oscillator gain runs), divider, buffer, model and
loop. "Extracted" marks a figure of the divider configuration, which
simulates the drawn cells alone. "Model" means the phase-domain model of
``haytank/model.py``, fed by block runs at the same corner and at -40, 27 and
125 C. Unless a row says otherwise, figures come from ``.ci/run`` on a clean
clone of commit ffd0060 with an empty HOME, pinned to two cores. Rows marked
open are listed in ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - input
     - 250 MHz reference, specified as a 0 to vdd square from 50 Ohm with
       100 ps edges, the drive of every bench that feeds refbuf; AC-coupled
       inside refbuf. A small sine is not enough: 0.3 V peak-to-peak from
       50 Ohm leaves refbuf's output stuck high at slow and -40 C (scratch
       run of refbuf loading a flop's clock, schematic, commit eb96c04)
   * - out_p, out_n
     - output
     - 4.0 GHz CML clock to the converter (150 fF a side plus wire)
   * - out_half_p, out_half_n
     - output
     - 2.0 GHz CML clock to a second converter at half the rate (150 fF a
       side plus 40 fF of wire); both rest at vdd_half while half_en is low
   * - half_en
     - input
     - turns the half-rate buffer on; low turns its tails off and steers its
       50 uA bias leg into a dummy diode
   * - tank_p, tank_n
     - analog
     - external coil; its centre tap goes to vdd
   * - coarse0 to coarse2
     - input
     - binary coarse band; a higher code adds capacitance and is slower
   * - fine0 to fine15
     - input
     - thermometer fine code; each unit turned on lowers the frequency by
       about 16 MHz over 2 us or more
   * - force_mid
     - input
     - clamps vctrl to vdd/2 for the band search and bypasses the fine-gate
       slewing, so a preset code settles within 1 us
   * - pump_en
     - input
     - enables the charge pump; low holds vctrl
   * - above, below
     - output
     - vctrl above 2/3 vdd or below 1/3 vdd, 15 mV hysteresis
   * - in_window
     - output
     - high while the phase error at the PFD, counted from the lock point,
       lies inside the lock window: at typical 117 to 149 ps late and 130 to
       190 ps early over 20 mismatch samples (see Mismatch). The window is
       sampled at typical alone; at slow and fast the lockflop bench runs
       nominal devices and places each edge only somewhere between 100 and
       200 ps from the lock point
   * - clk_logic, clk_count
     - output
     - ref / 4 and fb / 4, 62.5 MHz, for the control logic
   * - vdd, vss
     - supply
     - 1.8 V +/- 5 %, -40 to 125 C
   * - vdd_half
     - supply
     - the half-rate buffer's own supply, at vdd, so that its current is
       measured apart

Performance
-----------

Figures are the worst over the typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V,
125 C, high R and C) and fast (ff, 1.89 V, -40 C, low R and C) corners, with
the oscillator rows also taken at -40 and 125 C at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
     - Source
   * - Output range
     - 3.9 to 4.1 GHz covered
     - 3.770 to 4.167 GHz covered at every point
     - vco bench, schematic
   * - Coarse band overlap
     - at least 30 %
     - 46.6 %
     - vco bench, schematic
   * - Settled tank swing, least over bands and window
     - at least 0.4 V differential peak
     - 0.577 V (slow, 125 C)
     - vco bench, schematic
   * - Oscillator gain
     - 170 to 270 MHz/V (design target)
     - 125.6 to 244.3 MHz/V, open
     - vco bench, schematic
   * - Coarse step, fine step
     - at most 105 MHz; 14 to 18 MHz
     - 62.8 to 98.6 MHz; 15.7 to 16.6 MHz
     - vco bench, schematic
   * - Supply pushing at the operating band
     - none set
     - -116.6 to -129.8 MHz/V
     - ``make pushing``, schematic
   * - Closed-loop bandwidth
     - 3 to 8 MHz at every operating point
     - 3.62 to 6.21 MHz over 270 points; 4.88 MHz at typical's own
       operating point (own row, 3.9 to 7.0 MHz)
     - model
   * - Phase margin
     - at least 50 degrees
     - 53.2 degrees (fast)
     - model
   * - Integrated jitter, 10 kHz to 100 MHz
     - at most 1.5 ps rms (stretch 1.1 ps)
     - 0.496 ps rms (slow)
     - model, estimate from .noise and impulse sensitivity
   * - Reference spur
     - at most -45 dBc
     - -69.8 dBc (fast) from the pump bench, -68.1 dBc (slow) from the
       loop's own vctrl
     - pump and loop benches with the measured Kvco, schematic
   * - Lock from cold start, band search included
     - at most 20 us
     - 12.15 us (slow)
     - model with the RTL in Icarus
   * - Temperature ramps, -40 to 125 C and back in 2 ms each way
     - no loss of lock; at most 40 ps at a fine move
     - no loss; 5.73 ps (fast), from the tracker's own moves
     - model with the RTL in Icarus
   * - Output duty cycle, untrimmed
     - 48 to 52 %
     - 49.57 to 50.55 % over 60 mismatch samples
     - buffer bench, schematic
   * - Half-rate output duty cycle, untrimmed
     - 48 to 52 %
     - 49.44 to 50.83 % over 60 mismatch samples, sigma at most 0.34 point
     - buffer bench, schematic (see Half-rate output)
   * - Half-rate output jitter, 10 kHz to 100 MHz
     - at most 1.5 ps rms
     - 0.506 ps rms (slow)
     - model, estimate from .noise and impulse sensitivity
   * - Divider sensitivity at 4.1 GHz, halfbuf on the first stage
     - at most 200 mV
     - 60 mV (fast)
     - divider bench, extracted
   * - Lock, transistor loop from preset codes with fb 400 ps ahead
     - at most 50 ps over the last 20 reference cycles
     - 23.4 ps (fast), 10.3 ps at typical
     - loop bench, schematic, 105 cycles
   * - Model against transistors on that step
     - at most 20 % of 400 ps
     - 10.8 % (slow)
     - loop bench, model and schematic
   * - Supply power in lock, both outputs running
     - at most 36 mW at typical
     - 32.1 mW at typical (24.3 slow, 42.2 fast)
     - loop bench, schematic
   * - The same less halfbuf's own supply (half_en low)
     - stretch 28 mW at typical
     - 25.6 mW at typical (19.5 slow, 33.7 fast)
     - loop bench, schematic
   * - Control logic slack and routing
     - no negative slack at slow and fast with 5 % derate; no violation
     - setup 2.471 ns, hold 0.107 ns, 0 violations
     - flow bench, OpenROAD on sky130hd
   * - Area
     - none set
     - about 0.156 mm2, of which 0.0073 mm2 drawn, 0.0328 mm2 routed and
       the rest estimated (see Area)
     - ``make area``, GDS of the drawn cells and the routed logic

Jitter budget
-------------

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model combines the oscillator's impulse
sensitivity, measured from 16 small charge kicks in one transient, with device
noise from ``.noise`` at bias points along the cycle. Every other block's
noise comes from ``.noise`` at its operating point and is referred to the
output through the loop's transfer functions. The reference source is taken
as noiseless. The table gives ps rms from 10 kHz to 100 MHz at each corner's
own temperature (model bench in the run named above).

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - Typical
     - Slow
     - Fast
   * - Oscillator, after the loop's high-pass
     - 0.5
     - 0.085
     - 0.075
     - 0.127
   * - Pump and PFD
     - 0.4
     - 0.273
     - 0.384
     - 0.248
   * - Dividers and reference buffer
     - 0.3
     - 0.206
     - 0.281
     - 0.161
   * - Filter resistor
     - 0.2
     - 0.081
     - 0.102
     - 0.062
   * - Output buffer
     - 0.2
     - 0.019
     - 0.027
     - 0.014
   * - Bias and comparators
     - 0.1
     - 0.044
     - 0.032
     - 0.068
   * - Total
     - 0.77
     - 0.365
     - 0.494
     - 0.335

The pump and PFD line is the largest, as the budget expects. The long-channel
pump devices brought it from 0.41 and 0.55 ps to 0.27 and 0.38 ps at typical
and slow, under its 0.4 ps share. The total meets both the limit and the
stretch goal at every corner. The loop removes most of the oscillator's own
phase noise, and the tail's flicker reaches the phase through the mean of the
impulse sensitivity, which the 16 kicks resolve only to a few percent, so the
oscillator and bias lines are the least certain of the table. A bias point on
a zero crossing of the tank takes no sign, because the pair splits the tail
current evenly there (see the design failures).

The half-rate output is div2 retimed by halfbuf's flop on the 4 GHz clock,
which comes from the tank through outbuf's first two stages and halfbuf's
followers. Every source above except outbuf's third stage therefore reaches
out_half with the same time jitter, and halfbuf's followers, flop slave and
output stage add directly. div2's own edge noise no longer reaches out_half.
``doc/phase_noise.png`` shows the half-rate total at its own 2.0 GHz carrier,
6.02 dB under the same time jitter at 4 GHz. The table below is from the
model bench at the slow corner, where the first halfbuf had its largest
figure, on commit c129d66; the other corners were not run again.

.. list-table::
   :header-rows: 1

   * - At out_half (ps rms)
     - Slow
   * - Sources through the loop, as at out
     - 0.494
   * - outbuf's first two stages, which carry the retiming clock
     - 0.023
   * - halfbuf: followers, flop slave and output stage
     - 0.108
   * - Total (limit 1.5)
     - 0.507

The followers' gates are held at their crossing values, so the noise of
their 19 kOhm bias resistors, about 0.04 ps, is left out of the estimate.

Lock and drift
--------------

After reset the logic settles the preset codes for 1 us, searches the coarse
band in four count windows (9.2 us), closes the loop and acquires. The model
runs this cold start with the RTL in Icarus, from every fine gate at 0 V and
again from fine 16, at the worst target within 3.9 to 4.1 GHz. That target is
found by cold starts around every place where the kept band changes (3960,
4026 and 3900 MHz at typical, slow and fast). Lock asserts after 11.87, 12.39
and 12.04 us, searches and any coarse correction included.

The temperature ramps run from -40 to 125 C in 2 ms and back after one
calibration at either end. The same candidate sweep at each end gives the
targets whose calibrated vctrl lies nearest the upper and the lower window
edge, and each of those four targets gets its own ramp. Lock never drops on
any ramp at any corner. The table gives each ramp's target, its vctrl after
calibration, the fine moves the tracker made on the way out (none on the way
back at any corner) and the largest output phase excursion at a move.

.. list-table::
   :header-rows: 1

   * - Ramp
     - Typical
     - Slow
     - Fast
   * - From -40 C, upper edge
     - 3985 MHz, 1.124 V, no move
     - 3910 MHz, 1.055 V, no move
     - 4059 MHz, 1.157 V, no move
   * - From -40 C, lower edge
     - 4056 MHz, 0.630 V, 2 moves, 4.34 ps
     - 4005 MHz, 0.608 V, 2 moves, 2.86 ps
     - 3970 MHz, 0.657 V, 2 moves, 5.07 ps
   * - From 125 C, upper edge
     - 3923 MHz, 1.097 V, 1 move, 5.22 ps
     - 3932 MHz, 1.066 V, 1 move, 2.96 ps
     - 4076 MHz, 1.098 V, no move
   * - From 125 C, lower edge
     - 3997 MHz, 0.618 V, no move
     - 4034 MHz, 0.615 V, no move
     - 3995 MHz, 0.641 V, no move

At typical and slow the drift on the way out carries vctrl past a window
edge on two of the four ramps, from -40 C at the lower edge and from 125 C at
the upper edge, and at fast on the first of these. The tracker answers each
crossing with one unit at a time. The largest excursion, 5.22 ps at typical,
is well inside 40 ps, because each unit's frequency moves over 5 to 14 us
(10 to 90 %). A forced one-unit move stands in for the phase figure only at
a corner where no ramp moves, which none of the three is. At fast the upper
ramp from 125 C no longer crosses the edge: halfbuf's load moved the tuning
data slightly, and the calibration there now leaves vctrl at 1.098 V instead
of 1.149 V.

Settling from a vctrl offset
----------------------------

``make settle`` runs the transistor loop at the slow corner from vctrl 0.2 V
below its lock point (coarse 1, started at 0.695 V with the lock point near
0.907 V, 41 MHz slow). The run was made on the working tree that became
commit 9d907b1, whose pump and loop bench are those of commit fb55a47. The phase error peaks at
+489 ps at cycle 31 and falls smoothly with no ringing. It stays under 50 ps
from cycle 121 (about 500 ns). Over the last 20 of its 170 cycles the peak
error is 7.9 ps, with in_window high, a loop spur of -68.1 dBc and 19.2 mW.
The model follows it to within 45.9 ps (peak +515 ps). Before the pump's
servo was bounded, the same start rang at about 11 MHz with 107 ps of error
after 600 ns.

The pump bench drives vctrl across the window in 100 ns with the detector
running. 200 ns after each move the up/down mismatch is back within 2.63 %
and dump within 26.3 mV of vctrl at every corner. During the move and its
first 200 ns they reach 16.6 % and 72.7 mV at slow.

Drawn divider
-------------

The two CML stages share one drawn cell, ``div_cml`` (33.2 by 102.8 um,
3416 um2), and their tail bias is ``cml_bias`` (22.0 by 23.4 um, 516 um2).
Both pass Magic and KLayout DRC, netgen LVS and capacitance extraction in
``signoff run signoff/divider.toml``, which ends SIGNOFF PASS in the run
named above. The extraction adds 230 fF of wiring to ``div_cml``. The latch
outputs carry 19.06 and 19.11 fF (master_p, master_n) and 19.44 and 19.46 fF
(out_p, out_n) of it, a mismatch of 0.27 % against the 2 % allowed.

The divider bench of the same configuration runs both stages at 4.1 GHz on
the extracted netlist at every corner, and at the slow corner also on the
bare schematic, which carries no wire loads once the cells are drawn. Every
deck of the bench loads the first stage with halfbuf, as in pll_top, with
half_en high.

.. list-table::
   :header-rows: 1

   * - Slow corner (ss, 1.71 V, 125 C)
     - Bare schematic
     - Extracted
     - Difference
   * - First-stage self-oscillation
     - 2.416 GHz
     - 1.819 GHz
     - -24.7 %
   * - Sensitivity at 4.1 GHz, differential peak
     - 40 mV
     - 40 mV
     - 0 mV

The wiring lowers the self-oscillation by a quarter. At typical and fast the
extracted sensitivity is 30 and 60 mV and the self-oscillation 2.332 and
2.927 GHz. halfbuf's load lowered every self-oscillation by about 5 %
(2.457, 1.913 and 3.082 GHz without it). At 4.6 GHz, above the tank's range,
the slow corner needs 80 mV, and the least tank swing over the bands
(0.577 V) is 7.2 times the largest input the divider needs anywhere in 3.5 to
4.6 GHz (``divider_band_margin``, divider bench of ``haytank.toml``).

Mismatch
--------

Where matching sets a row, a bench runs 20 fixed-seed mismatch samples, and
every sample must hold. The figures are from the CI run named above
(schematic).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Typical
     - Slow
     - Fast
   * - Output duty cycle, buffer (48 to 52 %)
     - 49.70 to 50.37
     - 49.58 to 50.53
     - 49.77 to 50.27
   * - Half-rate output duty cycle, buffer (48 to 52 %)
     - 49.70 to 50.18
     - 49.37 to 50.36
     - 49.78 to 50.14
   * - Half-rate output swing, differential peak, buffer (at least 0.4 V)
     - 0.650 to 0.714
     - 0.490 to 0.564
     - 0.773 to 0.835
   * - Pump up/down mismatch over vctrl 0.45 to 1.35 V, pump_dc (at most 5 %)
     - 0.21 to 4.06
     - 0.53 to 3.88
     - 0.34 to 4.27
   * - above asserts, rising vctrl (1.1 to 1.3 V)
     - 1.203 to 1.218
     - 1.142 to 1.158
     - 1.264 to 1.278
   * - below asserts, falling vctrl (0.5 to 0.7 V)
     - 0.567 to 0.614
     - 0.538 to 0.584
     - 0.597 to 0.644
   * - Hysteresis of above and below (10 to 25 mV)
     - 14.1 to 16.4
     - 12.9 to 15.4
     - 14.9 to 17.1
   * - Lock window: in at 100 ps, out at 200 ps, either sign, from the lock
       point, skew stepped
     - every sample
     - not sampled
     - not sampled

The window limits follow from the pump's window: the two-thirds and one-third
taps move 5 % with vdd, and the thresholds must stay 50 mV inside 0.45 and
1.35 V. The hysteresis must be at least twice the 5 mV vctrl ripple at slow
and at most a third of the 73 mV that one fine step moves vctrl.

The lock window is judged from the loop's own lock point. The lockflop and
lockwindow benches load the PFD with the pump, its bias block and the wire
loads of pll_top, hold vctrl at 0.9 V, and first find the ref-to-fb skew at
which the pump's net charge per cycle is zero in that sample. Every skew is
counted from there, so the PFD's own offset drops out, while the pump's offset
at lock stays in, as it does in the loop. The lock point is -8.7 ps (fb early)
at typical, -4.2 ps at slow, -16.8 ps at fast, -0.8 ps at slow and -40 C, and
-17.1 ps at fast, 125 C and 1.71 V (lockflop, schematic, commit 4d6e38b). Over
the 20 typical samples it runs from -29.7 to 17.5 ps, and every sample holds
(lockwindow, typical, schematic). The window is sampled at typical alone.

Each trial of the lock-point search integrates the pump's charge over a cycle
that starts from a reset detector. The deck reads the detector at its
operating point, and from a reset detector the first cycle serves. Where the
DC solution holds up or dn set, each trial runs a second cycle and integrates
over that one, because the first cycle's edges reset the detector. Under
another draw of samples (``--seed 7``, typical, schematic, commit 71f8197)
samples 6 and 19 start with the up flop set, and their first cycle carries
about 185 fC against about 1 fC once the flop clears, which left the bench
without figures for them before. They now lock at -8.9 and -12.8 ps, the draw's
lock points run from -48.4 to 27.7 ps, and every lockwindow row holds in all
20 samples.

At the lock point the pump's switching puts dn ahead of up by up to 17 ps,
most at fast, and the flop would read that offset as phase error. The flop
therefore takes dn through a 3.5 kOhm res_high_po into its six dn gates,
which holds dn back by about 15 ps and centres the window on the lock point
to within 19 ps at every corner. Scratch bisection of the lockflop decks on
the 20 typical samples puts the late edge 117 to 149 ps and the early edge
130 to 190 ps from the lock point, with the window's half-width 129 to
162 ps.

Adding halfbuf to the buffer bench and its bias leg to the bias block changed
the order of the devices in those decks, so each sample draws other
mismatch values than before, and the samples' spread (not the nominal
figures) moved. The pump's worst sample went from 3.48 to 4.27 %.

Half-rate output
----------------

A second converter at half the sampling rate takes its 2.0 GHz clock from
out_half_p and out_half_n. halfbuf (``cells/halfbuf.spice``) retimes div2,
the first divider stage's output, with a CML master-slave flop clocked at
4.0 GHz, and drives the converter from a 2.4 mA output stage (350 Ohm,
150 fF and 40 fF of wire a side). The flop's master takes div2 directly
(about 3 fF a side) and latches it on the rising edge of the clock, half a
tank period after div2 moved on the falling edge. Both edges of out_half
therefore come from rising edges of the 4 GHz clock, one tank period apart,
and the duty cycle no longer depends on div2's slow, 4 V/ns edge or on the
offsets of the divider and of the master. What is left is the slave's own
rise-to-fall asymmetry and the output stage's offset against the slave's
fast edge.

The clock is taken from outbuf's second stage (``tap_p``, ``tap_n``), which
is always biased, so halfbuf never switches a pair on the tank. Two source
followers (0.2 mA a side) bring it down from outbuf's common mode, about
1.55 V, to about 1.05 V, where the flop's clock pairs leave their tails
saturated. Each follower's gate is coupled to outbuf through 35 fF of MIM
and biased from vdd through 19 kOhm, which keeps outbuf's load to about
7 fF a side with half_en high or low. The flop draws 0.9 mA at typical
(master 0.3 mA, slave 0.6 mA), its followers 0.4 mA and the whole block
3.7 mA.

half_en turns every tail off through the shared mirror. The 50 uA bias leg
is not opened but steered into a dummy diode, because an opened leg drove
the bias block's output device into triode, kicked the shared pgate by
9 mV and stepped the oscillator by 1.3 MHz for some 40 ns (about 14 ps at
the PFD in lock). Both switches of the leg are transmission gates, so the
leg stays saturated when slow and cold and its node rests near 0.8 V in
either state. The tail diode is twice outbuf's unit, so every tail runs at
half outbuf's overdrive and keeps its current with 0.12 V across it behind
the followers' clock at slow and -40 C. The leg's 50 uA (0.09 mW) still
flows with half_en low.

The flop samples div2, the feedback path's own signal, so out_half keeps
one phase against the reference after every start. A divide-by-2 of its
own on the tank would start in either of two phases, and the clock alone
cannot tell the two apart.

Figures come from the clean-clone CI run of commit ffd0060 named in the
README (schematic, with the extracted divider where the bench holds it),
unless a row names another source.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Typical
     - Slow
     - Fast
     - Source
   * - Duty cycle, 20 mismatch samples (48 to 52 %)
     - 49.65 to 50.25
     - 49.44 to 50.83
     - 49.71 to 50.16
     - buffer bench
   * - Sigma of the duty cycle over the samples (at most 0.6 point)
     - 0.14
     - 0.34
     - 0.10
     - buffer bench
   * - Retiming margin, least sample (at least 60 ps)
     - 109.1
     - 112.1
     - 105.3
     - buffer bench
   * - Retiming margin, nominal, at -40 and 125 C (at least 60 ps)
     - 114.2, 112.1
     - 125.4, 117.3
     - 109.0, 108.2
     - buffer bench
   * - Differential peak swing, least sample (at least 0.4 V)
     - 0.755
     - 0.661
     - 0.833
     - buffer bench
   * - Differential peak swing, nominal, at -40 and 125 C (at least 0.4 V)
     - 0.802, 0.786
     - 0.507, 0.694
     - 0.895, 0.837
     - buffer bench
   * - Integrated jitter, 10 kHz to 100 MHz (at most 1.5 ps)
     - 0.374
     - 0.506
     - 0.340
     - model, estimate
   * - Load added to div2 a side, differential drive at 2 GHz
     - 2.7 fF
     - 3.6 fF
     - 2.0 fF
     - divider bench of ``signoff/divider.toml``, halfbuf alone
   * - Clock load on outbuf a side at 4 GHz, half_en high (at most 10 fF)
     - 6.70
     - 7.47
     - 6.15
     - divider bench of ``signoff/divider.toml``, halfbuf alone
   * - The same with half_en low (at most 10 fF)
     - 7.35
     - 7.79
     - 7.13
     - divider bench of ``signoff/divider.toml``, halfbuf alone
   * - Oscillator step when half_en toggles (at most 0.4 MHz)
     - 0.050
     - 0.047
     - 0.068
     - divider bench of ``haytank.toml``, with the oscillator
   * - fb delay change when half_en toggles (at most 5 ps)
     - 0.51
     - 0.32
     - 0.38
     - divider bench of ``signoff/divider.toml``, extracted
   * - Supply current, half_en high
     - 3.72 mA
     - 2.94 mA
     - 4.70 mA
     - divider bench of ``signoff/divider.toml``
   * - Supply current on vdd_half, half_en low
     - 0.12 nA
     - 9.97 nA
     - 0.07 nA
     - divider bench of ``signoff/divider.toml``, halfbuf alone
   * - Power in the locked loop, half_en high
     - 6.42 mW
     - 4.83 mW
     - 8.48 mW
     - loop bench

The retiming margin is the time from each rising edge of the flop's clock,
where the master latches, to the nearer crossing of div2. Half a tank
period, 125 ps, is the most it can be. The oscillator step is read in a
running oscillator at the band and vctrl that hold about 4.0 GHz at fine 8,
as the largest change of the frequency in 2 ns windows over the 12 ns after
half_en falls and after it rises, against a run with half_en held high.
halfbuf's clock in the divider benches is a stand-in for outbuf's second
stage (its common mode, swing, 229 Ohm and 40 ps delay), because the whole
outbuf made each search round a third dearer. The flop's current follows the
bias tree, so at the fast corner it is about 1.14 mA, over the 1 mA that the
architecture gives the flop, and with its followers the retiming adds
1.3 mA at typical against that 1 mA. The power row still holds with 4 mW to
spare at typical.

The first halfbuf, a two-stage buffer on div2, spread from 47.36 to 55.36 %
over the same samples, because div2 alone spreads with a sigma of 0.59
points at its slow edge. Three attempts on that design are recorded in the
design failures.

Range in closed loop
--------------------

``make range-loop`` runs the transistor loop with the reference at 243.75 and
256.25 MHz (3.9 and 4.1 GHz out) at the slow and fast corners. Each run
first fits the model's plant at that corner and runs the model's cold start
with the RTL in Icarus, and the transistor loop then starts from the coarse
and fine codes that calibration leaves, with the loop bench's own preset
vctrl for that band, a 400 ps phase error and 105 reference cycles. These
runs use ngspice's default sparse solver, because an operating point off the
sign-off preset at the fast corner did not converge under KLU. The four runs
were made on commit 1c10d4b (schematic with the extracted divider).

.. list-table::
   :header-rows: 1

   * - Run
     - Codes from calibration
     - Start vctrl
     - Lock error, last 20 cycles
     - vctrl in lock
     - in_window
     - Loop spur
     - CPU
   * - Slow, 3.9 GHz
     - coarse 2, fine 8 (locked at 11.97 us)
     - 0.871 V
     - 15.2 ps
     - 0.883 V
     - 1
     - -68.4 dBc
     - 33.7 min
   * - Slow, 4.1 GHz
     - coarse 0, fine 8 (11.48 us)
     - 0.907 V
     - 9.6 ps
     - 0.919 V
     - 1
     - -68.0 dBc
     - 32.6 min
   * - Fast, 3.9 GHz
     - coarse 6, fine 8 (12.07 us)
     - 1.012 V
     - 29.5 ps
     - 1.025 V
     - 1
     - -76.3 dBc
     - 39.0 min
   * - Fast, 4.1 GHz
     - coarse 3, fine 8 (11.37 us)
     - 0.936 V
     - 21.3 ps
     - 0.949 V
     - 1
     - -74.3 dBc
     - 37.6 min

Every run locks with in_window high and the lock error well inside the 50 ps
of the lock rows. At fast and 3.9 GHz the RTL's calibration ends on band 6
where an ideal count would pick band 5, since the clock phase of a count
window can add a count; band 6 holds 3.9 GHz at vctrl 1.02 V. At fast the static offset
is about -18 to -22 ps and the error still drifts by up to 26 ps over the
last 20 cycles, as in the sign-off loop at fast. An earlier set of these runs,
on the cells before the MOS fine unit and the pump's long-channel devices,
also locked at slow 3.9 GHz (7.6 ps) and at fast (24.1 and 20.3 ps).

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once, outside CI, at the
crossings that the specification's ranges allow: ss devices at 1.71 V and
-40 C with high resistors and capacitors (ss_cold), ff devices at 1.71 V and
125 C with low ones (ff_hot), and tt devices at 1.8 V and 27 C with
resistors and capacitors high (tt_rc_high) and low (tt_rc_low). The benches
are vco, divider and pump at nominal, and buffer, lockflop, pump_dc, window
and lockwindow on two fixed-seed mismatch samples, the fewest that ``signoff
sim`` takes, because the rows of buffer, window and lockwindow are judged on
samples alone. ``haytank/crossings.py`` collects the status that each run
wrote in its own table into ``build/crossings/summary.md`` and judges nothing
itself. The run below was made on commit 59382e9 (schematic with the
extracted divider), the commit of the CI run named in the README, and took
21.2 CPU-minutes. Every row holds at every crossing except the open
``kvco_min`` and the supply pushing row, which is not built yet.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - Range covered, GHz (3.9 to 4.1)
     - 3.431 to 4.167
     - 3.785 to 4.498
     - 3.442 to 4.174
     - 3.760 to 4.448
   * - Band overlap (at least 30 %)
     - 50.3
     - 57.9
     - 45.9
     - 58.8
   * - Fine step (-18 to -14 MHz)
     - -16.64
     - -15.59
     - -16.71
     - -15.59
   * - Least Kvco (170 MHz/V, open)
     - 136.0
     - 156.3
     - 126.3
     - 151.9
   * - Least swing, start-up swing (at least 0.4 V)
     - 0.677, 0.680
     - 0.899, 0.900
     - 0.682, 0.684
     - 1.073, 1.073
   * - Divider sensitivity (at most 200 mV), band margin (at least 2)
     - 20, 16.9
     - 50, 10.0
     - 10, 17.1
     - 60, 13.4
   * - Oscillator step when half_en toggles (at most 0.4 MHz)
     - 0.138
     - 0.046
     - 0.053
     - 0.04
   * - Pump mismatch, static and after a move (at most 5 %)
     - 0.66, 1.11
     - 0.68, 0.46
     - 0.34, 0.24
     - 0.34, 0.59
   * - Pump mismatch, worst of two mismatch samples (at most 5 %)
     - 2.44
     - 1.10
     - 1.67
     - 1.53
   * - Reference spur (at most -45 dBc)
     - -71.7
     - -69.7
     - -80.4
     - -75.3
   * - Duty cycle, two mismatch samples (48 to 52 %)
     - 50.13 to 50.35
     - 50.15 to 50.32
     - 50.12 to 50.32
     - 50.10 to 50.24
   * - Half-rate duty cycle, two mismatch samples (48 to 52 %)
     - 49.96 to 50.17
     - 49.87 to 50.16
     - 49.96 to 50.08
     - 49.98 to 50.05
   * - Half-rate swing, least sample and nominal (at least 0.4 V)
     - 0.522, 0.507
     - 0.682, 0.672
     - 0.814, 0.807
     - 0.811, 0.800
   * - Retiming margin, least sample (at least 60 ps)
     - 123.2
     - 106.8
     - 115.6
     - 108.6
   * - Window thresholds, above and below asserting (V)
     - 1.146, 0.534
     - 1.145, 0.535
     - 1.211, 0.568
     - 1.211, 0.567
   * - Lock window, lockflop: in at 100 ps and out at 200 ps, either sign,
       also at the hot rows' 1.71 V
     - held
     - held
     - held
     - held
   * - Lock window, lockwindow: the same from each sample's lock point, skew
       stepped, two mismatch samples
     - held
     - held
     - held
     - held
   * - Lock point, nominal and both samples (ps)
     - -0.8, -8.0, -12.3
     - -17.1, -20.2, -27.5
     - -8.5, -10.5, -17.1
     - -8.8, -11.4, -18.4
   * - Late and early edge from the lock point, nominal and both samples
       (ps, scratch bisection on commit 4d6e38b)
     - 147 to 160, 162 to 186
     - 129 to 136, 106 to 130
     - 151 to 164, 166 to 176
     - 120 to 136, 118 to 123

The edges come from bisecting the skew in copies of the same lockflop decks
on commit 4d6e38b, whose lock flop is the one in the run above, and the
closest cases are the early edge of ff_hot sample 2 at 106 ps and, at the
sign-off corners, the early edge at slow at 192 ps. The window's half-width
still runs from 121 ps at ff_hot to 179 ps at slow, because res_high_po moves
about 14 % with the resistor corner, so only 6 to 8 ps is left at each end for
the spread of the lock point between samples. That is too little for every
draw. On four samples of another draw (``--seed 7``, commit 4d6e38b) the
lockwindow runs miss in 4 of 16 sample runs, at 200 ps early at ss_cold and
at 100 ps early at ff_hot and tt_rc_low, against 5 of 16 for the flop without
the resistor. A window set by the reference period, not by res_high_po, is
what would hold such draws. The earlier flop, which saw dn straight from the
PFD, missed in five of its eight sample runs of the fixed seeds.

Three earlier crossing runs missed rows that were then mended, and each case
is now a row at the sign-off corner nearest it. The MIM fine unit missed
fine_step at every crossing (down to -13.48 MHz at tt_rc_low), which the MOS
fine unit fixed. At ss_cold the pump's up/down mismatch read 11.0 %, because
its up-current floor did not follow the long-channel sinks; the floor is now
half the replica sink (``pump_mismatch_cold``). The lock window rows at the
slow corner at -40 C and the fast corner at 125 C and 1.71 V
(``lockflop_out_200ps_cold``, ``lockflop_in_100ps_hot`` and their lead
twins) came from the same runs. The first retimed half-rate output swung
only 0.29 to 0.32 V at ss_cold and stepped the oscillator by 0.85 MHz when
half_en rose there (commit 9633cd3), which the transmission-gate bias
switches and the lower tail overdrive mended (see the design failures). The
swing is now held at both temperature ends by ``half_swing_temperature``.

Supply pushing
--------------

``make pushing`` finds the operating band at each corner (the coarse code,
fine 8 and the vctrl nearest 4.0 GHz within 0.45 to 1.35 V) and runs the
oscillator there with every supply of the deck, the coil's centre tap
included, 5 % low and 5 % high. Pushing is negative because the varactor
gate biases (0.24 and 0.63 of vdd, and vdd) rise with the supply, so at a
fixed vctrl supply ripple acts like about 0.6 to 0.7 times the same ripple
on vctrl. The runs were made on commit 0ee304c, whose oscillator is the
current one (vco bench, schematic with the extracted divider).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl
     - Frequency at vdd -5 %, nominal, +5 %
     - Pushing
   * - Typical
     - 2, 0.701 V
     - 4.0110, 4.0003, 3.9900 GHz
     - -116.6 MHz/V
   * - Slow
     - 1, 0.924 V
     - 4.0117, 4.0001, 3.9895 GHz
     - -129.8 MHz/V
   * - Fast
     - 4, 0.818 V
     - 4.0128, 4.0005, 3.9892 GHz
     - -125.2 MHz/V

Power by block
--------------

``make power`` gives every block instance of ``cells/pll_top.spice`` its own
supply and ammeter and runs the whole transistor loop from the loop bench's
preset band and vctrl for 40 reference cycles, measuring over the last 20.
halfbuf keeps its own vdd_half and is on (half_en high). The blocks add up to
the power of both supplies of the same run. The runs were made on the cells
of commit 6894dde (schematic with the extracted divider). The oscillator's
core current flows through the coil's centre tap, so it is given on that
line. With half_en low, halfbuf's tails are off and its 50 uA bias leg flows
into a dummy diode, and the IP draws the sum less its line. The retiming
halfbuf draws 6.36 mW at typical in the loop bench (cells of commit
4ec98d3).

.. list-table::
   :header-rows: 1

   * - Block
     - Typical (mW)
     - Slow (mW)
     - Fast (mW)
   * - outbuf
     - 11.38
     - 8.66
     - 14.93
   * - vco core, through the coil's centre tap
     - 8.09
     - 6.11
     - 10.61
   * - halfbuf, its own vdd_half
     - 5.48
     - 4.13
     - 7.20
   * - div_cml, first stage
     - 2.89
     - 2.13
     - 3.90
   * - div_cml, second stage
     - 1.46
     - 1.08
     - 1.98
   * - pump
     - 0.66
     - 0.53
     - 0.86
   * - bias
     - 0.43
     - 0.32
     - 0.56
   * - cml2cmos
     - 0.20
     - 0.18
     - 0.26
   * - cml_bias
     - 0.17
     - 0.13
     - 0.22
   * - pfd
     - 0.12
     - 0.11
     - 0.13
   * - refbuf
     - 0.07
     - 0.06
     - 0.09
   * - div_tspc, six
     - 0.11
     - 0.10
     - 0.12
   * - lock_flop
     - 0.07
     - 0.06
     - 0.08
   * - window_cmp
     - 0.03
     - 0.02
     - 0.04
   * - vco, its own vdd (fine-gate slewing)
     - 0.02
     - 0.02
     - 0.03
   * - Sum
     - 31.18
     - 23.64
     - 41.01

The control logic is not in the deck; the architecture budgets about 0.3 mW
for it at 62.5 MHz. Against the architecture's table the oscillator core
draws about 4.5 mA (3.0 budgeted), the buffer about 6.3 mA (6.5) and halfbuf
about 3.0 mA (about 3).

Area
----

The two CML divider stages (one ``div_cml`` cell used twice) and their bias
are measured from their GDS, and the control logic from its routed block.
Every other block is estimated by ``make area`` (``haytank/area.py``) from
its schematic's devices, with transistors, resistors and standard cells
taken at 8.81 times their area and MIM plates at 1.20 times, the two factors
that reproduce both drawn cells. Resistors share the transistors' factor, so
the estimate is likely high for blocks with long resistors (the vco's bias
and grounding resistors hold 4161 um2 of the 6073 um2 of resistor in the
table of ``make area``). The coil is outside the IP and is not counted. The
figures are from ``make area`` on commit 4275ea3, halfbuf's and lock_flop's
from ``make area`` on the cells of commit 59382e9, and the control logic's
die from the flow bench of the CI run named above.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - vco
     - 70725
     - estimated
   * - outbuf
     - 11127
     - estimated
   * - halfbuf
     - 8117
     - estimated
   * - loop_filter
     - 10138
     - estimated
   * - pump
     - 8474
     - estimated
   * - div_cml, two stages
     - 6832 (3416 each, 33.2 by 102.8 um)
     - drawn
   * - bias
     - 4014
     - estimated
   * - window_cmp
     - 1820
     - estimated
   * - lock_flop
     - 1104
     - estimated
   * - pfd
     - 755
     - estimated
   * - refbuf
     - 535
     - estimated
   * - cml_bias
     - 516 (22.0 by 23.4 um)
     - drawn
   * - cml2cmos
     - 500
     - estimated
   * - div_tspc, six
     - 350
     - estimated
   * - Control logic (pll_logic)
     - 32786 (181.1 by 181.1 um die)
     - routed, OpenROAD flow
   * - IP
     - 156386
     - sum

Control logic
-------------

The control logic (``pll_logic``) goes through the kit's stock OpenROAD flow
on sky130hd with ``flow/run.sh``, at the slow and fast Liberty corners with a
5 % derate. The flow bench of the run named above reads its reports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup slack, slow and fast
     - at least 0 ns
     - 2.471 ns (slow), 5.065 ns (fast)
   * - Worst hold slack, slow and fast
     - at least 0 ns
     - 0.293 ns (slow), 0.107 ns (fast)
   * - Violations after detailed routing, antenna nets included
     - 0
     - 0, with no antenna net
   * - Die
     - none set
     - 181.1 by 181.1 um, 1617 cells (183 flops, 390 taps), 12332 um2 of cells

``doc/logic.rst`` describes the constraints and the floorplan, and
``doc/logic_layout.png`` shows the routed block.

Open items
----------

``signoff/pending`` lists what is not met. The least oscillator gain
(``kvco_min``) is 125.6 MHz/V at the slow corner's lowest band at 125 C
against the architecture's 170 MHz/V; three attempts are recorded with the
row, and the model judges the loop at the measured gain of every operating
point, where bandwidth and margin hold. The three supply rows
(``supply_pushing``, ``supply_step`` and ``supply_ripple_spur``) and the
drawn oscillator (``vco_layout``) stand pending until the supply-immune
oscillator and its layout are built.

The CI run named above came to 80.3 units of the reference deck against the
budget of 70, with the loop (28.1 against 24), the vco bench (11.7 against
9) and the divider in both configurations (8.4 against 6.5) furthest over
(see the README's run times). That budget is not met.
