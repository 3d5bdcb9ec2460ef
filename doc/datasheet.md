# ruddertune datasheet

ruddertune is a trimmed 2.45 GHz low-noise amplifier hard macro in IHP SG13G2 for the Bluetooth receiver of a single-chip radio. It amplifies the antenna signal by about 27 dB into the mixer's gates with a noise figure near 1 dB, and it is trimmed once per die by two sets of pins: a 3-bit tank code that centres the load's resonance on 2.45 GHz, and a 4-bit bias code that sets the input stage's current. The macro runs from the 1.2 V domain it shares with baseband logic and holds no logic of its own.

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

The input stage is a cascode (M1, M2) with inductive source degeneration, so the real part of the input comes from the stage itself and not from a noisy resistor. Lg, Ls and the gate capacitance resonate at 2.45 GHz. The DC block Cb is split into five 1 pF plates. M1's bias comes from a two-finger replica through R_iso, and the replica's current is the 100 uA reference mirrored by a DAC of 4/4 um units, so M1 carries about 30 IREF (16 + B) / 16. The load is the 3 nH coil with a fixed 0.70 pF plate and seven switched 80 fF units in binary weights. A source follower drives the mixer's 150 fF, and an rsil and cmim filter feeds the cascode gate and the bias from the supply.

The core (input stage with Cb, the bias with its DAC, the bank) is drawn by layout/core.py and extracted. The buffer, the supply filter and the tank decoupling are schematics with estimated wire loads, and Ls and the load coil are lumped models with a Q of 10 in the macro's netlist.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input from the off-chip Lg, DC-blocked inside |
| OUT | output | buffer output into the mixer's 150 fF, DC level 0.37 to 0.65 V over the corners |
| IREF | input | 100 uA reference current into the pin, which sits near 0.39 V |
| T0, T1, T2 | input | tank code, T0 the LSB; a high bit takes its capacitors out, so the peak rises with the code |
| B0 to B3 | input | bias code, B0 the LSB; M1 carries 3.28 mA at code 0 at the typical corner, and 2.63 to 3.73 mA over the corners |
| VDD | supply | 1.08 to 1.32 V |
| GND | ground | |

OUT's DC level comes from the ac deck at the nominal codes in the `make plots` run named below, IREF's voltage from the trim bench's input bench in that run, and M1's current from the bias bench in the CI run of commit 93c3aaf, all on the extracted core. The nominal codes, for a die that has not been trimmed, are T = 4 and B = 0. Trim pins are static levels; the benches drive them from VDD or ground through 1 kohm.

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 7.5 nH, Q of 30 or better at 2.45 GHz | in series from the 50 ohm antenna port to RFIN |
| RF pad | about 50 fF | the benches put it on RFIN |
| Ls | 1.2 nH, Q = 10 | in the macro's netlist as a lumped model, with 3.4 pH of the core's source strap |
| Load coil | 3 nH, Q = 10, 30 fF winding capacitance | in the macro's netlist as a lumped model, from the tank to VDD |
| IREF | 100 uA | from the chip's reference |
| Supply | 1.08 to 1.32 V | the benches feed it through 1 nH and 0.5 ohm; the macro holds 57 pF of decoupling |
| Mixer load on OUT | 150 fF | |

## Electrical characteristics

Every figure after trim comes from the trim bench of `make plots` at commit 9d4d41c (build/plots/corners), and the CI run of commit 93c3aaf gave the same values for every row it holds. The trim bench chose the codes on the model at 1.2 V and 27 C on each corner's process and measured the transistors at those codes at the corner's own supply and temperature. The transistor figures run on lna_core as Magic extracted it from the drawn GDS (capacitance only), with the buffer, the filter and the decoupling as schematics. The corners are typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C, bcs). Minimum and maximum are taken over the four corners.

| Parameter | Limit | Min | Typical | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage gain at 2.45 GHz | at least 15 | 26.23 | 26.91 | 27.75 | dB | extracted core |
| Voltage gain of a 2.45 GHz tone in transient | at least 15 | 26.22 | 26.90 | 27.75 | dB | extracted core |
| Noise figure at 2.45 GHz | at most 3.5 | 0.87 | 1.09 | 1.37 | dB | extracted core |
| Worst S11, 2.40 to 2.50 GHz | at most -8 | -18.4 | -18.4 | -16.5 | dB | extracted core |
| Peak-gain frequency from 2.45 GHz | at most 50 | 4.4 | 13.9 | 13.9 | MHz | extracted core |
| Supply rejection at 2.45 GHz | at least 20 | 48.4 | 49.0 | 49.4 | dB | extracted core |
| Least stability factor mu, 0.1 to 10 GHz | above 1 | 2.45 | 2.50 | 2.50 | | extracted core |
| Supply power | at most 11 at typical | 5.59 | 7.43 | 9.22 | mW | extracted core |
| Voltage gain at bias code 15 | at least 15 | 27.83 | 28.57 | 29.24 | dB | extracted core |
| Noise figure at bias code 15 | at most 3.5 | 0.70 | 0.87 | 1.11 | dB | extracted core |
| Worst S11 at bias code 15 | at most -8 | -18.4 | -18.4 | -18.0 | dB | extracted core |
| Model against transistors, gain at 2.45 GHz | at most 1 | 0.001 | 0.001 | 0.006 | dB | model and extracted core |
| Model against transistors, peak frequency | at most 10 | 1.3 | 2.0 | 2.2 | MHz | model and extracted core |
| Model against transistors, gain at bias code 15 | at most 1 | 0.001 | 0.005 | 0.015 | dB | model and extracted core |

The specification states supply power at the typical corner only; the other corners are shown for the supply's budget. Over ten fixed-seed mismatch samples at the typical corner the gain after trim stays between 26.74 and 27.07 dB (CI run of commit 93c3aaf). The DAC's linearity and the start-up time are held by rows of their own, and the README's results table gives them from that run.

## Tuning range and trim

| Corner | Untrimmed peak, T = 4 (MHz) | Codes chosen (T, B) | Peak after trim (MHz) |
|---|---|---|---|
| typical | 2477.9 | 3, 0 | 2436.1 |
| slow_hot | 2394.7 | 5, 0 | 2439.3 |
| slow_cold | 2400.2 | 5, 0 | 2445.6 |
| fast_cold | 2572.8 | 1, 0 | 2455.0 |

The untrimmed spread is 178 MHz, and the trim brings every corner within 14 MHz of 2.45 GHz. A tank step is about 35 to 50 MHz at the typical corner (the model's tank scan below), so half a step bounds the error after trim.

![Peak-gain frequency at the nominal codes and after trim at each corner](fpeak_corners.png)

![Voltage gain against frequency at each tank code, bias code 0, typical corner](gain_tank_codes.png)

The trim runs once per die, at 1.2 V and room temperature, and the codes are then held over supply and temperature. The procedure is `python/ruddertune/trim.py`, and it evaluates only the Verilog-A model:

1. At bias code 0, scan the eight tank codes and keep the one whose peak-gain frequency lies nearest 2.45 GHz. The gain at 2.45 GHz alone is too flat between neighbouring codes to place the peak.
2. At that tank code, keep the lowest bias code whose gain at 2.45 GHz reaches 16 dB (the specification's 15 dB plus 1 dB). If none does, keep code 15 and say so.
3. If the bias code moved, scan the tank again at it, since the bias current pulls the peak by a few MHz.
4. Report when code 0 or 7 wins, because the tank is then at the edge of its range.

A worked example, the typical corner (trim bench of the same run). The model's tank scan at B = 0 gave peaks of 2326.8, 2362.1, 2399.1, 2438.1, 2479.7, 2523.5, 2570.0 and 2619.8 MHz for codes 0 to 7. Code 3 lies 11.9 MHz from 2.45 GHz and code 4 lies 29.7 MHz away, so T = 3 wins, although code 4 has slightly more gain at 2.45 GHz (27.00 against 26.91 dB). The model's gain at T = 3 is 26.91 dB at B = 0, above 16 dB, so B = 0 and no rescan is needed. On the transistors at T = 3, B = 0 the peak lies at 2436.1 MHz and the gain at 2.45 GHz is 26.91 dB.

The bias trim does not act at present: code 0 already has about 10 dB of margin at every corner, so the procedure always keeps it. Every bias code still meets S11 and NF (the rows at code 15 above, and `make bias-sweep`).

## Input match and noise

![S11 from 2.40 to 2.50 GHz at the chosen codes and at bias code 15, typical corner](input_match.png)

![Noise figure at 2.45 GHz against the bias code, tank code 4, typical corner](nf_bias_codes.png)

The S11 curves come from the trim bench's sparam runs in the same `make plots` run, and the NF curve from the noise deck at every bias code there (build/plots/bias_codes), both on the extracted core.

Every noise figure here uses the kit's ordinary PSP model for M1 and M2 (rfmode = 0), which includes induced gate noise but gives M1 only about 0.4 ohm of gate resistance. The drawn gate feed adds 0.83 ohm (layout/core.py) and the poly along each finger about 1.2 ohm, which capacitance-only extraction leaves out; about 2 ohm in series costs roughly 0.1 dB. The kit's RF parameter set (rfmode = 1) adds a fixed 40 ohm a device that does not scale with M1's 60 strapped fingers, and gives 3.45 dB at typical and 4.00 dB at slow_hot on the schematics (`make noise-rf`, doc/records/noise_rfmode.txt). We take the ordinary model's NF plus 0.1 dB as the better estimate.

## Model

model/ruddertune.va is a small-signal Verilog-A model of the macro with the pins RFIN, OUT, IREF, VDD and GND. It is compiled by OpenVAF in the build (`make model`, generic CPU) and is continuous-time only. The tank and bias codes are integer instance parameters with ranges 0 to 7 and 0 to 15, so a search changes them in one ngspice session, and a code out of range stops the simulation. With i the current into RFIN and k = (16 + B) / 16:

| Part | Equations |
|---|---|
| Input loop | v(RFIN) = i (R_in + j w l_in + 1 / (j w C_in)) + (k_r + j w tau_k) v(tank) |
| Stage | current drawn from the tank = (gm + j w tau_gm) i / (j w C_in) |
| Bias code | R_in, C_in, k_r, tau_k, gm, tau_gm and the supply current each go as X(0) k^p |
| Tank | load coil (l_load in series with r_load, cw_load across) in parallel with C(T) and G(T) |
| Tank code | C(T) = c_t0 + T0 c_t1 + T1 c_t2 + T2 c_t4 (and G alike), plus c_bias B / 15 |
| Buffer | v(OUT) = a_buf v(tank) |
| Noise | Ls's loss r_ls, the load coil's r_load and G(T) at 4kT; M1's channel 4kT gamma gm; the filter node 4kT r_vddf pulling the tank by g_vddf |
| Pins | VDD draws the macro's supply current; IREF is r_iref to ground |

The feedback term k v(tank) carries what M1's Cgd does through the cascode node: the input's impedance follows the tank's resonance (doc/failures.rst, "Model's input loop with a negative inductance").

The parameters come from three block benches on the extracted core, each instantiating lna_core whole with its coils, decoupling, loads and the board's source (benches/surroundings.spice), and reading the core's pins at 2.45 GHz. The input bench (benches/fit_input.sp) runs bias codes 0, 8 and 15 and the tank bench (benches/fit_tank.sp) the eight tank codes, each code driven once from the RF port and once with 1 A into the tank. These two states give the tank's open-loop impedance, the stage's gain, the loop and the feedback exactly at 2.45 GHz. The buffer bench (benches/fit_buffer.sp) gives a_buf. The equations are written out at the head of python/ruddertune/fit.py, and tests/test_fit.py checks each on a synthetic network with a known answer. Code 8 is kept out of the fit and shows how well the power law holds between the ends: within 3 % for every part at every corner.

Because a die is trimmed at 1.2 V and 27 C but used over the whole range, the trim bench fits two cards at each corner: one at the trim's conditions, on which the procedure chooses, and one at the corner's own supply and temperature, against which the rows compare the model with the transistors. Both are written into the trim's run folder as card_trim.spice and card_corner.spice. Typical card values (corner card, typical corner, from the `make plots` run above): R_in 49.0 ohm, C_in 0.384 pF, gm 21.6 mS, k_r 0.0168, gamma 0.42, c_t0 1.485 pF with each unit bit taking out about 48 fF, a_buf 0.753, supply current 6.20 mA, r_iref 3.93 kohm.

![Voltage gain after trim at each corner, transistors and model](model_against_transistors.png)

| Corner | Gain, model / transistors (dB) | Peak, model / transistors (MHz) | Gain at B = 15 (dB) | NF, model / transistors (dB) |
|---|---|---|---|---|
| typical | 26.91 / 26.91 | 2438.1 / 2436.1 | 28.58 / 28.57 | 1.03 / 1.09 |
| slow_hot | 26.23 / 26.23 | 2440.7 / 2439.3 | 27.81 / 27.83 | 1.31 / 1.37 |
| slow_cold | 27.09 / 27.10 | 2446.9 / 2445.6 | 28.67 / 28.67 | 0.90 / 0.95 |
| fast_cold | 27.76 / 27.75 | 2457.2 / 2455.0 | 29.25 / 29.24 | 0.82 / 0.87 |

The model's gamma closes the tank's noise budget at bias code 0, so it also holds M2, R_iso, induced gate noise and the filter's path that the model does not name; its NF reads about 0.05 dB below the transistors'. Away from 2.40 to 2.50 GHz the model's input loop keeps a fixed inductance, so the curves part by about 1 dB at 2.0 GHz.

`make trim` runs the fit, the procedure and the confirmation at the typical corner (`CORNER=` chooses another) and prints the codes and the model's and the transistors' figures side by side.

## Layout

![lna_core as drawn by layout/core.py](lna_core_layout.png)

The core is 387 x 121.5 um (47020 um2). Cb's five plates sit at the west end under the RFIN line. M1 and M2 lie in one device row south-east of them, M2 beside M1 on a shared drain band, and the two replica fingers just west of M1 in the same orientation. M1's 60 gate fingers lie between two dummy fingers, strapped in metal with a contact at every finger pair and fed from the Cb side along TopMetal1, and the source strap runs straight down to the src pin. The bias region lies east: the reference, base and trim units in one common-centroid array, each leg point-symmetric about the centre slot and the array ringed by dummy units, and the PMOS mirror units interleaved in a row of their own. The bank lies north, its units mirrored about the tank stub with the weights interleaved, and the fixed plate at the west end of the tank bus.

| Figure from the drawing | Value |
|---|---|
| Gate feed from the Cb plates to M1's fingers | 0.83 ohm (at most 2) |
| Along one gate finger | 1.20 ohm |
| Source strap to the src pin | 15.0 um long, 31.92 um wide, about 3.4 pH, added to the Ls model |
| Largest distance from N+ outside a well to a substrate tie (LU.b, 20 um) | 10.00 um |
