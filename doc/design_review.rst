Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. They worked concrete cases by hand and
reported the faults they could show. A second reading of the plan added three
cases (SR-1 to SR-3) on the interplay of the oscillator, the logic and the
model. The first transistor loop was then read against its netlists, benches
and run logs (LR-1 to LR-8), and the plan for the logic, model, layout and flow
was read against the specification and the sign-off command's documentation
(PR-1 to PR-5). The built logic, model, drawn divider and flow were read with a
clean-clone CI run (TR-1 to TR-6), and the plan of the half-rate output was
read before it is built (HR-1 to HR-3). The built half-rate output, the lock
window, the supply behaviour and the CI budget were then read with the
transistor loop's supply and toggle runs (VR-1 to VR-7), and the retimed
half-rate output, the lock window from the lock point and the CPU unit were
read with a clean-clone run, another draw of mismatch samples and the plan
for the loop margin (VR-8 to VR-13). Every finding is
listed here with the run that covers it. Where
the part that would cover it is not built yet, the row says so and the part
stands in ``signoff/pending``.

Benches named below are those of ``signoff/haytank.toml``, run by
``signoff run`` at the typical, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A two-terminal coil leaves the NMOS pair's drains unfed. The tail pulls
       them to ground and the oscillator never starts.
     - serious
     - Centre-tapped coil (``cells/coil.spice``) with the tap on vdd in
       ``pll_top`` benches and the vco bench. Tank common mode is vdd.
     - vco bench at every corner and both temperature ends: rows
       ``range_low``, ``range_high`` and ``band_overlap`` fail if the
       oscillator does not start. The same bench prints ``stress_v``, the
       largest device voltage of the pair and tail.
   * - DR-2
     - A lock window on the raw UP or DN pulse width never passes, because in
       lock each pulse lasts the reset delay plus gate delays.
     - serious
     - ``lock_flop`` judges the UP XOR DN difference against 150 ps.
     - lockflop bench with 0, 100 and 200 ps skew, fb late and early, at
       every corner (rows ``lockflop_in_0ps``, ``lockflop_in_100ps``,
       ``lockflop_in_lead_100ps``, ``lockflop_out_200ps``,
       ``lockflop_out_lead_200ps``), the same at the slow corner at -40 C
       and the fast corner at 125 C and 1.71 V (rows ending ``_cold`` and
       ``_hot``), and the lockwindow bench's 20 mismatch samples at typical,
       with the skew stepped so every verdict must change; the loop bench
       prints ``in_window_final``, which reads 1 in lock.
   * - DR-3
     - A 5 MHz open-loop crossover gives 7.7 to 11.7 MHz closed-loop
       bandwidth, over the 8 MHz limit.
     - serious
     - Icp 130 uA, R 12.5 kohm, C1 15 pF, C2 1.0 pF, Kvco 170 to 270 MHz/V.
     - The loop is built with these values (``pump``, ``loop_filter``); the
       pump bench prints ``icp_ua``; model rows ``loop_bandwidth_min``,
       ``loop_bandwidth_max`` and ``phase_margin`` at every operating point.
   * - DR-4
     - The varactor branches load vctrl with 0.4 to 1.2 pF beyond C2 and cost
       up to 17 degrees of phase margin.
     - serious
     - C2 is the whole capacitance on vctrl. The filter draws only the
       difference between 1.0 pF and the measured load.
     - vco bench prints ``vctrl_cap_min_ff`` and ``vctrl_cap_max_ff`` (0.42
       to 0.90 pF over corners, temperatures and window). ``loop_filter``
       draws 0.40 pF plus 30 fF of wire, so the whole C2 is 0.85 to 1.33 pF.
       The model adds the measured load to C2 at every operating point
       (row ``phase_margin``).
   * - DR-5
     - A slewed switch gate does not slew the frequency, because the unit's
       capacitance moves only while the switch crosses threshold.
     - serious
     - The fine-unit frequency transition itself is held to at least 2 us
       (10 to 90 %) both ways.
     - vco bench rows ``fine_transition_on`` and ``fine_transition_off``
       (quasi-static: gate ramp from a transient, frequency against gate
       voltage from held-gate runs); model row ``drift_phase`` uses the
       measured transition.
   * - DR-6
     - A 10 to 12 MHz fine unit cannot reach the drift after a search that
       leaves the band up to 76 MHz off.
     - serious
     - Fine unit 16 MHz (14 to 18), one coarse correction after the first
       lock, ties to the lower code.
     - vco bench row ``fine_step`` (signed, -18 to -14 MHz, held by the MOS
       fine unit at every corner and crossing); model row
       ``drift_lock_losses`` with calibration at either end; logic bench case
       with the search a band off.
   * - DR-7
     - A stopped reference freezes the logic with lock asserted.
     - serious
     - Watchdog on clk_count clears lock and pump_en.
     - Logic bench case with the reference stopped after lock (row
       ``logic_bench``).
   * - DR-8
     - A target beyond band 7 never locks and acquire has no time-out.
     - serious
     - Acquire times out after 512 cycles and sets cal_fail.
     - Logic bench cases for acquire time-out and for targets above band 0
       and below band 7 (row ``logic_bench``).
   * - DR-9
     - Setting force_codes while tracking jumps the fine code by several
       units.
     - moderate
     - Forced codes load from the live ones and move one unit per interval.
     - Logic bench case writing force_codes and fine_force while tracking
       (row ``logic_bench``).
   * - DR-10
     - A 20 % up/down mismatch over the whole PFD pulse gives -41 to -45 dBc of
       spur and over 50 ps of static offset.
     - serious
     - Mismatch held to 5 % over vctrl 0.45 to 1.35 V by a servo and a
       dump-node replica.
     - pump bench row ``pump_mismatch`` at every corner, the pump_dc bench's
       row ``pump_mismatch_samples`` over 20 mismatch samples at every corner
       and ``pump_mismatch_cold`` at the slow corner at -40 C, and the spur row
       ``reference_spur`` from the measured ripple and Kvco; loop rows
       ``lock_transistors_typical`` and ``lock_transistors``.
   * - DR-11
     - Icp*R from a Vgs/R reference moves 15 to 40 % over corners.
     - moderate
     - Icp comes from a fraction of vdd across a res_high_po matched to the
       filter resistor.
     - pump bench prints ``icp_r_v`` at every corner (1.55, 1.61 and 1.67 V
       at slow, typical and fast, within 1 % of 0.903 vdd).
   * - DR-12
     - Kvco of 150 MHz/V with a 105 MHz step leaves 22 % overlap.
     - moderate
     - Kvco at least 170 MHz/V, coarse step 90 MHz and at most 105 MHz.
     - vco bench row ``band_overlap``; ``kvco_min_mhz_v`` and
       ``coarse_step_min_mhz`` printed.
   * - DR-13
     - The loop run alone was budgeted at the whole CI time.
     - moderate
     - Loop run budgeted at 12 minutes a corner, block benches in parallel.
     - CPU times recorded in the README for every bench at every corner.
   * - DR-14
     - The power table did not add up.
     - moderate
     - Corrected to 25.5 mW plus 0.3 mW of logic.
     - loop bench row ``power``.
   * - SR-1
     - At cold start the preset fine units are still slewing during the first
       count, so the search keeps a band 130 MHz slow and vctrl ends above
       1.35 V. Waiting out the slew breaks the 20 us lock time.
     - serious
     - force_mid also bypasses the fine-gate slewing, so the preset settles
       within 1 us. The model's cold start begins with every fine gate at
       0 V, and a restart from fine 0 and 16.
     - vco bench row ``fine_forced`` (at most 1 us with force_mid high);
       model row ``lock_time`` from cold starts with every fine gate at 0 V,
       and from fine 16.
   * - SR-2
     - The sign of a bank step was left open. A tracker that raises the fine
       code when vctrl is high lowers the frequency further and runs away.
     - serious
     - A higher coarse or fine code adds capacitance and lowers the
       frequency. The tracker steps fine down when above and up when below.
       The model takes signed steps measured through the code pins.
     - vco bench rows ``fine_step`` and ``coarse_step`` hold the sign; logic
       bench case on the tracker's direction; the plant takes signed steps.
       The planted fault ``fault_logic`` swaps the direction and fails
       ``logic_bench``.
   * - SR-3
     - Lock is asserted after 64 in-window cycles, before the one coarse
       correction that then breaks it, so lost_lock is set on a normal start.
     - serious
     - The 64 cycles are an internal condition. Lock is asserted once the
       window check passes, or once the coarse correction is made and the
       loop has reacquired. Lock time is measured to that assertion.
     - Logic bench case on lock with the window clear; model row
       ``lock_time`` measured to the final assertion.

   * - LR-1
     - At slow 125 C, coarse 7, fine 8 and vctrl 0.45 V the oscillator does
       not start from a 50 uA kick, and the band runs read the ring of their
       4 mA kick as a band.
     - serious
     - Pair w=60, bypass MIM 3.4 pF, tail mirror 90 units (3.5 mA at slow
       125 C). Band runs fail when the envelope still falls.
     - vco bench at every corner and both temperature ends: rows
       ``oscillator_swing`` (least settled swing over bands and window, at
       least 0.4 V) and ``oscillator_startup`` (coarse 7 at 0.45 V from a
       50 uA kick, grown tenfold and settled).
   * - LR-2
     - Judged over all bands, Kvco of 101 to 271 MHz/V would put the
       bandwidth under 3 MHz at the slow corner's slowest band.
     - serious
     - Bandwidth and margin are judged at every operating point that holds
       3.9 to 4.1 GHz, at -40, 27 and 125 C.
     - model bench prints ``bandwidth_mhz`` and ``phase_margin_deg`` for each
       point (67 to 106 points a corner), judged by ``loop_bandwidth_min``,
       ``loop_bandwidth_max`` and ``phase_margin``.
   * - LR-3
     - The search can end about 80 MHz off, so the coarse correction runs
       and sets the lock time, which the trimmed loop bench never shows.
     - serious
     - The model's cold start runs at the worst target, found by cold starts
       through the RTL around every band change.
     - model row ``lock_time``; logic bench case with the search a band off.
   * - LR-4
     - The divider bench's margin divided a fixed 800 mV by the sensitivity.
     - moderate
     - The swing comes from the oscillator at the same corner, least over
       the eight bands at the window ends.
     - divider bench in ``signoff/haytank.toml`` prints ``band_margin``.
   * - LR-5
     - Half the planned swing costs about 6 dB of oscillator phase noise.
     - moderate
     - LR-1's swing, and jitter by source at every corner.
     - model row ``jitter`` at every corner, with the budget by source in the
       datasheet.
   * - LR-6
     - CI near the 120 minute cut on a 2-core machine.
     - moderate
     - Whole CI within 200 CPU-minutes, configurations side by side in
       ``make signoff``.
     - CPU time of every bench at every corner in the README.
   * - LR-7
     - The spur came only from an ideal fb aligned to the reference.
     - minor
     - The loop bench also prints the spur from its own vctrl in lock.
     - loop bench prints ``spur_loop_dbc``; the datasheet gives both.
   * - LR-8
     - At slow, a loop started 0.2 V below its lock point still rang after
       600 ns, because the pump's servo left its range as vctrl moved.
     - serious
     - Bounded servo (6 uA tail, 0.25 pF replica plate), faster dump buffer.
     - pump rows ``pump_move_mismatch`` and ``pump_move_dump`` at every
       corner; ``make settle`` reruns the transistor loop from 0.2 V below
       its lock point at the slow corner, recorded in the datasheet.
   * - PR-1
     - The benches, loop, model, faults and flow came to about 232
       CPU-minutes against 200.
     - serious
     - Loop 16 and model 8 CPU-minutes a corner, configurations run side by
       side.
     - CPU times in the README, with each bench that misses its share named;
       the flow bench prints its own CPU time.
   * - PR-2
     - A coarse correction that waited for lock never ran, because a band
       the loop cannot reach never gives 64 in-window cycles.
     - serious
     - The correction acts during acquire, from its 32nd cycle. The plant
       clamps vctrl at the pump's measured compliance.
     - logic bench case with the search a band off; model row ``lock_time``.
   * - PR-3
     - drift_lock_losses counted only deassertions, so a loop that never
       locked passed.
     - serious
     - A loss also counts where lock with cal_done and no cal_fail is absent
       at a ramp's start, turn or end. lock_time prints the run's length when
       lock never asserts.
     - known-answer tests in ``tests/test_closed_loop.py``; model rows
       ``drift_lock_losses`` and ``drift_phase``.
   * - PR-4
     - The drawn latch symmetry was not judged, and a layout fault could not
       plant because the copy keeps its GDS.
     - serious
     - An own row on the extracted output-pair capacitances, and the layout
       script run before sign-off and in the fault's build.
     - row ``latch_cap_mismatch_pct`` of the symmetry bench in
       ``signoff/divider.toml``; fault ``fault_layout``, which detours out_p
       and is redrawn by ``python3 layout/divider.py`` in its copy;
       ``make signoff`` draws the GDS first.
   * - PR-5
     - A half-rate output hung on the first CML stage after sign-off,
       unreviewed.
     - serious
     - It stayed later work until the architecture's Half-rate output
       section was reviewed (HR-1 to HR-3), and was then built to it.
     - halfbuf's rows on the buffer, divider, loop and model benches (see
       HR-1 to HR-3); the duty rows ``half_duty_cycle_min`` and
       ``half_duty_cycle_max`` are open in ``signoff/pending`` with three
       recorded attempts.
   * - TR-1
     - CI cost about 13 typical loop runs of CPU on a fast machine and a slow
       one alike, so a 2-core machine at the slow speed would pass the
       120-minute cut. The model fault alone reran the model bench at three
       corners.
     - serious
     - Every bench prints its own CPU time (command benches ``cpu_min``,
       decks ``cpu_s`` through ``haytank/process_cpu.py``) and is held to
       its line of the architecture's budget in typical loop runs of the same
       run. The model fault fails the own row ``nominal_bandwidth``, judged
       at typical alone on the model's own ``nominal`` bench
       (``python3 -m haytank.model nominal``), which runs only the block
       runs at 27 C that the design point rests on, so the fault costs
       about a twelfth of a model run. The divider search bisects, the vco bench runs in
       three ngspice processes a temperature, the pump, buffer, pump_dc,
       window and lockflop decks were shortened where their figures did not
       move, and the model's transients run on KLU with fewer kicks and gate
       points.
     - README run-time table in typical loop runs, from a clean clone run
       pinned to two cores (``taskset -c 0,1 bash .ci/run``).
   * - TR-2
     - At tt devices with low passives and 1.71 V, in_window read 0 at
       100 ps of skew, because the window was an RC delay less two inverter
       delays, which part when passives and devices go different ways.
     - serious
     - Two alike RC ramps of res_high_po into matching gates, the second
       resting at 0.32 of vdd, compared by a clocked comparator from the
       second edge. The window is the resistor and gate-oxide time constant
       alone, 121 to 181 ps over corners, crossings and supply.
     - lockflop rows at every corner with the slow cold and fast hot rows,
       lockwindow rows in 20 mismatch samples, ``make crossings`` at all
       four crossings.
   * - TR-3
     - The temperature ramps ran only at 4.0 GHz, where the tracker made no
       move at any corner, so drift_phase was the forced move's figure.
     - moderate
     - The ramps start from the targets that leave vctrl nearest each window
       edge after calibration at either end, and print their fine moves. The
       forced move stands in only where no target makes a move.
     - model rows ``drift_lock_losses`` and ``drift_phase``; known-answer
       test of a plant whose drift carries vctrl past a window edge in
       ``tests/test_closed_loop.py``.
   * - TR-4
     - The crossing summary judged the figures against the rows itself, a
       second judge beside signoff.
     - moderate
     - ``haytank/crossings.py`` collects the status that each ``signoff
       sim`` run wrote in its ``spec/table.md`` and fails on a missing table
       or an unreadable status.
     - ``tests/test_crossings.py``; ``make crossings``.
   * - TR-5
     - The architecture's tracker row said fine up when above, against SR-2.
     - minor
     - The architecture now reads fine down when above. The RTL was right.
     - logic bench tracker case.
   * - TR-6
     - model.py and loop_bench.py imported each other, and the loop and power
       benches imported other benches' internals.
     - minor
     - Shared code moved to ``haytank/blocks.py`` (block runs and the plant),
       ``haytank/loop_deck.py`` (the whole transistor deck),
       ``oscillator.py`` and ``measure.py``. No bench module imports another;
       ``behavioural_bench.py`` stays a thin entry of the loop bench.
     - reading of the imports; the unit tests of the moved code.
   * - HR-1
     - The CPU budget in minutes summed under its limit while the benches
       cost more, and a slower machine missed the cut on 2 cores.
     - serious
     - Budgets in typical loop runs of the same run, 10 in all.
     - as TR-1.
   * - HR-2
     - Raising half_en in the transistor loop after the model comparison
       would double the loop run.
     - serious
     - The loop runs with half_en high from the start, and the toggle is
       judged by a divider bench row on the fb delay.
     - loop bench rows at every corner, run with half_en high from the
       start, and the divider bench row ``half_toggle_fb_delay`` (at most
       5 ps) at every corner in ``signoff/divider.toml``, whose bench
       simulates the same extracted chain as the IP's.
   * - HR-3
     - With the first stage still biased, half_en low draws about 1 mA, and
       both modes miss the 28 mW stretch row.
     - minor
     - half_en switches both tails, and the stretch row takes the loop's
       power less the half-rate buffer's own supply current.
     - loop bench rows ``power`` (both outputs running) and
       ``power_stretch`` (less halfbuf's own supply), at typical. halfbuf's
       bias switch also opens its 50 uA leg, so with half_en low only
       leakage flows (at most 4.0 nA, at slow, ``halfbuf_off_na`` of the
       divider bench).
   * - VR-1
     - On a fresh clone ``make lock`` stopped at once, because the loop bench
       needs the drawn divider's GDS and only ``make signoff`` drew it. Every
       simulating target had the same gap.
     - moderate
     - Every simulating make target depends on the drawn cells, which are
       drawn once when missing or older than their script.
     - ``make lock`` run whole on a fresh clone with an empty HOME; ``make
       vco`` whole, and ``make behavioural``, ``settle``, ``model``,
       ``pushing``, ``range-loop`` and ``power`` each until their first
       simulation ran.
   * - VR-2
     - A 5 % vdd step in 10 ns moves the transistor loop's phase by 146 to
       161 ps, and at fast in_window stays low for 34 cycles, so the logic
       clears lock. The varactor and fine-bank biases are fractions of vdd,
       which pushes the oscillator by -117 to -130 MHz/V.
     - serious
     - Varactor biases from a reference that does not follow vdd and fine
       diffusions at a fixed drop below vdd, with the pushing, supply-step
       and ripple-spur rows.
     - not built yet: the locked rows ``supply_pushing``, ``supply_step`` and
       ``supply_ripple_spur`` stand in ``signoff/pending`` until the
       supply-immune oscillator is built.
   * - VR-3
     - With only the diffusions on a fixed reference, an enabled fine unit's
       gate stays at its 1.8 V code level, so each unit still pushes by 6 to
       7.5 MHz/V (up to 120 MHz/V at fine 16).
     - serious
     - The fine diffusions follow vdd at a fixed drop, or the gates are
       pulled up to the reference, and pushing is judged at fine 0 and 16
       too.
     - not built yet: part of the supply-immune oscillator, with own
       pushing rows at fine 0 and 16.
   * - VR-4
     - half_en falling in lock moved vctrl by 6 mV and the loop's phase by
       14 ps, while the fb delay row read 0.81 ps. A retiming flop clocked
       from a pair on the tank would add a 5 to 7 MHz step.
     - serious
     - halfbuf no longer opens its 50 uA bias leg, which had kicked the bias
       block's shared gate, but steers it into a dummy diode through
       transmission gates, so the leg's node rests near 0.8 V either way. The
       retiming flop is clocked from outbuf's always-biased second stage
       through two coupled followers, never from the tank.
     - divider bench rows ``half_toggle_oscillator_step`` (at most 0.4 MHz,
       with the oscillator, the bias block and halfbuf) at every corner, and
       ``half_clock_load_on`` and ``half_clock_load_off`` (at most 10 fF a
       side) in ``signoff/divider.toml``; the step row at the four
       crossings of ``make crossings`` (0.138 MHz at ss_cold).
   * - VR-5
     - The lock window benches counted skew from zero at the PFD's pins,
       which adds the PFD's own offset that the loop removes and leaves out
       the pump's offset at lock that the loop keeps. One mismatch sample of
       the slow cold crossing failed by it.
     - moderate
     - The lockflop and lockwindow decks load the PFD with the pump into a
       held vctrl, find each run's own point of zero net pump charge first,
       and count skew from it.
     - lockflop and lockwindow rows at every corner and in 20 typical
       samples; ``make crossings`` with two samples a crossing, which holds at
       all four. The lock flop also holds dn back through 3.5 kOhm, about
       15 ps, against the pump's own lead of dn at lock. The datasheet's
       Corner crossings gives the margins, and a draw of other seeds that
       still misses.
   * - VR-6
     - The CPU budget in typical loop runs grows with the loop deck, so nine
       or ten loop runs could pass on a slow 2-core machine only past the
       120-minute cut.
     - serious
     - A fixed reference deck (``tests/cases/cpu_reference.sp``) runs before
       and after sign-off in ``.ci/run``, and ``haytank/cpu_table.py`` gives
       every budget line as a multiple of their mean, 70 in all.
     - the CPU table that ``.ci/run`` prints, and the README's run-time
       table from a clean clone pinned to two cores.
   * - VR-7
     - C2 is 1.83 pF at fast, most of it the varactors' load, so the best
       margin any pump current gives is 53.5 degrees and stepping the current
       with the band cannot reach 58.
     - moderate
     - Later work doubles the pump current with half the filter resistor and
       twice C1 before stepping the current with the band.
     - not built yet: later model rows.
   * - VR-8
     - Under another draw of samples (``--seed 7``, typical) the lockwindow
       bench printed no figures for samples 6 and 19. Their DC solution held
       the PFD's up flop set, so the first 2.5 ns, over which each trial of
       the lock-point search integrated the pump's charge, carried about
       185 fC against about 1 fC a cycle once the flop cleared.
     - moderate
     - The search reads the detector's state at the operating point. From a
       reset detector each trial integrates over the first cycle as before,
       and where up or dn is set there each trial runs a second cycle and
       integrates over that one, after the first edges have reset the
       detector.
     - ``tests/test_lock_point.py`` (the real detector and pump started with
       up set by ``.ic`` find the clean start's lock point within 1 ps) and
       the stand-in tests of both decks in ``tests/test_bench_decks.py``;
       ``signoff sim signoff/haytank.toml lockwindow --corner typical --seed
       7``, which prints figures for every sample and meets every row.
   * - VR-9
     - The reference deck was read alone while every bench runs beside
       others, so every bench looked dearer by a load factor that changes
       with the machine and its core count.
     - moderate
     - ``.ci/run`` runs the deck on every core that the run may use at once,
       before and after sign-off, one ngspice thread each. The unit is the
       mean of every copy, the table prints the core count and the spread of
       the copies, and the reference runs stand on their own line outside
       the whole.
     - the CPU table that ``.ci/run`` prints (``haytank/cpu_table.py``, with
       its tests on made-up logs, one with a failed copy and one that prints
       the whole table), and the README's
       run-time table from a clean clone pinned to two cores.
   * - VR-10
     - Twice C1 was sized with the drawn 0.46 pF counted twice in C2. At the
       fast corner's low-gain points the zero sets the margin, and the
       loop's own delays cost about 0.9 degrees a nanosecond, leaving under
       58 degrees.
     - serious
     - C1 grows 2.4 times, and the model's loop gain holds the measured
       tank-to-fb and PFD-to-pump delays.
     - not built yet: the locked row ``phase_margin_tight`` stands in
       ``signoff/pending``.
   * - VR-11
     - A retimer of fb clocked from the second CML stage would not remove
       cml2cmos's noise, most of the divider line at slow, because a CML
       retimer hands div4's slow edge to another converter.
     - serious
     - The retimer is dropped. The divider line must fall at its source.
     - not built yet: later work on the feedback path's jitter.
   * - VR-12
     - A 0.35 ps row at out_half cannot hold while out sits near 0.34 ps,
       because halfbuf adds about 104 fs after the loop.
     - moderate
     - No tighter half-rate row until out leaves room for halfbuf.
     - not built yet: later work.
   * - VR-13
     - The lock flop's half-width follows res_high_po while the lock point
       spreads by about 26 ps under mismatch, so another draw of samples
       misses in 4 of 16 crossing runs.
     - moderate
     - A window set by a fraction of the reference period.
     - not built yet: later work. The miss is recorded in the datasheet's
       Corner crossings.
