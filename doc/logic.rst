Control logic
=============

The control logic starts the PLL, picks its coarse band and keeps the control
voltage inside the comparator window while the die heats or cools. It is
synthesisable SystemVerilog in ``rtl/``, with ``pll_logic`` as its top. Almost
all of it runs on clk_logic (ref / 4, 62.5 MHz, one cycle is 16 ns). clk_count
(fb / 4) clocks only a Gray-code counter and the reference watchdog.

The banks follow one sign rule everywhere. A higher coarse or fine code adds
capacitance and lowers the frequency, and above means vctrl is high, which
means the oscillator is too slow for the loop. So the logic answers above with
a lower code and below with a higher one.

Operation
---------

After reset the sequencer leaves idle and settles for 64 cycles with coarse 4,
fine 8, force_mid high and the pump off. force_mid holds vctrl at vdd/2 and
lets the preset fine units settle quickly.

The band search then counts clk_count edges over windows timed by clk_logic.
Each window has 16 settling cycles after the trial code is applied and 128
counting cycles, so a count of 128 means exactly 4.0 GHz and one count is
31.25 MHz. The Gray counter is sampled through two flops at the start and end
of the window, and the difference is the count. A count above 128 means the
oscillator is too fast, so the trial bit is kept and the next trial is slower.
Three trials settle the bits MSB first, and a fourth tries the neighbour of the
last trial on the other side of 128. We keep the code whose count is nearest
128 over all four windows, and a tie goes to the lower code.

As an example, with the target exactly on band 4 we measured these counts in
a behavioural plant:

.. list-table::
   :header-rows: 1

   * - Window
     - Code
     - Count
     - Decision
   * - 1
     - 4
     - 128
     - not fast, bit 2 cleared, next trial 2
   * - 2
     - 2
     - 134
     - fast, bit 1 kept, next trial 3
   * - 3
     - 3
     - 131
     - fast, bit 0 kept, neighbour 4
   * - 4
     - 4
     - 128
     - band 4 kept (distance 0)

If the best count is more than 4 from 128, cal_fail is set and the loop still
closes on that band. cal_done is set when the search ends.

Close lasts one cycle and turns force_mid off and the pump on. In acquire we
wait for 64 consecutive cycles with in_window high and above and below low,
and then assert lock and move to track. The search can still end about 80 MHz
off, because one count is 31.25 MHz and the bands are 66 to 100 MHz apart, and
vctrl then runs to a rail. From the 32nd cycle of acquire, above or below held
for 8 consecutive cycles steps coarse one band toward the window and restarts
acquire. This happens at most once per search. The correction acts during
acquire because a band that the loop cannot reach never gives 64 clean cycles,
so a rule that waited for lock would never run.

In track the fine bank follows the comparators when track_enable is set. above
steps fine down and below steps it up, with at most one step every 1024 cycles
so that each unit's slow transition is over before the next. The first step
can come 1024 cycles after lock. A fine code at 0 or 16 that is still asked to
move sets fine_limit and stays where it is.

Failures and restarts
---------------------

Acquire gives up after 512 cycles without lock. cal_fail is set, and the
search runs again from settle when auto_restart is set. Without auto_restart
the loop stays closed in acquire and may still lock later. A retry that locks
on a good count clears cal_fail again, so cal_fail with lock means the loop
locked on a band that was more than 4 counts off.

In track, four consecutive cycles with in_window low clear lock and set the
sticky lost_lock bit. With auto_restart a new calibration starts from settle.
Without it the loop stays in track, the tracker keeps running, and lock is
asserted again after 64 clean cycles.

When the reference stops, clk_logic stops with it and the sequencer freezes.
The watchdog in the clk_count domain sees a heartbeat flop that toggles every
clk_logic cycle. After 8 clk_count cycles with no toggle it asserts stalled,
which gates pump_en low at once, so vctrl holds. While stalled is asserted,
the status register reads lock low and ref_lost and lost_lock high. stalled is
held until the logic domain has seen it and the heartbeat is back. The
sequencer then sets ref_lost and lost_lock, and restarts the calibration if
auto_restart is set or if it was in settle or search, because a count window
that spans the gap is meaningless.

enable low sends the sequencer to idle with force_mid high and the pump off,
and the codes are held. Setting enable again starts a new calibration, which
clears cal_done, cal_fail and fine_limit.

Forced codes
------------

Writing force_codes to 1 first copies the live codes into coarse_force and
fine_force, so nothing moves at that moment. After that coarse follows
coarse_force at once, and fine walks toward fine_force one unit per 1024
cycles, which keeps the phase excursion of a forced move the same as the
tracker's. While force_codes is set the sequencer keeps running, but neither
the search, the coarse correction nor the tracker can move a code. A search
run in that time counts the forced band, so its result is void.

Half-rate output
----------------

The half-rate output buffer on the first divider stage is off after reset.
Writing half_enable (ctrl bit 4) to 1 sets half_en from its own flop on the
next clk_logic edge, and writing it to 0 turns the buffer off again. The
sequencer never reads the bit, so it can be written at any time, in lock as
well. Note that every write to ctrl sets all five bits, so software should
read ctrl first and write back enable, auto_restart, track_enable and
force_codes as they were. As an example, turning the output on in a locked
loop with the reset settings is a write of 0x17.

Clocks, reset and crossings
---------------------------

reset_n is asserted asynchronously and released through two flops in each
clock domain. The internal reset rises on the second clk_logic edge after
reset_n, and the logic acts from the third, so a register write must wait
three cycles. Every flop has an asynchronous reset. above, below and
in_window pass through two-flop synchronisers, and their effect on the
outputs lags them by about three cycles. The count crosses to clk_logic as a
10-bit Gray code from a register, so each sample is either the old or the new
value. The watchdog's stalled flag and its acknowledge cross through two flops
each. The one path from the clk_count domain to an output without a flop is
the gating of pump_en and of the status view by stalled, which is intended.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk_logic
     - input
     - 1
     - ref / 4, 62.5 MHz, clocks everything but the counter and the watchdog
   * - clk_count
     - input
     - 1
     - fb / 4, about 62.5 MHz
   * - reset_n
     - input
     - 1
     - active low, asserted asynchronously
   * - above, below
     - input
     - 1 each
     - window comparators, asynchronous
   * - in_window
     - input
     - 1
     - lock flop, asynchronous
   * - coarse
     - output
     - 3
     - binary coarse band, a higher code is slower
   * - fine
     - output
     - 16
     - thermometer, fine[i] is (i < fine code) for a code of 0 to 16
   * - force_mid
     - output
     - 1
     - holds vctrl at vdd/2 in idle, settle and search
   * - pump_en
     - output
     - 1
     - pump on in close, acquire and track, gated low by the watchdog
   * - half_en
     - output
     - 1
     - switches both tails of the half-rate output buffer, and with it low the
       buffer's outputs rest high and it draws only leakage
   * - reg_addr
     - input
     - 4
     - register address
   * - reg_write
     - input
     - 1
     - write strobe, sampled on clk_logic
   * - reg_wdata
     - input
     - 8
     - write data
   * - reg_rdata
     - output
     - 8
     - combinational read of reg_addr

Registers
---------

A write to a read-only address is ignored, and addresses 8 to 15 read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0
     - ctrl
     - 0 enable, 1 auto_restart, 2 track_enable, 3 force_codes, 4 half_enable
     - read/write
     - 0x07
   * - 1
     - coarse_force
     - 2:0
     - read/write
     - 4
   * - 2
     - fine_force
     - 4:0, a written value above 16 (the whole byte) saturates to 16
     - read/write
     - 8
   * - 3
     - status
     - see below
     - read, write 1 to clear bits 1 and 2
     - 0x00
   * - 4
     - coarse
     - 2:0, live code
     - read
     - 4
   * - 5
     - fine
     - 4:0, live code 0 to 16
     - read
     - 8
   * - 6
     - count
     - 7:0, last window's count, saturating at 255
     - read
     - 0
   * - 7
     - state
     - 2:0, see the state table
     - read
     - 0

.. list-table:: Status bits
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 0
     - lock
     - loop locked, cleared at once by the watchdog
   * - 1
     - lost_lock
     - sticky, lock was lost or the reference stopped
   * - 2
     - ref_lost
     - sticky, the watchdog saw the reference stop
   * - 3
     - cal_done
     - the last search has ended
   * - 4
     - cal_fail
     - best count more than 4 from 128, or acquire timed out
   * - 5
     - fine_limit
     - the tracker asked to move past fine code 0 or 16
   * - 6
     - above
     - synchronised comparator output
   * - 7
     - below
     - synchronised comparator output

A new event wins over a clear written in the same cycle.

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - force_mid
     - pump_en
     - Leaves when
   * - 0
     - idle
     - 1
     - 0
     - enable is set
   * - 1
     - settle
     - 1
     - 0
     - 64 cycles have passed
   * - 2
     - search
     - 1
     - 0
     - four windows have been counted
   * - 3
     - close
     - 0
     - 1
     - after one cycle
   * - 4
     - acquire
     - 0
     - 1
     - lock, or a time-out with auto_restart
   * - 5
     - track
     - 0
     - 1
     - loss of lock with auto_restart

Codes 6 and 7 are never used and return to idle.

Timing
------

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles of clk_logic
     - Time
   * - Reset release
     - 3
     - 48 ns
   * - Settle
     - 64
     - 1.02 us
   * - One search window (16 settling, 128 counting)
     - 144
     - 2.30 us
   * - Search, four windows
     - 576
     - 9.22 us
   * - Acquire, earliest coarse correction
     - 39 (a rail from cycle 32 to 39)
     - 0.62 us
   * - Acquire, lock
     - 64 clean cycles
     - 1.02 us
   * - Acquire time-out
     - 512
     - 8.19 us
   * - Tracker interval
     - 1024
     - 16.4 us
   * - Loss of lock
     - 4
     - 64 ns
   * - Watchdog
     - 8 cycles of clk_count
     - 128 ns
   * - Input synchronisers
     - 2
     - 32 ns

A cold start with no correction reaches lock after about 708 cycles (11.3 us),
and one correction adds the cycles until the rail is seen plus another 64 clean
cycles and the loop's own settling.

Checks
------

``make rtl`` runs ``verilator --lint-only -Wall`` and Yosys's generic
synthesis with ``check -assert``. Both must be clean, and no warning is waived.

The reset test (``benches/logic/reset_tb.sv``, run by
``python3 -m haytank.reset_test``) runs in Icarus, which starts every flop at
X. It resets the logic at power-up, in the middle of the search and in the
middle of track, after checking the state register. Each time it samples every
output and the read port at all 16 addresses twice, with reset held and six
cycles after release. Sampling with reset held is what finds a flop left out
of the reset, since a flop whose input is known would otherwise load a known
value within a cycle of release. half_enable is set before the resets in
search and in track, and half_en and the bit must read 0 at both samples,
because a bit that survives a reset is known and would not show up as X. It
prints ``reset_unknowns`` (unknown bits over all checks), which must be 0, and
``reset_checks``, which is 3. A state that is not reached, or a half_en that
is not low, stops the test without those lines, which counts as a failure.

The self-checking logic bench (``python3 -m haytank.logic_bench``) closes
the RTL around the model's plant in Icarus.

.. list-table:: Results of the current RTL
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Verilator lint, -Wall
     - no warning
     - ``make rtl``
   * - Yosys synthesis and check
     - no problem, 183 flops
     - ``make rtl``
   * - Reset test
     - reset_unknowns = 0, reset_checks = 3
     - ``signoff sim signoff/haytank.toml logic``, Icarus
   * - Logic bench
     - failures = 0 of 276 checks
     - ``signoff sim signoff/haytank.toml logic``, Icarus with the model's plant

Physical implementation
-----------------------

``flow/run.sh`` takes ``rtl/*.sv`` through the stock OpenROAD flow on sky130hd
(``flow/config.mk``), from synthesis with Yosys's slang front end to a routed
and filled block in ``build/flow/``. The flow times the slow
(``ss_100C_1v60``) and fast (``ff_n40C_1v95``) Liberty corners of
``sky130_fd_sc_hd`` in one run, repairs hold with a 0.1 ns margin, and
reads a 5 % derate (early 0.95, late 1.05) from ``flow/constraints.sdc``.
The flow's own ``make lvs`` is not used, since it fails as installed.

The SDC gives both 62.5 MHz clocks a 16 ns period. The register interface
has 4.8 ns of input and output delay and the codes for the analog blocks 8 ns
of output delay, with loads estimated from the gates they drive (0.16 pF on
each coarse bit). The two clocks are asynchronous, and every path between
them ends on a synchroniser's first stage, so each crossing is bounded to
8 ns of data path and its hold check is dropped. The watchdog's stall flag
reaches pump_en and three status bits without passing clk_logic, which has
stopped by then, so those paths are bounded to 16 ns.

Adders are left to ABC rather than the kit's full-adder cells: the ripple
chain of fa_2 cells on the window count left 0.7 ns of setup slack at the
slow corner. The core is filled to 35 % with two free sites between cells,
which cut the router's first-pass violations by half, and pin access is
searched once, in the detailed router (``flow/global_route_first.tcl``), for
one access point a pin in place of three (``DETAILED_ROUTE_ARGS`` in
``flow/config.mk``). The flow bench stops the flow at its final report, and
only ``make logic-layout`` streams the GDS, for the picture.
``flow/corner_report.tcl`` writes the worst slack of each corner after
extraction, which the flow bench reads with the flow's own metrics.

.. list-table:: Routed block (flow bench in the clean-clone CI run of commit ffd0060)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast
     - 2.471 ns (slow), 5.065 ns (fast)
   * - Worst hold slack, slow and fast
     - 0.293 ns (slow), 0.107 ns (fast)
   * - Violations after detailed routing, antenna nets
     - 0, 0
   * - Die, core
     - 181.1 by 181.1 um (32786 um2), core 29560 um2
   * - Standard cells
     - 1617 (1227 logic, 183 of them flops, and 390 taps), 12332 um2

.. image:: logic_layout.png

``doc/logic_layout.png`` is drawn by ``flow/plot.py`` from the flow's
``6_final.gds`` (``make logic-layout``).
