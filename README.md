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

The phase-domain model (`haytank/model.py`) measures the blocks at the corner and at -40, 27 and 125 C through `haytank/blocks.py`, writes its plant, and computes bandwidth and phase margin at every operating point. Its jitter comes from `haytank/noise.py` (impulse sensitivity and `.noise` by source), and its cold start and temperature ramps run the RTL in Icarus through cocotb around the discrete-time plant of `haytank/plant.py` (`haytank/closed_loop.py`). The two CML divider stages (`div_cml`) and their bias (`cml_bias`) are drawn by one gdstk script, `layout/divider.py`, and every bench simulates their extracted netlist. The control logic goes through the kit's stock OpenROAD flow on sky130hd by `flow/run.sh` (`flow/config.mk`, `flow/constraints.sdc`), and the flow bench reads its slack and routing from the flow's reports. Benches share code only through measurement modules (`blocks.py` for the block runs and the plant, `loop_deck.py` for the whole transistor deck, `oscillator.py`, `measure.py` and `spice.py`), and no bench module imports another. The half-rate output (`cells/halfbuf.spice`) retimes the first divider stage's outputs with a CML master-slave flop clocked at 4.0 GHz from outbuf's always-biased second stage (`outbuf` gains the ports `tap_p` and `tap_n`, and `halfbuf` the ports `clk_p` and `clk_n`), and drives the converter from a 2.4 mA CML stage. Both edges of out_half thus follow rising edges of the 4 GHz clock one period apart, and since the flop samples the feedback path's own div2, the 2.0 GHz edges keep one phase against the reference after every start. It has its own supply pin (`vdd_half`) and is switched by `half_en`, which comes from the ctrl bit `half_enable` of the logic (reset 0). `signoff/pending` lists every row that is still open.

## Results

Figures come from `.ci/run` on a clean clone of commit ffd0060 with an empty HOME and `../shared` beside it, pinned to two cores (`taskset -c 0,1 bash .ci/run`), except where a line names another run. The commits after it change only documents, plots and one comment in `cells/refbuf.spice`, and the clean-clone run of b0ba280 gave the same figures in the ten rows compared under Run times: the lock transient and the phase noise were redrawn from that run, and the logic layout by `make logic-layout` on the same commit, whose flow gave the same slacks. It exited 0 in 29.9 minutes: `signoff/divider.toml` ended SIGNOFF PASS and `signoff/haytank.toml` SIGNOFF OPEN, with every failing item on the pending list. "Schematic" is the netlists of `cells/` with estimated wire loads, and every run marked "extracted divider" holds the two CML stages and their bias as the netlist extracted from their layout (capacitance only). "Extracted" is a run of the drawn cells alone in `signoff/divider.toml`. Model figures are computed by the phase-domain model from block runs at that corner. Random jitter is an estimate from simulated sensitivities and device noise, with the reference taken as noiseless. The vco rows hold at -40 and 125 C at each corner and the table gives the worse of the two.

| Row (limit) | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Range, lowest frequency reached (at most 3.9 GHz) | 3.610 | 3.451 | 3.770 | vco, schematic, extracted divider |
| Range, highest frequency reached (at least 4.1 GHz) | 4.298 | 4.167 | 4.436 | vco, schematic, extracted divider |
| Adjacent band overlap (at least 30 %) | 51.1 | 46.6 | 56.0 | vco, schematic, extracted divider |
| Closed-loop bandwidth over every operating point (3 to 8 MHz) | 3.86 to 5.91 | 3.94 to 6.21 | 3.62 to 5.61 | model, blocks with extracted divider |
| Phase margin, least over every operating point (at least 50 deg) | 54.6 | 54.5 | 53.2 | model, blocks with extracted divider |
| Integrated jitter, 10 kHz to 100 MHz (at most 1.5 ps; stretch 1.1) | 0.365 | 0.496 | 0.335 | model, estimate, extracted divider |
| Lock from cold start at the worst target (at most 20 us) | 11.87 | 12.15 | 12.07 | model with the RTL |
| Losses of lock over the temperature ramps (0) | 0 | 0 | 0 | model with the RTL, four ramps a corner |
| Phase excursion at a fine-bank move during the ramps (at most 40 ps) | 5.26 | 2.98 | 5.73 | model with the RTL, moves made by the tracker |
| Reference spur, pump bench (at most -45 dBc) | -77.5 | -75.0 | -69.8 | pump, schematic, with the measured Kvco (extracted divider) |
| Output duty cycle, 20 mismatch samples (48 to 52 %) | 49.69 to 50.39 | 49.57 to 50.55 | 49.76 to 50.28 | buffer, schematic, extracted divider |
| Half-rate output duty cycle, 20 mismatch samples (48 to 52 %) | 49.65 to 50.25 | 49.44 to 50.83 | 49.71 to 50.16 | buffer, schematic, extracted divider |
| Integrated jitter at the half-rate output, 10 kHz to 100 MHz (at most 1.5 ps) | 0.374 | 0.506 | 0.340 | model, estimate, extracted divider |
| Divider sensitivity at 4.1 GHz with halfbuf on the first stage (at most 200 mV) | 30 | 30 | 60 | divider, extracted (both configurations) |
| Divider self-oscillation, first stage (stretch, GHz) | 2.376 | 1.851 | 2.982 | divider in `haytank.toml`, extracted divider |
| Lock error, transistor loop, last 20 reference cycles (at most 50 ps) | 10.3 | 7.7 | 23.4 | loop, schematic, extracted divider |
| Model against transistors on the 400 ps step (at most 20 %) | 7.1 | 10.8 | 10.5 | loop, model and schematic, extracted divider |
| Supply power in lock, both outputs running (at most 36 mW at typical) | 32.1 | 24.3 | 42.2 | loop, schematic, extracted divider |
| The same less halfbuf's own supply (stretch, at most 28 mW at typical) | 25.6 | 19.5 | 33.7 | loop, schematic, extracted divider |
| Logic bench failures, of 276 checks (0) | 0 | | | logic, RTL in Icarus |
| Outputs unknown after reset (0) | 0 | | | logic, RTL in Icarus |
| Worst setup and hold slack at slow and fast, 5 % derate (at least 0 ns) | 2.471 and 0.107 | | | flow, OpenROAD on sky130hd |
| Violations after detailed routing (0) | 0 | | | flow, OpenROAD on sky130hd |

The bandwidth rows judge 97, 69 and 104 operating points at typical, slow and fast: fine codes 0, 8 and 16 of every band, at the ends of the vctrl span that holds 3.9 to 4.1 GHz and at 0.9 V where it lies inside, at -40, 27 and 125 C. The temperature ramps start from the targets that leave vctrl nearest each window edge after calibration at -40 and at 125 C. At every corner the tracker moved the fine code on two of the four ramps (two units from -40 C at the lower edge, one from 125 C at the upper edge), so the phase row is the tracker's own moves, not a forced one. The power rows are judged on the whole loop at typical, with half_en high from the start at every corner. The stretch row takes the same run's power less halfbuf's own supply, since halfbuf's tails are off with half_en low and its bias leg is steered into a dummy diode (at most 10.0 nA into vdd_half, at slow, `halfbuf_off_na` of the divider bench).

The project's own rows guard the findings of the design review, the crossings and the mismatch runs. They hold at every corner except where noted.

| Own row (limit) | Worst figure | Run |
|---|---|---|
| Closed-loop bandwidth at the typical corner's own operating point (3.9 to 7.0 MHz, typical) | 4.88 MHz (4.99 at slow, 4.50 at fast) | nominal, model |
| Least settled swing over bands and window (at least 0.4 V) | 0.577 V (slow, 125 C) | vco |
| Slowest band at 0.45 V grown from a 50 uA kick (at least 0.4 V) | 0.579 V (slow, 125 C) | vco |
| Fine-unit transition on and off, quasi-static (at least 2 us) | 5.39 us (fast) | vco |
| Fine-unit transition with force_mid high (at most 1 us) | 0.72 us (slow, 125 C) | vco |
| Fine step, signed (-18 to -14 MHz) | -16.64 and -15.70 MHz | vco |
| Coarse step, signed (-105 to -30 MHz) | -98.6 and -62.8 MHz | vco |
| Kvco over bands and window (170 to 270 MHz/V) | 125.6 (slow, 125 C), open, and 244.3 (slow, -40 C) | vco |
| Pair and tail stress (at most 1.98 V) | 1.52 V (fast) | vco |
| Pump up/down mismatch over vctrl 0.45 to 1.35 V (at most 5 %) | 0.53 % (fast) | pump |
| The same, 20 fixed-seed mismatch samples a corner (at most 5 %) | 4.27 % (fast) | pump_dc |
| The same at the slow corner at -40 C (at most 5 %) | 0.66 % | pump_dc |
| Pump mismatch 200 ns after vctrl crosses the window in 100 ns (at most 5 %) | 0.99 % (fast) | pump |
| Dump to vctrl between pulses after the same move (at most 50 mV) | 26.6 mV (fast) | pump |
| PFD pulse with aligned inputs (at most 0.8 ns) | 0.44 ns (slow) | pump |
| Window thresholds under 20 mismatch samples, above 1.1 to 1.3 V and below 0.5 to 0.7 V | above 1.127 to 1.278 V, below 0.538 to 0.660 V | window |
| Window hysteresis under 20 mismatch samples (10 to 25 mV) | 12.89 to 17.06 mV | window |
| Rising threshold of above, nominal devices, typical only (1.1 to 1.3 V) | 1.207 V | window |
| Reference spur from the loop's own vctrl (at most -45 dBc) | -68.1 dBc (slow) | loop |
| Least tank swing over the largest divider input needed (at least 2) | 7.21 (slow) | divider, extracted divider |
| Differential peak swing at the half-rate output into 150 fF and 40 fF of wire, 20 mismatch samples a corner (at least 0.4 V) | 0.661 V (slow) | buffer |
| The same, nominal, at -40 and 125 C (at least 0.4 V) | 0.507 V (slow, -40 C) | buffer |
| Sigma of the half-rate duty over the 20 samples (at most 0.6 point) | 0.34 (slow) | buffer |
| Retiming margin, flop clock edge to the nearer div2 crossing, every sample and both temperature ends (at least 60 ps) | 105.3 ps (fast) | buffer |
| Oscillator step when half_en toggles, operating band, with the bias block and halfbuf (at most 0.4 MHz) | 0.068 MHz (fast) | divider, with the oscillator |
| halfbuf's clock load on outbuf a side, half_en high and low (at most 10 fF) | 7.47 and 7.79 fF (slow) | divider, `divider.toml` |
| Change of the divider chain's delay when half_en toggles (at most 5 ps) | 0.51 ps (typical) | divider, extracted (`divider.toml`) |
| in_window at 0 and 100 ps from the lock point, either sign (1) | 1, also at fast 125 C 1.71 V | lockflop |
| in_window at 200 ps from the lock point, either sign (0) | 0, also at slow -40 C | lockflop |
| in_window stepped 100, 200, -100, -200 ps from each sample's lock point, 20 mismatch samples at typical | 1, 0, 1, 0 in every sample (lock points -29.7 to 17.5 ps) | lockwindow |
| Checks made by the logic bench (at least 200) | 276 | logic |
| Latch output capacitance, master_p against master_n and out_p against out_n (at most 2 %) | 0.27 % | symmetry, extracted |

Four planted faults are run by `signoff run` in copies of the project: `tests/faults/fault_circuit_model.patch` draws the filter resistor at a quarter of its length and fails `nominal_bandwidth`, the model's closed-loop bandwidth at the typical corner's own operating point (band, fine code 8 and vctrl that hold 4.0 GHz at 27 C, held to 3.9 to 7.0 MHz) on the model's `nominal` bench, which runs only the block runs at 27 C that point rests on, `tests/faults/fault_circuit.patch` puts the above comparator's reference on the lower ladder tap and fails `window_above_rising_nominal`, the nominal rising threshold of above at typical (one run, no samples), which the window bench prints beside its sampled thresholds, `tests/faults/fault_logic.patch` swaps the tracker's direction and fails `logic_bench`, and `tests/faults/fault_layout.patch` detours out_p in the layout script, whose copy is drawn again, and fails `latch_cap_mismatch_pct`.

The Kvco row is a design target of the plan that the oscillator misses: Kvco grows roughly as the cube of frequency across eight binary bands, and three attempts are recorded with the row. The first half-rate output, a plain buffer on div2, missed 48 to 52 % because div2's edge is only about 4 V/ns, and its three attempts stay recorded in `doc/attempts/`. The retiming flop meets the duty in every sample (see the datasheet's Half-rate output). Every lockflop and lockwindow row holds at all four crossings of `make crossings` on its fixed-seed samples, counted from each sample's lock point, although another draw of samples still misses in 4 of 16 runs. The pump puts dn up to 17 ps ahead of up at lock, so lock_flop sees dn through a small resistor that centres its window on the lock point (see the datasheet's Corner crossings). The model judges the loop at the measured gain of every operating point, and every bandwidth and margin holds there. `doc/design_review.rst` lists each review finding with the run that covers it, `doc/failures.rst` the design failures met on the way, and `doc/datasheet.rst` the figures by block, with the jitter budget by source, the lock and drift behaviour, the range in closed loop, the crossings, supply pushing, power by block and area.

![Tuning curves](doc/tuning_curves.png)
![Lock transient](doc/lock_transient.png)
![Phase noise by source](doc/phase_noise.png)

`doc/tuning_curves.png` is drawn by `haytank/plots.py` from the vco bench's band runs at the typical corner (`make vco`), `doc/lock_transient.png` from the loop bench's phase-error records of the transistors and the model at the typical corner (`make lock`), and `doc/phase_noise.png` by `haytank/noise.py` from the model bench's noise estimate at the typical corner (`make model`). All three were drawn from the typical runs of the clean-clone CI run of commit ffd0060 (the tuning curves came out the same as from the run of 59382e9), and the phase-noise plot shows the half-rate output's total beside the main one's.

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
| divider | div_cml and cml_bias (extracted), cml2cmos and halfbuf as their loads, and in `haytank.toml` the oscillator for its swing | sensitivity at 4.1 GHz, and in `haytank.toml` the least input at 3.5 and 4.6 GHz, self-oscillation, the supply currents with halfbuf's, the margin to the least tank swing and the oscillator's step when half_en toggles, and in `divider.toml` (searched at 4.1 GHz alone) the fb delay change when half_en toggles, halfbuf's loads on div2 and on its clock with half_en high and low, its current with half_en low, and at slow the same sensitivity and self-oscillation of the bare schematic beside the extracted cells' |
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

The loop bench finds the band nearest 4.0 GHz at vctrl 0.9 V by bisection over the coarse codes and measures it across the window, in one ngspice process, each run read over 2.1 ns after 2 ns of settling on KLU, as the pump bench's band runs are. The model's phase step reads only that band, so its plant holds just the codes that the search ran. A 25 ns probe with the pump off gives the open-loop frequency, fb timing and the reference buffer's delay, and vctrl is trimmed by the band's slope. The whole transistor deck then runs 105 reference cycles after the pump is enabled at 15 ns (trap, 5 ps steps, one ngspice thread), with fb 400 ps ahead of the reference at the PFD. The model's loop parameters are measured beside it and the model's discrete-time loop starts from the same error, vctrl and frequency. The reference starts two periods late, so the detector starts from a clean state.

The pump bench finds its oscillator band for the gain by bisection over the coarse codes, which takes three or four runs at 0.9 V because a higher code is always slower, with 2 ns of settling and a 2.1 ns window, and reads the up/down mismatch over the window from the compliance sweeps, whose 50 mV points include every window point. Its alignment and lock runs step at 20 ps and its move run at 40 ps.

The model bench puts several oscillator block runs in each ngspice process, and its nominal bench finds the reference band by bisection at 0.9 V and runs that band's curve in the same process. Each run is started by a 4 mA kick and read over 1.05 ns after 2.5 ns of settling (trap, 5 ps steps, KLU). The jitter estimate runs two oscillator transients at 1.25 ps steps, one unkicked with the whole feedback chain and one with 16 charge kicks from 1 ns, then the detector transient at 5 ps steps and the `.noise` decks of the held cycle and of every edge stage. The kicked run and the held cycle leave out the TSPC stages and the detector flop on fb, which reach the tank only back through both CML stages and move its crossings by under 0.05 fs. The temperature ramps run in one Icarus simulation after the calibration sweep.

The logic bench closes the RTL around the plant of each corner in `tests/cases/plant_{typical,slow,fast}.json`. These were made by `python3 -m haytank.plant_cases runs` from the `plant.json` that the model bench wrote at each corner in `.ci/run` on commit 9d907b1 (schematic), as each file's `source` says. `tests/cases/plant_provisional_*.json` are fixed plants for the unit tests, made by `python3 -m haytank.plant_cases provisional` from figures typed into the generator.

## Layout

`layout/divider.py` draws `div_cml` (33.2 by 102.8 um, 3416 um2, one cell used for both stages) and `cml_bias` (22.0 by 23.4 um, 516 um2) with gdstk into `build/gds/`, which is never committed. The master latch sits above a middle substrate tap and the slave below it as its mirror. Each latch is mirror-symmetric about the vertical axis, with its tail and clock pair on the axis (each clock device as two 12 um fingers, one either side, gates fed from both ends), its track and hold pairs either side, and its loads above. The input coupling capacitors sit at the top, and the clock-bias divider runs in the side columns. Each output pair crosses once, at its hold pair, through a jog at the axis with the left net on met3 and the right on met1; every other piece of the four latch nets has its mirror image. Magic writes every finger as its own transistor, so the fingers were made few and wide to keep the extracted netlist small (46 devices against 82 at first), which every bench that loads the tank pays for.

![Divider layout](doc/divider_layout.png)

`doc/divider_layout.png` is drawn by `layout/plot.py` from the GDS (`make layout-plot`). The areas are signoff's `div_cml.area_um2` and `cml_bias.area_um2`.

The control logic is placed and routed by the stock OpenROAD flow (`flow/run.sh`) into a 181.1 by 181.1 um block of 1617 cells; `doc/logic.rst` gives its constraints and floorplan. `doc/logic_layout.png` is drawn by `flow/plot.py` from the flow's GDS (`make logic-layout`, on commit ffd0060). The rest of the IP is not drawn, and `make area` estimates it from the schematics' devices (about 0.156 mm2 with the drawn and routed parts, in the datasheet).

![Logic layout](doc/logic_layout.png)

## Run times

A CI machine may have two cores and cuts a run at 120 minutes, and the same runs cost up to 2.7 times more CPU on one machine than on another, so every bench is budgeted in units of a fixed reference deck, `tests/cases/cpu_reference.sp` (a ring of 31 kit inverters run for 700 ns, never changed). `.ci/run` runs one copy of it on every core the run may use, all at once, before and after sign-off (`haytank/reference_cpu.py`, one ngspice thread a copy), so that the unit carries the same load as the benches, which run beside each other on every core. The unit is the mean CPU of every copy. `haytank/cpu_table.py` then prints the table below, with the core count, the unit and the range and spread of the copies; it fails if a copy failed or a report is missing or garbled. Each command bench prints `cpu_min` for its run and each plain deck `cpu_s`, the CPU time of its own ngspice process (`haytank/process_cpu.py`), and the table adds them up over every corner and sample. The faults line is what `signoff run signoff/haytank.toml` cost beyond its benches, and the unit-test line is what `.ci/run` cost beyond both configurations and the reference runs. The reference runs are shown on their own line and are not part of the whole.

The table comes from a clean clone of commit b0ba280, which beyond ffd0060 changes only documents, plots, two reasons in `signoff/pending` and one comment in `cells/refbuf.spice`, with `../shared` copied beside it: `env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`. It exited 0 in 29.7 minutes of wall time and 57.7 CPU-minutes (user plus sys), with `signoff/divider.toml` at SIGNOFF PASS, `signoff/haytank.toml` at SIGNOFF OPEN with every failing item pending, every fault caught, and the same figure as the run of ffd0060 in each of the ten rows compared (phase margin, jitter at both outputs, lock error, model agreement, power, Kvco, start-up swing, the nominal window threshold and the divider's band margin). The reference deck ran as two copies at once, and read 54.84 and 50.37 s before and 44.41 and 45.35 s after sign-off: a unit of 48.7 s, with the copies 21.4 % apart.

| Item | CPU-minutes | Reference units | Budget |
|---|---|---|---|
| loop, three corners (typical 6.12, slow 5.70, fast 6.24) | 18.06 | 22.24 | 24 |
| model, three corners (9.21), and its nominal bench at typical (0.18) | 9.39 | 11.55 | 12.5 |
| vco, three corners at -40 and 125 C | 9.61 | 11.83 | 9 |
| pump, three corners | 3.28 | 4.04 | 4.5 |
| divider in `haytank.toml` (4.30), and all of `signoff/divider.toml` (1.40: its bench, the drawn checks, the symmetry row and the layout fault) | 5.70 | 7.02 | 6.5 |
| buffer (66 runs, 1.81), pump_dc (61, 0.69), window (61, 0.53), lockflop (5, 0.47), lockwindow (20, 1.27) | 4.78 | 5.88 | 5.5 |
| logic with its reset test (0.10), and flow (1.83) | 1.94 | 2.38 | 3.5 |
| faults in `haytank.toml` (model nominal bench at typical, logic, nominal window threshold at typical) and the sign-off command's own work | 0.72 | 0.88 | 1.5 |
| unit tests, RTL lint and synthesis, venv and GDS | 1.02 | 1.26 | 0.5 |
| whole of `.ci/run`, less the reference runs | 54.50 | 67.09 | 70 |
| reference runs, four copies, apart from the whole | 3.25 | 4.00 | |

In this run the whole of CI comes to 67.1 units, within its budget of 70, but the unit moved by 21.4 % during the run: read on the copies after sign-off alone, the whole would be 72.9 units, and on those before alone 62.2. A second clean-clone run of the same commit, pinned to two cores with an empty HOME and the environment cut to PATH and the kit's variables, read 68.8 units on a steadier unit (49.2 s, copies 47.5 to 50.8 s, spread 6.7 %), with loop 24.2, model and nominal 12.3 and vco 10.7. The run of 307b21d read 69.1 units (spread 3.2 %), that of ffd0060 72.7 (spread 3.7 %), and that of da62b3c 61.8 on a unit that moved by 27.7 %, which is not taken as a reading. So the budget is met in the steady runs of record, with no margin against a slower draw of the same machine. Four lines sit over their own share in this run. The vco bench is the furthest over, at 11.8 against 9, because its 40 band runs at each corner and temperature are device evaluation at the architecture's step limit, and the shorter runs tried there did not hold its figures (see the design failures). The loop is the largest line, set by the 5 ps step over 105 reference cycles, whose last 20 cycles are the lock error row. The last round of cuts took the loop's set-up to about 0.8 of its CPU, the model to 0.95, its nominal bench to 0.54, the IP's divider bench to 0.85 and the divider configuration's bench to 0.68, with every row's figure kept, and the flow to about two thirds. The run of 59382e9 came to 80.3 units against a unit read alone; on this machine two copies of the deck at once read 10 to 13 % more than one alone (71.3 and 73.5 s against 64.8 s), so the two tables are not alike. The cuts keep every row's corners, temperatures and samples. The wall time, 29.7 minutes, is inside the 90 minutes asked for, and scaled by arithmetic alone it would be about 80 minutes on a machine 2.7 times slower, inside the 120-minute cut. That slower machine was not available here.

Outside CI, `make crossings` on commit 59382e9 took 21.2 CPU-minutes (8.5 minutes of wall time with the four crossings side by side and three model runs beside them). Earlier records, from before the budget was set in reference units: `make range-loop` 32.6 to 39.0 CPU-minutes a run, `make power` 10.1 to 11.9 a corner, `make pushing` 4.4 to 4.9 a corner, `make settle` 18.3 and `make behavioural` 9.2.
