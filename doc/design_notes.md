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
tt, slow and fast. A stronger loop is the better fix and is open.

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

None meets both rows, because the split tails set the noise (2 gamma g_mt R_deg^2 a
cell) while the pair's Vov at slow sets the linearity, and both move with R_deg and G3
in opposite directions. The row stays open with the figure of the design that keeps
every other row met. The next step is a cell with more dynamic range per milliamp, for
example a lower-noise tail or more of the 12 mA budget in the gyrator cells.
