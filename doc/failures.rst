Design failures
===============

Each entry is a failure that a simulation showed while the macro was built,
with its cause and what we changed. Figures come from the runs named in each
entry, all on schematics at the typical corner unless the entry says otherwise.

Input match with the first-cut coils
------------------------------------

With Ls = 0.7 nH and Lg = 8.2 nH the real part of the input impedance was
31 ohm at 2.45 GHz and the input resonated near 2.6 GHz, so S11 was -7.8 dB at
2.39 GHz. This came from an S-parameter run of the whole macro with an ideal
stand-in for the bias block. The cause is C_g: M1's 240 um of gate at the kit's
1.2 fF/um of total gate capacitance, plus its Cgd working into the cascode
node, gives about 0.45 pF, so gm Ls / C_g needs a larger Ls for 50 ohm, and the
series resonance needs more inductance. We raised Ls to 1.2 nH (still Q = 10)
and Lg to 10 nH, which put the real part at 49.5 ohm.

Input match centred low
-----------------------

With the real bias block in place and Lg = 10 nH, the best S11 fell at 2.40 GHz
and the worst point in the band was -13.8 dB at 2.50 GHz (sparam deck in the
trim bench). R_iso and the replica's decoupling load the gate a little more than
the stand-in did. Lg = 9.1 nH, the next stock value down, centres the match:
the worst S11 in the band is -16.3 dB at typical and -13.9 dB at fast_cold
(`make sim BENCH=sparam` at each corner, tank code 4).

Tank centred 15 MHz high
------------------------

The bank's fixed capacitor was first sized in the bank bench against an
estimated 250 fF of drain, gate and wiring load. In the macro the peaks at tank
codes 3 and 4 were 2442.7 and 2486.7 MHz (ac deck at both codes), so 2.45 GHz lay
15 MHz below the midpoint. The real loads are about 17 fF lighter than the
estimate. The fixed plate went from 0.74 to 0.76 pF, which puts the peaks at
2425.5 and 2468.5 MHz.

Off bank branch loading the tank
--------------------------------

An off PMOS switch couples its drain to its gate through Cgd, and the gate sees
only the 1 kohm pin drive. In the bank bench an off branch's Q fell from about
220 to about 9, which would load the tank at every code that takes capacitors
out. Each bank unit now has a 0.39 pF cmim from the switch gate to vdd, which
holds the gate at RF ground.

DAC ratio sagging with the code
-------------------------------

With the replica as a plain diode, its drain follows its gate up as the code
raises the current, while M1's drain stays near 0.5 V. The bias bench showed the
M1 to replica ratio sagging by about 2.5 % from code 0 to code 15, and a DAC
error of about 3.5 % at three corners. A 700 ohm rppd between the replica's
gate and drain drops its drain by about 1/gm times the current, so its Vds stays
near M1's. The error is now at most 1.3 % at every corner.

Bias bench falling back on gmin stepping
----------------------------------------

From a zero start the IREF source drove the reference node far out, and most
operating points of the bias bench fell back on gmin stepping, with warnings
from the resistor model. The bench now sets a .nodeset near a diode drop on
iref, vddf and the two PMOS diode nodes. The macro's own decks converge without
it.

Bank step wider than planned
----------------------------

The plan asked for a step of 42 to 45 MHz a code. The binary bank gives 37 to
51 MHz at typical (bank bench), because the frequency step for a fixed change of
capacitance grows as f cubed over the 2.31 to 2.62 GHz range, whatever the unit
weights. We kept the binary bank and sized it for the mean step of 43 MHz. Half
of the largest step is 25.5 MHz, which still leaves room for bias and drift in
the fpeak row's 50 MHz. A segmented bank would need more pins and is not taken
up in this cut.

DAC error at the core's pins
----------------------------

Once the bias bench read M1's current through lna_core with its coils, decoupling
and loads, the DAC error rose to 9.6 % with the 700 ohm shift resistor (rppd,
l = 5.2 um). At the core's pins the cascode node sits lower than in the old
bench, whose M1 stood alone, so the replica's drain had to come down further
with the code. A longer shift resistor (l = 18 um, about 2.2 kohm) matches the
slope again. The bias bench at the core's pins then gave 1.11 % (typical),
0.36 % (slow_hot), 0.99 % (slow_cold) and 2.11 % (fast_cold), on the schematics.

DAC error at the fast crossings
-------------------------------

`make crossings` on the schematics gave a DAC error of 10.5 % at fast MOS,
85 C and 1.08 V, 15.9 % at fast MOS with wcs passives, and 2.8 % at slow MOS
with bcs passives, up to 18.7 % over mismatch. On the extracted core
(doc/records/crossings.txt) the nominal figures are the same to 0.01 % and the
mismatch worst is 19.6 %; every other row held at the four crossings there.
A probe at fast MOS with wcs passives showed the cause. The shift resistor drops
the replica's drain from 0.26 V at code 0 to 0.10 V at code 15, so the replica
enters triode, while M1's drain only moves from 0.63 to 0.52 V. M1's current
then runs from 3.83 to 8.61 mA against the ideal 7.42 mA. The shift matches
M1's drain slope at the typical corner only, because it tracks the current
while M1's drain follows the cascode's gate and threshold. Three attempts
followed, each on a copy of the schematics with the bias bench at the four
crossings and the sign-off corners, none adopted:

1. A cascoded replica: a slice of M2 (5.33 um, M2 over 30) with its gate on
   VDDF above the replica, the mirrors into its drain, and a level shift of a
   25 uA sink through an rppd resistor from that drain down to the replica's
   gate. The replica's drain then followed M1's drain within 37 mV, but no
   shift served both ends: the slow crossings wanted none, because the PMOS
   mirror outputs left saturation (0.14 V across them at code 15, slow MOS,
   -20 C, 1.08 V), and the fast ones wanted 0.2 V or more, because the slice
   ran at 0.15 V and its DIBL pulled the drain down. The best single shift
   (l = 16 um of 1 um rppd) left 8.0 % at fast MOS with wcs passives and
   6.8 % at slow MOS, -20 C, 1.08 V.
2. The same with the replica's source degenerated by 55.4 ohm, 30 times the
   1.85 ohm series resistance of the Ls model, because M1's own source drops
   5 to 10 mV in that resistance and the ratio sags with the code. The best
   single shift (l = 8 um) gave 5.5 % at fast MOS with wcs passives, 3.9 % at
   fast MOS, 85 C, 1.8 % at slow MOS, -20 C and 3.2 % at slow MOS with bcs
   passives. The mirror
   itself now lost 2.3 % of its code 15 current (its PMOS outputs see 0.43 V
   falling to 0.31 V across them while their diodes hold 0.6 V), and the
   ratio of M1 to the replica still moved 1.5 % with an 18 mV drift between
   their drains: M1's output conductance is about 0.8 /V of its current.
3. The present resistor shift with the same 55.4 ohm in the replica's source,
   the shift's length swept. At l = 15 um every crossing and sign-off corner
   gave 2.75 % or less nominally, but over ten mismatch samples it reached
   4.19 % at fast MOS with wcs passives, 3.51 % at slow MOS with bcs passives
   and 3.09 % at slow_hot, and one micrometre of shift moves the error by 2 to
   6 points there. It balances two large slopes and leaves no room for mismatch,
   which is larger than the present design's at the sign-off corners.

The analysis: with M2's gate on VDDF, M1's drain falls about 110 mV over the
code range and moves 0.25 V between corners, and at 1.08 V there is no room
for a replica that copies both. A fix needs either an amplifier that forces
the replica's drain to M1's (its input sits at 0.3 to 0.63 V, below a PMOS
pair's reach at slow MOS and 1.08 V) or a cascode gate taken from a replica
rather than VDDF, so that M1's drain holds still over the code; both change
the input stage and the core's drawing. Over mismatch, the two-finger replica
(0.52 um2 a finger) sets most of the spread, so a larger replica would also be
needed. The case stays in the pending list as crossings_dac with the present
design's figures; the sign-off corners meet the DAC rows.

Match and tank centred low on the extracted core
------------------------------------------------

The first run of signoff/ruddertune.toml on the extracted core met every row,
but the slow corners chose tank code 7, the top of the bank, and the worst S11
after trim was -10.2 dB at slow_hot against -14.3 dB on the schematics. The
core's wiring adds about 64 fF on the tank, which moved the untrimmed peak at
typical from 2472 to 2416 MHz, and about 130 fF on the gate and RFIN (77 fF of
it on the TopMetal1 bus from the Cb plates), which moved the match down. The
fixed bank plate went from 0.76 to 0.70 pF (22.48 to 21.52 um), which put the
untrimmed peak back at 2471 MHz. A sweep of Lg with the sparam deck at the trim
codes (typical, slow_hot and fast_cold, bias codes 0 and 15) found the best
worst-case S11 near 7.8 nH, and we took the stock 7.5 nH: -16.5 dB or better
at those points, against -11.0 dB with 9.1 nH.

Layout bench racing in the kit's PCell library
----------------------------------------------

A clean-clone run of `make check` failed the gate_feed row at one corner: the
layout bench, which signoff runs at the four corners at once, stopped while
importing the kit's PCell library with a missing /tmp/pnpMPA_code_pre.py. The
library writes each preprocessed PCell module into the temp folder under a
fixed name and removes it after loading, so two runs side by side remove each
other's files. layout/core.py now gives each run a temp folder of its own
before it imports the library; six runs side by side then all passed.

Model's peak off with the input on a bare port
----------------------------------------------

The first fit drove RFIN from a noiseless 50 ohm port, without Lg or the pad.
At the typical corner the model then put the peak after trim 22.2 MHz above the
transistors' and the gain at 2.45 GHz 0.41 dB high (``make trim``). M1's Cgd
couples the gate's termination into the cascode node and the tank, so the
tank's impedance and the stage's current gain depend on what drives RFIN. The
fit benches now carry the bench board's source (the port, Lg with its loss and
the pad), which brought the errors to 1.1 MHz and 0.00 dB there.

Model's input loop with a negative inductance
---------------------------------------------

The input was first a plain series loop, with its inductance and capacitance
fitted from the reactance at 2.40 and 2.50 GHz. At slow_hot the input bench's
reactance ran -127.7, -125.4 and -127.7 ohm across the band, because the tank
at code 4 resonates inside it and its voltage pulls the input through M1's
Cgd. The fit gave -4.1 nH, the compiled model refused it, and the trim stopped
at both slow corners. The model now feeds k v(tank) back into the input loop
and takes the stage's current gain as complex. The input and tank benches drive
each code twice, from the RF port and with 1 A into the tank, which separates
the loop, the feedback, the stage and the tank's open-loop impedance at
2.45 GHz. The loop's inductance is Ls's lumped model. With that, the model's
gain error after trim was at most 0.006 dB, its peak error at most 2.2 MHz and
its gain error at bias code 15 at most 0.015 dB at the four corners
(``python -m ruddertune.trim --corner`` at each corner).

Re-range: gain that stayed above the floor
------------------------------------------

The first re-ranged copy kept the 3 nH load and cut only the currents (M1 at
0.75 to 2.2 mA, the follower at 0.75 mA). At the typical corner the gain at
tank code 4 ran from 21.0 to 25.0 dB over the DAC, so the procedure would still
have stopped at code 0. A 1.5 nH load with the bank scaled two times gave 17.2
to 21.1 dB at typical and 13.9 to 18.4 dB at slow_hot, but the trimmed gain at
1.08 V and 85 C still reached 16.2 dB at code 0 on the slow die. A 1.05 nH load,
with the bank's units, switches and fixed plate scaled 2.9 times for the same
fractional range, put every die between codes 3 and 6 at 1.08 V and 85 C on the
schematics. These runs were on copies of the schematics with 50 fF
on the gate, 15 fF on the cascode node and 26 fF on the tank standing in for the
core's wiring.

Re-range: noise of the vbn mirror
---------------------------------

With the gain cut after M1, the NF at slow_hot and code 7 was 3.3 dB, and
.noise put 18 % of the added noise in the vbn diode and the PMOS units that
feed it, which reach OUT through M4's gate. A 1.95 pF cmim on vbn shorts that
noise at 2.45 GHz, and M4 and the vbn diode at L = 1 um lower the sink's own gm.
The NF there fell to 2.5 dB. The follower and its sink still added about a fifth
of F - 1 at slow_hot with the follower at 1 mA.

Re-range: NF at the bottom of a wider DAC
-----------------------------------------

A DAC of I_B = IREF (8 + B) / 8, about three times its lowest current as first
planned, put M1 at 0.5 mA at code 0. NF there reached 4.1 dB at slow_hot, over
the 3.5 dB that every code must meet. At this current density the gain goes as
about the 0.46 power of the current, not the 0.28 of the first design, so the
present (16 + B) / 16 range already moves the gain by 2.4 dB. The DAC keeps
(16 + B) / 16 with M1 at 0.8 to 1.55 mA, and NF at code 0 and slow_hot is
about 3.0 dB on the schematics with estimated wiring.

Re-range: the replica's drain at a third of the current
-------------------------------------------------------

With M1 at about 1 mA, the replica as a diode with the 2.2 kohm shift under
its drain gave a DAC error of 6.7 % at typical and 10.0 % at fast_cold. M1 now
runs at 4 to 12 uA per um, where its current moves about 1 % for 10 mV of
drain voltage, and the shift resistor cannot hold the replica's drain on M1's
over the code: at l = 25 um the error was 10 to 17 %, and longer shifts pushed
the replica into triode at the top codes. The fix changes the bias. The replica
is now a stack of two M1 fingers under two M2 fingers, the same density as M1
and M2, and M2's gate (vcas) comes from a diode at a higher overdrive instead of
VDDF, so both drains sit at vcas less the cascode's Vgs. That alone left a 5 %
sag, from the 2.3 ohm of the Ls model under M1's source, which the replica did
not see. An rsil of about 50 ohm under the replica's source (w = 1 um, l = 6 um,
near 16 times 2.3 ohm with its contacts) takes it out. The DAC error is now at most 1.2 % at the four sign-off
corners and at most 2.1 % at the crossings of the specification's ranges, on
the schematics, and the headroom problem of the earlier replica at the fast
crossings is gone because vcas no longer follows the supply.

Re-range: a narrower cascode
----------------------------

A cascode of 16 fingers under M1's 32, to cut the capacitance on the cascode
node, lowered the gain by 0.3 to 0.6 dB and raised NF by 0.1 to 0.2 dB at
typical and slow_hot. M2 stays at M1's width.

Re-range on the extracted core
------------------------------

The first extraction of the redrawn core read about 1 dB less gain than the
schematics with estimated wiring, mostly from 45 fF of wiring on the cascode
node, and the NF at bias code 0 and slow_hot was 3.65 dB, over the 3.5 dB that
every code must meet. The trim's hot card would have chosen codes 8 to 12, and
the untrimmed gain at tank code 4 was 15.07 dB at slow_hot against the locked
15 dB. By .noise at that point, F - 1 was 0.30 from the tank, 0.20 from the
follower, 0.19 from Lg, 0.18 from the cascode, 0.14 from M1 and 0.12 from the
sink. The load coil went to 1.2 nH with the same bank (its step grows to 36 to
52 MHz) and the fixed plate to 2.1 pF, and the follower to 1.2 mA. With the
extracted core that gave 3.30 dB at code 0 and slow_hot, 16.3 dB untrimmed at
slow_hot and fast_cold, codes 2 to 4 on the hot cards, and 3.2 mW at typical
near the chosen code. The cascode node's wiring is the next place to win noise,
in a later drawing.

Model's gm3 from levels where the stage does not compress
---------------------------------------------------------

The compression bench first drove one tone at -40 and -28 dBm. At the
re-ranged current the gain there moved by well under 0.01 dB and in the
direction of expansion, so the fit gave a positive gm3 / gm of 0.33 per V^2 at
typical, an IIP3 of +2.5 dBm and no 1 dB compression point at all (trim bench
on the extracted core at tank code 4, bias code 4). A sweep of the tone showed
the gain flat within 0.01 dB up to -25 dBm, 0.2 dB down at -20 dBm and 1.1 dB
down at -15 dBm. The bench now drives -30 and -18 dBm, where the stage
compresses. The model's IIP3 is then -5.2 to -9.5 dBm over the corners, and
the transistors' two-tone runs (`make linearity`) read -6.0 to -8.0 dBm where
their slope check holds.

M1 at the edge of saturation
----------------------------

With M2's gate on a 1u/2u diode at 25 uA, M1's drain sat 0.16 V above ground at
bias code 15 and slow_cold, and its Vds - Vdsat was -3 mV there and 16 mV at
fast_cold (PSP's own vds and vdss at the end of a 2 ns transient, schematics).
The diode runs at a high overdrive, so its voltage rises with temperature
(0.78 V at -20 C, 0.84 V at 85 C) while M2's Vgs falls, and the cold corners
lose the most. The replica's M1 slice followed it at -18 mV. We replaced the
diode by a short, narrow one (0.36/0.13 um at 25 uA) whose Vgs tracks M2's over
process and temperature, so M1 keeps 116 to 126 mV at code 15 at the four
corners (margin bench, extracted core).

vcas feed from the base mirror
------------------------------

A raised vcas leaves its feed 0.15 to 0.2 V at 1.08 V. The feed was one 24/3 um
unit of the base mirror, and any unit with its gate on pbase has pbase's
overdrive: 0.23 V of saturation voltage at slow_cold whatever its width, and
already 93 mV into triode at slow_hot before vcas rose. The feed now has a wide
PMOS pair of its own (128/0.3 um at 25 uA, in weak inversion), fed by an NMOS
of four reference units' worth. PSP puts the saturation voltage of such a
device near 4 kT/q, 0.09 V at -20 C and 0.12 to 0.13 V at 85 C, so 0.1 V is
reached only at the cold corners.

vcas from a diode and a resistor
--------------------------------

A diode at M2's current density with an rppd resistor under it holds M1's
drain at I R, which looked independent of the MOS corner. It failed across
the corners because the kit pairs slow MOS with its high-resistance corner and
fast MOS with its low one: the window that M1's margin and the replica
cascode's margin leave was 0.283 to 0.303 V at slow_hot and 0.268 to 0.287 V at
fast_cold, and a resistor 10 % high at the one and 10 % low at the other
cannot land in both. rsil's +3100 ppm/K moves it the wrong way with
temperature too. We kept a diode alone.

Headroom at slow_hot with M2 at 32 fingers
------------------------------------------

At 1.08 V and 85 C the stack is vddf, the feed's saturation voltage plus
50 mV, M2's Vgs, then M1's saturation voltage plus 100 mV, and with M2 at
32 fingers that left about 16 mV to share among every corner's spread. The
best of about 100 diode, feed and filter sizes (schematics, four corners,
codes 0 and 15) closed with 1 mV to spare, and only with the filter at 6 ohm. M2 went to
64 fingers, which lowers its Vgs by about 50 mV at code 15, and the replica's
cascode to four fingers to keep its density. The worst margins are now
116 mV for M1 and 70 mV for the bias (the replica cascode at code 0,
slow_hot).

Supply filter drop
------------------

The 200 ohm filter dropped 60 to 70 mV at 1.08 V and code 15, all of it out of
the vcas feed's headroom. At 25 ohm it drops under 10 mV. Supply rejection at
2.45 GHz rose 0.2 dB and NF fell 0.01 dB (schematics, typical and slow_hot,
code 15), because the 10 pF still does the filtering at the carrier.

Cascode node wiring set by the transistors' own strips
------------------------------------------------------

Spacing the cascode band 1.9 um from M1's source band and M2's drain band, and
moving the tank riser east of M2, took the cascode net's extracted wiring from
44.9 to 59.2 fF, not under 25 fF: 31.9 fF to tank and 16.2 fF to src (layout
bench on the redrawn core). The bands had given only about 2.4 fF. The rest is
the PCells' own Metal1 contact strips, whose drain and source strips run 0.35 um
apart for each finger's full 4 um, about 0.5 fF a finger, and M2's 64 fingers
doubled the tank share. M1 and M2 are now drawn by hand as 32 stacks, M1's
4 um gate and M2's 8 um gate on one diffusion, so the cascode node is that
shared diffusion. It still needs one contact a stack on a thin Metal2 tie,
because LVS sees 32 separate nodes otherwise. The wiring is now 0.30 fF, and the
node's diffusion counts in the devices' junction areas.

Off current at the fast, hot crossing
-------------------------------------

With the bias cut and vbn held at ground, the off current was 0.002 to 0.1 uA
at the four corners but 1.22 uA at fast MOS, 85 C and 1.08 V (``make
crossings``) and 1.39 uA at 1.32 V on the schematics. About 1.07 uA of it was
the sink, 96 um at L = 1 um, leaking at zero Vgs with the full supply across it.
A 96 um PMOS switch in the follower's drain, off with PD high, puts a second off
device in that path: 0.50 uA at 1.08 V and 0.62 uA at 1.32 V at fast MOS and
85 C. It costs 0.01 dB of NF and 0.015 dB of gain at slow_hot (extracted core,
trimmed codes). The mirrors' switch went from L = 0.13 to 0.2 um in the same
step, which cut its own leakage to a quarter.

Replica cascode at the fast, hot crossing
-----------------------------------------

The replica's cascode has its drain on rep, which is M1's gate voltage, and its
source on drep, which sits on M1's drain so that the DAC tracks. At bias code 0,
fast MOS, 85 C and 1.08 V, M1's Vgs is only 0.46 V, so the cascode's
Vds - Vdsat reads -57 mV with the first 1u/2u vcas diode, -34 mV with the
0.32/0.13 um diode and -34 mV with the 0.36/0.13 um diode (``make crossings``
on the extracted core, margin bench), against the 50 mV that every bias device
keeps at the four sign-off corners. Lowering vcas far enough to clear it takes
M1's margin at code 15 under 100 mV at the same crossing. A separate, lower gate
for the replica's cascode would clear both, at the cost of the replica's drain
no longer sitting on M1's drain, so it is left as a listed miss at the
crossing.

Trim margin lost when the rescan moved the tank code
----------------------------------------------------

The procedure chose the tank code at bias code 15 on the trim card, the bias
code on the hot card at that tank code, and then scanned the tank again at the
new bias code, keeping whatever code won there. Lowering the bias code pulls
every peak up by about 4 MHz between codes 15 and 1, so a die whose peaks sit
near the midpoint of two codes changes tank code on that rescan, and the bias
code was never chosen again. With the tank's wire load at 18 fF in the top level
and in the fit's surroundings (a copy of the tree, ``signoff sim`` of the trim
bench at typical, nominal die), code 4 won at bias code 15 (code 3 was 22.2 MHz
below 2.45 GHz, code 4 21.9 MHz above), bias code 1 gave 16.006 dB on the hot
card at tank code 4, and code 3 won the rescan at bias code 1 (18.0 MHz below,
code 4 25.9 MHz above). The pair handed over, tank 3 and bias 1, gave 15.671 dB
on the hot card, short of 16 dB. Mismatch sample 5 of the typical corner takes
the same path with the project's own wire loads (``signoff sim`` of the trim
bench at typical, old and new procedure on the same cards): it was handed
tank 3, bias 1 at 15.677 dB on the hot card.

Now each move of the tank code sends the procedure back to the bias choice at
the new tank code, until the tank code stays. Both dies now get tank 3, bias 3
(16.107 and 16.112 dB on the hot card, the same runs with the new procedure),
and the trim bench prints the hot card's gain at the codes it hands over, held
at 16 dB by the project rows hot_gain and hot_gain_mismatch.
