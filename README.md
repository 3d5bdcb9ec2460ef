# ruddertune

ruddertune is a trimmed 2.45 GHz low-noise amplifier hard macro in IHP SG13G2 for the Bluetooth receiver of a single-chip radio. It is a single-ended cascode stage with inductive source degeneration, an LC load tuned by a 3-bit capacitor bank, and a source follower that drives the mixer's gates. A 4-bit current DAC sets the input stage's bias. Both trims are pins, and the macro holds no logic. The trim procedure in `python/ruddertune/trim.py` picks the tank code whose gain peak lies nearest 2.45 GHz, then the lowest bias code with 1 dB of gain over the specification's 15 dB. Codes are chosen once per die at 1.2 V and 27 C and held over supply and temperature.

This page is also the macro's datasheet. Every circuit is hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim, and every figure below comes from ngspice on the schematics. No block is drawn yet.

## Block diagram

```
                 off-chip |                       ruddertune
 50 ohm --- Lg 9.1 nH ----- RFIN --Cb 5 pF--+-- M1 gate     VDD --+-- load coil 3 nH --+-- tank --> M3 follower --> OUT --> mixer
            (Q = 30)      |                 |                     |   (Q = 10)         |               |               (150 fF)
                          |       R_iso 23 kohm (rppd)            +-- decap 57 pF      +-- bank T[2:0] M4 sink (vbn)
 IREF 100 uA -------------------- replica + DAC B[3:0]            |                        (to VDD)
                          |                                       +-- rsil 200 ohm, 10 pF -- VDDF --> M2 gate, bias mirrors
                          |       M1 source -- Ls 1.2 nH (Q = 10) -- GND
                          |       M1 drain -- M2 cascode -- tank
```

| Block | File | Contents |
|---|---|---|
| Input stage | circuits/lna_amp.spice | Cb in five 1 pF plates, M1 (60 fingers of 4 um) with end dummies, M2 cascode (40 fingers of 4 um) with its gate on VDDF |
| Bias | circuits/lna_bias.spice | 100 uA reference, DAC of 47 separate 4/4 um units, base and trim PMOS mirrors, two-finger replica of M1 (ratio 30), 23 kohm R_iso, vbn diode for the buffer's sink |
| Tuning bank | circuits/lna_bank.spice | 0.76 pF fixed plate and seven 80 fF switched units (weights 1, 2, 4), PMOS switches on the tank supply node |
| Buffer | circuits/lna_buffer.spice | M3 follower (24 fingers of 4 um), M4 sink at 2.5 mA |
| Supply filter | circuits/lna_filter.spice | 200 ohm rsil and 10 pF cmim feeding the bias and the cascode gate |
| Tank decoupling | circuits/lna_decap.spice | 57 pF in twelve cmim plates |
| Top level | circuits/ruddertune.spice | the leaves, the lumped coils of circuits/coils.spice and estimated wire loads |

## Results

All figures come from `signoff run signoff/ruddertune.toml` inside `.ci/run` on a clean clone of commit b0befdd, on the schematics with estimated wire loads. Rows after trim come from the trim bench at the codes it chose, which were set at 1.2 V and 27 C on each corner's process.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Tank and bias codes chosen | | 3, 0 | 5, 0 | 5, 0 | 1, 0 |
| Voltage gain at 2.45 GHz (dB) | at least 15 | 27.09 | 26.46 | 27.24 | 27.96 |
| Voltage gain of a 2.45 GHz tone in transient (dB) | at least 15 | 27.08 | 26.45 | 27.23 | 27.96 |
| Voltage gain over 10 mismatch samples, worst (dB) | at least 15 | 26.97 | | | |
| Noise figure at 2.45 GHz (dB) | at most 3.5, stretch 2.5 | 1.16 | 1.44 | 1.00 | 0.92 |
| Worst S11, 2.40 to 2.50 GHz (dB) | at most -8, stretch -10 | -14.3 | -15.8 | -15.7 | -13.7 |
| Peak-gain frequency from 2.45 GHz (MHz) | at most 50 | 20.6 | 16.8 | 11.2 | 1.3 |
| Supply rejection at 2.45 GHz (dB) | at least 20 | 50.4 | 50.3 | 50.9 | 49.6 |
| Least mu, 0.1 to 10 GHz | above 1 | 2.50 | 2.49 | 2.49 | 2.45 |
| Supply power (mW) | at most 11 at typical | 7.01 | 5.51 | 5.29 | 8.75 |
| Model against transistors (dB) | at most 1 | pending | pending | pending | pending |
| Peak-gain frequency untrimmed, nominal codes (MHz) | reported | 2472 | 2388 | 2392 | 2570 |
| Untrimmed transient gain, nominal codes (dB) | at least 15 | 27.30 | | | |

The project's own rows hold every bias code, not only the one the trim picks:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| DAC error over the 16 codes, bias bench (%) | at most 3 | 1.03 | 1.00 | 0.88 | 1.29 |
| Smallest DAC step, share of one ideal step (%) | at least 50 | 94.9 | 92.9 | 96.4 | 94.7 |
| Voltage gain at bias code 15 (dB) | at least 15 | 28.47 | 27.87 | 28.66 | 29.21 |
| Noise figure at bias code 15 (dB) | at most 3.5 | 0.97 | 1.21 | 0.84 | 0.79 |
| Worst S11 at bias code 15 (dB) | at most -8 | -11.2 | -12.7 | -12.1 | -10.9 |
| Least mu at bias code 15 | above 1 | 2.51 | 2.49 | 2.49 | 2.45 |
| Move of OUT's bias and supply current with port 2 on (%) | at most 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| Gate bias settled to 1 % after a supply ramp (us) | at most 2 | 0.68 | 0.81 | 0.80 | 0.57 |

The model row is not measured because the Verilog-A model is not built yet; it stands in signoff/pending, so the run ends in SIGNOFF OPEN.

## Set-up

The project needs ngspice 45, Python 3.11 with `venv`, GNU make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list below. The Makefile builds a venv under `build/` with the pinned numpy, scikit-rf, matplotlib and pytest from PyPI.

Two commands set up and run everything on a fresh clone:

```
make trim     # the trim at the typical corner: prints the chosen codes and every figure after trim
make check    # pytest, then signoff run signoff/ruddertune.toml, whole
```

`make trim CORNER=slow_hot` trims at another corner of signoff/ruddertune.limits.toml.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input from the off-chip Lg, DC-blocked inside |
| OUT | output | buffer output into the mixer's 150 fF, DC level 0.37 to 0.65 V over the corners |
| IREF | input | 100 uA reference current into the pin |
| T0, T1, T2 | input | tank code, T0 the LSB; a high bit takes its capacitors out, so the peak rises with the code |
| B0 to B3 | input | bias code, B0 the LSB; M1 carries 30 IREF (16 + B) / 16, 3.0 mA at code 0 |
| VDD | supply | 1.08 to 1.32 V, shared with baseband logic |
| GND | ground | |

The nominal codes, used when no trim has run, are T = 4 and B = 0.

## Benches

The bench board (benches/board.spice) gives the 50 ohm source as an ngspice port, Lg with Q = 30, a 50 fF RF pad, the supply through 1 nH and 0.5 ohm, IREF, the 150 fF mixer load and every trim pin through 1 kohm from vdd or ground. Each deck includes it and the top level, and takes `.param tank_code` and `bias_code`.

| Bench | Prints |
|---|---|
| ac | gain_db at 2.45 GHz, fpeak_mhz, buffer_gain_db, OUT's DC level and the supply current |
| tran | gain_db of a 2.45 GHz tone from the operating point, the gate bias it started from, idle power |
| startup | settle_us: a 100 ns supply and IREF ramp to the gate bias within 1 % |
| noise, sparam, supply, stability, power | nf_db, s11_db and s21_db, rejection_db, mu_min, power_mw |
| trim | the chosen codes and every figure after trim, also at bias codes 0 and 15 |
| bias, bank | the DAC over all 16 codes, and the tank's peak at all 8 codes with an estimated load |

One bench at one corner:

```
make sim BENCH=ac CORNER=slow_hot
```

That runs `signoff sim signoff/ruddertune.toml ac --corner slow_hot` with the venv on the path, and leaves the deck, the log and the raw files under build/signoff/. `make bias-sweep` records S11 and NF over all 16 bias codes at slow_hot and fast_cold in doc/records/bias_sweep.txt, and `make plots` redraws the two plots below.

The two plots below were made by `make plots` from the typical trim run on the schematics: the voltage gain at each tank code with bias code 0, and S11 over the band at the chosen codes and at bias code 15.

![Voltage gain against frequency at each tank code, typical corner](doc/gain_tank_codes.png)

![S11 from 2.40 to 2.50 GHz at the typical corner](doc/input_match.png)

## Open items

signoff/pending lists what is not built yet: the Verilog-A model and its agreement row, the layout of the three drawn blocks and of the core, the script that measures LU.b and the wide-line spacing, the three planted faults and the crossings run. doc/design_review.rst holds the review of the plan and doc/failures.rst the design failures met so far.
