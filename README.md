# haytank-clock

haytank-clock is an integer-N charge-pump PLL IP for SKY130 at 1.8 V. It multiplies a 250 MHz reference by 16 and drives the 4.0 GHz sampling clock of a data converter through a CML buffer. The oscillator is an LC type with an NMOS cross-coupled pair whose source degeneration is bypassed by MIM capacitors (after "Single-Chip 20-GHz VCO and Frequency Divider in SiGe Technology", section II.A), tuned by MOS varactors, a 3-bit coarse MIM bank and a 16-unit fine bank. The coil is a centre-tapped pi model outside the IP.

```
                                                    out_half_p, out_half_n (2.0 GHz) <- halfbuf <-+
                                                                                                  |
                 +------------------- fb 250 MHz <- div_tspc <- div_tspc <- cml2cmos <- div_cml <-+- div_cml <-+
                 v                                                                                             |
 ref_in -> refbuf -> pfd -> pump -> loop_filter --vctrl--> vco <--> coil (tank_p, tank_n, centre tap to vdd)   +
    |               |       ^                  |                                                               +-> outbuf -> out_p, out_n (4.0 GHz)
    |               |       | force_mid        +-> window_cmp -- above, below --+
    |               |       | pump_en, half_en                                  |
    |               +-> lock_flop -- in_window -------------------------------->+
    +-> div_tspc -> div_tspc -- clk_logic (62.5 MHz) -------------------------->+-> control logic -> coarse[2:0], fine[15:0],
    fb -> div_tspc -> div_tspc -- clk_count (62.5 MHz) ------------------------>+                   force_mid, pump_en, half_en, registers
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, built from the PDK's transistors, `res_high_po` and `cap_mim_m3_1` (the PFD also uses `sky130_fd_sc_hd` flip-flops and gates). `cells/pll_top.spice` wires them together with estimated wire loads. The block ports follow the architecture's table with one addition: `vco` also takes `force_mid`, which bypasses the fine-gate slewing so that a preset code settles before the band search counts (SR-1 in `doc/design_review.rst`). `lock_flop` keeps its `ref` port unused: the first of UP and DN starts a resistor ramp, and a comparator clocked by the second edge compares it with a second, alike ramp that rests at 0.32 of vdd, so the window is a resistor and gate-oxide time constant alone. dn reaches the flop through 3.5 kOhm, which holds it back by about 15 ps against the up to 17 ps by which dn leads up at the pump's lock point.

The control logic is synthesisable SystemVerilog in `rtl/` with `pll_logic` as its top. It settles the preset codes, searches the coarse band by counting fb against the reference, closes the loop with one coarse correction if vctrl rails during acquire, and then tracks temperature with the fine bank. `doc/logic.rst` describes it with its ports, registers and states.

The phase-domain model (`haytank/model.py`) measures the blocks at the corner and at -40, 27 and 125 C through `haytank/blocks.py`, writes its plant, and computes bandwidth and phase margin at every operating point. Its jitter comes from `haytank/noise.py` (impulse sensitivity and `.noise` by source), and its cold start and temperature ramps run the RTL in Icarus through cocotb around the discrete-time plant of `haytank/plant.py` (`haytank/closed_loop.py`). The two CML divider stages (`div_cml`) and their bias (`cml_bias`) are drawn by one gdstk script, `layout/divider.py`, and every bench simulates their extracted netlist. The control logic goes through the kit's stock OpenROAD flow on sky130hd by `flow/run.sh` (`flow/config.mk`, `flow/constraints.sdc`), and the flow bench reads its slack and routing from the flow's reports. Benches share code only through measurement modules (`blocks.py` for the block runs and the plant, `loop_deck.py` for the whole transistor deck, `oscillator.py`, `measure.py` and `spice.py`), and no bench module imports another. The half-rate output (`cells/halfbuf.spice`) is a two-stage CML buffer on the first divider stage's outputs, so its 2.0 GHz edges keep one phase against the reference after every start. It has its own supply pin (`vdd_half`) and is switched by `half_en`, which comes from the ctrl bit `half_enable` of the logic (reset 0). `signoff/pending` lists every row that is still open.

## Results

Figures come from `.ci/run` on a clean clone of commit 4275ea3 with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`), except where a line names another run. That run exited 0: `signoff/divider.toml` ended SIGNOFF PASS and `signoff/haytank.toml` SIGNOFF OPEN, with every failing item on the pending list. "Schematic" is the netlists of `cells/` with estimated wire loads, and every run marked "extracted divider" holds the two CML stages and their bias as the netlist extracted from their layout (capacitance only). "Extracted" is a run of the drawn cells alone in `signoff/divider.toml`. Model figures are computed by the phase-domain model from block runs at that corner. Random jitter is an estimate from simulated sensitivities and device noise, with the reference taken as noiseless. The vco rows hold at -40 and 125 C at each corner and the table gives the worse of the two.

| Row (limit) | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Range, lowest frequency reached (at most 3.9 GHz) | 3.611 | 3.451 | 3.770 | vco, schematic, extracted divider |
| Range, highest frequency reached (at least 4.1 GHz) | 4.298 | 4.167 | 4.436 | vco, schematic, extracted divider |
| Adjacent band overlap (at least 30 %) | 51.1 | 46.6 | 56.0 | vco, schematic, extracted divider |
| Closed-loop bandwidth over every operating point (3 to 8 MHz) | 3.86 to 5.93 | 3.98 to 6.23 | 3.62 to 5.65 | model, blocks with extracted divider |
| Phase margin, least over every operating point (at least 50 deg) | 54.6 | 54.6 | 53.3 | model, blocks with extracted divider |
| Integrated jitter, 10 kHz to 100 MHz (at most 1.5 ps; stretch 1.1) | 0.365 | 0.494 | 0.335 | model, estimate, extracted divider |
| Lock from cold start at the worst target (at most 20 us) | 11.87 | 12.39 | 12.04 | model with the RTL |
| Losses of lock over the temperature ramps (0) | 0 | 0 | 0 | model with the RTL, four ramps a corner |
| Phase excursion at a fine-bank move during the ramps (at most 40 ps) | 5.22 | 2.96 | 5.07 | model with the RTL, moves made by the tracker |
| Reference spur, pump bench (at most -45 dBc) | -79.0 | -74.3 | -68.1 | pump, schematic, with the measured Kvco (extracted divider) |
| Output duty cycle, 20 mismatch samples (48 to 52 %) | 49.70 to 50.37 | 49.58 to 50.53 | 49.77 to 50.27 | buffer, schematic, extracted divider |
| Half-rate output duty cycle, 20 mismatch samples (48 to 52 %), retimed halfbuf of 4ec98d3 | 49.70 to 50.18 | 49.37 to 50.36 | 49.78 to 50.14 | buffer, schematic, extracted divider |
| Integrated jitter at the half-rate output, 10 kHz to 100 MHz (at most 1.5 ps), retimed halfbuf of c129d66 at slow only | | 0.507 | | model, estimate, extracted divider |
| Divider sensitivity at 4.1 GHz with halfbuf on the first stage (at most 200 mV) | 30 | 40 | 60 | divider, extracted (both configurations) |
| Divider self-oscillation, first stage (stretch, GHz) | 2.332 | 1.819 | 2.927 | divider, extracted |
| Lock error, transistor loop, last 20 reference cycles (at most 50 ps) | 9.8 | 7.0 | 23.0 | loop, schematic, extracted divider |
| Model against transistors on the 400 ps step (at most 20 %) | 6.9 | 10.4 | 10.3 | loop, model and schematic, extracted divider |
| Supply power in lock, both outputs running (at most 36 mW at typical); 32.0 at typical with the retimed halfbuf of 4ec98d3 | 31.1 | 23.6 | 40.9 | loop, schematic, extracted divider |
| The same less halfbuf's own supply (stretch, at most 28 mW at typical) | 25.6 | 19.5 | 33.7 | loop, schematic, extracted divider |
| Logic bench failures, of 276 checks (0) | 0 | | | logic, RTL in Icarus |
| Outputs unknown after reset (0) | 0 | | | logic, RTL in Icarus |
| Worst setup and hold slack at slow and fast, 5 % derate (at least 0 ns) | 2.570 and 0.103 | | | flow, OpenROAD on sky130hd |
| Violations after detailed routing (0) | 0 | | | flow, OpenROAD on sky130hd |

The bandwidth rows judge 102, 70 and 109 operating points at typical, slow and fast: fine codes 0, 8 and 16 of every band, at the ends of the vctrl span that holds 3.9 to 4.1 GHz and at 0.9 V where it lies inside, at -40, 27 and 125 C. The temperature ramps start from the targets that leave vctrl nearest each window edge after calibration at -40 and at 125 C. At typical and slow the tracker moved the fine code on two of the four ramps (two units from -40 C at the lower edge, one from 125 C at the upper edge), and at fast on the first of them, so the phase row is the tracker's own moves, not a forced one. The power rows are judged on the whole loop at typical, with half_en high from the start at every corner. The stretch row takes the same run's power less halfbuf's own supply, since halfbuf's tails and its bias leg are off with half_en low (at most 4.0 nA into vdd_half, at slow, `halfbuf_off_na` of the divider bench).

The project's own rows guard the findings of the design review, the crossings and the mismatch runs. They hold at every corner except where noted.

| Own row (limit) | Worst figure | Run |
|---|---|---|
| Closed-loop bandwidth at the typical corner's own operating point (3.9 to 7.0 MHz, typical) | 4.84 MHz (4.97 at slow, 4.49 at fast) | model |
| Least settled swing over bands and window (at least 0.4 V) | 0.577 V (slow, 125 C) | vco |
| Slowest band at 0.45 V grown from a 50 uA kick (at least 0.4 V) | 0.580 V (slow, 125 C) | vco |
| Fine-unit transition on and off, quasi-static (at least 2 us) | 5.39 us (fast) | vco |
| Fine-unit transition with force_mid high (at most 1 us) | 0.72 us (slow, 125 C) | vco |
| Fine step, signed (-18 to -14 MHz) | -16.64 and -15.70 MHz | vco |
| Coarse step, signed (-105 to -30 MHz) | -98.6 and -62.8 MHz | vco |
| Kvco over bands and window (170 to 270 MHz/V) | 125.6 (slow, 125 C), open, and 244.4 (slow, -40 C) | vco |
| Pair and tail stress (at most 1.98 V) | 1.52 V (fast) | vco |
| Pump up/down mismatch over vctrl 0.45 to 1.35 V (at most 5 %) | 0.53 % (fast) | pump |
| The same, 20 fixed-seed mismatch samples a corner (at most 5 %) | 4.27 % (fast) | pump_dc |
| The same at the slow corner at -40 C (at most 5 %) | 0.66 % | pump_dc |
| Pump mismatch 200 ns after vctrl crosses the window in 100 ns (at most 5 %) | 1.04 % (fast) | pump |
| Dump to vctrl between pulses after the same move (at most 50 mV) | 26.6 mV (fast) | pump |
| PFD pulse with aligned inputs (at most 0.8 ns) | 0.44 ns (slow) | pump |
| Window thresholds under 20 mismatch samples, above 1.1 to 1.3 V and below 0.5 to 0.7 V | above 1.127 to 1.278 V, below 0.538 to 0.660 V | window |
| Window hysteresis under 20 mismatch samples (10 to 25 mV) | 12.89 to 17.06 mV | window |
| Reference spur from the loop's own vctrl (at most -45 dBc) | -68.0 dBc (slow) | loop |
| Least tank swing over the largest divider input needed (at least 2) | 7.21 (slow) | divider, extracted divider |
| Differential peak swing at the half-rate output into 150 fF and 40 fF of wire, 20 mismatch samples a corner (at least 0.4 V) | 0.490 V (slow) | buffer |
| Change of the divider chain's delay when half_en toggles (at most 5 ps) | 1.17 ps (fast) | divider, extracted (`divider.toml`) |
| in_window at 0 and 100 ps of skew, either sign (1) | 1, also at fast 125 C 1.71 V | lockflop |
| in_window at 200 ps of skew, either sign (0) | 0, also at slow -40 C | lockflop |
| in_window stepped 100, 200, -100, -200 ps, 20 mismatch samples at typical | 1, 0, 1, 0 in every sample | lockwindow |
| Checks made by the logic bench (at least 200) | 276 | logic |
| Latch output capacitance, master_p against master_n and out_p against out_n (at most 2 %) | 0.27 % | symmetry, extracted |

Four planted faults are run by `signoff run` in copies of the project: `tests/faults/fault_circuit_model.patch` draws the filter resistor at a quarter of its length and fails `nominal_bandwidth`, the model's closed-loop bandwidth at the typical corner's own operating point (band, fine code 8 and vctrl that hold 4.0 GHz at 27 C, held to 3.9 to 7.0 MHz) on the model's `nominal` bench, which runs only the block runs at 27 C that point rests on, `tests/faults/fault_circuit.patch` puts the above comparator's reference on the lower ladder tap and fails `window_above_rising`, `tests/faults/fault_logic.patch` swaps the tracker's direction and fails `logic_bench`, and `tests/faults/fault_layout.patch` detours out_p in the layout script, whose copy is drawn again, and fails `latch_cap_mismatch_pct`.

The Kvco row is a design target of the plan that the oscillator misses: Kvco grows roughly as the cube of frequency across eight binary bands, and three attempts are recorded with the row. The half-rate output's duty cycle misses 48 to 52 % at the typical and slow corners: div2's edge is only about 4 V/ns, div2 itself spreads with a sigma of 0.59 points, and an input pair within the 12 fF that halfbuf may add to div2 adds about 0.7 more. Three attempts are recorded in `doc/attempts/` and the rows stay in `signoff/pending` (see the datasheet's Half-rate output). Every lockflop and lockwindow row holds at all four crossings of `make crossings` on its fixed-seed samples, counted from each sample's lock point, although another draw of samples still misses in 4 of 16 runs. The pump puts dn up to 17 ps ahead of up at lock, so lock_flop sees dn through a small resistor that centres its window on the lock point (see the datasheet's Corner crossings). The model judges the loop at the measured gain of every operating point, and every bandwidth and margin holds there. `doc/design_review.rst` lists each review finding with the run that covers it, `doc/failures.rst` the design failures met on the way, and `doc/datasheet.rst` the figures by block, with the jitter budget by source, the lock and drift behaviour, the range in closed loop, the crossings, supply pushing, power by block and area.

![Tuning curves](doc/tuning_curves.png)
![Lock transient](doc/lock_transient.png)
![Phase noise by source](doc/phase_noise.png)

`doc/tuning_curves.png` is drawn by `haytank/plots.py` from the vco bench's band runs at the typical corner (`make vco`), `doc/lock_transient.png` from the loop bench's phase-error records of the transistors and the model at the typical corner (`make lock`), and `doc/phase_noise.png` by `haytank/noise.py` from the model bench's noise estimate at the typical corner (`make model`). All three were drawn from the typical runs of the clean-clone CI run of commit 4275ea3, and the phase-noise plot shows the half-rate output's total beside the main one's.

## Set-up and commands

A fresh machine of the project's kind has ngspice, Icarus Verilog, Verilator, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`; `.ci/run` installs the system tools it finds missing from Debian's packages. The project needs `signoff`: it is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make test       # unit tests, RTL lint and synthesis, then signoff run on each configuration side by side (what CI runs)
make rtl        # Verilator lint and Yosys synthesis of rtl/
make lock       # transistor loop at the typical corner and doc/lock_transient.png
make model      # model bench at the typical corner and doc/phase_noise.png
make vco        # oscillator bench at the typical corner at both temperature ends and doc/tuning_curves.png
make settle     # transistor loop at the slow corner from vctrl 0.2 V below its lock point (outside sign-off)
make behavioural  # loop with a behavioural oscillator and divider fitted to the vco bench (outside sign-off)
make gds        # draws build/gds/div_cml.gds and build/gds/cml_bias.gds (make signoff does this first)
make layout-plot  # doc/divider_layout.png from the GDS, with the klayout module of $PYTHON_EXE
make logic-layout # the control logic through the OpenROAD flow, then doc/logic_layout.png
make area       # areas of the blocks, drawn or estimated from their devices
make pushing    # oscillator supply pushing at the operating band, vdd 5 % low and high, at every corner (outside sign-off)
make crossings  # each block's shortest bench at the four corner crossings, with build/crossings/summary.md (outside sign-off)
make range-loop # transistor loop at 3.9 and 4.1 GHz out, slow and fast, from the model's calibration codes (outside sign-off)
make power      # supply power of every block of the transistor loop at every corner (outside sign-off)
```

Each target first builds `build/venv` with the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb, gdstk). `.ci/run` calls `make test`. `signoff/divider.toml` judges the drawn CML stages and their bias alone: Magic and KLayout DRC, netgen LVS, capacitance extraction, the divider bench on the extracted netlist at every corner and the latch symmetry row.

## Benches

| Bench | Cells | Prints |
|---|---|---|
| vco | vco, coil, with both CML dividers, both output buffers and the bias block as its loads | range, band overlap, Kvco, signed coarse and fine steps, fine-unit transition (quasi-static), vctrl load, settled swing, start-up from a 50 uA kick on the slowest band, device stress |
| divider | div_cml and cml_bias (extracted), cml2cmos and halfbuf as their loads, and in `haytank.toml` the oscillator for its swing | sensitivity at 4.1 GHz, self-oscillation, halfbuf's current, and in `haytank.toml` the least input at 3.5 and 4.6 GHz, the margin to the least tank swing and the oscillator's step when half_en toggles, and in `divider.toml` (searched at 4.1 GHz alone) the fb delay change when half_en toggles, halfbuf's loads on div2 and on its clock with half_en high and low, its current with half_en low, and at slow the same sensitivity and self-oscillation of the bare schematic |
| pump | refbuf, pfd, pump, loop_filter, bias, and the vco for its gain | up/down mismatch over vctrl 0.45 to 1.35 V, mismatch and dump error after vctrl crosses the window in 100 ns, compliance, Icp, Icp*R, PFD pulse, vctrl ripple, reference spur |
| lockflop | bias, pfd, pump, lock_flop, vctrl held at 0.9 V | lock point (the ref-to-fb skew of zero net pump charge per cycle), then in_window at 0, 100 and 200 ps from it, both signs (DR-2), also at the slow corner at -40 C and the fast corner at 125 C and 1.71 V |
| lockwindow | bias, pfd, pump, lock_flop, vctrl held at 0.9 V | each sample's own lock point, then in_window with the skew stepped 100 ps late, 200 ps late, 100 ps early and 200 ps early from it in one run, 20 fixed-seed mismatch samples at typical |
| pump_dc | bias, pump | largest up/down current mismatch over vctrl 0.45 to 1.35 V (DC sweeps), 20 fixed-seed mismatch samples a corner, and nominal at the slow corner at -40 C |
| window | window_cmp | rising and falling thresholds of above and below and their hysteresis on a slow vctrl ramp, 20 fixed-seed mismatch samples a corner |
| buffer | vco, coil, outbuf, div_cml, cml_bias, cml2cmos, halfbuf | duty cycle of both outputs and the half-rate output's swing, 20 fixed-seed mismatch samples a corner |
| model | every block | bandwidth and phase margin at every operating point and at the typical corner's own operating point, jitter by source at both outputs, lock time at the worst target, temperature ramps from the targets that leave vctrl nearest each window edge (fine moves, losses and phase of each), and the plant it measured |
| nominal | every block, from the band scan and the reference band's fine-8 curve at 27 C, with the pump and filter there | closed-loop bandwidth and phase margin at the typical corner's own operating point (the model fault's row) |
| loop | every block, half_en high from the start | lock error over the last 20 reference cycles, the model's error on the same step, loop spur, supply power of both supplies and of halfbuf's own |
| symmetry | div_cml, extracted (`divider.toml`) | wiring capacitance of master_p, master_n, out_p and out_n from the extracted netlist, and the mismatch of each pair |
| logic | the RTL, in Icarus | failed checks of the self-checking bench around the plant, its number of checks, outputs unknown after reset |
| flow | the RTL through the stock OpenROAD flow on sky130hd | worst setup and hold slack over the slow and fast Liberty corners with a 5 % derate, violations after detailed routing (with antenna nets), die and cell area, read from the flow's reports |

The loop bench finds the band nearest 4.0 GHz at vctrl 0.9 V by bisection over the coarse codes and measures it across the window, in one ngspice process. The model's phase step reads only that band, so its plant holds just the codes that the search ran. A 25 ns probe with the pump off gives the open-loop frequency, fb timing and the reference buffer's delay, and vctrl is trimmed by the band's slope. The whole transistor deck then runs 105 reference cycles after the pump is enabled at 15 ns (trap, 5 ps steps, one ngspice thread), with fb 400 ps ahead of the reference at the PFD. The model's loop parameters are measured beside it and the model's discrete-time loop starts from the same error, vctrl and frequency. The reference starts two periods late, so the detector starts from a clean state.

The pump bench finds its oscillator band for the gain by bisection over the coarse codes, which takes three or four runs at 0.9 V because a higher code is always slower, with 2 ns of settling and a 2.1 ns window, and reads the up/down mismatch over the window from the compliance sweeps, whose 50 mV points include every window point. Its alignment and lock runs step at 20 ps and its move run at 40 ps.

The model bench puts several oscillator block runs in each ngspice process. Each run is started by a 4 mA kick and read over 1.05 ns after 2.5 ns of settling (trap, 5 ps steps, KLU). The jitter estimate runs two oscillator transients at 1.25 ps steps, one unkicked with the whole feedback chain and one with 16 charge kicks from 1 ns, then the detector transient at 5 ps steps and the `.noise` decks of the held cycle and of every edge stage. The kicked run and the held cycle leave out the TSPC stages and the detector flop on fb, which reach the tank only back through both CML stages and move its crossings by under 0.05 fs. The temperature ramps run in one Icarus simulation after the calibration sweep.

The logic bench closes the RTL around the plant of each corner in `tests/cases/plant_{typical,slow,fast}.json`. These were made by `python3 -m haytank.plant_cases runs` from the `plant.json` that the model bench wrote at each corner in `.ci/run` on commit 9d907b1 (schematic), as each file's `source` says. `tests/cases/plant_provisional_*.json` are fixed plants for the unit tests, made by `python3 -m haytank.plant_cases provisional` from figures typed into the generator.

## Layout

`layout/divider.py` draws `div_cml` (33.2 by 102.8 um, 3416 um2, one cell used for both stages) and `cml_bias` (22.0 by 23.4 um, 516 um2) with gdstk into `build/gds/`, which is never committed. The master latch sits above a middle substrate tap and the slave below it as its mirror. Each latch is mirror-symmetric about the vertical axis, with its tail and clock pair on the axis (each clock device as two 12 um fingers, one either side, gates fed from both ends), its track and hold pairs either side, and its loads above. The input coupling capacitors sit at the top, and the clock-bias divider runs in the side columns. Each output pair crosses once, at its hold pair, through a jog at the axis with the left net on met3 and the right on met1; every other piece of the four latch nets has its mirror image. Magic writes every finger as its own transistor, so the fingers were made few and wide to keep the extracted netlist small (46 devices against 82 at first), which every bench that loads the tank pays for.

![Divider layout](doc/divider_layout.png)

`doc/divider_layout.png` is drawn by `layout/plot.py` from the GDS (`make layout-plot`). The areas are signoff's `div_cml.area_um2` and `cml_bias.area_um2`.

The control logic is placed and routed by the stock OpenROAD flow (`flow/run.sh`) into a 180.8 by 180.8 um block of 1656 cells; `doc/logic.rst` gives its constraints and floorplan. `doc/logic_layout.png` is drawn by `flow/plot.py` from the flow's GDS (`make logic-layout`). The rest of the IP is not drawn, and `make area` estimates it from the schematics' devices (about 0.149 mm2 with the drawn and routed parts, in the datasheet).

![Logic layout](doc/logic_layout.png)

## Run times

A CI machine may have two cores and cuts a run at 120 minutes, and the same runs cost up to 2.7 times more CPU on one machine than on another, so every bench is budgeted as a multiple of the typical loop run's own CPU time in the same run. The whole of `.ci/run` must stay within 10 of them. The figures below come from the clean-clone run named above, of commit 4275ea3, pinned to two cores with an empty HOME: it took 28.7 minutes of wall time and 55.9 CPU-minutes (user plus sys), and its typical loop run took 5.78 CPU-minutes, so the whole came to 9.66 typical loop runs. Each command bench prints `cpu_min` for its run, and each plain deck prints `cpu_s`, the CPU time of its own ngspice process (`haytank/process_cpu.py`); the rows below add them up over every corner and sample.

| Item | CPU-minutes | Typical loop runs | Budget |
|---|---|---|---|
| loop, three corners (typical, slow, fast) | 17.85 (5.78, 5.57, 6.49) | 3.09 | 3.2 |
| model, three corners (3.53, 3.29, 3.91), and its nominal bench at typical (0.49) | 11.22 | 1.94 | 1.6 |
| vco, three corners at -40 and 125 C | 7.68 | 1.33 | 1.5 |
| pump, three corners | 3.93 | 0.68 | 0.7 |
| divider in `haytank.toml`, three corners, and all of `signoff/divider.toml` (its bench with the half_en toggle, the drawn checks, the symmetry row and the layout fault) | 3.03 and 2.49 | 0.96 | 1.0 |
| buffer (60 runs), pump_dc (61), window (60), lockflop (5), lockwindow (20) | 1.40, 0.69, 0.54, 0.89, 0.76 | 0.74 | 0.8 |
| logic with its reset test, and flow | 0.11 and 2.93 | 0.53 | 0.5 |
| faults in `haytank.toml` (model nominal bench at typical, logic, window at three corners) and the sign-off command's own work | 1.65 | 0.28 | 0.6 |
| unit tests, RTL lint and synthesis, venv and GDS | 0.69 | 0.12 | 0.1 |
| whole of `.ci/run` | 55.9 | 9.66 | 10.0 |

The faults line is what `signoff run signoff/haytank.toml` cost beyond the benches' own figures, and the last line but one is what `.ci/run` cost beyond both configurations. Three lines sit over their budget: the model with its nominal bench (1.94 against 1.6), logic and flow (0.53 against 0.5) and the unit tests with their set-up (0.12 against 0.1). The faults line sits well under its 0.6, because the model fault now runs the model's nominal bench (0.5 CPU-minutes) instead of the whole model bench (3.5), so the model and faults lines together come to 2.22 against 2.2. The sum holds with 0.34 loop runs to spare. Scaled by arithmetic alone, the 28.7 minutes of this two-core run would become about 78 minutes on a machine 2.7 times slower, inside the 120-minute cut; that slower machine was not available here.

A later clean-clone run of commit d245bb3, which adds to 4275ea3 only documents and the three plots, with the same command, also exited 0 with the same verdicts and the same figure for every row, in 29.6 minutes of wall time and 57.8 CPU-minutes. Its typical loop run took 6.17 CPU-minutes and the whole came to 9.37 typical loop runs: loop 3.01, model with its nominal bench 1.84, vco 1.32, pump 0.66, divider 0.91, the mismatch decks 0.72, logic and flow 0.52, faults and the sign-off command's own work 0.28, unit tests and set-up 0.11.

A last clean-clone run, of commit 15287f2 (README only beyond d245bb3), with the hook's exact command, also exited 0 with the same verdicts and the same figure for every row, in 36.1 minutes of wall time and 70.8 CPU-minutes. Its typical loop run took 8.57 CPU-minutes and the whole came to 8.26 typical loop runs, with every line within its budget: loop 2.90, model with its nominal bench 1.60, vco 1.08, pump 0.53, divider 0.75, the mismatch decks 0.62, logic and flow 0.45, faults and the sign-off command's own work 0.24, unit tests and set-up 0.09. The three runs of the final code on one machine thus came to 9.66, 9.37 and 8.26 typical loop runs, which shows how far the typical loop run's own cost moves the multiples.

halfbuf made the typical loop run dearer (about 12 %, estimated from a typical loop run before and after on one machine), and on this machine every other bench weighed more against the loop than in the earlier runs on other machines (8.88, 8.88 and 9.58 typical loop runs for commits 0762a60, 0b09803 and b99b598, with the model at 1.60, 1.59 and 2.14). The first two clean-clone runs with the half-rate output, of commits 6894dde and a8b79a6 on this machine, came to 10.04 and 10.02 typical loop runs (the first with a `make power` run on the other cores), over the limit; the design failures note what was changed. Both gave the same figures as the run of 4275ea3 for every row that all three judge.

Outside CI, `make crossings` took 28.5 CPU-minutes (6.3 minutes of wall time with the four crossings side by side). Earlier records, from before the budget was set in loop runs: `make range-loop` 32.6 to 39.0 CPU-minutes a run, `make power` 10.1 to 11.9 a corner, `make pushing` 4.4 to 4.9 a corner, `make settle` 18.3 and `make behavioural` 9.2.
