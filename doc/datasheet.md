# ruddertune datasheet

ruddertune is a trimmed 2.45 GHz low-noise amplifier hard macro in IHP SG13G2 for the Bluetooth receiver of a single-chip radio. It amplifies the antenna signal by 16 to 17.5 dB into the mixer's gates with a noise figure of 2 to 3 dB, from about 3.2 mW, and it is trimmed once per die by two sets of pins: a 3-bit tank code that centres the load's resonance on 2.45 GHz, and a 4-bit bias code that sets the input stage's current so the gain sits just over its floor where the die's gain is lowest. The macro runs from the 1.2 V domain it shares with baseband logic and holds no logic of its own.

## Block diagram

```
                 off-chip |                          ruddertune
 50 ohm --- Lg 14.7 nH ---- RFIN --rgate 3.3 ohm--Cb 2 pF--+-- M1 gate    VDD --+-- load coil 1.2 nH --+-- tank --> M3 follower --> OUT --> mixer
            (Q = 30)      |                                |                    |   (Q = 10)           |               |              (150 fF)
                          |              R_iso 90 kohm (rppd)                   +-- decap 57 pF        +-- bank T[2:0] M4 sink (vbn)
 IREF 100 uA -------------------- replica stack + DAC B[3:0]                    |                        (to VDD)
                          |       vcas diode --> M2 gate                        +-- rsil 25 ohm, 10 pF -- VDDF --> bias mirrors
                          |       M1 source -- Ls 1.5 nH (Q = 10) -- GND
                          |       M1 drain -- M2 cascode -- tank
```

The input stage is a cascode (M1, M2) with inductive source degeneration, so the real part of the input comes from the stage itself and not from a noisy resistor. Lg, Ls and the gate capacitance resonate at 2.45 GHz, and the DC block Cb is two 1 pF plates. M1's bias comes through R_iso from a replica stack, two fingers of M1 under two fingers of M2 at the same current density. The cascode gate (vcas) comes from a short, narrow diode on a wide PMOS feed of its own rather than from the supply, so M1's drain and the replica's drain both sit at vcas less the cascode's Vgs, about 0.3 V up at code 15, and the ratio of 16 holds at every code, corner and supply. M2 is twice M1's width, which lowers its Vgs and leaves M1 at least 116 mV of Vds - Vdsat at code 15. The replica's current is the 100 uA reference mirrored by a DAC of 4/4 um units, so M1 carries 50 uA (16 + B). The load is a 1.2 nH coil with a fixed 2.0 pF plate and seven switched 0.23 pF units in binary weights. A source follower at 1.2 mA drives the mixer's 150 fF, and an rsil and cmim filter feeds the bias mirrors from the supply. With PD high a PMOS switch cuts the mirrors' rail, another cuts the follower's drain, and NMOS switches hold M1's bias, vcas and vbn at ground, while IREF keeps its path through the reference.

The core (input stage with Cb, the bias with its DAC, the bank) is drawn by the scripts under layout/ and extracted. The buffer, the supply filter and the tank decoupling are schematics with estimated wire loads, and Ls and the load coil are lumped models with a Q of 10 in the macro's netlist. M1's gate feed and the poly of its fingers (3.16 ohm, as the layout script prints them) stand in the top level as a resistor in series with RFIN, because capacitance-only extraction sees no resistance.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input from the off-chip Lg, DC-blocked inside |
| OUT | output | buffer output into the mixer's 150 fF |
| IREF | input | 100 uA reference current into the pin |
| T0, T1, T2 | input | tank code, T0 the LSB; a high bit takes its capacitors out, so the peak rises with the code |
| B0 to B3 | input | bias code, B0 the LSB; M1 carries 50 uA (16 + B), 0.8 mA at code 0 and 1.55 mA at code 15 |
| PD | input | power-down, high = off; IREF keeps flowing through the reference, and the off current in the supply lead is at most 1 uA |
| VDD | supply | 1.08 to 1.32 V |
| GND | ground | |

The nominal codes, for a die that has not been trimmed, are T = 4 and B = 15, the DAC's top, so an untrimmed die runs at full current. Trim pins are static levels; the benches drive them from VDD or ground through 1 kohm.

## Application circuit

| Part | Value | Note |
|---|---|---|
| Lg | 14.7 nH, Q of 30 or better at 2.45 GHz | in series from the 50 ohm antenna port to RFIN |
| RF pad | about 50 fF | the benches put it on RFIN |
| Ls | 1.5 nH, Q = 10 | in the macro's netlist as a lumped model, with 4.1 pH of the core's source strap |
| Load coil | 1.2 nH, Q = 10, 30 fF winding capacitance | in the macro's netlist as a lumped model, from the tank to VDD |
| IREF | 100 uA | from the chip's reference |
| Supply | 1.08 to 1.32 V | the benches feed it through 1 nH and 0.5 ohm; the macro holds 57 pF of decoupling |
| Mixer load on OUT | 150 fF | |

## Electrical characteristics

Every figure after trim in this section and in the plots comes from the trim bench of `make plots` at commit ec1e7a3 (build/plots), before the raised cascode gate, the stacked cascode and the power-down pin. `make plots` has not been run on the current design; the README's results come from the sign-off run of commit 8cd9f5b and hold the current figures, the headroom and power-down rows among them. The trim bench chose the codes on the model and measured the transistors at those codes at the corner's own supply and temperature. The transistor figures run on lna_core as Magic extracted it from the drawn GDS (capacitance only), with the buffer, the filter and the decoupling as schematics. The corners are typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C, bcs). Minimum and maximum are taken over the four corners.

| Parameter | Limit | Min | Typical | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage gain at 2.45 GHz | at least 15 | 16.14 | 16.96 | 17.44 | dB | extracted core |
| Voltage gain of a 2.45 GHz tone in transient | at least 15 | 16.13 | 16.96 | 17.43 | dB | extracted core |
| Noise figure at 2.45 GHz | at most 3.5, stretch 2.5 | 2.08 | 2.49 | 3.11 | dB | extracted core |
| Worst S11, 2.40 to 2.50 GHz | at most -8, stretch -10 | -19.0 | -18.1 | -16.4 | dB | extracted core |
| Peak-gain frequency from 2.45 GHz | at most 50 | 7.5 | 20.8 | 22.1 | MHz | extracted core |
| Supply rejection at 2.45 GHz | at least 20 | 39.2 | 39.4 | 40.2 | dB | extracted core |
| Least stability factor mu, 0.1 to 10 GHz | above 1 | 1.92 | 2.07 | 2.22 | | extracted core |
| Supply power | at most 11, and 3.5 as a project row, at typical | 2.51 | 3.19 | 3.76 | mW | extracted core |
| Voltage gain at bias code 0 | | 15.57 | 15.98 | 16.52 | dB | extracted core |
| Noise figure at bias code 0 | at most 3.5 | 2.31 | 2.77 | 3.30 | dB | extracted core |
| Worst S11 at bias code 0 | at most -8 | -19.7 | -19.7 | -17.2 | dB | extracted core |
| Voltage gain at bias code 15 | at least 15 | 18.28 | 18.57 | 18.91 | dB | extracted core |
| Noise figure at bias code 15 | at most 3.5 | 1.77 | 2.08 | 2.47 | dB | extracted core |
| Worst S11 at bias code 15 | at most -8 | -17.7 | -16.4 | -15.6 | dB | extracted core |
| Input IIP3, two tones | at least -20 (project row) | -9.47 | -5.17 | -5.17 | dBm | model |
| Input P1dB | stretch -30 | -19.1 | -14.8 | -14.8 | dBm | model |
| Model against transistors, gain at 2.45 GHz | at most 1 | 0.078 | 0.087 | 0.095 | dB | model and extracted core |
| Model against transistors, peak frequency | at most 10 | 0.2 | 0.7 | 1.8 | MHz | model and extracted core |
| Model against transistors, gain at bias code 15 | at most 1 | 0.001 | 0.004 | 0.005 | dB | model and extracted core |

The specification states supply power at the typical corner only; the other corners are shown for the supply's budget. The fast_cold die draws 3.76 mW at its 1.32 V. The DAC's linearity, the start-up time and the gain over mismatch are held by rows of their own, and the README's results table gives them from the sign-off run.

## Tuning range and trim

| Corner | Untrimmed peak, T = 4, B = 15 (MHz) | Untrimmed gain (dB) | Codes chosen (T, B) | Peak after trim (MHz) |
|---|---|---|---|---|
| typical | 2469.7 | 18.57 | 4, 4 | 2470.8 |
| slow_hot | 2371.4 | 16.34 | 6, 2 | 2468.7 |
| slow_cold | 2374.4 | 17.00 | 6, 2 | 2472.1 |
| fast_cold | 2584.6 | 16.42 | 1, 4 | 2457.5 |

The untrimmed spread is 213 MHz, and the trim brings every corner within 23 MHz of 2.45 GHz. A tank step is 36 to 53 MHz at the typical corner (the model's tank scan below), so half a step bounds the error after trim. The untrimmed gain comes from the ac deck at the nominal codes in the same run.

![Peak-gain frequency at the nominal codes and after trim at each corner](fpeak_corners.png)

![Voltage gain against frequency at each tank code, bias code 15, typical corner](gain_tank_codes.png)

The trim runs once per die and the codes are then held over supply and temperature. The procedure is `python/ruddertune/trim.py`, and it evaluates only the Verilog-A model, on cards fitted at the die's process:

1. On the card at 1.2 V and 27 C, at bias code 15, scan the eight tank codes and keep the one whose peak-gain frequency lies nearest 2.45 GHz. The gain at 2.45 GHz alone is too flat between neighbouring codes to place the peak.
2. On the card at 1.08 V and 85 C, the lowest-gain condition of the specification's ranges, keep the lowest bias code whose gain at 2.45 GHz reaches 16 dB (the specification's 15 dB plus 1 dB) at that tank code, and again at any tank code that step 3 moves to. If none does, keep code 15 and say so.
3. Scan the tank again at the chosen bias code on the 1.2 V card, since the bias current pulls the peak by a few MHz. If the tank code moves, go back to step 2 at the new tank code. A tank code that still moves after four rescans is kept with its own bias code, and the procedure says so.
4. Report when code 0 or 7 wins, because the tank is then at the edge of its range.

The bias code is chosen hot because codes chosen at 1.2 V and 27 C lose about 1 dB at 1.08 V and 85 C, the whole of the 1 dB margin, once the gain sits on its floor.

A worked example, the typical corner (trim bench of the same run). The model's tank scan at B = 15 on the 1.2 V, 27 C card gave peaks of 2309.8, 2346.3, 2384.9, 2425.6, 2470.0, 2516.2, 2565.9 and 2619.2 MHz for codes 0 to 7. Code 4 lies 20.0 MHz from 2.45 GHz and code 3 lies 24.4 MHz away, so T = 4 wins. On the 1.08 V, 85 C card at T = 4 the gain at 2.45 GHz runs from 15.16 dB at B = 0 through 15.89 dB at B = 3 to 16.10 dB at B = 4 and 17.91 dB at B = 15, so B = 4 is the lowest code with 16 dB. The rescan at B = 4 keeps T = 4. On the transistors at T = 4, B = 4 and the typical corner's own 1.2 V and 27 C the gain is 16.96 dB, the peak lies at 2470.8 MHz and the supply draws 3.19 mW. The dies of the other corners chose B = 2 (slow) and B = 4 (fast), all inside the DAC's range, so the bias trim now acts at every corner.

![Voltage gain and NF at 2.45 GHz against the bias code, tank code 4, typical corner](bias_codes.png)

## Input match and noise

![S11 from 2.40 to 2.50 GHz at bias codes 0 and 15 and at the chosen code, typical corner](input_match.png)

The S11 curves come from the trim bench's sparam runs in the `make plots` run named above, and the gain and NF curves from the ac and noise decks at every bias code there (build/plots/bias_codes), all on the extracted core.

The trim bench lists each block's share of F - 1 at the chosen codes from .noise (the nf_part figures, same run):

| Block | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Lg's loss | 0.156 | 0.186 | 0.132 | 0.132 |
| M1's gate resistance | 0.043 | 0.051 | 0.036 | 0.036 |
| Ls | 0.012 | 0.015 | 0.010 | 0.010 |
| M1 | 0.092 | 0.130 | 0.078 | 0.071 |
| M2, the cascode | 0.117 | 0.159 | 0.107 | 0.096 |
| R_iso | 0.026 | 0.030 | 0.022 | 0.023 |
| bias, other | 0.017 | 0.006 | 0.005 | 0.021 |
| tank (load coil and bank) | 0.170 | 0.253 | 0.157 | 0.128 |
| follower | 0.084 | 0.135 | 0.070 | 0.058 |
| sink | 0.053 | 0.077 | 0.047 | 0.041 |
| NF (dB) | 2.49 | 3.11 | 2.21 | 2.08 |

At slow_hot the stages after M1 (cascode, tank, follower and sink) give 0.62 of the 1.04 in F - 1. That is the price of bringing the gain down after M1, and it is why NF reaches 3.1 dB there against the 2.5 dB stretch. The cascode node's wiring (45 fF in the extraction) is the largest single place left to win.

Every noise figure here uses the kit's ordinary PSP model for M1 and M2 (rfmode = 0), with M1's drawn gate resistance as a 3.31 ohm resistor in series with RFIN. The kit's RF parameter set (rfmode = 1) adds a fixed 42 ohm a device that does not scale with M1's 32 strapped fingers, and gives 3.77 dB at typical and 4.42 dB at slow_hot at the nominal codes on the schematics (`make noise-rf`, doc/records/noise_rfmode.txt), against 2.15 and 2.68 dB with the ordinary model in the same run.

## Linearity

The Bluetooth Core Specification's LE intermodulation test (Volume 6, Part A, section 4.4) asks the LNA for an input intercept of about -20 dBm in this receiver, which the project row iip3 holds on the model. The model's gm3 is fitted at each corner from the compression bench: the gain of one tone at -30 and -18 dBm. At the re-ranged current the transistors' gain stays flat within 0.01 dB up to -25 dBm and falls 0.2 dB at -20 dBm and 1.1 dB at -15 dBm (typical), so the two levels sit where the stage compresses.

`make linearity` runs the transistors' own two-tone deck (2.44 and 2.46 GHz, -45 and -35 dBm per tone, read by a fit at the exact frequencies) at the trim's codes and records it beside the model's figures (doc/records/linearity.txt, at commit ec1e7a3):

| Corner | Codes (T, B) | Transistors' IIP3 (dBm) | Third-order slope | Model's IIP3 (dBm) | Model's P1dB (dBm) |
|---|---|---|---|---|---|
| typical | 4, 4 | -5.95 as read, rejected | 2.46 | -5.17 | -14.81 |
| slow_hot | 6, 2 | -6.19 | 2.71 | -5.36 | -14.99 |
| slow_cold | 6, 2 | -7.96 | 3.09 | -9.47 | -19.11 |
| fast_cold | 1, 4 | -5.99 | 3.28 | -7.42 | -17.05 |

The model agrees with the transistors within 1.5 dB where the two-tone reading stands. At typical the third-order products grew only 2.46 dB per dB between -45 and -35 dBm, outside the reader's 3 +/- 0.3, so that reading does not stand and the record says so. The gate's DC level moved by at most 0.39 mV over the window, so the tones did not shift the bias.

![Two-tone output referred to the input: the model's lines and the transistors' third-order products, slow_hot](two_tone.png)

## Model

model/ruddertune.va is a Verilog-A model of the macro with the pins RFIN, OUT, IREF, VDD and GND. It is compiled by OpenVAF in the build (`make model`, generic CPU) and is continuous-time only. The tank and bias codes are integer instance parameters with ranges 0 to 7 and 0 to 15, so a search changes them in one ngspice session, and a code out of range stops the simulation. With i the current into RFIN, v the voltage on C_in and k = (16 + B) / 16:

| Part | Equations |
|---|---|
| Input loop | v(RFIN) = i (R_in + j w l_in + 1 / (j w C_in)) + (k_r + j w tau_k) v(tank) |
| Stage | current drawn from the tank = (gm + j w tau_gm) v + gm3 v^3 |
| Bias code | R_in, C_in, k_r, tau_k, gm, tau_gm and the supply current each go as X(0) k^p |
| Tank | load coil (l_load in series with r_load, cw_load across) in parallel with C(T) and G(T) |
| Tank code | C(T) = c_t0 + T0 c_t1 + T1 c_t2 + T2 c_t4 (and G alike), plus c_bias B / 15 |
| Buffer | v(OUT) = a_buf v(tank) |
| Noise | Ls's loss r_ls, the load coil's r_load and G(T) at 4kT; M1's channel 4kT gamma gm; the filter node 4kT r_vddf pulling the tank by g_vddf |
| Pins | VDD draws the macro's supply current; IREF is r_iref to ground |

The feedback term k v(tank) carries what M1's Cgd does through the cascode node: the input's impedance follows the tank's resonance (doc/failures.rst, "Model's input loop with a negative inductance").

The parameters come from block benches on the extracted core, each instantiating lna_core whole with its coils, decoupling, loads, the gate resistance and the board's source (benches/surroundings.spice), and reading the core's pins at 2.45 GHz. The input bench (benches/fit_input.sp) runs bias codes 0, 8 and 15 and the tank bench (benches/fit_tank.sp) the eight tank codes, each code driven once from the RF port and once with 1 A into the tank. These two states give the tank's open-loop impedance, the stage's gain, the loop and the feedback exactly at 2.45 GHz. The buffer bench (benches/fit_buffer.sp) gives a_buf. gm3 comes from the compression bench at the chosen codes: for a cubic on C_in the gain of one tone goes as G0 (1 + 3/4 (gm3 / gm) a^2), with a the tone's amplitude on C_in from the card's own input transfer, so the gains at -30 and -18 dBm give gm3 / gm. The equations are written out at the head of python/ruddertune/fit.py, and tests/test_fit.py checks each on a synthetic network with a known answer.

Because a die is trimmed once but used over the whole range, the trim bench fits three cards at each corner on the corner's process: at 1.2 V and 27 C for the tank code, at 1.08 V and 85 C for the bias code, and at the corner's own supply and temperature, against which the rows compare the model with the transistors. A card whose conditions match another's is fitted once. The cards are written into the trim's run folder.

![Voltage gain after trim at each corner, transistors and model](model_against_transistors.png)

| Corner | Gain, model / transistors (dB) | Peak, model / transistors (MHz) | Gain at B = 15 (dB) | NF, model / transistors (dB) | Power, model / transistors (mW) |
|---|---|---|---|---|---|
| typical | 16.87 / 16.96 | 2471.5 / 2470.8 | 18.58 / 18.57 | 2.19 / 2.49 | 3.34 / 3.19 |
| slow_hot | 16.06 / 16.14 | 2467.4 / 2468.7 | 18.28 / 18.28 | 2.70 / 3.11 | 2.69 / 2.56 |
| slow_cold | 16.83 / 16.92 | 2470.4 / 2472.1 | 18.78 / 18.77 | 1.95 / 2.21 | 2.64 / 2.51 |
| fast_cold | 17.34 / 17.44 | 2457.7 / 2457.5 | 18.91 / 18.91 | 1.84 / 2.08 | 3.93 / 3.76 |

The chosen bias codes (2 and 4) fall between the fitted codes 0, 8 and 15, where the model is least accurate, so its gain error is 0.08 to 0.10 dB after trim against under 0.01 dB at code 15. The model's gamma closes the tank's noise budget at bias code 0, and the model's NF reads 0.24 to 0.41 dB below the transistors' at the chosen codes, because the cascode and the follower, whose share grows as the current falls, have no noise source of their own in the model. The model's supply power comes from the fitted supply current at the corner's own supply, about 5 % above the transistors'.

`make trim` runs the fit, the procedure and the confirmation at the typical corner (`CORNER=` chooses another) and prints the codes, the card that chose each, and the model's and the transistors' figures side by side.

## Layout

![lna_core as drawn by the layout scripts](lna_core_layout.png)

The core is 320 x 191 um (61120 um2). The amp region lies at the south-west. M1 and M2 are drawn as 32 stacks in one row, each an M1 finger of 4 um in series with an M2 finger of 8 um on a shared diffusion, so the cascode node has no strips of its own. The stacks mirror about their source and drain strips, and a dummy stack with its gates on gnd ends the row on each side. Each stack's piece of the cascode node gets one contact near its top, and a narrow Metal2 line joins them, because LVS would otherwise see 32 separate nodes. Cb's two plates stand directly over the stacks with their top plates joined in TopMetal1, so the gate net needs no bus. The replica stack sits 4 um west of M1 in the same orientation with its own end dummies, and R_iso's four segments lie above it with both ends at M1's gate strap, so the long wire to the bias region hangs on the replica node behind R_iso. M1's 32 gate fingers are joined in pairs over the source strips and strapped in metal with contacts at every pair, M2's in pairs over the drain strips onto the vcas strap, and the source strap runs straight down to the src pin. The bias region lies east: the reference, base and trim units in one common-centroid array, each leg point-symmetric about the centre slot and the array ringed by dummy units, and the PMOS mirror units interleaved in a row of their own with the groups centred on the row. The bank spans the north edge, its units mirrored about the tank stub at the centre column, with the fixed plate at the east end. The gate, cascode, tank and RFIN wiring carries the kit's fill-exclusion shapes.

| Figure from the drawing (layout bench) | Value |
|---|---|
| Gate feed from the Cb plates to M1's fingers | 0.92 ohm (at most 2) |
| Along one gate finger, all fingers in parallel | 2.24 ohm |
| Wiring capacitance of the extracted gate net | 18.6 fF (92 fF in the first drawing) |
| Wiring capacitance of the extracted cascode node | 0.30 fF (59.2 fF with M1 and M2 side by side) |
| Cascode node, its diffusion between the gates summed over the stacks, over M1's largest current of 2.0 mA | 128 um, 64 um per mA (at least 1) |
| Source strap to the src pin | 14.9 um long, 17.64 um wide, 4.1 pH as a flat strip, added to the Ls model |
| Largest distance from N+ outside a well to a substrate tie (LU.b, 20 um) | 10.00 um (layout/rules.py) |
