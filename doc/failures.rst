Design failures
===============

Each entry is a failure met while designing the blocks, with its cause and the
fix that went in. Figures are from schematic simulations in ngspice.

Oscillator
----------

Coupled coil halves broke repeated runs
   With a K element between the coil halves, every transient after the first
   in one ngspice control block started from a wrong operating point (tank at
   -1.4 V), so every band read the same frequency. The halves are now
   uncoupled. Anyone adding a K element must run ``op`` before each later
   transient.

Oscillator bench over its CPU budget
   The first bench took 5 minutes a run. A 4 mA start-up kick in place of
   noise, 7.5 ns runs with 3 ns of settling and fewer held-gate points brought
   it to about 3.5 minutes.

Kvco collapsed at high vctrl
   With the varactor gates at 0.85 and 1.15 V, Kvco fell to 54 MHz/V above
   1.1 V because both groups had left their C-V slope. The gate biases moved
   to 1.0 and 1.35 V with a larger varactor and coupling capacitor. The hot
   corners still lose gain at the top of the window (see the pending list).

Fine-unit transition too fast
   A wide lvt switch changed its capacitance within 0.26 V of gate swing, so
   the 10 to 90 % frequency transition was 1.3 to 1.6 us. The switch was
   narrowed to w=1.5, which spreads the change over about 0.45 V, and the
   slew was slowed.

Fine-gate slew moved with temperature
   Reference diodes of w=1 l=1 feeding w=0.42 l=8 units gave 0.19 V/us rising
   and 0.05 V/us falling, and at 125 C the gate never settled within the
   bench. The references are now built from the units' own fingers, which
   gives 0.16 V/us both ways at -40 and 125 C.

Kvco collapsed above 1.1 V when hot
   With source and drain on the well, the pfet varactor inverts at
   Vgb of about -0.3 V at 125 C, so the low group's capacitance rose inside
   the window and cancelled the high group's fall (Kvco -4 to 312 MHz/V at
   slow 125 C, band overlap 28 %). The low and mid groups now have their
   diffusions on vss, which gives a monotonic C-V, and three gate-bias groups
   tile the window.

Three-group varactor loaded vctrl with 1.0 to 1.55 pF
   Diffusions taken off the well add their junctions to vctrl, and tiled
   groups leave idle area. The groups went to l=1 with the top group's
   diffusions back on vctrl and 150 um2 of gate in all, at the cost of some
   Kvco at the slow corner.

Bands measured with stand-in loads sat 3 % high
   The first vco bench loaded the tank with a transistor stand-in for the
   divider and buffer inputs. In the whole loop the real buffer pair (48/0.3)
   and dividers pulled the oscillator from 4.00 to 3.88 GHz at the preset,
   and the trimmed vctrl ran into the window edge. The vco bench now loads the
   tank with both CML dividers, the output buffer with its 150 fF loads and
   the bias block, and the fixed tank capacitance was cut to re-centre the
   bands.

Slowest band did not start when slow and hot
   At ss, 1.71 V and 125 C the tail fell with the bias reference to 2.35 mA,
   and the 120 ohm degeneration, bypassed by only 1.7 pF, left the pair about
   8.7 mS. Band 7 at vctrl 0.45 V had a net tank conductance of -0.06 mS and a
   50 uA kick died away. The pair went to w=60, the bypass to 3.4 pF and the
   tail mirror to 90 units (3.5 mA at slow 125 C), which gives -2.5 mS,
   start-up within about 11 ns and at least 0.50 V of settled swing.

Band runs read a dying ring as a band
   The 4 mA kick rang the tank for more than ten cycles, so a band that never
   started still reported 3.479 GHz. Each band run now fails when its
   last-nanosecond envelope peak is more than 1 % under its first, and a
   separate run from a 50 uA kick must grow tenfold and settle.

Temperature option ignored after the header
   ``.options temp=125`` placed after the header's ``.temp 27`` left the
   devices at 27 C. A second ``.temp`` card gives exactly what a header
   written at that temperature gives, so the oscillator decks use it.

Larger swing shrank the fine step at the fast corner
   With 1.1 to 1.26 V of swing at the fast corner the fine step fell from
   -14.9 to -13.9 MHz, just outside its design target. Amplitude control or a
   tail that does not rise at the fast corner would bring it back. The MOS
   fine unit below made the step independent of the swing's share.


Fine step followed the MIM corner
   Each fine unit was a 3.1 um MIM switched by an lvt device, and the MIM
   moves by +18 and -16 % over the cap corners, so the step ran from -20.6
   MHz (slow, -40 C) to -13.8 MHz (fast, 125 C). Each side of a unit is now
   an lvt gate capacitor (4/0.65) behind an 8 um coupling MIM, with its
   diffusions at 0.30 vdd from the varactor ladder. The oxide sets the step,
   which is -15.7 to -16.7 MHz at every corner and crossing, and the 10 to
   90 % transition grew to 5.4 to 14.3 us.

Kvco falls as f cubed over the bands
   One varactor for all eight bands gives the slow corner's lowest band 119 to
   125 MHz/V against 170. Three attempts are recorded on the kvco_min row.
   Boost varactors switched in by the coarse bits reached 182 to 211 MHz/V
   but put 1.14 pF of varactor on vctrl against the 1.0 pF C2. A mid group
   biased at 0.66 vdd gave 132 MHz/V. The boost bank scaled by 0.72 to hold
   the load gave 131 to 152 MHz/V. Reaching 170 needs about 1.3 times the
   varactor, so the row stays open.

Short band runs read the vctrl load low
   Inner band points settled for only 2 ns were still growing in swing, which
   drew extra current from vctrl. The load read up to 8 % low and the
   frequency up to 0.7 MHz high in the lower bands, so the shortened vco
   bench runs keep the full 3 ns of settling and stop 3 ns later.

Oscillator bench over its CPU budget again
   The vco bench took 4.3 to 5.2 CPU-minutes a run against 4. Every band now
   keeps its full run at 0.45 V, where its swing is least, the other points
   and the fine runs stop after a 3 ns window whose envelope and edge checks
   scale with it, and every deck uses KLU. Side by side on the same load that
   is 23 % less CPU.

Device bypass read the vctrl load four times high
   ngspice's bypass option cut a band run's CPU by 28 %, but it skips
   devices whose terminals move less than the tolerances, and the varactors
   under the 20 mV vctrl ramp were skipped. The vctrl load read 2.58 pF
   against 0.61 pF and the frequency moved 1 MHz, so bypass stays off.
   Looser reltol, vntol and abstol saved under 2 % of the iterations.

Dividers
--------

First CML sizing would not divide
   With 12/8/8 um devices and 600 ohm loads the latch was fast but weak. It
   failed at 0.2 to 0.3 V of input at 4.1 GHz and self-oscillated near 6 GHz
   with only 0.13 V of swing. Doubling the widths and raising the loads to
   880 ohm brought self-oscillation to 2.9 GHz and sensitivity to 60 mV.

Second CML stage stuck at the slow corner
   At 0.4 mA into 600 ohm the second stage had too little swing to
   regenerate, and the symmetric netlist held the balanced solution in a
   noiseless transient. The 880 ohm loads give 0.3 V of swing, and the bench
   starts both latches resolved.

CML tails 11 % low
   The cml_bias diodes sit near 0.86 V while the tails sit at 0.34 to 0.39 V,
   so channel-length modulation shifted the ratio. The diode widths were
   trimmed and the tails widened to stay saturated at the slow corner.

False divider failures after a resolved start
   The resolved start charged the input coupling capacitors unevenly, and
   their 4 ns recovery drifted the edges by up to 0.04 cycle. The bias
   resistors are now 10 kohm and the check starts after 6 ns.

fb delay change read before the chain settled
   The first fb delay measure for the half_en toggle judged each run's own
   delays from 6 ns and found them still moving. The converter's coupled
   inputs drift the chain's delay for about 20 ns after the start, and at
   slow the change still moved 0.07 ps at 16 ns. The bench now compares the
   half_en high and low runs edge by edge, where that drift cancels, from
   24 ns on, within 0.01 ps of the change at 60 ns at every corner.

Drawn divider
-------------

The entries below come from Magic and KLayout DRC, netgen LVS and Magic's
capacitance extraction of ``layout/divider.py`` as ``signoff run`` runs them.

Clock gates shorted on the axis
   The helper that draws a device's met2 gate line took the lesser of zero
   and the device's left edge, so a device right of the axis ran its gate line
   to the axis and clock_p merged with clock_n. The line now spans the device's
   own edges unless a wider span is asked for.

All four latch nets shorted
   LVS reported out_p and out_n shorted. A sign slip mirrored the left outer
   gate line across the whole row. Extracting a copy with the crossings taken
   out showed which nets stayed merged, and the mirrored edge was fixed.

Coupling MIMs too close
   The two 10 um coupling capacitors sat 0.8 um apart against the 0.84 um of
   capm.2a, and each capm came within 1.34 um of the other plate's met3
   (capm.11). Both now start 0.8 um from the axis.

Notches beside via pads
   0.5 um via2 and via3 pads on 0.3 um met3 lines left notches under 0.3 um
   (met3.2). The stubs and the clock lines are 0.5 um wide now.

Resistor heads and KLayout-only rules
   The first res_high_po heads put mcons past the met1 edge (met1.4), and
   KLayout's deck, which is stricter than Magic's here, found resistor
   implants 0.73 um apart (rpm.2) and an mcon at the end of a tap's li (ct.4).
   The heads follow the kit's own res_high_po geometry now, and the legs and
   li were moved.

Gate contact too close to p+ diffusion
   The cml_bias pfets had their gate contacts 0.22 um from the p+ diffusion
   against 0.235 um (licon.9). The gate bar moved out by 0.02 um.

Every finger a transistor in the extraction
   Magic writes each finger as its own device, so the first drawn div_cml
   extracted to 82 transistors and resistors against 36 instances. Every bench
   that loads the tank with the two stages slowed down by 1.6 to 3 times, and
   the transistor loop took 19.3 CPU-minutes at slow against 13.2 (run of
   ``signoff sim signoff/haytank.toml loop --corner slow``). The tails now have
   four 12 um fingers, the track and hold devices two 8 um fingers, each half
   of a clock device one 12 um finger with its gate contacted at both ends,
   and the bias divider fewer, longer segments, which gives 46 devices.

Tap distance on the taller rows
   With 12 um fingers the middle of the clock rows was about 18 um from the
   nearest substrate tap, and Magic flagged LU.2. Vertical taps now run under
   the side vss lines, so no device is more than about 7 um from a tap. Where
   they meet the middle tap, implant notches (psdm.1), a short li gap (li.3)
   and a contact past its bus (met1.4) had to be closed.

Detector, pump and bias
-----------------------

Bias start-up latched at the fast corner
   Start-up sensed the amplifier's own mirror diode, which turns off when the
   resistor voltage overshoots, so start-up held the gate low with 1.74 V on
   the resistor. A separate sense finger and diode now drive the start-up
   device.

Finger count changed the pump current
   A ten-finger nfet carries 3.2 % more current per finger than a one-finger
   device at the slow corner, so a ten-finger main branch against a
   one-finger replica gave 2.5 to 3.7 % mismatch. Matched pump devices are now
   repeated units of equal finger count.

Narrow replica switch
   A 0.42 um replica nfet switch dropped 0.34 V against 0.22 V in the main
   switch, which upset the drain-voltage match. The main switches are now
   built from the replica's own switch finger.

Reference buffer bias drifted in the pump bench
   The reference buffer's self-bias (46 ns) settled during the run, so edges
   aligned early were 56 ps apart later. The self-bias resistor was halved and
   the bench aligns after 28 cycles with the pump held off for the first 20.

Complement skew left net pump charge
   With 0.84 um pass gates, up_b led up by 13 ps at the fast corner, which
   left 3.6 fC a cycle on vctrl. At 0.63 um the net charge is 2.7 fC at fast,
   -0.35 fC at slow and 0.74 fC at typical.

Ripple read high
   Removing drift with a least-squares line took part of a sine as slope and
   read 4.17 mV for 4.00 mV peak-to-peak. Drift is now taken from the means of
   the first and last cycles, and a test covers it.

Servo pair starved at the bottom of the window
   In the reduced pump a single lvt NMOS pair feeding the up-current diode
   lost its tail at vctrl 0.45 to 0.5 V, giving 8 % mismatch at slow and
   30 % at fast. A mirror-load amplifier whose output adds to a fixed 13 uA
   floor now falls back to the nominal current.

Switches driven straight from the detector
   Driving the switch gates directly from the PFD, with pump_en on series
   devices, left 5 fC a cycle of net down charge in lock. The NAND and NOR
   gating stayed, with shared enable devices.

force_mid stuck at vdd
   With vctrl at the rail the servo drove the up current to three times
   nominal into the dump node, which then sat at 1.43 V, too high for the
   NMOS clamp to turn on. The servo now reads the buffer's input select, so
   it sees mid-supply during force_mid. A w=4 clamp left vctrl 14 mV high at
   1 us at slow, so it was widened to w=12.

Pump servo left its range while vctrl moved
   The servo's 26 uA tail on a 13 uA floor let the up current swing from
   nearly off to three times nominal, and the 2 pF replica node had to slew
   with vctrl on that current, so the servo railed on every large move and
   the loop rang at the slow corner. The tail is now a 6 uA long device, which
   bounds the up current to 0.5 to 1.5 times nominal, and the replica plate
   is 0.25 pF.

Replica plate tied to dump
   Referring the replica capacitor to dump carried dump's 100 to 150 mV steps
   during lone pulses into the servo input, and mismatch after a move read
   6.8 % at slow. The plate went back to vss at a quarter of its size.

Servo fed from the replica side alone
   Feeding the vp diode with the floor less twice the replica-side current
   freed headroom at the top of the window but starved the tail at the bottom,
   so static mismatch at 0.45 V reached 4.3 to 5.0 % at fast. The mirror-load
   amplifier, which falls back to the nominal current, was kept.

Dump buffer too slow for lone pulses
   With a 13 uA first stage and a class-A sink, dump rose about 120 mV while a
   lone DN pulse steered the up current onto it, which gave 62 mV between
   pulses and 5.9 % mismatch at fast. The buffer now has a 26 uA first stage,
   a wider output device, a sink whose gate follows the first stage through
   0.5 pF, and 1 pF on dump. Its load mirror was widened with the output
   device to keep the offset at 0.6 mV.

Servo poles too close
   1 pF on vp with 0.5 pF on the replica made the up current overshoot by
   1.4 % and ring for about 80 ns after each move. With 0.25 pF on each the
   servo settles within about 50 ns.

Move-run mismatch read from overlapping pulses
   The detector raises both outputs every cycle, so the first move run
   averaged the short reset pulses with the lone ones. Each output is now
   measured only before the other rises, over the second half of that span.

Pump bench over its CPU budget
   With the move run added the fast corner took 5.5 CPU-minutes. The
   oscillator now takes 12 runs instead of 40 (every band at 0.9 V, then the
   chosen band at four more points) and the ripple window is 30 cycles.

Pump bench over its CPU budget again
   The pump bench took 5.4 CPU-minutes for three corners, 5.8 reference
   units against 4.5. The oscillator band is now found by bisection over the
   coarse codes in one ngspice process (three or four runs at 0.9 V in place
   of eight), the window sweeps were dropped because the compliance sweeps
   hold the same points, and the alignment and lock runs step at 20 ps in
   place of 10 ps. That brought it to 3.8 CPU-minutes, 4.2 units, which is
   still over the line. The move run is about 40 % of what is left.

   The 20 ps step moved the aligned edges by about 1.7 ps. The 250 MHz
   ripple tone is the small remainder of nearly equal UP and DN charges and
   follows that skew, so it moved by 7 to 19 % and the reference spur by up
   to 1.7 dB, against a margin of 23 dB or more. The PFD pulse moved by at
   most 2 % and the move mismatch by 0.05 points.


Pump mismatch under device mismatch
   The fixed-seed DC bench found a worst-case up/down mismatch of 10.9 to
   12.0 % against 5 % at every corner. The servo matches only the replica,
   and the replica-to-main ratio spread by 4.4 % sigma in the L=0.5 sinks and
   2.6 % in the lvt sources. Sinks at L=2 and sources at L=1 bring the worst
   of 20 samples to 3.5 %.

First pump fix starved the servo
   Moving the pump's input diode to L=2 as well lowered ibias from 0.81 to
   0.75 V, which halved the floor and servo tail currents of the L=0.5
   mirrors, and the replica node fell to 0.16 V. The diode stays at L=0.5 and
   the sinks were sized by width for 26 uA.

Pump floor did not follow the long-channel sinks
   With L=2 sinks and an L=0.5 floor, the down current at ss, 1.71 V, -40 C
   was 12 % above the up current that the floor sets. At vctrl 0.45 V the
   servo's input pair had no headroom left to close the gap, and the
   crossing run read 11.0 %. A floor at half the replica sink (3.3/2) gives
   0.66 % there and 0.33 to 0.53 % at the sign-off corners. The crossing is
   now the row pump_mismatch_cold.

Scratch runs without the hsa mode
   A pump deck run in plain ngspice read 15 % mismatch where sign-off reads
   1.1 %, because the kit's models need ``set ngbehavior=hsa``. Scratch runs
   use the project's ``.spiceinit``.

Lock flop and window comparators
--------------------------------

Comparator pair in triode
   The pfet_01v8 mirror diode needed 1.28 V, which left the nfet pair's drains
   at 0.52 V below their 1.2 V gates. The loads, mirrors, gain stage and tail
   are now pfet_01v8_lvt.

Below output inverted
   The pmos pair's inputs were on the wrong sides of the mirror, so below was
   high with vctrl above its threshold. The pair's gates were swapped.

Lock window spread too wide over corners
   A MIM delay load moved 0.70 to 1.38 times over corners because the high R
   and high C corners stack. An nfet gate load moves 0.82 to 1.17 times, and a
   symmetric arbiter replaced a flop's setup time as the judge.

Lock window too wide
   A 2 um2 gate load gave a 239 ps window at typical. A w=0.5 l=2 load gives
   146 ps.

Lock window stretched by a MIM delay
   A delay loaded by MIM gave windows of 319, 239 and 171 ps at slow,
   typical and fast, because the MIM, the resistor and the gate delays all
   stretch the same way. The reduced lock flop delays onto a transistor gate
   (under 1 % over corners) and slows its sample node to offset the resistor
   at slow.

Lock window read zero skew as out of window
   With 24 fF on the delay node, the flop's clock rose after the PFD reset
   had already ended the 0.27 ns pulses at fast. The load is now 3.4 fF, so
   the clock rises inside the pulse.

Hysteresis switch too weak at the upper tap
   A pfet switch at the 1.2 V tap was 2.3 kohm even at w=4, because of its
   small gate drive and body effect. The upper hysteresis step moved to the
   bottom of the ladder, where an nfet switch with full drive is 0.4 kohm.


Lock flop held its last verdict
   Stepping fb from 100 to 200 ps late kept in_window set at typical and slow,
   because the keeper on in_time, turned on by the verdict, fought the
   evaluation stack. The lockflop bench started each case fresh and missed
   it. Three attempts on the old flop (a wider stack, a shorter ramp, both)
   still left 3 and 2 of 20 typical mismatch samples in the window at 200 ps.

Sense amplifier too slow to judge the window
   A sense amplifier clocked by the delayed first edge took about 80 ps to
   resolve, so 200 ps of skew still read as in window and the window followed
   the latch's resolution time. A symmetric arbiter between the delayed first
   edge and the second edge replaced it. It decides where the two edges
   cross, and its hold is cleared before every evaluation.

Lock window stretched at the slow corner
   With the RC delay alone the window was 201, 224 and 170 ps at typical,
   slow and fast, because the resistor's high corner and the gate delays all
   stretch at slow. Two slow inverters (l=0.24) in the second edge's path
   offset the stretch.

Lock window widest when slow and cold
   At ss, 1.71 V, -40 C with high resistors the arbiter's window reached
   199 ps, and in_window alternated with a 200 ps error. A 25.2 kohm resistor
   brought the edge to 183 ps but let one typical mismatch sample drop out at
   100 ps late. The resistor is now 25.5 kohm (l=24.7), which holds every
   typical sample and the cold crossing. Both crossings are rows.

Lock window residual set by the PFD
   Under mismatch the PFD's own up-to-dn offset has a sigma of 13, 22 and
   9 ps at typical, slow and fast, against 4.0, 5.6 and 3.2 ps for the flop's
   window. At slow one sample of 20 offsets by +62 ps, which no single window
   can both accept at 100 ps late and reject at 200 ps early. The mismatch
   rows of the lock window are judged at typical.

Lock window parted at the crossings
   At tt devices with low resistors and capacitors and 1.71 V, in_window read
   0 with fb 100 ps late or early (``make crossings`` on commit 1c10d4b). The
   window was an RC ramp delay less two inverter delays, so it shrank when
   the passives were fast and the devices were not. The lock flop was
   redesigned around two delays built alike (the entries below).

Lock window moved with the inverter threshold
   Two ramps of the same resistor into matching wide inverters gave 95 to
   155 ps, because the inverter threshold moves from 0.445 to 0.511 of vdd
   between cold and hot, and every falling ramp's delay scales with it. A
   falling and then a rising ramp in each path cancelled that movement.

Lock window stretched by the inverters' slow response
   With two ramp stages in each path the window still ran from 125 to
   205 ps. On a slow ramp the inverters switch well past their threshold, and
   that excess grows at ss, -40 C and 1.71 V, so about 30 % of the window was
   device delay. Giving both ramps the same time constant and a different
   starting level removed it: the second ramp rests at 0.32 of vdd on a
   divider of the same resistors, so the window is the time the first ramp
   takes to climb that far.

Small sensing inverters gave 14 ps of flop mismatch
   Minimum devices on 2 mV/ps ramps spread the window over 106 to 202 ps in
   the 20 mismatch samples. One comparator with a larger lvt input pair now
   compares the two ramps directly, for a flop sigma near 6 ps.

Arbiter too slow without a hold
   With the ramps released at the PFD reset, both stayed high for only about
   60 ps, and a minimum-size arbiter lost a 28 ps lead to the later clock. A
   comparator clocked from the second edge, with an SR latch to hold its
   verdict, replaced the arbiter.

Comparator input pair loaded the ramps unequally
   With the tail floating between samples, the input device on the ramp
   resting at 0.32 of vdd was on and added capacitance, which gave 185 ps at
   -40 C against 255 ps at 125 C. The tail is now precharged high between
   samples and the latch is faster, which leaves the resistor's own
   temperature coefficient.

Lock window under mismatch at the slow cold crossing
   ``make crossings`` now runs the lockwindow bench on two mismatch samples at
   each crossing. At ss_cold the first sample kept in_window high at 200 ps
   late, so that sample moved the 161 ps nominal window by 39 ps or more. At
   typical the largest move over 20 samples (34 ps) comes mostly from the
   PFD's own up-to-dn offset, which the flop cannot tell from a phase error.
   No fix was made: the window's spread over corners (121 to 181 ps) and the
   PFD's offset together exceed 100 to 200 ps, and the case is listed in
   ``signoff/pending``.

Lock window judged from zero skew at the pins
   The lockflop and lockwindow benches counted skew from ref and fb aligned
   at the PFD's pins and loaded up and dn with two gates. That added the
   PFD's own up-to-dn offset, which the loop removes, and left out the
   pump's, which the loop keeps. Both benches now load the PFD with the
   pump and its bias block, hold vctrl at 0.9 V, and count skew from each
   sample's lock point, the skew of zero net pump charge per cycle.

Lock point read off with coarse steps
   Trial runs with 20 ps steps read the net charge 0.4 fC off, 2 ps of skew,
   and 50 ps steps 7 ps off, because the switch edges put short current
   spikes into the held vctrl. The trials run at 10 ps steps, within 0.1 ps
   of 5 ps steps, and only the window runs keep 40 ps.

Vector set up inside a block of the lockwindow deck
   Signoff refused the deck once its ``compose`` line sat indented inside an
   ``if`` block, reading it as an element that loads nothing. The judged
   windows are now computed from the step's index.

Lock window from the lock point misses at the crossings
   Counted from the lock point, the flop sees the pump's up-to-dn offset at
   zero net charge: dn leads up by 8.6 ps at typical, 17 ps at fast and ff_hot
   and up to 28 ps in a mismatch sample. The window's half-width, the mean of
   its late and early edges, runs from 117 ps at tt_rc_low to 184 ps at slow
   and 125 C, because res_high_po moves 14 % with the resistor corner and 5 %
   from 27 to 125 C, and every kit resistor moves the same way. Together they
   put mismatch sample 1 at 201 ps late at ss_cold and under 100 ps early at
   ff_hot and tt_rc_low (scratch bisection on the lockflop decks of those
   runs). A fixed shift of the flop's centre by 16 ps towards dn first would
   leave 5 ps of margin over the 42 cases measured, and a shift made of gate
   delays grows at slow, where the early edge already sits at 183 ps. The
   flop now takes dn through a 3.5 kOhm res_high_po into its six dn gates,
   which holds dn back by about 15 ps at the sign-off corners. The delay is
   an RC of the window's own resistor type, so it grows at slow by no more
   than the window does, and the slow early edge moves from 183 to 192 ps.

Crossing samples redrawn by the delay resistor
   The resistor added a device to the flop, so every mismatch sample now
   draws other values for the flop's own devices, while the PFD and pump,
   placed earlier in the decks, keep theirs (the lock points moved by under
   2 ps). Sample 1, whose window sat 25 to 35 ps late of nominal at every
   crossing, now sits within 15 ps of nominal, so part of its offset was the
   flop's own mismatch. The crossing figures under the new draw are not a
   rerun of the old samples, and the bisected edges in the datasheet's
   Corner crossings are the better guide to margin.

Lock window under another draw of samples
   With the same crossings run on four samples of another draw (``--seed
   7``), the flop with dn held back missed in 4 of 16 sample runs, and the
   flop without the resistor in 5 of 16 on the same PFD and pump draws. At
   ss_cold two samples read 1 at 200 ps early, and at ff_hot and tt_rc_low
   one sample each read 0 or 0.25 at 100 ps early. In that draw the lock
   point spreads from -26 to 26 ps at ss_cold, and a centre that moves this
   far cannot be held by a window whose nominal half-width runs from 121 to
   179 ps over the corners. The resistor centres the window, but only a
   window that follows the reference period rather than res_high_po leaves
   room for that spread. Two of 20 typical samples of the same draw found no
   lock point (see the next entry).

Lock point from a stuck detector
   Under the ``--seed 7`` draw, samples 6 and 19 of the typical lockwindow
   runs printed no figures. Their DC solution held the PFD's up flop set, so
   the first 2.5 ns, over which each trial of the lock-point search
   integrated the pump's charge, carried about 185 fC against about 1 fC a
   cycle once the flop cleared, and no trial changed sign. An earlier note
   put this down to the pump, which was wrong. Each trial now integrates
   over a cycle that starts from a reset detector: the deck reads the
   detector at its operating point, and where up or dn is set there every
   trial runs a second cycle and integrates over that one. Running the
   second cycle in every sample was tried first and made the lockwindow
   bench about 40 % dearer. A pulse on ref and fb together at 20 ps, to
   reset the detector before the first cycle, was also tried and moved the
   nominal lock point from -8.6 to -16.9 ps, since the pump had not settled
   by 1 ns. ``tests/test_lock_point.py`` starts the real detector with up
   set by ``.ic`` and finds the clean start's lock point within 1 ps (-8.49
   against -8.64 ps at typical).

A DC sweep cannot show the comparators' hysteresis
   ngspice left the latched branch at the first point past the threshold, so
   up and down sweeps read the same. The window bench ramps vctrl slowly
   instead. Steps of 4 ns let trap ring on the output edge at the fast corner,
   which read as chatter, so the step is held to 2 ns.

Output buffer
-------------

Buffer gain under 1 at the slow corner
   The first two stages had a DC gain of 0.95, so lvt offsets (about 10 mV
   sigma at 8/0.15) were a large share of small, slow swings, and one
   mismatch sample read 52.4 %. Regular-Vt pairs, more current in the first
   two stages and 0.45 V swings give gains of 1.9, 2.0 and 1.7.

Tank swing smaller than assumed
   At the slow corner the tank gives about 0.26 V differential peak, not 0.4 V
   a side, so the first pair's offset dominated. The first pair is now sized
   for matching (48/0.3, about 1.5 mV sigma), at the cost of more tank load.

Load resistor mismatch
   In w=1.41 res_high_po units the contact-head term dominated the mismatch.
   The loads are now 2.85 um wide.

Duty read from a run too short
   A 20-cycle measure loop ran past the end of a short transient, and the
   failed measure kept its old value, reading 52.6 % on a clean drive. The run
   now covers every cycle, and the bench rejects crossings out of order.


Buffer bench over its CPU budget
   The buffer bench ran 16.5 ns at 2.5 ps and read 20 cycles from 10 ns, about
   0.5 CPU-minutes a sample. Read from 4 ns with a 5 ps step, the duty of
   every sample at every corner lies within 0.01 points of the old figure,
   and the run stops at 10 ns, about 0.19 CPU-minutes a sample.

Half-rate output
----------------

Swing short at the slow corner
   The first halfbuf drove 275 Ohm loads from a 2.0 mA tail and read 0.40 V
   differential peak at typical and 0.37 V at slow. Its first stage gave only
   0.33 V at slow, too little to switch the output pair fully, and the 2 um
   bias switch dropped 0.31 V at 50 uA, which starved the stand-in feed. A
   940 Ohm first stage, 350 Ohm output loads, a 2.4 mA output tail and a 4 um
   switch give 0.68, 0.53 and 0.80 V at typical, slow and fast.

Duty spread of the half-rate output
   The half-rate duty spreads far more than the main output's: 48.14 to
   53.88 % over the typical samples with a 4 um input pair, against 49.70 to
   50.37 % at the main output. div2's differential edge is only about 4 V/ns,
   so each millivolt of offset moves the duty by about 0.1 point. div2 itself
   spreads with a sigma of 0.59 points, because the divider's 880 Ohm loads
   mismatch by 2.4 %, and a pair within the 12 fF that halfbuf may add to div2
   brings at least 6 mV of offset. Three attempts (a plain pair, a coupled
   input with an offset loop, and the largest pair under 12 fF) are recorded
   in the half_duty_cycle attempt notes. The kept 5 by 0.2 um pair met both
   rows at the fast corner only, and the retiming flop below replaced it.

Offset loop held the start-up
   Coupling the input through 50 fF and feeding each gate from the opposite
   output through 50 kOhm moved even the nominal duty, to 52.47 % at slow. The
   loop's 2.5 ns time constant kept whatever the divider did in its first
   cycles, and once the stages limit, its gain for the output's average is
   only about 1.3. The loop was taken out.

Toggling half_en stepped the oscillator
   With half_en falling in a running oscillator at typical, the frequency
   rose by up to 1.3 MHz and took some 40 ns to come back, while two runs
   from their own operating points differed by only 0.02 MHz. halfbuf opened
   its 50 uA bias leg, which drove the bias block's output device into
   triode. Its channel charge kicked the shared pgate by 9 mV, and the
   amplifier's 4 uA tail restored it slowly, so the oscillator's tail
   current moved with it. The leg is now steered into a dummy diode, a copy
   of the tail diode behind a copy of the switch, so ibias stays where it
   was. The step is 0.05 to 0.07 MHz at every corner.

Retiming flop starved at the bottom of its latches
   The first flop took its clock through source followers straight from
   outbuf's second stage. Its common mode of 1.55 V came down to 0.74 V, which
   left the latch tails at 0.11 to 0.15 V, in triode. The master swung
   0.25 V and the slave 0.15 V, and out_half gave 0.29 V. Wider clock pairs
   and followers brought the tails to 0.25 V, but a 16 um follower loaded
   outbuf with 10.6 fF with half_en low. The followers' gates are now coupled
   through 35 fF of MIM and biased from vdd, so the clock sits near 1.05 V,
   and a 10 um follower loads outbuf with 6.6 to 7.7 fF.

Half-rate duty spread at the slow corner
   With 4 um slave pairs carrying 0.5 to 0.6 mA and a master swing of 0.34 V
   at slow, the retimed duty spread with a sigma of 0.78 to 0.90 points at
   the slow corner (0.24 at typical). Neither latch switched its pairs fully,
   so the slave's edges followed the master's held level and the clock's
   own duty. 8 um slave pairs and larger loads (0.48 V on the master, 0.73 V
   on the slave at typical) bring the sigma to 0.25 at slow, 0.13 at typical
   and 0.10 at fast.

Buffer bench dearer with the flop
   The retiming flop made each buffer run 60 % dearer. The deck now runs on
   KLU, which gives the same figures to four digits for about 30 % less CPU
   than before the flop.

Half-rate output starved when slow and cold
   ``make crossings`` found the half-rate swing at 0.29 to 0.32 V at ss_cold
   (ss devices, high passives, 1.71 V, -40 C), and the sign-off's own slow
   run at -40 C read 0.29 V, where no row judged the swing. Two causes added
   up. The nfet switch of the 50 uA leg had its source on the tail diode's
   0.8 V, so with body effect it was barely on and the leg fell into triode,
   and at outbuf's overdrive the flop's tails sat at 0.15 to 0.19 V behind
   the followers' 0.9 V clock. Each switch is now a transmission gate, and
   the tail diode is twice outbuf's unit with every tail twice as wide, so
   the tails keep their current with 0.12 V across them. The swing is now
   0.51 V at ss_cold and 0.66 V in the worst slow sample. A follower in its
   own p-well with its body on its source was tried first, but the kit's
   p-well to deep n-well diode stops ngspice's transient at its first step,
   so its junction could not be simulated.

Oscillator step on enable at ss_cold
   The same crossing read a 0.85 MHz step when half_en rose. On enable the
   leg's current charges every tail gate of halfbuf from 0 V, and the leg's
   node fell from 1.6 V to 0.1 V for over 12 ns. The bias block's half-rate
   output device coupled that through its gate-drain capacitance into the
   shared pgate (3.8 mV), and the oscillator's tail current followed. With
   the transmission gates the node rests near 0.8 V in both states, so it
   moves half as far, and the step is 0.14 MHz at ss_cold and 0.05 to
   0.07 MHz at the sign-off corners.

Whole loop
----------

Loop ran away above the window
   The first transistor loop started in a band chosen with stand-in tank
   loads. With the real loads the oscillator sat 120 MHz low, the trimmed
   vctrl was clipped at 1.35 V, and the loop drove vctrl to 1.78 V. Above
   about 1.5 V the old varactors reversed their gain, so the frequency fell
   as vctrl rose, and fb slipped a cycle at 172 ns. The bands are now
   measured with the real loads and the varactors have a monotonic C-V.

Transistor loop over its CPU budget
   The whole deck held about 620 transistor instances, and each costs about
   8 us per Newton iteration at three iterations a 5 ps step, so 600 ns took
   44 minutes of CPU at typical. The oscillator's fine drivers went from six
   transistors a unit to two, the pump from 84 to 47 instances, the lock flop
   from 120 to 24 and the window comparators from 37 to 14, and KLU replaced
   the default solver (about 25 % faster on this deck). The run now takes 27
   to 30 minutes of CPU a corner, still over the 12 minute budget.

Detector started in its false state at the fast corner
   The first loop runs put the reference 400 ps behind fb's partner edge but
   let fb's first edge reach the PFD before any reference edge. DN was then
   set first, and at the fast corner each fb edge arrived 0.45 ns after the
   reference, inside the detector's reset, so DN set again at once. The PFD
   read a 400 ps lag as a 3.6 ns lead, pumped down for 400 ns and slipped
   cycles before it locked. The loop bench now puts fb 400 ps ahead and starts
   the reference two periods late, so the detector's first edge is always
   the leading one. The blind zone itself is the reset window of a two-flop
   PFD; clearing the flops while pump_en is low would remove it at start-up
   and is left for the logic's integration.


Operating point lost at the fast corner off the preset
   The range run at fast, coarse 3, fine 8 and vctrl 0.833 V failed dynamic
   gmin, true gmin and source stepping under KLU, and ngspice's transient op
   ran 28 CPU-minutes without ending. The same deck converges with the
   default sparse solver, so the range runs use it, at about 1.8 times the
   CPU time. The sign-off loop at fast also needs source stepping under KLU.

Control logic
-------------

Reset test blind to a missing reset
   The first reset testbench ran three clock edges before asserting reset, so
   the sequencer's idle path loaded known codes and a fine register left out
   of reset still read as known. reset_n now starts unknown and is asserted
   before the first edge, and outputs are also sampled with reset held. The
   same missing reset now shows 16 unknown bits.

cal_fail stuck after a good retry
   After an acquire time-out, a retry that locked on a good count left
   cal_fail set, which the drift count would read as a failed calibration.
   Lock in acquire now sets cal_fail from the final search's distance to 128.

Tracker case assumed the oscillator slows when hot
   The first tracker case ramped the provisional plant, whose drift was set
   to fall with temperature, and expected above and a fine step down on the
   way up. The plants measured by the model bench rise by about 26 MHz from
   -40 to 125 C and stay inside the window, so warming gave below and two
   steps up, and cooling gave no move. The case now holds above and then
   below through the comparator inputs and checks the step's sign, and on the
   ramps it judges each move against the comparator raised before it.

Register writes lost after reset
   The logic leaves reset three clk_logic cycles after reset_n rises, so the
   bench's first writes were ignored. The cases now wait three cycles.


Logic flow
----------

Flow over its CPU budget
   The first run of the stock flow cost 11.5 CPU-minutes against 8. Pin
   access ran in global routing and again in the router, idle OpenMP threads
   spun, and the router needed five passes. Passive OpenMP waits, pin access
   only in the router and cells spread by padding (first-pass violations
   down from 712 to 333) brought it to 7.5 CPU-minutes.

Thin setup slack with the kit's adder cells
   The worst path, from the Gray synchroniser through the window count and
   the band search to coarse[2], took 15.3 ns at the slow corner, mostly a
   ripple chain of fa_2 and ha cells from the flow's adder map. Leaving the
   adders to ABC gave 2.9 ns of slack, 2.29 ns in the final floorplan.

Reused pin access broke antenna repair
   With pin access passed to the router from global routing, the antenna
   repair after routing placed a diode with no access points and the second
   routing pass stopped (DRT-0218). The router now always searches pin access
   itself, and global routing skips it.

Constraint gaps at the crossings
   check_setup listed the synchroniser inputs as unconstrained, and the
   watchdog's stall flag (clk_count) reached reg_rdata[2:0] through the
   combinational status read as an ordinary clk_logic path. The asynchronous
   ports got a 0 ns input delay with a wire bound and a hold false path, and
   the stall outputs a 16 ns bound.

Model
-----

Worst target missed by counting
   Ideal counts kept band 3 at 3928 MHz, but the RTL picked band 4, because
   the clock phase decides a window's extra count. The worst target is now
   found by running cold starts through the RTL at targets 8 MHz apart around
   every band change.

Forced fine move unlocked the loop
   Turning a unit on at vctrl 1.32 V pushed vctrl past the pump's compliance
   and gave 4.1 ns of phase error. The forced move now goes the way the
   tracker would move, which gives 25 ps.

Sweep and single cold start disagreed
   Clock phases carried over between targets, so a sweep and a lone run at
   slow and 4002 MHz gave 12.39 and 11.83 us. The harness restarts both
   clocks at every run.

Pump DC sweeps were very slow
   A rail-to-rail 1 mV sweep of the pump cost 66 CPU-seconds a temperature,
   because every point fell back to gmin stepping. The sweeps now use 50 mV
   steps, which take about 6 s.

Window hysteresis invisible to a DC sweep
   Rising and falling DC sweeps both read the upper threshold at 1.192 V. A
   45 mV/us triangle transient on window_cmp gives 0.591 and 1.208 V with
   16.1 mV of hysteresis at typical.

Filter fit broke above 20 MHz
   Fitting R, C1 and C2 up to 300 MHz missed by 3.6 % because the resistor's
   spread capacitance bends the response. Fitting up to 20 MHz stays within
   2 %.

Gain of the outer fine codes off by 6 %
   A cube law for fine 0 and 16 moved the frequency correctly but gave 222
   against 216 MHz/V measured. The gain is now scaled by the ratio measured on
   the reference band, and the curvature at -40 and 125 C comes from the
   reference band at that temperature.

Model bench over its CPU budget
   The model bench takes 8.1 to 10.5 CPU-minutes a corner against 8. Three
   attempts cut the oscillator runs from 92 to 69 (fewer gate points, two-point
   curves at the outer temperatures), which brought its measurements to 4.2
   to 5.5 CPU-minutes. Shorter oscillator runs or fewer outer-temperature
   points are what is left.


Filter fit missed by the resistor's own capacitance
   With the longer pump devices the fit of R, C1 and C2 at slow, 125 C missed
   the measured vctrl admittance by 2.3 % at 20 MHz, where the measured
   conductance falls. The filter resistor is a short RC line whose conductance
   falls as w^2 near the top of the sweep. The fit now carries a w^2 term of
   either sign and meets the form within 0.6 %, with R, C1 and C2 within
   0.2 % of the three-element fit where both hold.

Model bench over its CPU budget, fourth attempt
   The 69 oscillator runs of the block measurements now stop at 5.1 ns, still
   read from 3 ns, which takes 30 % off their CPU time. The bandwidth extremes
   move by under 0.3 % and the least phase margin by under 0.05 degrees. A
   window from 2.5 ns saved another 10 % but moved the margin by 0.2 degrees
   and the vctrl load by 2.6 %, so it was dropped. The noise estimate, mostly
   two 18 ns transients at 1.25 ps, is now the largest part.

Noise estimate
--------------

Kick on a zero crossing
   The first sensitivity read about 30 % low at 180 degrees, and half-charge
   kicks gave 0.47 of the full kick's shift. A crossing already inside the
   kick's 10 ps pulse was taken as the settled phase before the kick.
   Crossings within one kick width before a kick are now skipped.

One noise deck for every edge stage
   Every .noise analysis evaluates every device of every copy, and one pump
   copy sent each analysis through gmin stepping, so the deck took 8
   CPU-minutes. The stages now run in one deck for each cell, about 13 s in
   all.

halfbuf's enable resistor broke the noise grouping
   The first model run with halfbuf stopped while grouping the held
   oscillator noise. The 2 kOhm half_en driver sits at the top level, so its
   .noise name has no instance path, and the grouping took every device to
   sit inside an instance. Top-level elements now count with the tank's
   loads.

Held tank left the extracted dividers without an operating point
   With the tank held at DC, the two divider stages sit balanced, and at the
   slow corner the extracted stages made every .op of the held-point noise
   deck fail gmin and source stepping and fall back to a transient op. The
   deck ran for over 20 minutes and the model bench hit its 30-minute limit
   in CI. A 1 Tohm shunt on every node (``rshunt``) now settles each point in
   seconds, and at typical it moves the total output noise by under 1e-6.

Floating ports in the stage copies
   The output buffer copies had floating inputs and the TSPC copies a
   floating clock, so the operating point was singular and ngspice ran on past
   failed source stepping. Every port a stage does not hold now gets a DC
   source.

Oscillator jitter moved with the lock point
   The shorter oscillator runs shifted the lock vctrl by 0.2 mV at typical,
   and the oscillator's share fell from 0.090 to 0.082 ps while the total
   moved by 0.5 %. The tail's flicker reaches the phase through the mean of
   the impulse sensitivity, which 20 kicks resolve to about 5 %, so the
   oscillator and bias-through-tail lines carry about 10 % of their own size.

Detector noise deck started in the wrong state at fast
   In the CI run of commit b9a0fb1 the model bench failed at fast ("up pump
   gate: no edge after 2e-09 s"). The detector's flops have two DC states,
   and with the arbiter lock flop beside them gmin stepping failed and the
   operating point came out with UP set, so the only UP pulse of the run came
   before the judged window. A nodeset on up, dn, up_b and dn_b starts the
   flops reset. The model bench at typical and slow gives the same figures
   with it, and at fast it runs through.

CPU budget of CI
----------------

Every CPU cut below was measured against the unchanged code on the same load,
because the same run cost up to 30 % more or less from one hour to the next.

Model bench imported by the loop bench
   With the block runs moved from ``model.py`` into ``haytank/blocks.py``,
   the first model run failed with an UnboundLocalError: ``plant_data`` kept
   its result in a local variable named ``compliance``, which hid the
   ``compliance()`` function that had moved into the same module. The local
   variable was renamed, and a test of ``plant_data`` in
   ``tests/test_blocks.py`` fails on that slip.

Duty held high by the start-up kick
   The buffer bench started the tank with an ``.ic`` of 0.2 V either side.
   That step left a 0.36 V differential offset on the varactor feeds, which
   decays with a 0.6 us time constant, and the duty read at 4 to 9 ns was 0.03
   to 0.18 points above the settled value. The tank is now started by an 8 mA
   current pulse of 100 ps, which reads within 0.002 points of a 1 us run, so
   four cycles from 1.2 ns are enough and the run stops at 2.8 ns.

Pump sweep in gmin stepping at every point
   Newton never converged from one pump_dc point to the next, with either the
   dump buffer's loop or the servo's in the circuit, so each point spent about
   150 iterations before dynamic gmin stepping. The deck now goes to gmin
   stepping at once (``noopiter``, 15 iterations a try) and steps 90 mV, for
   0.43 of the CPU with the figure within 0.005 points.

Pump lock and alignment runs at a 20 ps step
   A 20 ps maximum step in the lock run read the 250 MHz vctrl tone 6 % high
   and lifted the spur by 0.5 dB. In the alignment run it set fb 1.3 ps off,
   which raised the tone by 13 % and the spur by 1 dB, so the spur depends on
   the alignment to within a picosecond. Both runs kept their 10 ps step then,
   and the pump's savings came from its shorter Kvco, ripple and move
   windows. They were moved to 20 ps later, when the bench was over its line
   again (see the pump entry under Detector, pump and bias).

Divider judged over six output cycles
   At fast, a 50 mV input at 4.6 GHz held phase until about 11 ns and then
   slipped half a cycle. A six-cycle window ending at 11.2 ns failed it only by
   0.036 against the 0.03 tolerance, and a shorter settle would have passed
   it. The divider keeps its 6 ns settle and ten output cycles, and its search
   bisects the amplitude grid instead, with the three frequencies in one
   ngspice process a round.

Truncated oscillator runs misread frequency
   Cutting 3 ns band runs to 2 ns offline moved frequencies by up to
   0.7 MHz, because vctrl ramps across the run and the cut window was no longer
   centred on it. The 2.1 ns windows are judged only from runs whose ramp is
   centred on them.

Coarse step across the whole slew run
   A 50 to 100 ns step over the whole 66 us slew run moved the forced
   transition by up to 0.019 us, because its 0.5 us steps had too few samples.
   The vco bench now runs the slow on and off part at 100 ns and the forced
   steps apart at 20 ns.

Device bypass corrupted the block runs
   ``.options bypass=1`` cut the model's block runs by about 37 %, but the
   measured vctrl load read 4.0 pF against 0.76 pF and the least phase margin
   34 against 54 degrees. It is not used.

Early window flattered the margin
   Reading the model's block runs from 2.0 ns lowered the measured vctrl load
   and raised the margin, in the rows' favour, so the window starts at 2.5 ns,
   where the load moved by 1.5 % and the margin by 0.2 degrees against 3 ns.

Tail-noise sign at the zero crossings
   The jitter estimate weighted the tail and bias sources by the sign of the
   tank's differential voltage at eight bias points, and two of those points
   sit on zero crossings, where the difference is a few microvolts. A 7 uV
   change of vctrl moved the tail part of the oscillator jitter by 13 %. A
   point within 1 % of the peak of a crossing now takes no sign, because the
   pair splits the tail current evenly there.

Model bench over its CPU line
   KLU on the transients, 16 kicks in place of 20, block windows from 2.5 ns,
   fewer gate points and one calibration simulation took the model bench at
   typical to 0.78 to 0.90 of its former CPU, short of the 0.6 aimed at. About
   70 % of every transient is device evaluation, and the 5 ps and 1.25 ps step
   limits fix the number of time points, so the remaining runs each measure a
   figure that a row rests on.

Half-rate output took CI past 10 loop runs
   The first two clean-clone runs with halfbuf came to 10.04 and 10.02
   typical loop runs, the first with a ``make power`` run on the other cores
   and the second alone. halfbuf made the typical loop run about 12 %
   dearer, but every other bench grew with it, and the model fault still
   reran the whole model bench (211 s) to judge one figure at typical. The
   fault's row now sits on the model's own nominal bench, which runs only
   the block runs at 27 C that the design point rests on (31 s), and the
   half_en toggle runs only in the divider configuration, which simulates
   the same extracted chain as the divider bench of the IP.

Budget unit grew with the loop deck
   The budget was set in typical loop runs of the same CI run, so when
   halfbuf made the loop run about 12 % dearer every other line looked
   cheaper against it, and nine or ten loop runs could still mean over 120
   minutes on a slow 2-core machine. The unit is now a fixed deck of kit
   devices (``tests/cases/cpu_reference.sp``, a 31-stage ring run for
   700 ns), sized at an eighth of the typical loop run of the time, and
   ``.ci/run`` runs it alone before and after sign-off. It reads about 51 s
   on a quiet machine here and 58 to 65 s with five other simulations
   running, so a bench and the reference must be measured in the same
   period to be compared.

Eight kicks failed the linearity check
   Eight full-charge kicks with a third-order fit, in place of twelve with a
   fifth-order fit, would have shortened both oscillator transients of the
   jitter estimate by about a fifth. At fast the half-charge kicks then moved
   the phase by 0.405 of the full kick's shift against the 0.45 to 0.55
   allowed, because three harmonics miss the shape of the impulse
   sensitivity. The estimate keeps its 16 kicks.

Operating-point guesses slowed the detector's noise decks
   Nodesets on both flops of every detector copy, taken from the detector
   transient at each copy's edge, spared the stage decks their gmin stepping
   but made them three to five times dearer in ngspice. The decks now take at
   most four copies each, since every analysis solves and sums every copy in
   its deck, which halved the detector's decks at slow with the same noise.

Model bench still over its line
   Shorter block windows, leaner noise decks and the other cuts of this round
   took the three model runs and the nominal bench from 11.8 to 9.4
   CPU-minutes when both versions ran side by side, about 12 reference units
   against the 10 aimed at, and within the line of 12.5. About half of what is left is device evaluation in
   the 66 block runs, whose window cannot open before 2.5 ns without moving
   the vctrl load, a quarter is the two 1.25 ps oscillator transients of the
   jitter estimate, and a fifth the temperature ramps, shared between the
   plant in Python and the RTL in Icarus.

Divider and loop set-up over their lines
   A two-core sign-off of the merged half-rate output and lock window came to
   about 72 reference units with every bench, over the 70 of the whole. The
   retiming flop made the divider searches about a third dearer, and the
   divider configuration searched 3.5 and 4.6 GHz although only its 4.1 GHz
   sensitivity is judged there. It now searches 4.1 GHz alone (0.60 against
   0.99 CPU-minutes at typical, the same figures). The loop's set-up ran every
   coarse code at 0.9 V because the model's plant had to hold all eight, yet a
   phase step never leaves its band. The set-up now bisects the codes, and a
   phase-step plant may hold only the codes that the search ran. The set-up
   read 0.69 to 0.78 CPU-minutes in runs beside other work, against 0.76 to
   1.04 before, with the same band at every corner, and 0.86 to 0.88 in the
   clean-clone CI run.

CI over its 70 units
   The clean-clone CI run of commit 59382e9 came to 80.3 reference units,
   with the loop at 28.1 against 24 and the vco bench at 11.7 against 9. A
   vco band run is about 1040 steps of 5 ps at about 3.1 Newton iterations a
   step, and 70 % of its time is device evaluation. Shorter settling with a
   larger kick was tried, but the vctrl current still needs about 3 ns, and
   merging the fine runs into one run failed because the unit's diffusion
   nodes take about 27 ns to settle after each gate step. Looser reltol,
   vntol and abstol saved under 2 % of the iterations. The loop's main
   transient is 105 reference cycles at the 5 ps step, and its last 20
   cycles are the lock error row, so neither was shortened. The budget stays
   unmet, and the table that ``.ci/run`` prints marks every line over its
   share.

Unit read alone against benches read in pairs
   The reference deck ran alone before and after sign-off, while the two
   configurations ran side by side on the two cores. Here the deck read
   64.8 s alone on one core and 71.3 and 73.5 s as two copies on two cores
   at once, so every line of the table was read against a unit about 12 %
   smaller than the load its benches ran under. ``.ci/run`` now runs one
   copy on every core it may use, at once, and the unit is the mean of
   every copy before and after sign-off. The reference runs are printed
   apart from the whole, which they are not part of.

A second main in the CPU table
   The edit that gave the table its new unit added a new ``main()`` above
   the old one and left the old one in place, which Python takes as the
   later definition. The old one formats the reference as a number and
   would have raised a TypeError at the end of CI, after every bench had
   run. Only the failing path of ``main()`` had a test. The old function is
   gone, and a test now prints the table of a known build folder and reads
   the unit, its copies and a line back.

Copy order read from a shared core
   The test of the reference runner made copy N count N times as far and
   held the ratios to 1.6 to 2.4 and 2.4 to 3.6. On this machine the ratio
   of the second copy to the first read from 1.3 to 2.8 between runs,
   quiet or busy, since two copies on the two threads of one core run at
   about half speed while they overlap. The copies now count 1 : 4 : 16, and
   the test holds each step to 1.8 to 9, which the order of copies read
   from one another, or from their sum, cannot meet.

Looser Newton tolerances on the loop deck
   A change that set abstol to 1e-10 and vntol to 1e-5 on the whole loop
   deck was said, in its own comment, to save about 6 % of the iterations
   with fb's edges moved by under a picosecond. It was not taken: the lock
   error and the model's agreement are read on that deck, and only the
   loop's set-up windows went in (below).

Cuts for the 70 units, second round
   The loop, model and divider cuts were each run at every corner beside the
   unchanged code, six benches at a time on eight cores, and every printed
   figure compared; the vco and flow cuts were judged on their own benches
   against the figures before them.

   * The loop's set-up reads its band runs over 2.1 ns after 2 ns on KLU,
     as the pump bench does, and its operating-point runs over the model's
     block window. The set-up went from 0.60, 0.59 and 0.72 to 0.47, 0.47
     and 0.56 CPU-minutes at typical, slow and fast. The lock error moved
     by at most 0.02 ps, the model's error by at most 0.3 points (10.48 to
     10.79 % at slow) and the measured C2 by 1 to 2 %, and the band and
     the verdict of every row stayed.
   * The model's plant runs ahead over local variables while no fine unit
     moves, and the nominal bench finds its band by bisection in one ngspice
     process: the three model runs went from 9.91 to 9.41 CPU-minutes and
     the nominal bench from 0.99 to 0.53, with every printed figure the
     same.
   * The divider searches step out from 50 mV and share one ngspice process
     a netlist, and the divider configuration leaves the 800 mV run and its
     supply currents, and the free-running run except at slow, to the divider
     bench of the IP, which prints them for the same extracted cells. The
     IP's divider bench went from 4.95 to 4.20 CPU-minutes over the three
     corners and the divider configuration's bench from 1.77 to 1.20, with
     every figure that both print the same.
   * The vco bench's start-up run stops at 12 ns, where the slowest start
     has settled (about 1.5 % of the bench), and the least start-up swing
     moved from 0.580 to 0.579 V at slow 125 C.
   * The flow routes with one access point a pin, which took pin access from
     106 to 39 CPU-seconds, and stops at its final report without streaming
     GDS. The flow bench went from 6.0 to 4.0 CPU-minutes in runs beside
     other work, with 0 violations and the same area. The routing changed,
     and with it the slacks: setup from 2.570 to 2.471 ns at slow and from
     5.071 to 5.065 ns at fast, hold from 0.281 to 0.293 ns at slow and
     from 0.103 to 0.107 ns at fast (the clean-clone CI run of commit
     ffd0060 against that of 59382e9).

   The clean-clone CI run of commit ffd0060, the first against the unit read
   under load, came to 72.7 units against 70, with the loop at 24.4 against
   24, the vco bench at 12.0 against 9 and the model with its nominal bench
   at 13.5 against 12.5. With the first round and the vco and loop runs
   examined before it, this is the third recorded attempt. A second run of the same code
   (commit da62b3c, documents only beyond it) read 61.8 units, but its
   reference copies moved from 43.9 s before sign-off to 55.9 s after, a
   spread of 27.7 %, so that figure rests on a unit that changed under it
   and is not taken as the budget met. A third run, of commit 307b21d
   (documents only beyond da62b3c), read 69.1 units on a steady unit
   (spread 3.2 %): within the 70, by less than the same code moved between
   the runs of ffd0060 and 307b21d.
   Two clean-clone runs of commit b0ba280 (documents and one comment beyond
   307b21d) read 68.8 units (spread 6.7 %) and 67.1 units on a unit that
   moved by 21.4 %, which would read 72.9 on its copies after sign-off alone.

Area estimate
-------------

One assembly factor did not fit both drawn cells
   The ratio of drawn to device area was 5.69 for div_cml and 2.10 for
   cml_bias, because cml_bias is mostly MIM plates, which pack nearly edge to
   edge, while div_cml is transistors and resistors that need taps and
   wiring. The estimate splits device area into a front-end group and a MIM
   group and solves both factors from the two cells.
