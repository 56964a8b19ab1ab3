haytank-clock datasheet
=======================

haytank-clock is an integer-N charge-pump PLL for SKY130 at 1.8 V that
multiplies a 250 MHz reference by 16 to a 4.0 GHz sampling clock. The LC
oscillator uses an NMOS cross-coupled pair with MIM-bypassed source
degeneration, pfet varactors, a 3-bit coarse MIM bank and a 16-unit fine bank.
The coil sits outside the IP as a centre-tapped pi model.

Every figure below names its source. "Schematic" means an ngspice run of the
transistor netlists in ``cells/`` with estimated wire loads; nothing here is
from an extracted layout yet. Rows marked open are listed in
``signoff/pending``.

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
     - 3.836 to 4.168 GHz covered at every point
     - vco bench, schematic
   * - Coarse band overlap
     - at least 30 %
     - 46.3 %
     - vco bench, schematic
   * - Oscillator gain
     - 170 to 270 MHz/V (design target)
     - 101 to 271 MHz/V, open
     - vco bench, schematic
   * - Coarse step, fine step
     - at most 105 MHz; 14 to 18 MHz
     - 66 to 101 MHz; 13.8 to 20.3 MHz, open
     - vco bench, schematic
   * - Reference spur
     - at most -45 dBc
     - -68.3 dBc (fast)
     - pump bench ripple with the measured Kvco, schematic
   * - Output duty cycle, untrimmed
     - 48 to 52 %
     - 49.35 to 50.67 % over 60 mismatch samples
     - buffer bench, schematic
   * - Divider sensitivity at 4.1 GHz
     - at most 200 mV
     - 80 mV (fast)
     - divider bench, schematic
   * - Lock, transistor loop from preset codes with fb 400 ps ahead
     - at most 50 ps over the last 20 reference cycles
     - 22.1 ps (fast), 16.1 ps at typical
     - loop bench, schematic, 600 ns
   * - Supply power in lock
     - at most 36 mW at typical
     - 22.6 mW at typical (17.2 slow, 29.8 fast)
     - loop bench, schematic
   * - Jitter budget
     - at most 1.5 ps rms, 10 kHz to 100 MHz
     - not estimated yet
     - phase-domain model, not built
   * - Lock from cold start, drift
     - 20 us; no loss over the ramps, 40 ps
     - not simulated yet
     - phase-domain model, not built
   * - Area
     - none set
     - not drawn yet
     -

Not yet characterised
---------------------

Loop bandwidth, phase margin, integrated jitter, lock time from a cold start
and the temperature-ramp behaviour come from the phase-domain model, which is
not built yet. The control logic, its flow and the layout of the CML divider
are not built yet either, so no area is given.
