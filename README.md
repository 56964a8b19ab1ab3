# haytank-clock

haytank-clock is an integer-N charge-pump PLL IP for SKY130 at 1.8 V. It multiplies a 250 MHz reference by 16 and drives the 4.0 GHz sampling clock of a data converter through a CML buffer. The oscillator is an LC type with an NMOS cross-coupled pair whose source degeneration is bypassed by MIM capacitors (after "Single-Chip 20-GHz VCO and Frequency Divider in SiGe Technology", section II.A), tuned by MOS varactors, a 3-bit coarse MIM bank and a 16-unit fine bank. The coil is a centre-tapped pi model outside the IP.

```
                 +------------------- fb 250 MHz <- div_tspc <- div_tspc <- cml2cmos <- div_cml <- div_cml <-+
                 v                                                                                         |
 ref_in -> refbuf -> pfd -> pump -> loop_filter --vctrl--> vco <--> coil (tank_p, tank_n, centre tap to vdd) +
    |               |       ^                  |                                                           +-> outbuf -> out_p, out_n
    |               |       | force_mid        +-> window_cmp -- above, below --+
    |               |       | pump_en                                           |
    |               +-> lock_flop -- in_window -------------------------------->+
    +-> div_tspc -> div_tspc -- clk_logic (62.5 MHz) -------------------------->+-> control logic -> coarse[2:0], fine[15:0],
    fb -> div_tspc -> div_tspc -- clk_count (62.5 MHz) ------------------------>+                   force_mid, pump_en, registers
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, built from the PDK's transistors, `res_high_po` and `cap_mim_m3_1` (the PFD also uses `sky130_fd_sc_hd` flip-flops and gates). `cells/pll_top.spice` wires them together with estimated wire loads. The block ports follow the architecture's table with one addition: `vco` also takes `force_mid`, which bypasses the fine-gate slewing so that a preset code settles before the band search counts (SR-1 in `doc/design_review.rst`). `lock_flop` keeps its `ref` port but clocks its verdict from the first of UP and DN each cycle. The control logic, the phase-domain model and the layout are not built yet; `signoff/pending` lists them with every row that is still open.

## Results

Figures come from `signoff run signoff/haytank.toml` in CI (schematic netlists with estimated wire loads; nothing is extracted yet). The vco rows hold at -40 and 125 C at each corner and the table gives the worse of the two.

| Row (limit) | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Range, lowest frequency reached (at most 3.9 GHz) | 3.648 | 3.479 | 3.836 | vco, schematic |
| Range, highest frequency reached (at least 4.1 GHz) | 4.366 | 4.168 | 4.561 | vco, schematic |
| Adjacent band overlap (at least 30 %) | 51.4 | 46.3 | 56.0 | vco, schematic |
| Reference spur (at most -45 dBc) | -79.9 | -72.5 | -68.3 | pump, schematic, with the measured Kvco |
| Output duty cycle, 20 mismatch samples (48 to 52 %) | 49.75 to 50.42 | 49.35 to 50.67 | 49.94 to 50.39 | buffer, schematic |
| Divider sensitivity at 4.1 GHz (at most 200 mV) | 60 | 30 | 80 | divider, schematic |
| Divider self-oscillation, first stage (stretch, GHz) | 2.856 | 2.284 | 3.503 | divider, schematic |
| Lock error, transistor loop, last 20 reference cycles (at most 50 ps) | 16.1 | 21.3 | 22.1 | loop, schematic |
| Static phase offset in lock (no limit, ps) | -13.0 | -12.2 | -19.9 | loop, schematic |
| Supply power in lock (at most 36 mW at typical; stretch 28 mW) | 22.6 | 17.2 | 29.8 | loop, schematic |
| Bandwidth, phase margin, jitter, lock time, drift | open | open | open | model, not built |
| Logic bench, reset test, flow slack and routing | open | | | logic, not built |

The project's own rows guard the findings of the design review. They hold at every corner except where noted.

| Own row (limit) | Worst figure | Run |
|---|---|---|
| Fine-unit transition on and off, quasi-static (at least 2 us) | 2.13 us (fast, -40 C) | vco |
| Fine-unit transition with force_mid high (at most 1 us) | 0.51 us (slow, 125 C) | vco |
| Fine step, signed (-18 to -14 MHz) | -20.3 MHz (slow, -40 C) and -13.8 MHz (fast, 125 C), open | vco |
| Coarse step, signed (-105 to -30 MHz) | -100.5 and -65.7 MHz | vco |
| Kvco over bands and window (170 to 270 MHz/V) | 101 (slow, 125 C) and 271 (fast, -40 C), open | vco |
| Pair and tail stress (at most 1.98 V) | 1.28 V (fast, -40 C) | vco |
| Pump up/down mismatch over vctrl 0.45 to 1.35 V (at most 5 %) | 1.97 % (fast) | pump |
| PFD pulse with aligned inputs (at most 0.8 ns) | 0.44 ns (slow) | pump |
| in_window at 0 and 100 ps of skew, either sign (1) | 1 | lockflop |
| in_window at 200 ps of skew, either sign (0) | 0 | lockflop |

The reasons for every open row are in `signoff/pending`. The Kvco and fine-step rows are design targets of the plan that the oscillator misses: Kvco grows roughly as the cube of frequency across eight binary bands, and the fine unit follows the MIM's own corner spread of +18 and -16 %. `doc/design_review.rst` lists each review finding with the run that covers it, and `doc/failures.rst` the design failures met on the way.

![Tuning curves](doc/tuning_curves.png)
![Lock transient](doc/lock_transient.png)

`doc/tuning_curves.png` is drawn by `haytank/plots.py` from the vco bench's band runs at the typical corner, and `doc/lock_transient.png` from the loop bench's phase-error record at the typical corner (both schematic, `make vco` and `make lock`).

## Set-up and commands

A fresh machine of the project's kind has ngspice, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The project needs `signoff`: it is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make lock    # transistor loop at the typical corner, its figures and doc/lock_transient.png
make test    # unit tests, then signoff run on each configuration in signoff/ (what CI runs)
```

Each target first builds `build/venv` with the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest). `.ci/run` calls `make test`. Other targets: `make vco` runs the oscillator bench at the typical corner at both temperature ends, and `make behavioural` runs the loop with a behavioural oscillator and divider fitted to the vco bench (the specification's fallback settling form, outside sign-off).

## Benches

| Bench | Cells | Prints |
|---|---|---|
| vco | vco, coil, with both CML dividers, the output buffer and the bias block as its loads | range, band overlap, Kvco, signed coarse and fine steps, fine-unit transition (quasi-static), vctrl load, swing, device stress |
| divider | div_cml, cml_bias, cml2cmos | sensitivity at 4.1 GHz, self-oscillation, least input at 3.5 and 4.6 GHz |
| pump | refbuf, pfd, pump, loop_filter, bias, and the vco for its gain | up/down mismatch over vctrl 0.45 to 1.35 V, Icp, Icp*R, PFD pulse, vctrl ripple, reference spur |
| lockflop | pfd, lock_flop | in_window at 0, 100 and 200 ps of skew, both signs (DR-2) |
| buffer | vco, coil, outbuf, div_cml, cml_bias, cml2cmos | output duty cycle, 20 fixed-seed mismatch samples a corner |
| loop | every block | lock error over the last 20 reference cycles, supply power |

The loop bench measures the oscillator's bands at its corner, picks the band that holds 4.0 GHz nearest mid-window, trims vctrl in a short run with the pump off, and then runs the whole transistor deck for 600 ns (trap, 5 ps steps, one ngspice thread) from those codes with fb 400 ps ahead of the reference at the PFD. The reference starts two periods late, so the detector starts from a clean state.

## Run times

CPU times below are from the last CI run on this machine (8 cores, every bench in parallel). The transistor loop is over its 12 minute budget: it took 27.7, 27.2 and 30.2 minutes of CPU at typical, slow and fast, of which about 21 minutes are the 600 ns run itself and the rest the oscillator's band measurement and two short trim runs. The whole of CI took 41 minutes of wall time (164 minutes of CPU), against an aim of 30 minutes. Each vco bench run takes about 3.5 minutes, a pump bench run about 5.5 minutes (the oscillator's band measurement runs beside the pump), a divider run about 3 minutes, and each of the 60 buffer samples about 30 seconds. The behavioural settling run (`make behavioural`) took 15.7 minutes of CPU at typical and gave a lock error of 20.7 ps.
