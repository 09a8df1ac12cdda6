# Design notes

Failures met while bringing up napvhf, each with its cause and fix. The first part is
the first schematic; the second part covers the corners, the crossings and the drawn
core. Figures come from `signoff sim` runs on the schematic unless a note says
otherwise, and a note that gives a figure of the first cut says so.

## Both common-mode loops pinned at the rails

The first assembled filter sat with node A at 1.55 V and node B at 0.78 V (a hand
operating-point run), and Q read 0.9 (selectivity at typical). The fixed loads had been sized against a stand-in bias,
so gm_in's loads gave less than its tails sank and node B fell until gm1's tails left
saturation, which in turn let node A rise. The fixed loads are now sized as ratios of
the bias's own references (see below). The cmfb bench of the whole sign-off run puts
the nodes at 1.17 and 1.18 V at typical, 1.05 V at slow and 1.32 V at fast, within
15 mV of vcm (1.167, 1.061 and 1.329 V in hand operating-point runs).

## Fixed loads did not track the tails over corners

The loads are L = 4 for output resistance, but vpb came from an L = 1 diode. The ratio
of load to tail current then moved with the corner, and node B, whose loop also
absorbs gm_in's error, ended 130 mV above vcm at slow (a hand operating-point run). The vpb diode is now L = 4 like
the loads, and each load is a ratio of it (605/400 in vhf_gm, 800/400 in vhf_gm_in),
trimmed once at typical for the difference in drain voltage between the vpb reference
and the tails.

## Slow start-up from the vpb line

The supply current took about 5 us to settle after en rose (enable bench at typical)
and 3.6 us after the supply ramp. The L = 4 loads put about 330 pF of gate on vpb,
which the 50 uA vpb diode slewed slowly. The vpb branch now runs 400 uA, and in the whole
sign-off run start-up takes 0.38 us from the ramp and 0.62 us from en at typical.

## Tuning range too low at code 0

The top of the range was 171 MHz at typical against 235 MHz planned, because the cells
and wiring add about 1 pF a line more than the bank budget assumed. The fixed MIM of
each bank line went from 1.33 pF to 0.32 pF (12.5 um square), which gives 236 MHz at
code 0 and 32.6 MHz at code 255 at typical.

## Noise figure over 20 dB

With G3 = G the noise figure was 20.96 dB at typical. The split tails dominate: a
tail's noise current reaches the output through R_deg, so each cell adds
2 gamma g_mt R_deg^2 referred to its input, about 2,000 ohm, four times the plan's
tail term. R_deg of gm_in went from 345 to 253 ohm, so G3 = 1.25 G, which lowers the
gyrator's share by (G/G3)^2 and gm_in's own tail term with R_deg^2. In the whole
sign-off run NF is 19.0 dB at typical and 19.3 dB at fast, and IIP3 pays about 2 dB.

## Simulator settings for hand runs

Decks run by hand in ngspice without the kit's spinit (ngbehavior=hsa) gave about 1 mA
more supply current and different bias points than the sign-off tool, which loads it.
Hand runs must copy the kit's spinit into the run folder as .spiceinit.

## Common mode of node B sensitive to load sizes

Node B's loop corrects its own cell and gm_in through one quarter of gm2's loads, and
its DC loop gain is about 13 dB, so a 2.5% error in gm_in's loads moved node B by
about 100 mV. The fixed loads are trimmed to put both nodes within 15 mV of vcm at
tt, slow and fast. The stronger loops of the second part replaced this trim (see below).

## Node A dummy too small

The node A dummy was first sized for the mixer load alone (0.59 pF), but gm_in's L = 4
loads put 0.63 pF of drain on node B (an AC run of vhf_gm_in alone at typical), so Ca
was about 0.5 pF below Cb at code 0. The dummy is now 1.13 pF (23.6 um square), and the
bank's fixed MIM shrank to 0.1 pF to keep 237 MHz at code 0 at typical (199 MHz at
slow).

## Q low at the fast corner

The cells' output resistance halves from typical to fast (13.9 kohm to 7.6 kohm
differential for vhf_gm alone, an AC run at each corner), while R_Q tracks the
resistor corner only. With R_Q at 4.4 kohm Q was 3.9 at typical and 3.1 at fast. R_Q
is now 4.9 kohm, which centres Q between the limits over the corners at the cost of
about 0.5 dB of IIP3.

## IIP3 at slow

In-band IIP3 is met at typical and misses -5 dBm at slow. At slow the constant-gm bias
lowers the pair's Vov (vdsat 0.11 V), and G3 = 1.25 G, which keeps NF under 20 dB at
fast, raises the node swing by about 2 dB. Three attempts were run, each with one
change from the design of the time:

| Attempt | IIP3 at slow | Cost |
|---|---|---|
| G3 back to G (R_deg of gm_in 345 ohm), linearity bench at slow | -4.6 dBm | NF 21.0 dB at typical |
| vcm 60 mV higher (replica resistor L 15 um), linearity bench at slow | -6.0 dBm | less load headroom at slow |
| input pairs 260 um with R_deg for the same G, and vcm 60 mV higher, whole sign-off run | -5.4 dBm | Q 2.75 and function 17.4 dB at fast, NF 19.7 dB at fast |

None met both rows, because the split tails set the noise (2 gamma g_mt R_deg^2 a
cell) while the pair's Vov at slow sets the linearity, and both move with R_deg and G3
in opposite directions. With the core extracted the row read -6.1 dBm at slow and
-2.8 dBm at typical in the whole sign-off run of 0bb579d. It was met later by the
cells' current at slow, not by R_deg or G3 (see "Bias current spread over the corners"
below).

# Corners, crossings and the drawn core

The notes below come from the work that closed the corners and drew vhf_gyrator. Unless
a note says otherwise, its figures come from `signoff sim` on prototype netlists of the
schematic (hand runs), and the final figures are those of the README, from the whole
sign-off run with the core extracted.

## Stack out of saturation at the hot crossing

At ff, 85 C and 1.62 V with low resistors the first cut put vcm at 1.215 V, 135 mV above
the best place for it, because vcm was a replica of the pair's V_GS on a resistor whose
drop grows as the constant-gm current rises. The loads kept only 34 mV above vdsat, Q
fell to 1.9 and the common-mode loops lost their DC gain (the figures of the review of
the first cut). vcm is now placed from both rails in vhf_bias: vbot is the old replica
with a shorter resistor (pair V_GS plus about one tail vdsat), vtop is a wide L = 4 lvt
follower on vpb (vdd less the loads' vdsat, within 40 mV at every case), and vcm sits
26% of the way from vbot to vtop. The loads keep 0.15 V at the hot crossing and the tails
70 mV, and Q there is 3.08 to 3.22 on the extracted core.

The tap is set low on purpose. Every step toward the tails' side cost Q at the hot
crossing, and every step toward the loads' side cost IIP3 at typical, because the gain
at f0 rises with Q. These are the attempts, each a whole set of prototype runs:

| Attempt | Q at the hot crossing (45, 100, 180 MHz) | Cost |
|---|---|---|
| vcm from both rails at the midpoint | 2.54, 2.49, 2.43 | |
| plus pairs 1.5x, controlled loads 1.6x, tap 0.36, R_Q 5.2 kohm | 2.90, 2.85, 2.81 | IIP3 -4.9 dBm at typical |
| pairs 2x, R_Q 5.3 to 6.1 kohm | 3.07 to 3.15 | IIP3 -5.4 dBm at typical, top of the range 182.5 MHz at slow |
| pairs 1.5x, tap 0.26, tail replica 4.5 um, R_Q 4.8 kohm (kept) | 3.45, 3.35, 3.27 | tails at slow 0.14 V above vdsat |

The measured stack is in doc/headroom.md (`make crossings`).

## Common-mode loops too weak to hold the nodes

The error amplifier's 3.1 kohm degeneration left 13 to 20 dB of DC loop gain, so node B
sat up to 113 mV off vcm at the crossings. With the degeneration cut to 0.7 um the loop
gain rose by 5 dB but the phase margin fell to 42 degrees. The second pole was the sense
node: two 50 kohm resistors into the amplifier's gate put a pole near the 50 MHz
crossover. A 0.15 pF MIM across each sense resistor cancels it (phase margin 72 degrees
with the old degeneration), so the degeneration could go. The DC loop gain is now 18 to
35 dB and the larger node offset is at most 33 mV at the corners and 31 mV over the
mismatch samples.

## Error amplifier turned the loop over at the hot crossing

With vcm moved down to 1.01 V at the hot crossing, the amplifier's standard-Vt pair
(V_GS 0.75 V) left its tails 9 mV below vdsat. The split tails then behaved as one
resistive tail, the common mode of the sense input reached the diode with the wrong
sign, and the cmfb bench measured a DC loop gain of -39. The pair is now nfet_01v8_lvt
(V_GS 0.65 V), which keeps the tails 0.11 V above vdsat there.

## Resistor bars simulated higher than the schematic

The first extraction put G 15% low and the top of the range at 139 MHz at slow. Magic
extracts each res_high_po bar with the kit's fixed-width model, which adds one contact
resistance per bar, so R_deg drawn as two 2.4 um bars came out at 407 ohm against the
schematic's 338 ohm. Every resistor of the core is now two bars in the schematic too
(R_deg 2 x 1.8 um, the sense resistors 2 x 24.5 um, R_Q 2 x 9.4 um), and LVS checks the
lengths.

## Top of the range lost to the core's parasitics

With the core extracted the top of the range fell from 190 MHz (schematic) to 156 MHz at
slow. The drain wiring of the first load block carried 0.43 pF a node line, mostly
metal2 tracks over the rows, and the off bank switches carry most of the rest of the
fixed capacitance. The load block was redrawn with short collection pieces and narrow
metal3 straps (0.30 pF a net, of which 0.19 pF is inside the kit's device cells), which
gave 161 MHz. Removing the bank's 0.1 pF fixed MIM and halving the switches of bits 5
to 7 (R_on C 40 ps at slow, the plan's budget) gave 181 to 183 MHz. Quarter switches
gained only 3 MHz more and cut Q at the hot crossing to 2.89, and a 0.2 pF sense MIM
(for phase margin) cost 4 MHz, so neither was kept.

## GDS without high-po resistors

A GDS written by Magic after a DRC or an extraction in the same session carried the
resistors as generic poly, and LVS found res_generic_po in the layout. The layout script
now only draws and writes the GDS, and signoff runs the checks on it.

# The model

The model's parameters come from the whole filter at its operating point, not from
cells benched alone. The model bench brings both gyrator nodes out as ports, injects a
differential AC current into each in turn and inverts the two columns of node voltages
into the nodes' admittance matrix. Y_AB and Y_BA give G1 and G2 with their excess phase,
and Y_AA and Y_BB give each node's whole capacitance and conductance, at code 0 and with
each bit alone. At tt the model then lands 0.2% from the transistors' f0 and 0.15% from
their Q at the code nearest 100 MHz (hand run of the model bench at tt, extracted core).

## Node loss rises with frequency

In the first hand run at tt, with the core extracted, node A's conductance at code 53 was 72 uS at 20 MHz and
131 uS at 180 MHz, because each on bit's switch resistance in series with its MIM adds
w^2 C^2 R_on. One value taken at 100 MHz would have put Q wrong at both ends of the band.
The bench fits g = a + b f^2 to five frequencies from 20 to 180 MHz for code 0 and for
each bit, and the model takes the f^2 part at each code's own centre frequency.

## Excess phase of the transconductors

In the same run Y_AB and Y_BA are ahead in phase by 0.56 and 0.34 degrees at 100 MHz (-16 ps and
-9 ps as delays), and the advance grows in proportion to frequency. Its source was not
traced. Without it the biquad of the same parameters gives Q 4.35 at code 53 against
4.07 with it and 4.06 on the transistors. The model delays each cell's input by its own
tau, taken to first order from the node slope.

## Model IIP3 reads high

The cubic terms come from DC sweeps of each gyrator cell with both loops closed and from
two tones at 20 and 24 MHz on the input cell. In the whole sign-off run of 0bb579d the
model gives +0.7 dBm at tt and -1.1 dBm at slow, against -2.8 and -6.1 dBm on the
transistors with the core extracted. A hand run (core extracted) with tones at
10 and 12 MHz gave the input cell IM3 products 11 dB apart on its two sides, which a
memoryless cubic cannot give. That split turned out to be the bench's own: the tones
start at zero and the input coupling (5 pF into 38 kohm, 0.19 us) was still settling in
the window from 50 ns, and its decay leaked into the lower product. A run of the same
two tones at slow (schematic, a hand run) put the products 1.9 dB apart in the window
from 50 ns, 0.6 dB apart from 0.3 us and 0.0 dB apart from 1.05 us, with the fitted
cubic 7% smaller there. The model bench now takes its window from 1.05 us. The model's
IIP3 still reads 3 to 5 dB above the transistors' (-0.05 and +2.2 dBm against -2.9 and
-2.7 dBm at tt and slow, model and linearity benches in the whole sign-off run of
9b6c986), so the model leaves out products that the transistors make, and the linearity
rows stay on the transistors.

## A test file that stopped on an error still passed

When the model's tests first failed to compile their testbench, tests/all.tcl printed
"70 passed, 0 failed" and exited 0, because tcltest reports a file that stops on an
error only as a line of text. The runner now counts the files that reach their end and
fails when one does not.

## Spectrum with a wrong frequency axis

The first multi-channel spectrum took 16384 samples for its FFT from a record of 11253,
so every bin was placed 1.46 times too low. The bench now takes 8192 samples and fails
when the record is shorter than that.

# Dynamic range, the bank's plates and power-down

These notes come from the work that flattened the bias current, counted the bank's
plates and defined power-down. Figures name their runs. Hand runs are `signoff sim` runs
of one bench at one corner; the final figures are those of the README, from the whole
sign-off run with the core extracted.

## Where the noise and the third-order products come from

Before choosing a lever we split the output noise at 100 MHz by device group (.noise
contributions squared and summed, which equals the whole output noise to 1%) and took
each transconductor's third-order current at slow from the two-tone record. A cell's
third-order current is its output current at 2 f1 - f2 (or 2 f2 - f1) less G times its
own input voltage there; the degenerated pair's output conductance, under 2% of G, is
left out. `make trace` writes both tables into build/trace/trace.md. On the landed
design (hand runs of the two trace benches on the schematic, commit bb27f70), in % of
the output noise power at tt, slow and fast, and in uA at slow:

| Group | tt | slow | fast |
|---|---|---|---|
| gyrator cells' tails | 37.7 | 37.1 | 37.0 |
| gm_in's tails | 15.1 | 15.1 | 14.5 |
| PMOS loads | 25.3 | 26.0 | 25.9 |
| degeneration resistors | 12.4 | 12.6 | 12.5 |
| input pairs | 7.6 | 7.4 | 8.1 |
| 100 ohm source | 1.3 | 1.2 | 1.4 |
| R_Q | 0.5 | 0.5 | 0.5 |
| everything else | 0.2 | 0.2 | 0.2 |

| Cell | input at 99 MHz | at 97 MHz | at 103 MHz |
|---|---|---|---|
| gm_in | 40.7 mV | 0.35 uA | 0.27 uA |
| gm1 | 208.6 mV | 2.02 uA | 2.01 uA |
| gm2 | 205.9 mV | 1.87 uA | 1.81 uA |

The gyrator cells see five times gm_in's swing and make 15 dB more third-order current
each, so they set IIP3, and only their linear range, which goes with their current,
moves it without moving NF. gm_in's own products are 2 dB apart in the filter. The
11 dB split seen on the model bench was that bench's window (see "Model IIP3 reads
high").

After the change (`make trace` on e8e2f09, schematic) the noise splits the same way
(tails 52.7, 54.3 and 49.5%, loads 25.3 to 25.6%, degeneration 12.0 to 13.3% at tt,
slow and fast), and at slow gm1 and gm2 make 0.64 and 0.84 uA at 97 MHz and gm_in
0.17 uA, 7 to 10 dB less than before for 7% less swing.

## Bias current spread over the corners

IIP3 at slow sat 1.1 dB below the limit because the tails carried 0.68 of their typical
current there. G3 moves IIP3 and NF together, so the difference between them is set by
the cells' current, and the old constant-gm core set that current as 1/(mu R^2): 1.02 mA
a side at slow and 1.92 mA at the hot crossing, a ratio of 1.90. The hot crossing bounds
the current, since its loads keep the least headroom and its Q falls with more current.

The core is now a beta multiplier in weak inversion on an n+ diffusion resistor, so its
current is n V_T ln K / R_B. The diffusion's +1,420 ppm/K takes back part of V_T's rise
over temperature, and the kit's model spreads it by about ±10% over the corners. The NMOS pair runs 10 uA with K = 8
at L = 1 um, Mcn1 at 0.1 uA/um and Mcn2 at 0.013 uA/um. Mcn1's gm/I is 23.7 /V at
typical against 30 /V deep in weak inversion at that length, so gm n V_T / I is 0.79
(0.91 for Mcn2). R_B is 7.7 kohm (2 um by 129 um). Every mirror of pg runs at 1.55 uA/um
against 3.6 uA/um before, which leaves each of them at least
0.11 V above vdsat at every case. The vbot replica resistor went from 4.5 to 5.2 um,
because with 4.5 um vcm sat 25 mV lower at the hot crossing and loop A kept 44.9 degrees
of phase margin there (cmfb bench at fast, 1.62 V).

| Figure | Before | After | Run |
|---|---|---|---|
| tail a side, typical | 1.475 mA | 1.580 mA | headroom, schematic |
| tail a side, slow | 1.015 mA | 1.272 mA | headroom, schematic |
| tail a side, fast | 2.187 mA | 1.910 mA | headroom, schematic |
| tail a side, cold crossing | 1.529 mA | 1.550 mA | headroom, schematic |
| tail a side, hot crossing | 1.924 mA | 1.727 mA | headroom, schematic |
| hot crossing over slow | 1.90 | 1.36 | headroom, schematic |
| supply current, typical | 10.2 mA | 10.85 mA | startup at tt, core extracted |
| IIP3, slow | -6.10 dBm | -1.41 dBm | linearity at slow, core extracted |
| NF, typical, slow, fast | 19.2, 18.8, 19.5 dB | 19.27, 19.04, 19.38 dB | noise, core extracted |
| Q at 45, 100, 180 MHz, hot crossing | 3.08 to 3.22 | 3.46, 3.31, 3.36 | selectivity at fast, 1.62 V, core extracted |
| loop A phase margin, hot crossing | 46.4 degrees | 50.1 degrees | cmfb at fast, 1.62 V, core extracted |
| start-up from the ramp, slow and fast | | 0.49, 0.23 us | startup, core extracted |
| start-up from en, typical | 0.62 us | 0.67 us | enable, core extracted |

The After column comes from hand runs on the bias change alone (commit 01e3285), before
R_deg was shortened and power-down was defined; the final figures are the README's. The
Before column comes from the same benches on the former core, except supply current, NF
and start-up from en, which are the whole sign-off run's figures of 0bb579d. NF was run
with the vbot replica resistor still at 4.5 um.
IIP3 at slow gained 4.7 dB (5.3 dB with the replica at 4.5 um), more than the 1.9 dB that the current alone explains. The
gain at the code nearest 100 MHz fell from 13.05 to 12.42 dB there, and vcmi rose by
0.1 V, which gives gm_in's tails 60 mV more room at slow.

The supply now moves the tail current by 11% between the hot crossing and the fast
corner, half of it in the core (DIBL of Mcn2 and the PMOS mirror's drain voltages) and
half in the mirrors to the tails. G at slow rises with the current, so the top of the
range at slow moves up by a few per cent (see the next note).

Node B then sat 50 mV above vcm at fast and 15 mV below it at slow (headroom bench,
schematic), because gm_in's tails and loads track less well over the new current's
spread, and the larger node offset read 43.8 mV at fast (cmfb bench, core extracted,
limit 50 mV). gm_in's outer load pair is now 1% narrower (792 um), which gives 37.6,
28.3, 7.3, 17.5 and 26.2 mV at fast, slow, tt and the two crossings (hand runs of the
cmfb bench, core extracted) and costs loop A 0.7 degrees at the hot crossing.

## Top of the range lost to the bank's plates

The kit's MIM model has nothing from a plate to the substrate, and each bank line carries
the bottom plates of its eight MIMs. With the 0.14 um of metal3 beyond each MIM they
cover 8,590 um^2 with 919 um of edge, and the keepers' n-wells on the line add about
80 um^2. At Magic's sky130A figures that is 154 fF a line, so the line's estimate went
from 25 fF to 180 fF. With the flatter bias, the plates and the power-down devices the
top of the range read 178.9 MHz at slow and the bottom 40.6 MHz at fast (hand AC runs at
codes 0 and 255, core extracted), against 183.6 MHz wanted at slow for 2% of margin.

The fixed capacitance at code 0 is mostly the mixer's load, gm_in's drains and their
dummy on node A, and the off switches, and none of them can shrink without costing Q or
the match of the two nodes, so G went up instead. R_deg is now two bars of 1.6 um in
place of 1.8 um in the schematic and in the layout script, which raises G by about 5%:
187.9 MHz at slow and 42.7 MHz at fast in the same hand runs. Q rises with G, and IIP3
at slow pays for the lighter degeneration (-1.4 dBm on the bias change alone, commit
01e3285, and -2.8 dBm after, a hand run at 929ec02, linearity bench, core extracted).
The drawn core passes DRC, LVS and its row with the shorter bars.

## Off plates driven below ground at enable and power-down

With en low nothing held the gyrator nodes, and both sat near the supply (1.79 V at
typical). Every MIM of an off bit then held the whole node voltage, and when en rose the
plates followed their nodes down. In the enable bench with the core extracted the lowest
off plate reached -0.52 V at typical (code 53) and -0.47 V at the hot crossing
(code 79), with node B down to 27 and 44 mV, so the switch junctions conducted.

A minimum NMOS on each line, on the inverted en, held the lines at vss in power-down.
The plates then rose with the nodes, but the nodes fell back to 13 to 34 mV at tt and
slow (enable bench, core extracted), because vbn brought the tails up 0.5 us before
the 330 pF of load gates on vpb came down. With both nodes low each cell's pair is off,
so the node that rises first turns on the other cell's pair and holds the other node
down. The cross-coupled cells latch in common mode until the loads are fully on.

Taking the tails' reference from a mirror of the loads (vbn fed from vpb, with 10% from
the core) brought the loads up first. That held the nodes above 0.6 V, but at code 0 both
nodes rose to the supply before the tails caught up, the keepers pulled the smallest
plates down to about 0.45 V meanwhile, and the plates fell to -0.24 V at typical and
-0.35 V at fast when the nodes came back (hand runs of the enable bench at code 0,
schematic). No order of loads and tails was found that avoids both cases.

The lines are therefore held until the bias has settled. vhf_bias makes hold from en
through an RC of about 1.2 us and three inverters, the first at half the supply so that
the delay spreads only with R and C, and each line has an NMOS of 12 um to vss on hold,
which sinks the loads' 3 mA at 0.1 V. The release comes 0.6 to 1.1 us after en, when
vpb, vbn and vcm have settled. A review of that change showed that when en fell the
lines dropped from vcm in a few nanoseconds, the plates went to -0.5 V and, with the
keepers off in power-down, stayed below ground, so a restart 2 us later read -0.27 V at
typical and -0.34 V at slow (hand runs, schematic). Each plate now has its own NMOS to
vss on enb, wider from bit 4 up, and the last inverter pulls hold up through 1 uA, so the
lines come down over about 50 ns and the plates are held as they go. The enable bench
runs the code nearest 100 MHz and code 0, and at code 0 it also takes en low at 4 us and
high again at 6 us.

The release itself still latches for a moment: at slow node A reaches the supply for
about 50 ns before both nodes settle (hand run, schematic), and the worst plate is the
smallest bit's at code 0. These are the enable bench's figures on e8e2f09 with the core
extracted (hand runs):

| Case | Lowest off plate | Lowest node common mode | Off current | Start-up from en |
|---|---|---|---|---|
| tt | -0.103 V | 0.788 V | 0.012 uA | 0.98 us |
| slow | -0.096 V | 0.841 V | 0.0004 uA | 1.23 us |
| fast | -0.128 V | 0.774 V | 2.5 uA | 0.77 us |
| hot crossing | -0.073 V | 0.750 V | 2.3 uA | 0.85 us |
| cold crossing | -0.082 V | 0.809 V | 0.0004 uA | 0.80 us |

The loads now stand across the whole supply with en low and leak through the
pull-downs, which takes the off current at fast from 0.1 to 2.5 uA. The line pull-downs
and the plates' NMOS add an estimated 15 fF a line at code 0 (junction and overlap
capacitance of 12 um on the line and 15 um on the plates of bits 4 to 7).

## Supply current that rang from step to step

In a hand run of the enable bench at the cold crossing at code 0 (schematic, a
prototype with the strong line pull-downs and no plate pull-downs), the supply current
alternated by 0.5 mA between consecutive time steps for the whole settled part, while
the node voltages moved by microvolts. It was trapezoidal ringing in the branch current
of the supply source, and the settling test failed on it. The enable bench now
integrates with Gear's method, which damps it.

The AC benches' operating point hints (benches/nodeset.spice) were first taken from the
former bias core, whose pg and ng sat at 0.72 V. They still converged on the new core,
but the hints are now its own operating point at slow (pg 0.80 V, ng 0.48 V).

## Sign-off run longer than CI allows

CI took 43 to 51 minutes against the 30 it aims at, and the function bench alone was
half of the run's CPU time. Each transient is now as long as its figure needs. At slow
the function bench's output then settled 1.6 us after the supply ramp started, so its window
was 20 periods of f0 from 2 us (2.8 us at a 100 ps step since the two-step release), and a 50 ps step in place of 20 ps moved the rejection by
less than 0.01 dB. The two tones of the linearity bench and their third-order products
repeat every 1 us, so its window is that one period, from 0.3 us where IIP3 has settled
to 0.01 dB, at a 100 ps step in place of 25 ps.

The tuning bench took 17 minutes at slow in CI because no code's operating point
converged directly. Each went through gmin stepping and a quarter of them on to source
stepping, 800 to 3,300 iterations a code. Nodesets on the bias lines, the common modes
and the node lines (benches/nodeset.spice) bring that to about 15, and the selectivity
bench uses them too. At the default reltol the path that the operating point took moved
a code's f0 by up to 0.01%, and the largest step by 0.12% of itself, so the tuning bench
converges to a reltol of 1e-4. Its figures then agree with a run at a reltol of 1e-6.

Single runs at slow with the core extracted, at most two at a time on a shared machine:

| Bench | Before (min) | After (min) | Figure before | Figure after |
|---|---|---|---|---|
| function | 9.8 | 3.0 | rejection 20.391 dB | 20.396 dB |
| linearity | 7.0 | 1.5 | IIP3 -6.103 dBm | -6.096 dBm |
| tuning | 6.3 | 0.8 | top 181.06 MHz, bottom 26.107 MHz, step 2.490% | 181.05 MHz, 26.107 MHz, 2.487% |
| selectivity | 0.7 | 0.3 | Q 4.26, 3.954, 3.955, rejection 20.47 dB | the same |

The model bench takes 2.5 minutes at slow, and cmfb, noise, startup and code_step
under 35 seconds each, so they are left as they were. With the bias, plate and
power-down changes in, the whole .ci/run on a fresh clone took 8 minutes 11 seconds on
8 cores (commit 9b6c986).

# Power-down at every mode change and the drawn leaves

These notes come from the work that made power-down safe at every mode change and drew
vhf_capbank, vhf_gm_in and vhf_bias. Hand runs are `signoff sim` runs of one bench at
one corner, on the schematics unless a note says extracted; the final figures are the
README's, from the whole sign-off run with all four leaves extracted.

## Plates driven below ground by short pulses on en

A review of the landed power-down showed that a low pulse on en of 30 to 100 ns drove
every off plate to about -0.5 V, and that glitches of 1 to 10 ns collapsed the bias
without ever asserting hold (shared design review, E1 and W1). The cause was that the
bias switches, the plate pull-downs and the release RC each followed en on their own,
so a short pulse reached some of them and not others.

vhf_bias now holds the whole sequence in a subcell, vhf_seq. en empties a 0.72 pF
capacitor through a strong NMOS and a Schmitt trigger turns it into pd, which stands
for at least 40 to 60 ns once the capacitor has refilled through 100 kohm. pd empties
the line ramp at once, so hold rises and the lines come down through their pull-downs
with the cells still biased. The bias itself is switched off only after pd has stood
for about 0.2 us (a second RC), so a short pulse re-runs the release of the lines and
plates and leaves the bias running. While the lines are held, V_K sits at vss through a
50 um NMOS and every off plate is held at V_K by its own holder, an NMOS gated by the
NOR of its bit and seatb, so an on bit's switch never shorts V_K. On the schematic the
enable bench (pulses of 1, 4, 10, 30 and 100 ns and 2 us at two codes) reads its
lowest plate at -0.095, -0.057, -0.127 and -0.093 V at tt, slow, fast and the hot
crossing (hand runs).

Two ngspice failures came with it. A single pd switching the bias off with sharp edges
stalled the transient at tt: ng pulled down in a nanosecond drags sb, the source of
the 800 um Mcn2, below ground through its gate, and the junction diode of R_B's n+
diffusion takes the time step to nothing. ng is now let down through an L = 2 NMOS. The
supply check's sink stopped every supply-ramp transient at slow (see "Start-up at slow
that found no operating point" below).

## Plates let go near vcm

The landed release let the plates go before the lines rose, so they came up near vcm
and the keepers took 8 to 10 us to bring them to V_K. A code step 2.8 us after en then
pulled both nodes to 0.303 V at slow (E2). Holding the plates at V_K through the rise
of the lines kicks V_K up to about 0.9 V, and its 2 uA took 3 us to bring it back (W2).

The release now comes in two steps on two ramps charged by pg mirrors, so both follow
the bias current. The first lets the lines go once the bias has settled, 0.5 to 1.0 us
after en. The second lets the plates go a fixed share of the bias ramp later (0.3 us at
the hot crossing and 0.6 us at slow with the first 0.51 pF ramp), once both nodes have
come out of the common-mode latch that the release still causes for up to 0.13 us at the
hot crossing. V_K now
carries 10 uA, so it is back within 0.1 V of its level by then. A first try let hold
fall slowly to avoid the latch. It stalled ngspice at slow on R_B's junction and was
dropped.

A review then showed that after a 10 us supply ramp with en tied high the supply check
let the lines go at 0.88 V at the hot crossing, the release latched there with line B
at 0.16 V, and seatb let the plates go off their level, so a code step 2 us after the
supply was up pulled node B to 0.491 V (schematic). Each bank now holds its off plates
until both of its own lines are above an NMOS threshold as well as until seatb rises:
two NMOS in series on p and n against a 1 uA pull-up, and sbl = AND(seatb, up) in place
of seatb at the holders' NOR gates. The plates are thus never let go from a latched
line, so the plate ramp no longer has to outlast the latch and is now 0.34 pF, which
takes about 0.2 us off the start-up at slow, where the whole run before read 1.996 us
against 2 us with the bias extracted (its ramps carry 14 to 16% of wiring).

The holding does not cure the case in full. With every leaf extracted the step after a
10 us ramp reads 0.508 V at the hot crossing, against 0.507 V without it, because there
the supply check lets the lines go at 0.81 V of supply: the lines are up, but V_K is far
below its level, and the plates that are let go with it stay off V_K until the keepers
bring them over. The row is met with 8 mV to spare. A supply check with a higher
threshold would widen it, and the slow corner, which already releases at 1.43 V, sets
how far it can go. From the release, code steps of 0 to 255 and 0 to 128 at 2 us after en read
0.622 and 0.649 V at slow (hand run of the code_step bench, schematic), against 0.303 V
before.

## Release at a low supply on a slow ramp

With en tied high, the release RC followed a 100 us supply ramp, so the lines were
released while the supply passed 0.6 to 1.1 V and the cells latched (E3). The line
ramp is now emptied while vdd is less than a PMOS threshold above vcm (Mdet against a
sub-microamp sink from vbn), so the release waits for the supply that the stack needs.
On a 100 us ramp the lines are released at 1.47 V at slow and 0.99 V at fast, and the
lowest plate is -0.005 and -0.047 V (hand runs of the ramp bench, schematic).

The ramp bench takes no tone, which would hold the time step to a fraction of a period
for 100 us, so its start-up is counted from the end of the ramp to the plates' release
and both node common modes within 2%. Its transient starts from zero (uic): at slow the
operating point at zero supply fails in gmin and source stepping.

The reviewer's two doubts were run again on the schematic. On a 10 ns supply ramp with
en high, hold never stands above vdd (at most -0.2 mV at every corner and the hot
crossing). While the lines are held V_K sits at vss with them, so a keeper's source
junction is forward-biased only on the supply ramp itself, by at most 0.17 V at the hot
crossing, 0.05 V at slow and 0.03 V at tt (hand runs).

## Top of the range lost to the drawn leaves

Drawn, vhf_gm_in puts about 0.86 pF on each line of node B where the schematic counted
0.62 pF, mostly in the kit's PMOS cells beside the L = 4 gates, and node A's dummy must
follow it (26 um in place of 23.6 um). The drawn bank adds 265 fF a line at code 0, where
the schematic counted 180 fF: 159 fF from the line to the substrate and 90 fF on the
plate side (switch contacts, the MIM cells' top plates, code lines) that the estimate
left out. Magic also counts the metal4 over each MIM as line-to-plate capacitance, which
adds 977 fF at code 255. With gm_in, the core and the bank extracted the range read
170.0 MHz at the top at slow and 40.5 MHz at the bottom at fast (hand AC runs at codes 0
and 255).

The span still fits, so G went up rather than any capacitance down. R_deg bars of 1.3 um
in place of 1.6 um gave 183.95 MHz at slow and 43.85 MHz at fast in the same hand runs,
against 183.6 and 44.1 MHz wanted for 2% of margin on the specification's limits. The
whole run with every leaf extracted then read IIP3 at slow at -5.06 dBm, against the
limit of -5 dBm: the lighter degeneration cost 2.3 dB there.

The tails therefore carry 5% more, from R_B of 122.9 um in place of 129 um (7.3 kohm),
which gives back linearity as 20 log of the current and G only weakly, and R_deg went
to 1.32 um to keep the top of the range. In hand runs with every leaf extracted, 1.34 um
gave IIP3 of -3.72 dBm at slow and -3.65 dBm at tt, and 1.32 um gives -3.91 dBm at slow,
183.74 MHz at the top at slow and 43.86 MHz at the bottom at fast. The supply current at typical
rose from 10.75 to 11.28 mA (startup bench, extracted).

# The drawn bias

vhf_bias and the vhf_seq inside it are drawn flat by layout/vhf_bias.tcl, and
signoff/vhf_bias.toml checks them with the bias bench: the whole filter on the startup
bench's supply ramp with en tied high. The figures below are that bench's, from hand runs
with vhf_bias, vhf_gm_in and vhf_gyrator extracted and vhf_capbank from its schematic.

## Start-up at slow that found no operating point

Since the power-down sequence went in, every transient from a supply ramp at slow
stopped at its first time point, on the schematic too (the startup bench and the bias
bench). The kit's ss model of an nfet_01v8 0.42 um wide and about 19.9 um or longer has
no solution near Vds = 0: a single device failed its operating point at 13 of 15 points
with Vds of 0 to 0.1 V, while 19 um and shorter, or 1 um wide, solved at all of them, as
did every size at tt and ff. vhf_seq's Mdsk, the 0.42 by 20 um sink of the vcm detector,
was such a device. It is now two gates in series of 19 and 1 um, which carry 2 to 3%
less than the single gate at tt, slow and fast where that one solves (0.83 V on the
gate, 0.9 V across); two gates of 10 um carried 9 to 13% less. The startup bench at slow
then gives 0.95 us again.

## Rows and channels

Every device sits in a row with its gate contacts toward one channel, and each of its
stripes and gate pads drops in metal1 to a metal2 track there. Two rows face each other
across most channels; where the stubs of the two sides would cross in a cycle, each
side gets its own tracks and a short metal3 column joins a net's two. A net of several
channels runs on a metal3 column near its stubs, the MIM nets on columns beside the MIM
stack, and vss on a column right of it.

Mcn1 and Mcn2 are 90 units of one 10 um finger in two facing rows of 45, Mcn1 at
columns 6, 15, 22, 29 and 38 of both, with dummies at the row ends. The pg mirrors share
one row with dummies at its ends: Mcp1 and Mcp2 in the middle, each other mirror in two
halves on either side of them, and Mr1 and Mr2 next to the dummies. R_B sits at the left end of the top
row and the release delay's resistors at its right end.

The first routing took every net of several channels to a spine right of the rows, and
start-up at slow read 1.77 us against 1.40 us on the schematic; the columns near the
stubs brought it to 1.61 us and the block from 186 x 184 um to 162 x 160 um. Most of
what is left is the wiring on the release ramps, about 100 fF on Cr1 and 80 fF on Cr2
(14 and 16% of each), which delays the plates' release. seatb and vk, which the
release kicks, settle last at every corner:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 0.83 us | 0.97 us |
| slow | 1.40 us | 1.61 us |
| fast | 0.47 us | 0.56 us |

Rst, Rtop and Rbot are drawn as two bars and Rx as four, so that they fit the top row.
Each bar past the first adds one contact, about 1 kohm in the kit's model, so the
extraction holds Rx 1.6%, Rst and Rtop 1% and Rbot 2.8% above the schematic; vcm moved
by 1 mV at typical.

# The drawn input transconductor and bank

vhf_gm_in is drawn by layout/vhf_gm_in.tcl: the pair (four units a device) and the
split tails in common-centroid rows with dummies inside p+ rings, the loads in two
common-centroid rows of eight units with dummies, the coupling MIMs at the outer edges
and the two sides mirrored, with the source, gate and node B tracks crossing over at the
centre. R_deg is one 5.73 x 3.2 um bar laid across the centre between two dummy bars.
Drawn as two bars in series it would add a contact head and simulate about 322 ohm in
place of 250 ohm, so it is not interdigitated.

NF at fast kept 0.64 dB of margin, and gm_in's tails make 15% of the output noise, so
we tried taking them out of the differential path: one common tail with R_deg split in
two halves to the common node. The halves drop about 0.2 V (1.76 mA through 125 ohm),
while gm_in's tails keep 0.184 V above vdsat at the hot crossing, and the common tail
left 5 mV there and 20 mV at fast. NF fell from 19.34 to 18.91 dB at fast and from 19.14
to 18.81 dB at the hot crossing, but at the hot crossing q_100 fell from 3.53 to 3.25,
the gain at 100 MHz from 11.11 to 10.13 dB and reject_3f0 from 19.51 to 18.81 dB, and
the tails left saturation at every signal peak (hand runs, schematic). The split tails
stay.

vhf_capbank is drawn by layout/vhf_capbank.tcl, one cell for both banks: the MIM rows
of the p and n lines mirrored about a channel of code lines, each bit's switch, keeper
and holder at the inner end of its rows, and the NOR gates along the bottom. Bits 5 to 7
are 2, 4 and 8 units of bit 4's size, each its own instance in the schematic too, so the
schematic is what is drawn and every unit keeps its own mismatch draw. Its planted fault
draws bit 7's lowest row on bit 6's plate and code line, which LVS refuses.

# Sign-off time with every leaf extracted

With all four leaves extracted, each ngspice run spent about 42 s expanding the netlist
before its analysis, because the extraction gives every finger of every transistor its
own instance (873 in all, against about 200 in the schematics) and the kit's models are
parameter-heavy subcircuits. A whole run of the filter's configuration has about 170
ngspice runs, so the tuning bench alone took 10 to 17 minutes a corner. `make extracted`
now takes signoff's extraction of each leaf and merges the parallel fingers of each
transistor (same model, width, length, gate, bulk and pair of source and drain nets)
into one device with nf fingers and its junctions summed on the nets they sit on
(scripts/merge_extracted.tcl, vhfmeas::merge_fingers). Every capacitor is kept. Each
configuration simulates that netlist (`extracted` in its cells), about 190 devices, and
a run of the noise bench went from about 45 s to 4 s. The noise figure at typical moved
from 19.19 to 19.22 dB (vhf_gm_in's configuration, hand runs).

The enable bench was one run a corner with two 20.5 us transients at 0.4 ns steps. It is
now two benches, enable at the code nearest 100 MHz and enable_zero at code 0, one
transient each, at 1 ns steps (ten points a period of the tone) and 0.5 ns steps (six or
more at code 0's f0), so that they run side by side, and CI runs the five
configurations side by side too. The function bench takes its window from 2.8 us at a
100 ps step, which reads the rejection at slow within 0.02 dB of 3 us at 50 ps (21.14
against 21.12 dB, hand runs, schematic).

# The range over temperature and the crossings of passives

Hand runs here are `signoff sim` runs of one bench at one point, with every leaf
extracted; the final figures are the README's, from the whole sign-off run.

## Range missed by slow parts hot and by fast parts cold

The tuning rows were held at tt, at slow (ss, -20 C) and at fast (ff, 85 C) only, and
those corners pair each process with the temperature that partly cancels it: f0 falls
with temperature at every process, because G falls with it (R_deg's body has a
coefficient of +514 ppm/K and the pair's g_m falls with mobility). Slow parts at 85 C
read 173.6 MHz at code 0 and fast parts at -20 C 46.68 MHz at code 255 (tuning bench).
At the crossings of passives against transistors, ff with high R and C at 85 C read
176.9 MHz at 1.62 V, and ss with low R and C at -20 C 46.50 MHz at 1.98 V. Over the
specification's ranges f0 at code 0 spreads by 1.55 (173.6 to 269.1 MHz), so the ratio
of f0 at code 0 to f0 at code 255 must be about 6.3 with 2% of margin at each end, and it
was 5.76 at ff, -20 C. The rows napvhf:tuning_top_slow_85c and tuning_bottom_fast_m20c
and the configuration napvhf_rc now hold those ends.

Where the capacitance at code 0 sits (hand runs that removed or scaled one part of the
extracted netlists at ss, 85 C): the bank's switches, off, carry about 0.33 pF a line,
and the MIM bottom plates, which face the line, put 160 fF from each line to the
substrate (9,600 um^2 of metal3); each is worth about 4.4% of f0 at the top. Both sit in
series with nothing at code 0, so which plate faces the line does not matter there.

Attempts:

1. Narrower switches, for less Coff. Switches at 0.5 of their width lifted the top at
   ss, 85 C from 173.6 to 181.3 MHz, but Q at the code nearest 100 MHz fell from 4.40 to
   4.04 at typical and from 3.58 to 3.26 at the hot crossing, because the switches' loss
   peaks at the middle codes; 0.35 of the width gave 183.8 MHz and 3.04 at the hot
   crossing. Not taken.
2. Node A's dummy from 26 to 22 um (0.39 pF less), and every bank unit 8.7% larger
   (5.88 um in place of 5.63 um, bit 4 and the units of bits 5 to 7 23.96 um in place of
   22.98 um). f0 goes as 1/sqrt(Ca Cb), so the smaller dummy lifted the top by 6.2% with Q
   at the codes nearest 45, 100 and 180 MHz 0.6 to 1.7% higher at typical and unchanged at
   the hot crossing; the larger units widen the span. The ends read 184.3 MHz at ss, 85 C
   and 44.05 MHz at ff, -20 C, but code_step_low_cm at the hot crossing fell from 0.508
   to 0.4945 V. In that case, a code step from 0 to 255 2 us after a 10 us supply ramp,
   bank B lets its plates go while node B is still coming up with vcm, so its off plates
   ride above V_K and the keepers, about 3 Mohm each at fast, bring them back only over
   tens of microseconds; the larger units carry more of that charge onto the node.
3. As 2, with the keepers at L = 2.5 um in place of 5 um, which halves their resistance
   and so the time the plates take to come back to V_K. code_step_low_cm at the hot
   crossing reads 0.559 V. The keepers stay above the plan's 1 Mohm at every corner (2.8
   to 3.1 Mohm at fast, 25 Mohm at tt, operating points of the schematic), so by count
   eight off bits add under 3 uS to a line, under 1% of 1/Q. Taken.

With the redrawn bank (DRC and LVS clean, 39,410 um^2 in place of 36,990 um^2) the ends
read 184.8 MHz at ss, 85 C, 43.99 MHz at ff, -20 C, 188.7 and 195.4 MHz at ff with high R
and C (1.62 and 1.98 V), and 43.42 and 43.86 MHz at ss with low R and C (1.62 and 1.98
V). The rows that the change could move, in hand runs: Q at the hot crossing 3.74, 3.58
and 3.59, loop A's phase margin there 52.0 deg (53.7 before), IIP3 at slow -3.83 dBm
(-3.88 before), the model's largest step 2.30% at tt, and NF 0.06 to 0.07 dB higher (19.46
dB at fast), since node A now swings a little more than node B. In the whole run of
57854b7 NF reads 19.37, 19.16 and 19.46 dB at tt, slow and fast, 0.07 to 0.11 dB above
the run of ca88a3a. At 85 C, where no row holds NF yet, it rose from 20.62 to 20.74 dB
with slow transistors and from 20.13 to 20.22 dB with typical (noise bench, hand runs
of the circuits before and after), so that miss, in signoff/pending as nf_85c, grew by
0.12 and 0.09 dB.

# Noise over the supply and temperature ranges

The rows napvhf:nf_supply_temp (tt, slow and fast transistors) and napvhf_rc:nf_rc (the
crossings of passives against transistors) hold NF at every crossing of 1.62 to 1.98 V
and -20 to 85 C.

## NF above 20 dB at 85 C

On the circuit of 783357c six of the twenty-four points missed (noise bench, signoff sim,
every leaf extracted): 20.74 and 20.97 dB at ss with high R and C, 85 C, 1.62 and 1.98 V;
20.07 and 20.29 dB at tt, 85 C; 20.74 and 20.93 dB at ff with high R and C, 85 C. From
-20 to 85 C NF rose by 1.6 dB at slow, about what kT alone gives (1.5 dB): the devices'
noise grows with the temperature while the input transconductance G_in falls, and the
0.6 dB of margin at the project's corners was not enough. At 1.98 V the bias runs more
current, so the loads make more noise and NF is 0.2 dB higher than at 1.62 V.

The output noise at ss, 85 C split as: the gyrator cells' split tails 35%, gm_in's split
tails 16%, the gyrator's loads 13%, the gyrator's R_deg 8.6%, gm_in's loads 8.5%, gm_in's
R_deg 4.2% (.noise contributions of the extracted netlists). A split tail's noise reaches
the output through R_deg, so it counts as a differential current; one tail at the centre
of R_deg carries the same current with its noise in common mode.

Attempts, each against the worst point and IIP3 at slow (hand runs of the circuit of
783357c with its extracted netlists edited, every leaf extracted):

1. gm_in with one tail at the centre of R_deg (two bars of 110 ohm), vcmi as it was.
   20.33 dB at ss, 85 C, 1.62 V and 20.46 dB at 1.98 V, where the tails' 16% share
   promised 0.76 dB less: the tail now sits I R_deg/2 (0.2 V) below the sources and kept
   0.02 V over vdsat at 1.62 V, its current fell 5%, and the gain from the pins fell
   0.63 dB, which lifts the rest of the noise referred to the input.
2. As 1, with vcmi 0.13 V higher (Rtcmi 17 um in place of 12.5 um). The tail keeps 0.12 to
   0.22 V over vdsat and the pair 0.25 to 0.47 V (schematic operating points over the
   corners and crossings). 20.25 and 20.45 dB, with the gain still 0.46 dB lower, but IIP3
   at slow -3.54 dBm (-3.83 before): the dynamic range grew by 0.8 dB, not yet as NF.
3. As 2, with a quarter of each gyrator tail moved to its cell's R_deg centre (the
   gyrator's headroom allows no more: the moved quarter keeps 0.04 V over vdsat at ss,
   85 C, and half of each tail would sit at vdsat). 19.97 dB, but with R_deg of gm_in at
   237 ohm IIP3 at slow fell to -4.30 dBm, no better a trade than R_deg of gm_in alone
   (4), and f0 fell 1.7% at ss, 85 C, because the split tails' output conductance, high
   there, adds to the degeneration. Not taken.
4. As 2, with R_deg of gm_in lowered for more G_in: 237, 228 and 220 ohm gave 20.10,
   19.91 and 19.69 dB against IIP3 at slow of -3.9, -4.09 and -4.32 dBm. 220 ohm (two
   bars 5.73 x 0.72 um) is taken.
5. As 4 with 220 ohm, but vcmi lifted less (Rtcmi 14.5 um, about 0.06 V): with 17 um the
   pg mirror that feeds vcmi (Mpcmi) kept only 22 mV over vdsat at the hot crossing and
   none at ss, 85 C, 1.62 V, since every pg mirror has the same vdsat (0.28 V there) and
   vcmi had come within 0.30 V of vdd. With 14.5 um Mpcmi keeps 58 and 83 mV and the
   common tail 93 and 73 mV at those two points (schematic operating points). NF is
   unchanged (19.68 dB at the worst point), and IIP3 at slow reads -4.42 dBm. Taken.

The common tail, at its lower V_DS, carries about 2% less current than the split tails
did, while gm_in's loads stayed fixed from vpb, so node B sat 20 to 30 mV higher over the
corners (57 mV above vcm at fast, headroom bench), its loads lost that much headroom, and
Q at the hot crossing fell to 3.57, 3.43 and 3.45, with 3.08 the lowest over 16 mismatch
samples there. gm_in's second load pair is now 761.6 um (792 um before), 4.8% short of
the first, which puts node B within 34 mV of vcm at tt, slow, fast and both crossings
again.

With gm_in redrawn (the tail's eight units on a ctail track below the source tracks,
each bar's source head rising in metal3, DRC and LVS clean, 30,269 um^2) and Rtcmi
redrawn, hand runs of 8d8243e with every leaf extracted read: NF 19.68 dB at slow, 85 C, 1.98 V (the
worst point) and 19.61 dB at ff with high R and C, 85 C, 1.98 V; 17.90 and 18.36 dB at
slow and fast; IIP3 -4.12 and -4.34 dBm at tt and slow; Q at the hot crossing 3.66, 3.50
and 3.52 (3.74, 3.58 and 3.59 before); node_offset 28.4 mV at fast. The whole run is in
the README.

# The datasheet's reference of input power

## IIP3 in dBm with no reference

The datasheet gave the Source as 100 ohm differential and IIP3 in dBm with nothing more.
The input is not matched, and the linearity bench sets a -20 dBm tone as 44.7 mV peak
between inp and inn: the power of the pin voltage in 100 ohm. A reader who took the dBm
as the power available from the 100 ohm source would apply tones 6 dB stronger and find
IIP3 well below the -5 dBm row. Fix: the Source row says which power the dBm are. The
same reading found that the Operating conditions named only the corners held, so two rows
beside them now give the worst point of the range and of NF over every point held, made
by `make datasheet` from the sign-off run (311e75c: 184.8 MHz at code 0 and 44 MHz at
code 255, NF at most 19.68 dB, every leaf extracted).
