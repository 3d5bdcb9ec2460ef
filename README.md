# ruddertune

ruddertune is a trimmed 2.45 GHz low-noise amplifier hard macro in IHP SG13G2 for the Bluetooth receiver of a single-chip radio. It is a single-ended cascode stage with inductive source degeneration, an LC load tuned by a 3-bit capacitor bank, and a source follower that drives the mixer's gates. A 4-bit current DAC sets the input stage's bias. Both trims are pins, and the macro holds no logic. The trim procedure in `python/ruddertune/trim.py` picks the tank code whose gain peak lies nearest 2.45 GHz, then the lowest bias code with 1 dB of gain over the specification's 15 dB. Codes are chosen once per die at 1.2 V and 27 C and held over supply and temperature.

Every circuit is hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim. The core, which holds the input and cascode devices with Cb, the bias mirror with its DAC and the cap bank, is drawn by layout/core.py and extracted, and every figure after trim comes from ngspice on the extracted core. The buffer, the supply filter and the tank decoupling are still schematics with estimated wire loads. The trim chooses its codes on a Verilog-A model of the macro, fitted at each corner from block benches on the extracted core, and every row is then measured on the transistors at the model's codes. doc/datasheet.md is the datasheet: block diagram, pins, application circuit, electrical table, trim procedure, model and layout.

## Blocks

| Block | File | Contents |
|---|---|---|
| Input stage | circuits/lna_amp.spice | Cb in five 1 pF plates, M1 (60 fingers of 4 um) with end dummies, M2 cascode (40 fingers of 4 um) with its gate on VDDF |
| Bias | circuits/lna_bias.spice | 100 uA reference, DAC of 47 separate 4/4 um units, base and trim PMOS mirrors, two-finger replica of M1 (ratio 30), 23 kohm R_iso, vbn diode for the buffer's sink |
| Tuning bank | circuits/lna_bank.spice | 0.70 pF fixed plate and seven 80 fF switched units (weights 1, 2, 4), PMOS switches on the tank supply node |
| Buffer | circuits/lna_buffer.spice | M3 follower (24 fingers of 4 um), M4 sink at 2.5 mA |
| Supply filter | circuits/lna_filter.spice | 200 ohm rsil and 10 pF cmim feeding the bias and the cascode gate |
| Tank decoupling | circuits/lna_decap.spice | 57 pF in twelve cmim plates |
| Core | circuits/lna_core.spice | the input stage, the bias and the bank with the wiring between them; drawn by layout/core.py |
| Top level | circuits/ruddertune.spice | the core, the buffer, the filter, the decoupling, the lumped coils of circuits/coils.spice and estimated wire loads outside the core |
| Model | model/ruddertune.va | small-signal Verilog-A model of the macro with both codes as instance parameters, compiled by OpenVAF in the build; python/ruddertune/fit.py fits its card from benches/fit_*.sp |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 93c3aaf with an empty HOME, which ran `make check` (pytest, `make rules`, and `signoff run` on signoff/lna_core.toml and on signoff/ruddertune.toml) in 8 min 38 s on 8 cores. The Source column says where each figure comes from: "extracted core" means lna_core as Magic extracted it from the GDS that layout/core.py drew (capacitance only), with the buffer, the supply filter and the decoupling still schematics around it; signoff's own table calls such a mixed run "on the schematic", but each bench's cells file holds the extracted lna_core. Rows after trim come from the trim bench, which chose the codes on the model card fitted at 1.2 V and 27 C on each corner's process and then measured the transistors at those codes. The model rows compare the card fitted at the corner's own supply and temperature with the transistors at the same codes.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| Tank and bias codes chosen | | 3, 0 | 5, 0 | 5, 0 | 1, 0 | extracted core |
| Voltage gain at 2.45 GHz (dB) | at least 15 | 26.91 | 26.23 | 27.10 | 27.75 | extracted core |
| Voltage gain of a 2.45 GHz tone in transient (dB) | at least 15 | 26.90 | 26.22 | 27.09 | 27.75 | extracted core |
| Voltage gain over 10 mismatch samples, worst (dB) | at least 15 | 26.74 | | | | extracted core |
| Noise figure at 2.45 GHz (dB) | at most 3.5, stretch 2.5 | 1.09 | 1.37 | 0.95 | 0.87 | extracted core |
| Worst S11, 2.40 to 2.50 GHz (dB) | at most -8, stretch -10 | -18.4 | -16.5 | -17.1 | -17.7 | extracted core |
| Peak-gain frequency from 2.45 GHz (MHz) | at most 50 | 13.9 | 10.7 | 4.4 | 5.0 | extracted core |
| Supply rejection at 2.45 GHz (dB) | at least 20 | 49.0 | 48.7 | 49.4 | 48.4 | extracted core |
| Least mu, 0.1 to 10 GHz | above 1 | 2.50 | 2.49 | 2.49 | 2.45 | extracted core |
| Supply power at 1.2 V, 27 C (mW) | at most 11 at typical | 7.43 | | | | extracted core |
| Model against transistors, gain at 2.45 GHz (dB) | at most 1 | 0.001 | 0.006 | 0.005 | 0.004 | model and extracted core |
| Peak-gain frequency untrimmed, nominal codes (MHz) | reported | 2478 | 2395 | 2400 | 2573 | extracted core |
| Untrimmed transient gain, nominal codes (dB) | at least 15 | 27.01 | | | | extracted core |

The noise figures use the kit's ordinary MOS model (rfmode = 0). `make noise-rf` on the schematics gives 1.17 dB at typical and 1.49 dB at slow_hot with it, and 3.45 and 4.00 dB with the kit's RF model (rfmode = 1) on M1 and M2, whose fixed 40 ohm gate resistance a device does not scale with M1's 60 strapped fingers (doc/records/noise_rfmode.txt; doc/design_review.rst, case L3).

The project's own rows hold every bias code, not only the one the trim picks, and the core on its own:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| DAC error over the 16 codes, bias bench (%) | at most 3 | 1.11 | 0.36 | 0.99 | 2.11 | extracted core |
| DAC error over 10 mismatch samples, worst (%) | at most 3 | 2.07 | | | | extracted core |
| Smallest DAC step, share of one ideal step (%) | at least 50 | 96.2 | 98.8 | 101.0 | 93.2 | extracted core |
| Smallest DAC step over 10 mismatch samples (%) | at least 50 | 88.9 | | | | extracted core |
| Voltage gain at bias code 15 (dB) | at least 15 | 28.57 | 27.83 | 28.67 | 29.24 | extracted core |
| Noise figure at bias code 15 (dB) | at most 3.5 | 0.87 | 1.11 | 0.77 | 0.70 | extracted core |
| Worst S11 at bias code 15 (dB) | at most -8 | -18.4 | -18.3 | -18.4 | -18.0 | extracted core |
| Least mu at bias code 15 | above 1 | 2.50 | 2.48 | 2.48 | 2.46 | extracted core |
| Move of OUT's bias and supply current with port 2 on (%) | at most 1 | 0.0 | 0.0 | 0.0 | 0.0 | extracted core |
| Model against transistors, peak-gain frequency (MHz) | at most 10 | 2.0 | 1.4 | 1.3 | 2.2 | model and extracted core |
| Model against transistors, gain at bias code 15 (dB) | at most 1 | 0.005 | 0.015 | 0.001 | 0.009 | model and extracted core |
| Gate bias settled to 1 % after a supply ramp (us) | at most 2 | 0.70 | 0.83 | 0.81 | 0.58 | extracted core |
| Core's voltage gain at 2.45 GHz, nominal codes, core bench (dB) | at least 15 | 20.98 | 19.37 | 20.28 | 20.00 | extracted core |
| M1's gate feed (ohm) | at most 2 | 0.83 | | | | the drawing, layout/core.py |

Both configurations end in SIGNOFF PASS. In signoff/lna_core.toml the kit's DRC, LVS and extraction pass on the core, core_gain and gate_feed are met, and the layout fault (the tank riser drawn 5 um short) is caught by LVS. The core's area is 47020 um2. In signoff/ruddertune.toml all 23 rows are met, and both circuit faults are caught: the buffer's ports swapped at the top level (function_typical reads 5.97 dB) and the follower typed ten times wide, which the fit carries into the model's tank (fpeak reads 183 to 261 MHz after trim at the four corners). Both configurations passed their lock comparison.

`make rules` in the same run measured on the GDS: the largest distance from N+ outside a well to a substrate tie 10.00 um (LU.b, 20 um), and the smallest space beside a wide line 0.44 um on Metal1, 0.48 um on Metal2, 0.40 um on Metal3 and 0.48 um on Metal4 and Metal5; beside lines wider than 10 um, 1.20 um on Metal3 and 1.00 um on Metal5. No Metal1, Metal2 or Metal4 line is wider than 10 um and no TopMetal2 line wider than 5 um, so those figures read the script's bound.

## Set-up

The project needs ngspice 45, OpenVAF with GNU `ld` (Debian's binutils) for the model, Python 3.11 with `venv`, GNU make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, a Python with KLayout's `klayout` module named by `$PYTHON_EXE` (it runs the layout scripts with the kit's PCells), and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list below. The Makefile builds a venv under `build/` with the pinned numpy, scikit-rf, matplotlib and pytest from PyPI.

Two commands set up and run everything on a fresh clone:

```
make trim     # compiles the model, draws and extracts the core, then the trim at the typical corner: the codes, and the model's and the transistors' figures side by side
make check    # draws the core, pytest, make rules, then signoff run on every configuration in signoff/, whole
```

`make trim CORNER=slow_hot` trims at another corner of signoff/ruddertune.limits.toml. `.ci/run` checks the tools and the kit, then runs `make check` and prints the pending list.

## Layout

layout/core.py draws lna_core from the kit's SG13_dev PCells into build/layout/lna_core.gds (`make layout`), one region function for each block with the placement and wiring written out. The GDS is never committed; doc/lna_core_layout.png is drawn from it by layout/picture.py (`make layout-png`). layout/rules.py (`make rules`) measures LU.b and the wide-line spaces on the GDS as figures of record, while the kit's DRC, LVS and extraction inside `signoff run signoff/lna_core.toml` stay the gate. The datasheet describes the floorplan and the figures that the script prints from the drawing.

## Benches

The bench board (benches/board.spice) gives the 50 ohm source as an ngspice port, Lg with Q = 30, a 50 fF RF pad, the supply through 1 nH and 0.5 ohm, IREF, the 150 fF mixer load and every trim pin through 1 kohm from vdd or ground. Each deck includes it and the top level, and takes `.param tank_code` and `bias_code`.

| Bench | Prints |
|---|---|
| ac | gain_db at 2.45 GHz, fpeak_mhz, buffer_gain_db, OUT's DC level and the supply current |
| tran | gain_db of a 2.45 GHz tone from the operating point, the gate bias it started from, idle power |
| startup | settle_us: a 100 ns supply and IREF ramp to the gate bias within 1 % |
| noise, sparam, supply, stability, power | nf_db, s11_db and s21_db, rejection_db, mu_min, power_mw |
| trim | fits the model's two cards, chooses the codes on the model, then prints every figure after trim on the transistors (also at bias codes 0 and 15), the model's figures at the same codes and its errors |
| fit_input, fit_tank, fit_buffer | run by the trim bench: the input stage at bias codes 0, 8 and 15, the tank at every tank code and the buffer, read at the core's pins with lna_core whole and its real neighbours (benches/surroundings.spice) |
| bias, bank | M1's current over all 16 bias codes and the DAC error, and the tank's peak at all 8 codes, both read at the core's pins with lna_core whole, its coils, decoupling and loads |
| core (signoff/lna_core.toml) | voltage gain at 2.45 GHz at the nominal codes, the core extracted and the other blocks as its loads |
| layout, rules (signoff/lna_core.toml) | the gate feed and source strap from the drawing; the LU.b tie distance and the wide-line spaces from the GDS |
| m1_gate | M1 alone at the typical corner: the real part of its gate impedance at 2.45 GHz with the ordinary and the RF model |

One bench at one corner:

```
make sim BENCH=ac CORNER=slow_hot
```

That runs `signoff sim signoff/ruddertune.toml ac --corner slow_hot` with the venv on the path, on the extracted core, and leaves the deck, the log and the raw files under build/signoff/. Once `make venv layout` has run, `signoff sim` works as well on its own; `--schematic` runs the schematics instead. Records made by other targets:

| Target | Record |
|---|---|
| `make bias-sweep` | S11 and NF over all 16 bias codes at slow_hot and fast_cold, doc/records/bias_sweep.txt (lna_core extracted) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges that the sign-off corners leave out, failures too, doc/records/crossings.txt (lna_core extracted) |
| `make linearity` | the transistors' two-tone IIP3 (2.44 and 2.46 GHz at -45 and -35 dBm per tone), third-order slope and the gate's DC drift at each corner's trim codes, beside the model's IIP3 and P1dB, failures too, doc/records/linearity.txt (lna_core extracted) |
| `make noise-rf` | NF with the kit's RF MOS model (rfmode = 1) on M1 and M2 beside the ordinary model, and M1's gate resistance, doc/records/noise_rfmode.txt (schematics) |
| `make plots` | the datasheet's plots under doc/, from runs of the ac, noise and trim benches under build/plots (lna_core extracted) |

## Open items

signoff/pending lists what is not met or not built, and `.ci/run` prints it after every run:

- crossings_dac: at the fast crossings of `make crossings` on the extracted core the DAC error reaches 10.5 % (fast MOS, 85 C, 1.08 V) and 15.9 % (fast MOS, wcs passives), 19.6 % over mismatch, against the project's 3 %; the sign-off corners meet it, and every other row is met at the four crossings. Three recorded attempts at a replica that follows M1's drain did not hold at every corner (doc/failures.rst, DAC error at the fast crossings);
- rules_bench, a tool item: signoff takes a command bench's figures only from a bench that reads $SIGNOFF_NETLIST, so the LU.b and wide-line stretch rows of signoff/lna_core.toml print as not measured there; `make rules`, inside `make check`, runs layout/rules.py and prints them.

doc/design_review.rst holds the reviews of the plan, of the first landing and of the core and model plan, each case with the test or run that covers it, and doc/failures.rst the design failures met so far.
