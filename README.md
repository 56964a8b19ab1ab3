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

Every analog block is a hand-written SPICE subcircuit in `cells/`, built from the PDK's transistors, `res_high_po` and `cap_mim_m3_1` (the PFD and lock flop also use `sky130_fd_sc_hd` cells). `cells/pll_top.spice` wires them together with estimated wire loads. The control logic, the phase-domain model and the layout are not built yet; `signoff/pending` lists them with every row that is still open.

RESULTS_TABLE

## Set-up and commands

A fresh machine of the project's kind has ngspice, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. The project needs `signoff`: it is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make lock    # transistor loop at the typical corner, its figures and doc/lock_transient.png
make test    # unit tests, then signoff run on each configuration in signoff/ (what CI runs)
```

Both expect the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest). `.ci/run` installs them in `build/venv` and then calls `make test`. Other targets: `make vco` runs the oscillator bench at the typical corner at both temperature ends, and `make behavioural` runs the loop with a behavioural oscillator and divider fitted to the vco bench (the specification's fallback settling form, outside sign-off).

## Benches

| Bench | Cells | Prints |
|---|---|---|
| vco | vco, coil | range, band overlap, Kvco, signed coarse and fine steps, fine-unit transition (quasi-static), vctrl load, swing, device stress |
| divider | div_cml, cml_bias, cml2cmos | sensitivity at 4.1 GHz, self-oscillation, least input at 3.5 and 4.6 GHz |
| pump | refbuf, pfd, pump, loop_filter, bias | up/down mismatch over vctrl 0.45 to 1.35 V, Icp, Icp*R, PFD pulse, vctrl ripple |
| lockflop | pfd, lock_flop | in_window at 0, 100 and 200 ps of skew, both signs |
| buffer | vco, coil, outbuf, div_cml, cml_bias, cml2cmos | output duty cycle, 20 fixed-seed mismatch samples a corner |
| loop | every block | lock error over the last 20 reference cycles, supply power |

The loop bench measures the oscillator's bands at its corner, picks the band that holds 4.0 GHz nearest mid-window, trims vctrl in a short run with the pump off, and then runs the whole transistor deck for 600 ns (trap, 5 ps steps, one ngspice thread) from those codes with the reference 400 ps ahead of fb at the PFD.

CPU_TIMES
