Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. They worked concrete cases by hand and
reported the faults they could show. A second reading of the plan added three
cases (SR-1 to SR-3) on the interplay of the oscillator, the logic and the
model. Every finding is listed here with the run that covers it. Where the part
that would cover it is not built yet, the row says so and the part stands in
``signoff/pending``.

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
       ``lockflop_out_lead_200ps``); the loop bench prints
       ``in_window_final``, which reads 1 in lock.
   * - DR-3
     - A 5 MHz open-loop crossover gives 7.7 to 11.7 MHz closed-loop
       bandwidth, over the 8 MHz limit.
     - serious
     - Icp 130 uA, R 12.5 kohm, C1 15 pF, C2 1.0 pF, Kvco 170 to 270 MHz/V.
     - The loop is built with these values (``pump``, ``loop_filter``); the
       pump bench prints ``icp_ua``. The bandwidth and margin rows need the
       phase-domain model, which is not built yet (pending).
   * - DR-4
     - The varactor branches load vctrl with 0.4 to 1.2 pF beyond C2 and cost
       up to 17 degrees of phase margin.
     - serious
     - C2 is the whole capacitance on vctrl. The filter draws only the
       difference between 1.0 pF and the measured load.
     - vco bench prints ``vctrl_cap_min_ff`` and ``vctrl_cap_max_ff`` (0.42
       to 0.90 pF over corners, temperatures and window). ``loop_filter``
       draws 0.40 pF plus 30 fF of wire, so the whole C2 is 0.85 to 1.33 pF.
       The ``phase_margin`` row that judges this spread waits for the model
       (pending).
   * - DR-5
     - A slewed switch gate does not slew the frequency, because the unit's
       capacitance moves only while the switch crosses threshold.
     - serious
     - The fine-unit frequency transition itself is held to at least 2 us
       (10 to 90 %) both ways.
     - vco bench rows ``fine_transition_on`` and ``fine_transition_off``
       (quasi-static: gate ramp from a transient, frequency against gate
       voltage from held-gate runs). ``drift_phase`` waits for the model.
   * - DR-6
     - A 10 to 12 MHz fine unit cannot reach the drift after a search that
       leaves the band up to 76 MHz off.
     - serious
     - Fine unit 16 MHz (14 to 18), one coarse correction after the first
       lock, ties to the lower code.
     - vco bench row ``fine_step`` (signed, -18 to -14 MHz). The logic and
       the model's ``drift_lock_losses`` row are not built yet (pending).
   * - DR-7
     - A stopped reference freezes the logic with lock asserted.
     - serious
     - Watchdog on clk_count clears lock and pump_en.
     - Logic bench case, not built yet (pending).
   * - DR-8
     - A target beyond band 7 never locks and acquire has no time-out.
     - serious
     - Acquire times out after 512 cycles and sets cal_fail.
     - Logic bench case, not built yet (pending).
   * - DR-9
     - Setting force_codes while tracking jumps the fine code by several
       units.
     - moderate
     - Forced codes load from the live ones and move one unit per interval.
     - Logic bench case, not built yet (pending).
   * - DR-10
     - A 20 % up/down mismatch over the whole PFD pulse gives -41 to -45 dBc of
       spur and over 50 ps of static offset.
     - serious
     - Mismatch held to 5 % over vctrl 0.45 to 1.35 V by a servo and a
       dump-node replica.
     - pump bench row ``pump_mismatch`` at every corner, and the spur row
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
     - CPU times recorded in the README. The loop run is over its budget
       (27 to 30 minutes of CPU a corner), which the README and the failure
       notes say.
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
     - vco bench row ``fine_forced`` (at most 1 us with force_mid high). The
       model's cold start is not built yet (pending, with the rule in its
       row).
   * - SR-2
     - The sign of a bank step was left open. A tracker that raises the fine
       code when vctrl is high lowers the frequency further and runs away.
     - serious
     - A higher coarse or fine code adds capacitance and lowers the
       frequency. The tracker steps fine down when above and up when below.
       The model takes signed steps measured through the code pins.
     - vco bench rows ``fine_step`` and ``coarse_step`` hold the sign. The
       tracker and the model are not built yet (pending, with the rule in
       their rows).
   * - SR-3
     - Lock is asserted after 64 in-window cycles, before the one coarse
       correction that then breaks it, so lost_lock is set on a normal start.
     - serious
     - The 64 cycles are an internal condition. Lock is asserted once the
       window check passes, or once the coarse correction is made and the
       loop has reacquired. Lock time is measured to that assertion.
     - Logic bench and model lock time, not built yet (pending, with the
       rule in their rows).
