Design review
=============

The plan was reviewed twice before circuits existed, by reviewers who read the
requirements and the plan and worked failing cases by hand. The table keeps each
fault that held for the plan, what we did about it, and the test or run that
now covers it. Rows and benches are named as in ``signoff/ruddertune.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input could not resonate with Cb in series, and Cgd into the
       cascode node pulled the real part of the input from 51 to about 35 ohm.
     - serious
     - The resonance uses Cb in series with C_g = Cgs + 2 Cgd + wiring, with
       the kit's capacitance per um. Cb is 5 pF in five 1 pF plates, Ls is
       1.2 nH. Lg was 9.1 nH on the schematics and is 7.5 nH with the core
       extracted (doc/failures.rst).
     - sparam deck at the typical corner, rows s11 and s11_b15 at every corner
   * - R2
     - The rule "lowest bias code with 16 dB" took the DAC's floor, where match
       and NF were never budgeted.
     - serious
     - The DAC runs upward from the matched current,
       I_B = IREF (16 + B) / 16, so code 0 is the matched point.
     - rows gain_b15, nf_b15, s11_b15 and stability_b15 at every corner, and
       ``make bias-sweep`` (all 16 codes at slow_hot and fast_cold, recorded in
       doc/records/bias_sweep.txt)
   * - R3
     - Choosing the tank code by gain at 2.45 GHz let the peak wander 41 to
       104 MHz away.
     - serious
     - The procedure keeps the tank code whose peak lies nearest 2.45 GHz and
       scans the tank again at the chosen bias code.
     - row fpeak at every corner, and tests of the choice with unequal peaks
       in both orders (tests/test_trim.py)
   * - R4
     - The transient measured the tone before the gate bias had settled.
     - serious
     - The tran deck starts from the operating point and prints the gate bias
       it started from. Start-up from a supply ramp is its own deck.
     - rows function_typical and function, and the project row startup
   * - R5
     - Port 2 at OUT would pull the buffer off its bias.
     - serious
     - Port 2 reaches OUT through a 1 nF DC block in the sparam and stability
       decks.
     - project row port_bias (OUT's DC level and the supply current within
       1 % of the ac deck)
   * - R6
     - A 3 dB pad reads 3.07 dB at 27 C, because NF is referred to T0.
     - moderate
     - The pad test runs at 16.85 C, and a second case at 85 C is held to
       1 + (L - 1) T / T0.
     - tests/test_rf.py, test_pad_noise_figure
   * - R7
     - The tank reached only 120 MHz above the nominal code.
     - moderate
     - Typical is centred between tank codes 3 and 4, and the procedure reports
       a win at code 0 or 7. A peak search that lands on its sweep's edge fails.
     - row fpeak_untrimmed, the tank code that the trim bench prints at every
       corner, and the edge tests in tests/test_rf.py and tests/test_trim.py
   * - R8
     - The NF allowance after M1 and the buffer's gain were optimistic.
     - moderate
     - 0.4 dB is allowed after M1, and the buffer runs 2.5 mA.
     - row nf at every corner, and buffer_gain_db printed by the ac deck

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The bench chose codes again at every temperature and supply, while a
       die is trimmed once. Drift between 27 and 85 C could leave the peak
       more than 50 MHz away with the row still passing.
     - serious
     - The trim bench chooses codes at the corner's process with 1.2 V and
       27 C, and holds them for every figure at the corner's own supply and
       temperature.
     - row fpeak at slow_hot, slow_cold and fast_cold, and
       test_trim_header_moves_supply_and_temperature
   * - S2
     - The trim always picks bias code 0, so no row turns on a DAC leg, and a
       swapped or dead leg would pass.
     - serious
     - Rows at every corner for the DAC over all 16 codes and for gain, NF,
       S11 and mu at code 15, and the model's gain error at code 15.
     - project rows dac_error, dac_monotonic, gain_b15, nf_b15, s11_b15,
       stability_b15 and model_b15
   * - S3
     - Confirmation on transistors replaces the model's tank code, which hides
       a model whose peak is a step off.
     - serious
     - The after-trim rows are measured on the transistors at the model's
       codes, and confirmation never chooses again, so a model that is a step
       off fails row fpeak. A project row holds model_fpeak_error_mhz to
       10 MHz.
     - rows fpeak and model_fpeak at every corner
   * - S4
     - The core is never assembled, so the tank wire between blocks is in no
       netlist and LVS cannot see a swapped connection.
     - serious
     - One core cell will place and route the three drawn blocks, with DRC,
       LVS and extraction of the whole core.
     - not built yet: pending as core_layout

Checked and found sound: the bias stack's headroom at 1.08 V and code 15, the
follower into 150 fF, and the loop of the supply lead with the decoupling near
700 MHz.

Review of the first landing
---------------------------

The first landing, with every block as transistors and every row on the
schematics, was read as at a design review: its netlists, operating points,
waveforms and sign-off report, against a hand analysis of the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trim always returns bias code 0, because the gain at code 0 is
       26.5 to 28.0 dB against the procedure's 16 dB floor, so the input stage
       spends power that nothing needs.
     - moderate, deferred
     - Re-ranging the base current, Ls and the tank is left until the
       specification stands.
     - the chosen bias code printed by the trim bench at every corner, and the
       power row
   * - L2
     - The input match leans on the cascode node, whose swing multiplies M1's
       Cgd at the gate. S11 at code 15 was -10.9 dB at fast_cold on the
       schematics, and extraction adds capacitance there.
     - moderate
     - The s11_b15 row runs on the extracted core at every corner. In the CI
       run of commit 0d5bd24, with Lg 7.5 nH, it reads -18.41 to -18.04 dB
       there, so it nowhere passes -10 dB and the cascode was not resized.
     - rows s11 and s11_b15 on the extracted core
   * - L3
     - With rfmode = 0 the kit's model gives M1 almost no gate resistance, so
       the NF is optimistic.
     - moderate
     - ``make noise-rf`` runs the noise deck once with rfmode = 1 on M1 and M2
       and records both NFs in doc/records/noise_rfmode.txt. The datasheet's
       NF comes from the ordinary model, and says so.
     - that recorded run, and the gate_feed row of signoff/lna_core.toml
   * - L4
     - A bench could not run under ``signoff sim`` alone, because the posts
       imported the package that only ``make sim`` put on the path.
     - minor
     - The venv holds a .pth file that puts python/ on its path.
     - ``signoff sim signoff/ruddertune.toml ac --corner typical`` after
       ``make venv layout``
   * - L5
     - rf.py's noise docstring described a noiseless resistor that the decks
       do not use.
     - minor
     - The docstring says that the source is an ngspice port, which is
       noiseless by itself.
     - reading python/ruddertune/rf.py

The rfmode = 1 run needs a word. ``make noise-rf`` on the schematics with
Lg 7.5 nH gave an NF of 3.45 dB at typical against 1.17 dB with the ordinary
model, and 4.00 dB at slow_hot, which would miss the specification's 3.5 dB
there. The kit's RF
parameter set adds a fixed gate resistance of 40 ohm a device (``rgo`` in the
PSP parameters of sg13_lv_nmos), which does not scale with the finger count.
That is the gate of the kit's RF test device, not of our M1, whose 60 fingers
are strapped in metal with a contact at every finger pair. The drawn feed
computes to 0.83 ohm (gate_feed row), and the fingers' own poly, contacted at
one end, adds 1.20 ohm, which neither model run holds. About 2 ohm in series
costs roughly 0.1 dB of NF, so we take the ordinary model's NF plus that
allowance as the better estimate.

Review of the drawn core plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One model card per corner cannot serve both the trim at 1.2 V and
       27 C and the rows at the corner's own supply and temperature.
     - serious
     - The trim bench fits two cards per corner, one at 1.2 V and 27 C for
       the procedure and one at the corner's own supply and temperature for
       the rows that compare the model with the transistors.
     - rows model, model_fpeak and model_b15 at every corner
   * - C2
     - The extracted core is one flat subcircuit, so benches that
       instantiated lna_bias or lna_bank could not run on it.
     - serious
     - The bias and bank benches and the model's three fit benches
       instantiate lna_core whole with its coils, decoupling and loads, and
       read their figures at the core's pins.
     - rows dac_error, dac_monotonic and their mismatch rows, and the model
       rows, run on the extracted core in signoff/ruddertune.toml
   * - C3
     - A fault planted in a core block's schematic reaches no simulation once
       the core is extracted.
     - moderate
     - The circuit faults go into the top level (the buffer's ports swapped)
       and into the buffer, which stays a schematic (the follower typed ten
       times wide, which the fit carries into the model's tank). The core's
       fault is a patch to layout/core.py.
     - the faults check of both configurations
       (tests/faults/buffer_ports_swapped.patch,
       tests/faults/follower_width.patch and
       tests/faults/tank_riser_short.patch)
   * - C4
     - Capacitance-only extraction shows no gate resistance, and a poly bar
       fed from one end would put over 100 ohm in series with the gate.
     - serious
     - M1's fingers are strapped in metal with two contacts each, under a
       Metal1 to Metal5 strap fed by TopVia1 from the Cb bus. layout/core.py
       prints the feed from its squares and contacts, and the source strap's
       3.4 pH is added to the Ls model.
     - row gate_feed (0.83 ohm, at most 2) and the strap line in
       circuits/coils.spice

Review of the landed specification
----------------------------------

The landing that met the specification on the extracted core was reviewed from
a clean-clone run, its logs, the drawn core and a probe that scaled every
current of the macro. These cases led to the re-ranged design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The gain after trim (26.2 to 27.8 dB) stood 11 dB over the floor, so
       the bias trim always chose code 0 and the macro spent 7.4 mW.
     - serious
     - M1 runs at 0.8 to 1.55 mA over the DAC, the load coil is 1.05 nH and
       the follower runs at 1 mA, so the gain sits on its floor inside the
       DAC's range (doc/failures.rst, the re-range entries).
     - project rows bias_inside (code 1 to 14 at every corner) and
       power_floor (at most 3.5 mW at typical)
   * - B2
     - Codes chosen at 1.2 V and 27 C lose about 1 dB at 1.08 V and 85 C,
       the whole margin once the gain sits at its floor.
     - serious
     - The bias code is chosen on a third card, fitted at the corner's
       process with 1.08 V and 85 C, and the trim bench prints the card that
       chose each code.
     - row gain at every corner, and tests of the choice with a card that
       misses the floor only when hot (tests/test_trim.py)
   * - B3
     - The cascode node carried 3 mA in one 1.2 um Metal2 band.
     - serious
     - The cascode node is drawn at least 1 um wide per mA of M1's largest
       current (2.0 mA), and the layout bench prints the ratio.
     - project row cas_width in signoff/lna_core.toml
   * - B4
     - 170 um of the RF gate net ran into the bias region and extracted at
       92 fF.
     - serious
     - R_iso sits beside M1's gate strap, so the long wire hangs on the
       replica node. The layout bench prints the extracted gate net's wiring
       capacitance.
     - figure layout.gate_wire_ff, and rows s11 and nf
   * - B5
     - The replica was two bare edge fingers 20 um from M1, and M2 had no
       dummies.
     - moderate
     - The replica stack sits in M1's row with dummy fingers on both sides,
       and M2 has a dummy finger at each end.
     - the drawing (layout/amp.py) and its LVS; no simulation here sees
       stress
   * - B6
     - No fill exclusion over the RF nets, and the source strap's inductance
       from a formula for long thin straps.
     - minor
     - The RF wiring carries the kit's nofill shapes, and the strap's
       inductance comes from the partial inductance of a flat strip, valid
       at any aspect ratio.
     - the core's DRC, LVS and extraction, and the strap line in
       circuits/coils.spice
   * - B7
     - The core bench read |v(out)| / v_s, 6 dB under the specification's
       voltage gain.
     - moderate
     - The core bench prints 2 |v(out)| / v_s.
     - row core_gain against the ac deck at the nominal codes
   * - B8
     - The model is least accurate between its fitted bias codes, where the
       re-ranged trim chooses.
     - minor
     - The DAC step stays small (0.1 to 0.3 dB), and the model row compares
       at the chosen codes.
     - row model at every corner

Review of the re-range plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With code 0 nominal, an untrimmed slow die at tank code 4 would miss
       15 dB.
     - serious
     - The nominal bias code is 15, the DAC's top, and the slow die's floor
       at 1.08 V and 85 C lies about 1.5 dB under code 15.
     - rows core_gain and function_typical, and ``make crossings``
   * - P2
     - A transistor two-tone run takes about five minutes on the extracted
       core, too long for CI at four corners.
     - serious
     - IIP3 is a row on the model, whose gm3 is fitted from the compression
       bench (two levels of one tone in a 25 ns run). ``make linearity``
       records the transistors' two-tone IIP3 beside the model's.
     - project row iip3, doc/records/linearity.txt
   * - P3
     - Tones half a bin off the FFT grid read their leakage 8 to 9 dB under
       the tones.
     - serious
     - The two-tone reader fits every tone and product at its exact
       frequency with the mean, and fails a slope outside 3 +/- 0.3.
     - tests/test_linearity.py, with tones half a bin off the grid
   * - P4
     - Cutting the gain after M1 makes every later stage count in the NF.
     - serious
     - Each block's share of F - 1 is listed by the trim bench from .noise.
       The vbn node is decoupled, the sink runs at L = 1 um, and R_iso is
       90 kohm with Cb at 2 pF.
     - rows nf and nf_b0, the trim bench's nf_part figures
   * - P5
     - The DAC's range was sized on a power law of 0.5, where the first
       design showed 0.28.
     - moderate
     - At the re-ranged density the gain goes as about the 0.46 power of the
       current, so (16 + B) / 16 already spans about 2.4 dB.
     - rows bias_inside and gain at every corner

Review of the bias-trim landing
-------------------------------

The landing that put the bias trim to work was read from a clean-clone run, the
trim bench's logs, the redrawn core's GDS and extraction, and the operating
points at every corner. The headroom cases below led to the raised cascode gate
and the power-down pin. D3 and D6 (the two-tone deck's tolerance and the
macro's input range) belong with the Touchstone views and the transistors'
linearity and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - M1's Vds - Vdsat at bias code 15 was -3 mV at slow_cold and 16 mV at
       fast_cold, so the input stage left saturation 5 to 10 dB before the
       output compressed.
     - serious
     - vcas comes from a short, narrow diode (0.36/0.13 um) that tracks M2's
       Vgs, M2 runs at half M1's current density (256 um), and the replica's
       cascode shares vcas, so the DAC still tracks. M1 keeps 116 to 126 mV
       at code 15. On signal the cascode node still dips about 0.15 V at the
       current peaks, so M1 leaves saturation a few dB before P1dB.
     - project row m1_margin (at least 100 mV at code 15, every corner, margin
       bench), ``make crossings``, ``make swing`` (M2 at the tank's trough at
       the transistors' P1dB)
   * - D2
     - The vcas feed sat 93 mV in triode at slow_hot and the replica's M1 and
       cascode lost saturation at code 15 cold and at the fast hot crossing.
     - moderate
     - The feed is a wide PMOS pair of its own in weak inversion, the supply
       filter is 25 ohm, and every bias device that carries current is judged.
     - project row bias_margin (at least 50 mV, codes 0 and 15, every corner),
       rows dac_error and dac_error_mismatch, ``make crossings``
   * - D4
     - The cascode node carried 44.9 fF of wiring, 15.8 fF of it to the tank
       riser above it.
     - moderate
     - Spacing the band alone gave 59.2 fF, because the PCells' own contact
       strips hold most of it. M1 and M2 are drawn by hand as 32 stacks on a
       shared diffusion, so the cascode node has one contact a stack and
       0.30 fF of wiring.
     - project row cas_wire in signoff/lna_core.toml (at most 25 fF), the trim
       bench's nf_part figures
   * - D5
     - The replica's fingers had one dummy a side, and the no-fill boxes
       covered only each wire's own layer.
     - minor
     - Two dummies a side on the replica, no-fill on the metals under the RF
       wiring.
     - DRC, LVS and extraction of the redrawn core; no simulation here sees
       stress

Review of the whole-macro plan
------------------------------

The plan for the headroom repair, the power-down pin and the whole macro as one
drawn cell was read against the landed netlists. The cases on the drawn macro
(M2, M3 and M5) wait for that drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A raised vcas would put the 24/3 um feed unit about 0.2 V into triode at
       1.08 V, and vcas would then follow the filtered supply.
     - serious
     - A feed of its own in weak inversion. Note that a unit with its gate on
       the base mirror's diode keeps that diode's 0.23 V of saturation voltage
       whatever its width, so the pair has its own diode, fed by an NMOS of
       four reference units' worth.
     - project rows m1_margin and bias_margin at every corner, ``make
       crossings``
   * - M4
     - Power-down had no IREF path and no hot leakage corner.
     - serious
     - The reference diode keeps IREF's path, a PMOS switch cuts the mirrors'
       rail, and NMOS switches behind R_iso and the bias capacitors hold rep
       (so M1's gate), vcas and vbn at ground. The off current is read in the
       supply lead with IREF driven. The sink alone still leaked 1.2 uA at
       fast MOS and 85 C, so a PMOS switch in the follower's drain is cut too,
       and OUT is left undriven.
     - project rows off_current (at most 1 uA) and wakeup (at most 2 us) at
       every corner, the offstate bench's held levels, the planted fault
       pd_sink_on, ``make crossings`` at fast MOS, 85 C and 1.32 V
