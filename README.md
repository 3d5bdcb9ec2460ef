# ruddertune

ruddertune is a trimmed 2.45 GHz low-noise amplifier hard macro in IHP SG13G2 for the Bluetooth receiver of a single-chip radio. It is a single-ended cascode stage with inductive source degeneration, an LC load tuned by a 3-bit capacitor bank, and a source follower that drives the mixer's gates. A 4-bit current DAC sets the input stage's bias. Both trims are pins, a PD pin switches the macro off between receive slots, and the macro holds no logic. After trim the macro gives 16.3 to 17.7 dB of voltage gain with an NF of 2.0 to 3.0 dB from about 3.2 mW at the typical corner, and its input intercept lies near -4 to -6 dBm, well inside what a Bluetooth LE receiver needs of its LNA.

The trim procedure in `python/ruddertune/trim.py` runs on a Verilog-A model of the macro. It picks the tank code whose gain peak lies nearest 2.45 GHz on a model card fitted at 1.2 V and 27 C, then the lowest bias code whose gain reaches the specification's 15 dB plus 1 dB on a second card fitted at 1.08 V and 85 C, where the die's gain is lowest. It scans the tank again at that bias code, and if the tank code moves, it chooses the bias code again at the new tank code. Codes are chosen once per die and held over supply and temperature. Every row is then measured on the transistors at the model's codes.

Every circuit is hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim. The core, which holds the input and cascode devices with Cb, the bias with its DAC and the cap bank, is drawn by the scripts under layout/ and extracted, and every figure after trim comes from ngspice on the extracted core. The buffer, the supply filter and the tank decoupling are still schematics with estimated wire loads. doc/datasheet.md is the datasheet: block diagram, pins, application circuit, electrical table, trim procedure, model and layout.

```
            off-chip      |                            ruddertune macro
 50R source --- Lg ------ RFIN --rgate--Cb--+-- M1 gate     VDD --+-- load coil 1.2 nH --+-- tank --> M3 follower --> OUT --> mixer 150 fF
             14.7 nH      |                 |                     |    (Q = 10)          |                 |
             (Q = 30)     |      R_iso 90 kohm (rppd)             +-- decap 57 pF        +-- bank T[2:0]   M4 sink (vbn)
 IREF 100 uA -------------------- replica stack + DAC B[3:0]      |                          (to VDD)
 PD ----------------------------- mirrors' switch, holds          +-- rsil 25 ohm, 10 pF -- VDDF --> bias mirrors
                          |       vcas diode --> M2 gate
                          |       M1 source -- Ls 1.5 nH (Q = 10) -- GND
                          |       M1 drain -- M2 cascode -- tank
```

## Blocks

| Block | File | Contents |
|---|---|---|
| Input stage | circuits/lna_amp.spice | Cb in two 1 pF plates, M1 (32 fingers of 4 um) and the M2 cascode (32 fingers of 8 um, its gate on vcas) drawn as 32 stacks on a shared diffusion, with a dummy stack at each end |
| Bias | circuits/lna_bias.spice | 100 uA reference, DAC of 47 separate 4/4 um units, base and trim PMOS mirrors on a rail that the power-down switch cuts, a replica stack of two M1 and two M2 fingers (ratio 16) with a 50 ohm rsil in its source, 90 kohm R_iso in four rppd segments, the vcas diode (0.32/0.13 um) on a wide PMOS feed of its own, the vbn diode, three power-down holds, each node decoupled by cmim |
| Tuning bank | circuits/lna_bank.spice | 2.0 pF fixed plate and seven 0.23 pF switched units (weights 1, 2, 4), PMOS switches on the tank supply node |
| Buffer | circuits/lna_buffer.spice | M3 follower (12 fingers of 4 um) with a power-down switch in its drain, M4 sink at 1.2 mA (L = 1 um) |
| Supply filter | circuits/lna_filter.spice | 25 ohm rsil and 10 pF cmim feeding the bias mirrors |
| Tank decoupling | circuits/lna_decap.spice | 57 pF in twelve cmim plates |
| Core | circuits/lna_core.spice | the input stage, the bias and the bank with the wiring between them; drawn by layout/core.py with layout/amp.py, bias.py and bank.py |
| Top level | circuits/ruddertune.spice | the core, M1's drawn gate resistance in series with RFIN, the buffer, the filter, the decoupling, the lumped coils of circuits/coils.spice and estimated wire loads outside the core |
| Model | model/ruddertune.va | Verilog-A model of the macro with both codes as instance parameters and a third-order stage term, compiled by OpenVAF in the build; python/ruddertune/fit.py fits its card from benches/fit_*.sp and benches/compression.sp |

M1 draws 16 times the replica's current, 3.125 (16 + B) uA, so 0.8 mA at bias code 0 and 1.55 mA at code 15. The nominal codes, for a die that has not been trimmed, are T = 4 and B = 15.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input from the off-chip Lg, DC-blocked inside |
| OUT | output | buffer output into the mixer's 150 fF |
| IREF | input | 100 uA reference current into the pin, kept flowing in power-down |
| T0, T1, T2 | input | tank code, T0 the LSB |
| B0 to B3 | input | bias code, B0 the LSB |
| PD | input | power-down, high = off: the bias mirrors and the follower's drain are cut, M1's gate, vcas and vbn are held at ground, and OUT is left undriven and settles on leakage, at most 0.21 V at the sign-off corners and higher at slow MOS, 1.32 V and -20 C (0.23 V, `make crossings`) |
| VDD | supply | 1.08 to 1.32 V |
| GND | ground | |

The trim procedure refuses to run with PD high. After PD falls the gate bias settles to 1 % within about 1.1 us.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 8cd9f5b with an empty HOME, which ran `make check` (pytest with 300 tests, `make rules`, and `signoff run` on signoff/lna_core.toml and on signoff/ruddertune.toml) in 8 min 19 s on 8 cores. Both configurations ended in SIGNOFF PASS. The Source column says where each figure comes from: "extracted core" means lna_core as Magic extracted it from the GDS that the layout scripts drew (capacitance only), with the buffer, the supply filter and the decoupling still schematics around it; signoff's own table calls such a mixed run "on the schematic", but each bench's cells file holds the extracted lna_core. Rows after trim come from the trim bench, which chose the tank code on the model card fitted at 1.2 V and 27 C and the bias code on the card fitted at 1.08 V and 85 C, each on the corner's process, and then measured the transistors at those codes at the corner's own supply and temperature. The model rows compare the card fitted at the corner's own supply and temperature with the transistors at the same codes.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| Tank and bias codes chosen | bias code 1 to 14 (project) | 3, 3 | 5, 2 | 5, 2 | 1, 2 | model |
| Voltage gain at 2.45 GHz (dB) | at least 15 | 17.14 | 16.29 | 17.23 | 17.69 | extracted core |
| Voltage gain of a 2.45 GHz tone in transient (dB) | at least 15 | 17.12 | 16.27 | 17.21 | 17.68 | extracted core |
| Voltage gain over 10 mismatch samples (dB) | at least 15 | 16.67 to 17.21 | | | | extracted core |
| Noise figure at 2.45 GHz (dB) | at most 3.5, stretch 2.5 | 2.37 | 2.95 | 2.07 | 1.99 | extracted core |
| Worst S11, 2.40 to 2.50 GHz (dB) | at most -8, stretch -10 | -14.0 | -12.5 | -14.7 | -15.4 | extracted core |
| Peak-gain frequency from 2.45 GHz (MHz) | at most 50 | 18.7 | 23.5 | 22.0 | 8.7 | extracted core |
| Supply rejection at 2.45 GHz (dB) | at least 20 | 40.5 | 40.7 | 41.5 | 39.1 | extracted core |
| Least mu, 0.1 to 10 GHz | above 1 | 2.06 | 1.91 | 2.03 | 2.21 | extracted core |
| Supply power (mW) | at most 11 at typical; project row 3.5 | 3.17 | 2.62 | 2.55 | 3.64 | extracted core |
| Input IIP3 of the fitted cubic (dBm) | at least -20 (project) | -4.1 | -6.1 | -6.3 | -3.8 | model |
| Input P1dB (dBm) | stretch -30 (project) | -13.8 | -15.7 | -15.9 | -13.4 | model |
| Model against transistors, gain at 2.45 GHz (dB) | at most 1 | 0.093 | 0.097 | 0.076 | 0.058 | model and extracted core |
| Peak-gain frequency untrimmed, T = 4, B = 15 (MHz) | reported | 2472 | 2376 | 2378 | 2582 | extracted core |
| Untrimmed transient gain, T = 4, B = 15 (dB) | at least 15 | 19.09 |  |  |  | extracted core |

The noise figures use the kit's ordinary MOS model (rfmode = 0), with M1's drawn gate resistance (3.16 ohm, printed by the layout bench) in series with RFIN. At slow_hot the trim bench splits F - 1 as 0.198 from the tank, 0.186 from Lg, 0.138 from M1, 0.134 from the follower, 0.109 from the cascode, 0.081 from the sink and under 0.05 from each other block. The cascode's share was 0.159 when its node carried 44.9 fF of wiring. The rfmode = 1 record (doc/records/noise_rfmode.txt) and the bias sweep (doc/records/bias_sweep.txt) were made before the headroom redesign and have not been run again.

The project's own rows hold the headroom, power-down, every bias code, the DAC, the core on its own and the drawing:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| M1's Vds - Vdsat at bias code 15 (mV) | at least 100 | 120 | 126 | 116 | 117 | extracted core |
| Smallest Vds - Vdsat of a bias device, codes 0 and 15 (mV) | at least 50 | 80 | 72 | 97 | 78 | extracted core |
| Off current, PD high (uA) | at most 1 | 0.021 | 0.023 | 0.002 | 0.054 | extracted core |
| Wake-up from PD falling, gate within 1 % (us) | at most 2 | 0.93 | 1.12 | 1.10 | 0.76 | extracted core |
| DAC error over the 16 codes, bias bench (%) | at most 3 | 0.85 | 0.46 | 0.59 | 1.26 | extracted core |
| DAC error over 10 mismatch samples, worst (%) | at most 3 | 1.74 | | | | extracted core |
| Smallest DAC step, share of one ideal step (%) | at least 50 | 95.3 | 95.9 | 95.4 | 94.6 | extracted core |
| Smallest DAC step over 10 mismatch samples (%) | at least 50 | 91.0 | | | | extracted core |
| Hot card's gain at the codes handed over, 1.08 V, 85 C (dB) | at least 16 | 16.12 | 16.19 | 16.19 | 16.17 | model |
| Hot card's gain at the codes handed over, 10 mismatch samples (dB) | at least 16 | 16.01 to 16.19 | | | | model |
| Voltage gain at bias code 0 (dB) | reported | 16.42 | 15.75 | 16.74 | 17.22 | extracted core |
| Noise figure at bias code 0 (dB) | at most 3.5 | 2.57 | 3.13 | 2.19 | 2.09 | extracted core |
| Worst S11 at bias code 0 (dB) | at most -8 | -13.5 | -12.2 | -14.5 | -15.1 | extracted core |
| Least mu at bias code 0 | above 1 | 2.06 | 1.91 | 2.03 | 2.21 | extracted core |
| Voltage gain at bias code 15 (dB) | at least 15 | 18.80 | 18.28 | 19.10 | 19.48 | extracted core |
| Noise figure at bias code 15 (dB) | at most 3.5 | 1.98 | 2.38 | 1.68 | 1.64 | extracted core |
| Worst S11 at bias code 15 (dB) | at most -8 | -14.1 | -13.2 | -14.0 | -15.2 | extracted core |
| Least mu at bias code 15 | above 1 | 2.06 | 1.90 | 2.03 | 2.21 | extracted core |
| Move of OUT's bias and supply current with port 2 on (%) | at most 1 | 0.0 | 0.0 | 0.0 | 0.0 | extracted core |
| Model against transistors, peak-gain frequency (MHz) | at most 10 | 1.0 | 0.8 | 0.4 | 0.7 | model and extracted core |
| Model against transistors, gain at bias code 15 (dB) | at most 1 | 0.008 | 0.020 | 0.019 | 0.002 | model and extracted core |
| Gate bias settled to 1 % after a supply ramp (us) | at most 2 | 1.00 | 1.20 | 1.18 | 0.83 | extracted core |
| Core's voltage gain at 2.45 GHz, nominal codes, core bench (dB) | at least 15 | 19.09 | 16.94 | 17.80 | 17.21 | extracted core |
| M1's gate feed (ohm) | at most 2 | 0.92 | | | | the drawing, layout/core.py |
| Cascode node's width per mA of M1's largest current (um/mA) | at least 1 | 64.0 | | | | the drawing, layout/core.py |
| Cascode node's extracted wiring (fF) | at most 25 | 0.30 | | | | the drawing, layout/core.py |

The two hot card rows come from a run of `.ci/run` on a clean clone of commit 7446286, which kept every corner's codes.

In signoff/lna_core.toml the kit's DRC, LVS and extraction pass on the core, the core's area is 61120 um2, and the layout fault (the tank riser drawn 5 um short) is caught by LVS. In signoff/ruddertune.toml every row, locked and project, is met, and all three faults are caught: the buffer's ports swapped at the top level, the sink typed ten times wide, and the vbn feed strapped to vddf instead of the switched rail, which only the off-current row sees. The margin bench names the replica's cascode at bias code 0 as the smallest bias margin at three corners, and the replica's M1 slice at code 15 at slow_cold. With PD high OUT sits between 4 mV and 0.21 V at the sign-off corners, undriven, and the gate and vcas are held within a few uV of ground.

`make rules` in the same run measured on the GDS: the largest distance from N+ outside a well to a substrate tie 16.00 um (LU.b, 20 um), and the smallest space beside a wide line 0.25 um on Metal1, 0.35 um on Metal2, 0.40 um on Metal3 and 0.48 um on Metal4 and Metal5; beside lines wider than 10 um, 1.00 um on Metal5. No Metal1, Metal2 or Metal4 line is wider than 10 um and no TopMetal2 line wider than 5 um, so those figures read the script's bound.

Records outside CI:

- `make crossings` on commit 8cd9f5b's circuits with the trim procedure of commit 7446286 (doc/records/crossings.txt): every row holds at the four crossings, among them M1's margin (104.9 mV at least), the DAC (0.91 % nominal, 2.11 % worst over 40 samples), NF at bias code 0 (3.26 dB at most), the hot card's gain at the codes handed over (16.04 dB at least, 16.01 dB over 40 samples) and the off current (0.50 uA at fast MOS, 85 C, 1.08 V, and 0.62 uA at fast MOS, 85 C, 1.32 V), except the bias margin at fast MOS, 85 C, 1.08 V (see Open items). power_floor, which holds at typical alone, reads 3.56 mW at fast MOS, 1.32 V and -20 C. With PD high the undriven OUT sits at 0.23 V at slow MOS, 1.32 V and -20 C.
- `make swing` on the same circuits (doc/records/swing.txt): the transistors' input P1dB is -13.9 to -16.0 dBm at the trim's codes, and M2 keeps 263 to 433 mV of Vds - Vdsat at the tank's trough there. M1 is 89 to 159 mV into triode at that level, because the cascode node dips about 0.15 V at the current peaks, so the input stage still compresses first.
- The transistors' two-tone IIP3 (`make linearity`, doc/records/linearity.txt) dates from commit ec1e7a3, before the headroom redesign, and has not been run again.

## Set-up

The project needs ngspice 45, OpenVAF with GNU `ld` (Debian's binutils) for the model, Python 3.11 with `venv`, GNU make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, a Python with KLayout's `klayout` module named by `$PYTHON_EXE` (it runs the layout scripts with the kit's PCells), and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list below. The Makefile builds a venv under `build/` with the pinned numpy, scikit-rf, matplotlib and pytest from PyPI.

Two commands set up and run everything on a fresh clone:

```
make trim     # compiles the model, draws and extracts the core, then the trim at the typical corner: the codes, the card that chose each, and the model's and the transistors' figures side by side
make check    # draws the core, pytest, make rules, then signoff run on every configuration in signoff/, whole
```

`make trim CORNER=slow_hot` trims at another corner of signoff/ruddertune.limits.toml. `.ci/run` checks the tools and the kit, then runs `make check` and prints the pending list.

## Layout

layout/core.py draws lna_core from the kit's SG13_dev PCells into build/layout/lna_core.gds (`make layout`). Each block's region is drawn by a file of its own (layout/amp.py, bias.py and bank.py, with shared helpers in layout/draw.py), and core.py places the regions, wires them and prints the figures of the drawing. The GDS is never committed; doc/lna_core_layout.png is drawn from it by layout/picture.py (`make layout-png`). layout/rules.py (`make rules`) measures LU.b and the wide-line spaces on the GDS as figures of record, while the kit's DRC, LVS and extraction inside `signoff run signoff/lna_core.toml` stay the gate. The datasheet describes the floorplan.

## Benches

The bench board (benches/board.spice) gives the 50 ohm source as an ngspice port, Lg with Q = 30, a 50 fF RF pad, the supply through 1 nH and 0.5 ohm, IREF, the 150 fF mixer load and every trim pin through 1 kohm from vdd or ground. Each deck includes it and the top level, and takes `.param tank_code` and `bias_code`.

| Bench | Prints |
|---|---|
| ac | gain_db at 2.45 GHz, fpeak_mhz, buffer_gain_db, OUT's DC level and the supply current |
| tran | gain_db of a 2.45 GHz tone from the operating point, the gate bias it started from, idle power |
| startup | settle_us: a 100 ns supply and IREF ramp to the gate bias within 1 % |
| margin | M1's, M2's and every bias device's Vds - Vdsat from PSP's own vds and vdss at the end of a 2 ns transient at bias codes 0 and 15, the smallest bias margin with its device |
| offstate | the supply lead's current with PD high and IREF driven, and the held vbn and OUT |
| wakeup | wake_us: PD falling to the gate bias within 1 % of its final value, and the held gate and vcas before it |
| noise, sparam, supply, stability, power | nf_db, s11_db and s21_db, rejection_db, mu_min, power_mw |
| noise_parts | every device's noise at OUT, which the trim bench groups into each block's share of F - 1 (nf_part_*) |
| compression | the gain of one 2.45 GHz tone at -30 and -18 dBm, from which the trim bench fits the model's gm3 |
| trim | fits the model's cards, chooses the codes on them and prints the hot card's gain at those codes, then prints every figure after trim on the transistors (also at bias codes 0 and 15), the model's figures at the same codes, its errors, IIP3 and P1dB on the model and NF's contributions |
| fit_input, fit_tank, fit_buffer | run by the trim bench: the input stage at bias codes 0, 8 and 15, the tank at every tank code and the buffer, read at the core's pins with lna_core whole and its real neighbours (benches/surroundings.spice) |
| bias, bank | M1's current over all 16 bias codes and the DAC error, and the tank's peak at all 8 codes, both on benches/surroundings.spice |
| core (signoff/lna_core.toml) | voltage gain at 2.45 GHz at the nominal codes, the core extracted and the other blocks as its loads |
| layout, rules (signoff/lna_core.toml) | the gate feed, the gate and cascode nets' extracted wiring, the cascode node's width and the source strap from the drawing; the LU.b tie distance and the wide-line spaces from the GDS |
| two_tone (benches/linearity.toml) | the transistors' IIP3 from tones at 2.44 and 2.46 GHz at -45 and -35 dBm, the third-order slope and the gate's DC drift |
| swing (benches/swing.toml) | one 2.45 GHz tone from -26 to -10 dBm: the transistors' P1dB and M2's and M1's smallest Vds - Vdsat at it |
| m1_gate | M1 alone at the typical corner: the real part of its gate impedance at 2.45 GHz with the ordinary and the RF model |

One bench at one corner:

```
make sim BENCH=ac CORNER=slow_hot
```

That runs `signoff sim signoff/ruddertune.toml ac --corner slow_hot` with the venv on the path, on the extracted core, and leaves the deck, the log and the raw files under build/signoff/. Once `make venv model layout` has run, `signoff sim` works as well on its own; `--schematic` runs the schematics instead. Records made by other targets:

| Target | Record |
|---|---|
| `make bias-sweep` | S11 and NF over all 16 bias codes at slow_hot and fast_cold, doc/records/bias_sweep.txt (lna_core extracted) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges that the sign-off corners leave out, failures too, and the offstate bench at the leakage crossing and at slow MOS, 1.32 V and -20 C, doc/records/crossings.txt (lna_core extracted) |
| `make linearity` | the transistors' two-tone IIP3 at the trim's codes at the four corners beside the model's IIP3 and P1dB, failures too, doc/records/linearity.txt (lna_core extracted; about 15 minutes) |
| `make swing` | M2's and M1's smallest Vds - Vdsat and the tank's lowest voltage at the transistors' input P1dB, from one 2.45 GHz tone at -26 to -10 dBm at the trim's codes at the four corners, failures too, doc/records/swing.txt (lna_core extracted) |
| `make noise-rf` | NF with the kit's RF MOS model (rfmode = 1) on M1 and M2 beside the ordinary model, and M1's gate resistance, doc/records/noise_rfmode.txt (schematics) |
| `make plots` | the datasheet's plots under doc/, from runs of the ac, noise and trim benches under build/plots and the runs of `make linearity` (lna_core extracted) |

## Open items

signoff/pending lists what is not met or not built, and `.ci/run` prints it after every run:

- crossings_bias_margin: at fast MOS, 85 C and 1.08 V the replica's cascode reads -34 mV of Vds - Vdsat at bias code 0, against the 50 mV that every bias device keeps at the sign-off corners. Its drain sits on M1's gate voltage, only 0.46 V there, while its source follows M1's drain so that the DAC tracks. A separate, lower gate for the replica's cascode would clear it at some cost in the DAC's tracking (doc/failures.rst).
- linearity_typical: at typical the transistors' two-tone reading fails its slope check (2.46 dB per dB), so IIP3 stands at three corners only (doc/records/linearity.txt, from before the headroom redesign). The deck at the tighter tolerance that the review asks for is not built yet.
- rules_bench, a tool item: signoff takes a command bench's figures only from a bench that reads $SIGNOFF_NETLIST, so the LU.b and wide-line stretch rows of signoff/lna_core.toml print as not measured there; `make rules`, inside `make check`, runs layout/rules.py and prints them.
- follower_width_fault, a listed miss: the follower typed ten times wide (tests/faults/follower_width.patch) is no longer caught, because the larger tank's bank still reaches 2.45 GHz with it. The circuit fault that moves the model is now the sink typed ten times wide (tests/faults/sink_width.patch).

doc/design_review.rst holds every review of the plan and of the landed designs, each case with the test or run that covers it, and doc/failures.rst the design failures met so far.
