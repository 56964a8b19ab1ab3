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

DATASHEET_TABLE

Not yet characterised
---------------------

Loop bandwidth, phase margin, integrated jitter, lock time from a cold start
and the temperature-ramp behaviour come from the phase-domain model, which is
not built yet. The control logic, its flow and the layout of the CML divider
are not built yet either, so no area is given.
