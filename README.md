# ruddertune

ruddertune is a trimmed 2.45 GHz low-noise amplifier hard macro in IHP SG13G2 for the Bluetooth receiver of a single-chip radio. It is a single-ended cascode stage with inductive source degeneration, an LC load tuned by a 3-bit capacitor bank, and a source follower that drives the mixer's gates. A 4-bit current DAC sets the input stage's bias. Both trims are pins, and the macro holds no logic. The trim procedure in `python/ruddertune/trim.py` picks the tank code whose gain peak lies nearest 2.45 GHz, then the lowest bias code with 1 dB of gain over the specification's 15 dB. Codes are chosen once per die at 1.2 V and 27 C and held over supply and temperature.

Every circuit is hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim. The core, which holds the input and cascode devices with Cb, the bias mirror with its DAC and the cap bank, is drawn by layout/core.py and extracted, and every figure after trim comes from ngspice on the extracted core. The buffer, the supply filter and the tank decoupling are still schematics with estimated wire loads. This page serves as the datasheet until the Verilog-A model and the datasheet of its own come.

## Block diagram

```
                 off-chip |                       ruddertune
 50 ohm --- Lg 7.5 nH ----- RFIN --Cb 5 pF--+-- M1 gate     VDD --+-- load coil 3 nH --+-- tank --> M3 follower --> OUT --> mixer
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
| Tuning bank | circuits/lna_bank.spice | 0.70 pF fixed plate and seven 80 fF switched units (weights 1, 2, 4), PMOS switches on the tank supply node |
| Buffer | circuits/lna_buffer.spice | M3 follower (24 fingers of 4 um), M4 sink at 2.5 mA |
| Supply filter | circuits/lna_filter.spice | 200 ohm rsil and 10 pF cmim feeding the bias and the cascode gate |
| Tank decoupling | circuits/lna_decap.spice | 57 pF in twelve cmim plates |
| Core | circuits/lna_core.spice | the input stage, the bias and the bank with the wiring between them; drawn by layout/core.py |
| Top level | circuits/ruddertune.spice | the core, the buffer, the filter, the decoupling, the lumped coils of circuits/coils.spice and estimated wire loads outside the core |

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

The project needs ngspice 45, Python 3.11 with `venv`, GNU make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, a Python with KLayout's `klayout` module named by `$PYTHON_EXE` (it runs the layout scripts with the kit's PCells), and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list below. The Makefile builds a venv under `build/` with the pinned numpy, scikit-rf, matplotlib and pytest from PyPI.

Two commands set up and run everything on a fresh clone:

```
make trim     # draws and extracts the core, then the trim at the typical corner: the chosen codes and every figure after trim
make check    # draws the core, pytest, make rules, then signoff run on every configuration in signoff/, whole
```

`make trim CORNER=slow_hot` trims at another corner of signoff/ruddertune.limits.toml. `.ci/run` checks the tools and the kit, then runs `make check` and prints the pending list.

## Layout

layout/core.py draws lna_core from the kit's SG13_dev PCells into build/layout/lna_core.gds (`make layout`), one region function for each block with the placement and wiring written out. The GDS is never committed; doc/lna_core_layout.png is drawn from it by layout/picture.py (`make layout-png`).

![lna_core as drawn by layout/core.py](doc/lna_core_layout.png)

The core is 387 x 121.5 um (47020 um2). Cb's five plates sit at the west end under the RFIN line. M1 and M2 lie in one device row south-east of them, M2 beside M1 on a shared drain band, and the two replica fingers just west of M1 in the same orientation. M1's 60 gate fingers lie between two dummy fingers, strapped in metal with a contact at every finger pair and fed from the Cb side along TopMetal1, and the source strap runs straight down to the src pin. The bias region lies east: the reference, base and trim units in one common-centroid array, each leg point-symmetric about the centre slot and the array ringed by dummy units, the switches and collectors beside it, and the PMOS mirror units interleaved in a row of their own. R_iso and the 3.75 pF rep capacitor sit between the input stage and the array. The bank lies north, its units mirrored about the tank stub with the weights interleaved, and the fixed plate at the west end of the tank bus.

The script prints the figures that capacitance-only extraction leaves out, from the drawing itself:

| Figure | Value | Used for |
|---|---|---|
| Gate feed from the Cb plates to M1's fingers | 0.83 ohm | project row gate_feed, at most 2 ohm |
| Along one gate finger | 1.20 ohm | reported |
| Source strap to the src pin | 15.0 um long, 31.92 um wide | its inductance, about 3.4 pH, is added to the Ls model in circuits/coils.spice |

layout/rules.py (`make rules`) measures two of the kit's rules on the GDS as figures of record: the largest distance from N+ outside a well to a substrate tie (LU.b, 20 um) and the smallest space beside each wide line. The kit's DRC, LVS and extraction inside `signoff run signoff/lna_core.toml` stay the gate.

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
| `make bias-sweep` | S11 and NF over all 16 bias codes at slow_hot and fast_cold, doc/records/bias_sweep.txt (schematics) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges that the sign-off corners leave out, failures too, doc/records/crossings.txt (schematics) |
| `make noise-rf` | NF with the kit's RF MOS model (rfmode = 1) on M1 and M2 beside the ordinary model, and M1's gate resistance, doc/records/noise_rfmode.txt (schematics) |
| `make plots` | the two plots below, from the typical trim on the extracted core |

The two plots below were made by `make plots` from the typical trim run on the extracted core with Lg 7.5 nH (codes 3 and 0): the voltage gain at each tank code with bias code 0, and S11 over the band at the chosen codes and at bias code 15.

![Voltage gain against frequency at each tank code, typical corner](doc/gain_tank_codes.png)

![S11 from 2.40 to 2.50 GHz at the typical corner](doc/input_match.png)

## Open items

signoff/pending lists what is not met or not built, and `.ci/run` prints it after every run:

- the Verilog-A model, the trim running on it, its two project rows and the planted circuit fault that moves a figure of the model; these come with the model;
- crossings_dac: at the fast crossings of `make crossings` the DAC error reaches 10.5 % (fast MOS, 85 C, 1.08 V) and 15.9 % (fast MOS, wcs passives), against the project's 3 %; the sign-off corners meet it. Three recorded attempts at a replica that follows M1's drain did not hold at every corner (doc/failures.rst, DAC error at the fast crossings);
- rules_bench, a tool item: signoff takes a command bench's figures only from a bench that reads $SIGNOFF_NETLIST, so the LU.b and wide-line stretch rows of signoff/lna_core.toml print as not measured there; `make rules`, inside `make check`, runs layout/rules.py and prints them.

doc/design_review.rst holds the reviews of the plan, of the first landing and of the core and model plan, each case with the test or run that covers it, and doc/failures.rst the design failures met so far.
