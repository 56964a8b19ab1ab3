haytank-clock datasheet
=======================

haytank-clock is an integer-N charge-pump PLL for SKY130 at 1.8 V that
multiplies a 250 MHz reference by 16 to a 4.0 GHz sampling clock. The LC
oscillator uses an NMOS cross-coupled pair with MIM-bypassed source
degeneration, pfet varactors, a 3-bit coarse MIM bank and a 16-unit fine bank.
The coil sits outside the IP as a centre-tapped pi model.

Every figure below names its source. "Schematic" means an ngspice run of the
transistor netlists in ``cells/`` with estimated wire loads; nothing here is
from an extracted layout yet. "Model" means the phase-domain model of
``haytank/model.py``, fed by block runs at the same corner and at -40, 27 and
125 C. Unless a row says otherwise, figures come from ``.ci/run`` on a clean
clone of commit fb55a47. Rows marked open are listed in ``signoff/pending``.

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
     - 3.804 to 4.168 GHz covered at every point
     - vco bench, schematic
   * - Coarse band overlap
     - at least 30 %
     - 47.6 %
     - vco bench, schematic
   * - Settled tank swing, least over bands and window
     - at least 0.4 V differential peak
     - 0.503 V (slow, 125 C)
     - vco bench, schematic
   * - Oscillator gain
     - 170 to 270 MHz/V (design target)
     - 120 to 250 MHz/V, open
     - vco bench, schematic
   * - Coarse step, fine step
     - at most 105 MHz; 14 to 18 MHz
     - 65 to 102 MHz; 13.8 to 20.5 MHz, open
     - vco bench, schematic
   * - Closed-loop bandwidth
     - 3 to 8 MHz at every operating point
     - 3.71 to 5.58 MHz over 270 points
     - model
   * - Phase margin
     - at least 50 degrees
     - 53.1 degrees (fast, -40 C, coarse 5, fine 8, vctrl 0.455 V)
     - model
   * - Integrated jitter, 10 kHz to 100 MHz
     - at most 1.5 ps rms (stretch 1.1 ps)
     - 0.634 ps rms (slow)
     - model, estimate from .noise and impulse sensitivity
   * - Reference spur
     - at most -45 dBc
     - -68.5 dBc (fast) from the pump bench, -67.9 dBc (typical) from the
       loop's own vctrl
     - pump and loop benches with the measured Kvco, schematic
   * - Lock from cold start, band search included
     - at most 20 us
     - 12.40 us (slow)
     - model with the RTL in Icarus
   * - Temperature ramps, -40 to 125 C and back in 2 ms each way
     - no loss of lock; at most 40 ps at a fine move
     - no loss; 9.27 ps (fast)
     - model with the RTL in Icarus
   * - Output duty cycle, untrimmed
     - 48 to 52 %
     - 49.64 to 50.45 % over 60 mismatch samples
     - buffer bench, schematic
   * - Divider sensitivity at 4.1 GHz
     - at most 200 mV
     - 80 mV (fast)
     - divider bench, schematic
   * - Lock, transistor loop from preset codes with fb 400 ps ahead
     - at most 50 ps over the last 20 reference cycles
     - 23.3 ps (fast), 8.8 ps at typical
     - loop bench, schematic, 105 cycles
   * - Model against transistors on that step
     - at most 20 % of 400 ps
     - 10.1 % (fast)
     - loop bench, model and schematic
   * - Supply power in lock
     - at most 36 mW at typical (stretch 28 mW)
     - 25.4 mW at typical (19.3 slow, 33.4 fast)
     - loop bench, schematic
   * - Area
     - none set
     - not drawn yet
     -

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
     - 0.088
     - 0.092
     - 0.145
   * - Pump and PFD
     - 0.4
     - 0.409
     - 0.556
     - 0.347
   * - Dividers and reference buffer
     - 0.3
     - 0.193
     - 0.261
     - 0.179
   * - Filter resistor
     - 0.2
     - 0.079
     - 0.106
     - 0.060
   * - Output buffer
     - 0.2
     - 0.019
     - 0.027
     - 0.014
   * - Bias and comparators
     - 0.1
     - 0.071
     - 0.064
     - 0.094
   * - Total
     - 0.77
     - 0.473
     - 0.634
     - 0.431

The pump and PFD line is over its share of the budget at typical and slow.
Most of it is the pump's current noise (0.52 ps of the 0.56 ps at slow). At
typical about 0.38 ps of that is flicker of the pump's replica sink, which
reaches the up current through the mismatch servo. A larger replica sink or
filtering on the servo's output would cut it. The total still meets
both the limit and the stretch goal at every corner. The oscillator's
free-running phase noise is -110.0 dBc/Hz at 1 MHz at typical (flicker corner
near 2.3 MHz, mostly the tail's), and the loop removes most of it.

Lock and drift
--------------

After reset the logic settles the preset codes for 1 us, searches the coarse
band in four count windows (9.2 us), closes the loop and acquires. The model
runs this cold start with the RTL in Icarus, from every fine gate at 0 V and
again from fine 16, at the worst target within 3.9 to 4.1 GHz. That target is
found by cold starts around every place where the kept band changes (3932,
4029 and 3913 MHz at typical, slow and fast). Lock asserts after 12.00, 12.40
and 11.96 us, searches and any coarse correction included.

After calibration at -40 C the die is ramped to 125 C in 2 ms and back, and
the same is done from 125 C. Lock never drops at any corner. The drift of the
oscillator over the whole range stays within the comparator window at slow
and fast, so the tracker makes no fine move there, and at typical it makes two
on the way up from -40 C. Where a ramp makes no move, a forced one-unit move
at the corner's lowest bandwidth gives the phase figure. The largest output
phase excursion is 8.96, 6.36 and 9.27 ps at typical, slow and fast, well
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

Not yet characterised
---------------------

The CML divider stages and their bias are not drawn yet, so no figure is
extracted and no area is given. The control logic has not been through the
OpenROAD flow yet. The crossings of the corners (slow and cold, fast and hot at
low supply, passives against transistors), mismatch of the pump, window and
lock flop, and the closed-loop range at 3.9 and 4.1 GHz are not run yet.
