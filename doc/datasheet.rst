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
clone of commit b481a24. Rows marked open are listed in ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - input
     - 250 MHz reference, AC-coupled inside refbuf
   * - out_p, out_n
     - output
     - 4.0 GHz CML clock to the converter (150 fF a side plus wire)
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
     - high while the phase error at the PFD is under about 150 ps
   * - clk_logic, clk_count
     - output
     - ref / 4 and fb / 4, 62.5 MHz, for the control logic
   * - vdd, vss
     - supply
     - 1.8 V +/- 5 %, -40 to 125 C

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
     - 3.791 to 4.149 GHz covered at every point
     - vco bench, schematic
   * - Coarse band overlap
     - at least 30 %
     - 47.6 %
     - vco bench, schematic
   * - Settled tank swing, least over bands and window
     - at least 0.4 V differential peak
     - 0.501 V (slow, 125 C)
     - vco bench, schematic
   * - Oscillator gain
     - 170 to 270 MHz/V (design target)
     - 118.7 to 247.1 MHz/V, open
     - vco bench, schematic
   * - Coarse step, fine step
     - at most 105 MHz; 14 to 18 MHz
     - 64 to 101 MHz; 13.8 to 20.6 MHz, open
     - vco bench, schematic
   * - Closed-loop bandwidth
     - 3 to 8 MHz at every operating point
     - 3.67 to 5.55 MHz over 271 points
     - model
   * - Phase margin
     - at least 50 degrees
     - 53.1 degrees (fast, -40 C, coarse 3, fine 16, vctrl 0.45 V)
     - model
   * - Integrated jitter, 10 kHz to 100 MHz
     - at most 1.5 ps rms (stretch 1.1 ps)
     - 0.638 ps rms (slow)
     - model, estimate from .noise and impulse sensitivity
   * - Reference spur
     - at most -45 dBc
     - -68.8 dBc (fast) from the pump bench, -67.9 dBc (typical) from the
       loop's own vctrl
     - pump and loop benches with the measured Kvco, schematic
   * - Lock from cold start, band search included
     - at most 20 us
     - 12.13 us (slow)
     - model with the RTL in Icarus
   * - Temperature ramps, -40 to 125 C and back in 2 ms each way
     - no loss of lock; at most 40 ps at a fine move
     - no loss; 9.17 ps (fast)
     - model with the RTL in Icarus
   * - Output duty cycle, untrimmed
     - 48 to 52 %
     - 49.65 to 50.45 % over 60 mismatch samples
     - buffer bench, schematic
   * - Divider sensitivity at 4.1 GHz
     - at most 200 mV
     - 70 mV (fast)
     - divider bench, extracted
   * - Lock, transistor loop from preset codes with fb 400 ps ahead
     - at most 50 ps over the last 20 reference cycles
     - 22.5 ps (fast), 6.0 ps at typical
     - loop bench, schematic, 105 cycles
   * - Model against transistors on that step
     - at most 20 % of 400 ps
     - 10.8 % (fast)
     - loop bench, model and schematic
   * - Supply power in lock
     - at most 36 mW at typical (stretch 28 mW)
     - 25.5 mW at typical (19.3 slow, 33.6 fast)
     - loop bench, schematic
   * - Area
     - none set
     - 3416 um2 for each of the two div_cml stages and 516 um2 for cml_bias;
       the rest is not drawn
     - LVS of the drawn cells (``div_cml.area_um2``, ``cml_bias.area_um2``)

Jitter budget
-------------

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model combines the oscillator's impulse
sensitivity, measured from 20 small charge kicks in one transient, with device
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
     - 0.090
     - 0.091
     - 0.151
   * - Pump and PFD
     - 0.4
     - 0.406
     - 0.552
     - 0.343
   * - Dividers and reference buffer
     - 0.3
     - 0.203
     - 0.280
     - 0.158
   * - Filter resistor
     - 0.2
     - 0.079
     - 0.105
     - 0.058
   * - Output buffer
     - 0.2
     - 0.019
     - 0.027
     - 0.014
   * - Bias and comparators
     - 0.1
     - 0.072
     - 0.064
     - 0.097
   * - Total
     - 0.77
     - 0.475
     - 0.638
     - 0.423

The pump and PFD line is over its share of the budget at typical and slow
(0.41 and 0.55 ps against 0.4). Most of it is the pump's current noise. In the
run of commit fb55a47, with the same pump, about 0.38 ps of it at typical was
flicker of the pump's replica sink, which reaches the up current through the
mismatch servo. A larger replica sink or
filtering on the servo's output would cut it. The total still meets
both the limit and the stretch goal at every corner. The oscillator's
free-running phase noise is -109.7 dBc/Hz at 1 MHz at typical (flicker corner
near 2.4 MHz, mostly the tail's), and the loop removes most of it.

Lock and drift
--------------

After reset the logic settles the preset codes for 1 us, searches the coarse
band in four count windows (9.2 us), closes the loop and acquires. The model
runs this cold start with the RTL in Icarus, from every fine gate at 0 V and
again from fine 16, at the worst target within 3.9 to 4.1 GHz. That target is
found by cold starts around every place where the kept band changes (3974,
3927 and 3922 MHz at typical, slow and fast). Lock asserts after 11.85, 12.13
and 12.02 us, searches and any coarse correction included.

After calibration at -40 C the die is ramped to 125 C in 2 ms and back, and
the same is done from 125 C. Lock never drops at any corner. On the way up
from -40 C the tracker makes one fine move at typical and slow and two at
fast, and none on the way down from 125 C, where the drift stays within the
comparator window. Where a ramp makes no move, a forced one-unit move at the
corner's lowest bandwidth gives the phase figure. The largest output
phase excursion is 8.51, 6.38 and 9.17 ps at typical, slow and fast, well
inside 40 ps, because each unit's frequency moves over 3 to 10 us (10 to
90 %).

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
bare schematic, which carries no wire loads once the cells are drawn.

.. list-table::
   :header-rows: 1

   * - Slow corner (ss, 1.71 V, 125 C)
     - Bare schematic
     - Extracted
     - Difference
   * - First-stage self-oscillation
     - 2.580 GHz
     - 1.913 GHz
     - -25.9 %
   * - Sensitivity at 4.1 GHz, differential peak
     - 50 mV
     - 20 mV
     - -30 mV

The wiring lowers the self-oscillation by a quarter, which brings half the
input frequency (2.05 GHz) close to it, so the extracted stage divides from a
smaller input. At typical and fast the extracted sensitivity is 40 and 70 mV
and the self-oscillation 2.457 and 3.082 GHz. At 4.6 GHz, above the tank's
range, the slow corner needs 70 mV, and the least tank swing over the bands
(0.501 V) is 7.2 times the largest input the divider needs anywhere in 3.5 to
4.6 GHz (``divider_band_margin``, divider bench of ``haytank.toml``).

Not yet characterised
---------------------

The control logic has not been through the
OpenROAD flow yet. The crossings of the corners (slow and cold, fast and hot at
low supply, passives against transistors), mismatch of the pump, window and
lock flop, and the closed-loop range at 3.9 and 4.1 GHz are not run yet.
