# napvhf

napvhf is a tunable VHF tracking filter for a fully integrated TV tuner. It sits between
the tuner's LNA and its mixer and replaces the off-chip coils of the usual LC tracking
filter with a fully differential gyrator-C bandpass on SKY130 at 1.8 V. One 8-bit code
tunes it from 45 to 180 MHz at a Q near 4. The code drives two equal MIM banks, one on
each gyrator node, so every coded step adds the same capacitance to both nodes and Q
stays constant while f0 moves.

```
             vhf_gm_in (G3)                 vhf_gyrator
 inp ──||──┐  ┌─────────┐   node B = outp/outn   ┌──────────────────────────┐
           ├──┤ NMOS    ├────────●───────────────┤ gm1: B -> A   gm2: A -> B │
 inn ──||──┘  │ pair    │        │               │ CMFB A, CMFB B, R_Q at B │
              └─────────┘   vhf_capbank B        └───────────●──────────────┘
                                                             │ node A
                                                  vhf_capbank A + dummy C
 vhf_bias ── tails, loads, vcm, vcmi, vk        code b7..b0 ── both banks
```

## Results

napvhf is judged on its drawn layout: every leaf is drawn, signed off on its own and
extracted (capacitance only) into every row of the filter. The table below gives each
leaf's views and its own row, from the run described after it.

| Leaf | Schematic | Layout | DRC | LVS | In the filter | LEF | Own row, tt / slow / fast |
|---|---|---|---|---|---|---|---|
| vhf_gyrator | xschem | layout/vhf_gyrator.tcl | clean | match | extracted | judged | common-mode phase margin, at least 45: 60.99 / 68.3 / 52.81 deg |
| vhf_gm_in | xschem | layout/vhf_gm_in.tcl | clean | match | extracted | judged | NF, at most 20: 18.17 / 17.9 / 18.36 dB |
| vhf_capbank | xschem | layout/vhf_capbank.tcl | clean | match | extracted | judged | f0 at code 0, at least 180: 226.7 / 196 / 264.5 MHz |
| vhf_bias | xschem | layout/vhf_bias.tcl | clean | match | extracted | judged | start-up, at most 2: 0.7884 / 1.344 / 0.4349 us |

Every figure below comes from one whole `signoff run` of each configuration, made as CI
makes it (a fresh clone with shared/ beside it, an empty HOME, `bash .ci/run`) on commit
311e75c, and is taken from its `spec/values.csv`. All six configurations end in
SIGNOFF PASS, and signoff/pending is empty. doc/datasheet.md holds the same run's
figures with plots, made by `make datasheet`. The corners are tt (27 C, 1.8 V), slow
(ss, -20 C, 1.62 V, high R and C) and fast (ff, 85 C, 1.98 V, low R and C). A blank cell
is a corner the row is not held at. Mismatch rows take 16 fixed-seed samples at typical.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tuning_top | at least 180 MHz | 226.7 | 196 | 264.5 | met |
| tuning_bottom | at most 45 MHz | 33.56 | 27.62 | 41.4 | met |
| tuning_step | at most 6 % | 2.315 | 2.454 | 2.212 | met |
| q_45 | 3 to 5.5 | 4.586 | 4.456 | 4.576 | met |
| q_100 | 3 to 5.5 | 4.354 | 4.109 | 4.388 | met |
| q_180 | 3 to 5.5 | 4.256 | 3.987 | 4.436 | met |
| reject_3f0 | at least 17 dB | 21.3 | 20.79 | 21.37 | met |
| iip3 | at least -5 dBm | -4.116 | -4.343 |  | met |
| nf | at most 20 dB | 18.17 | 17.9 | 18.36 | met |
| cmfb_a_phase_margin | at least 45 deg | 61.32 | 66.14 | 55.22 | met |
| cmfb_a_gain_margin | at least 10 dB | 33.36 | 35.34 | 31.94 | met |
| cmfb_b_phase_margin | at least 45 deg | 80.83 | 89.84 | 72.8 | met |
| cmfb_b_gain_margin | at least 10 dB | 36.23 | 39.04 | 34.51 | met |
| startup | at most 2 us | 0.571 | 1.033 | 0.4232 | met |
| supply_current | at most 12 mA, tt only | 11.22 |  |  | met |
| function_typical | at least 17 dB, tt only | 21.33 |  |  | met |
| function | at least 17 dB | 21.33 | 20.82 | 21.4 | met |
| q_45, q_100, q_180 with mismatch | 3 to 5.5 | 4.399 to 4.691, 4.169 to 4.473, 4.036 to 4.398 | | | met |
| model_f0 (model) | at most 3 % | 0.256 | 0.3363 | 0.26 | met |

Project rows (signoff/napvhf.toml). The hot crossing of the specification's ranges is
the fast corner at 1.62 V (ff, 85 C, low R and C), so these rows are held there too.

| Row | Limit | tt | slow | fast | fast at 1.62 V | Status |
|---|---|---|---|---|---|---|
| q_45, q_100, q_180 | 3 to 5.5 | | | | 3.658, 3.502, 3.522 | met |
| reject_3f0 | at least 17 dB | | | | 19.43 | met |
| function | at least 17 dB | | | | 19.45 | met |
| cmfb_a phase and gain margin | 45 deg, 10 dB | | | | 53.56, 33.42 | met |
| cmfb_b phase and gain margin | 45 deg, 10 dB | | | | 76.18, 37.17 | met |
| node_offset | at most 50 mV | 10.14 | 38.04 | 28.38 | 17.09 | met |
| code_step_low_cm | at least 0.5 V | 0.6375 | 0.6059 | 0.685 | 0.5801 | met |
| code_step_settling | at most 1 us | 0.08495 | 0.1021 | 0.06678 |  | met |
| enable_startup | at most 2 us | 1.194 | 1.717 | 0.8813 | 0.8763 | met |
| disabled_current | at most 10 uA | 3.857 | 4.048 | 6.361 | 4.754 | met |
| enable_plate_low | at least -0.2 V | -0.04758 | -0.03419 | -0.09399 | -0.04811 | met |
| enable_node_low | at least 0.5 V | 1.048 | 1.007 | 1.082 | 0.8916 | met |
| enable_zero_startup | at most 2 us | 1.177 | 1.71 | 0.8759 | 0.8448 | met |
| disabled_current_zero | at most 10 uA | 3.856 | 4.048 | 6.176 | 4.677 | met |
| enable_zero_plate_low | at least -0.2 V | -0.06608 | -0.04653 | -0.1212 | -0.06439 | met |
| enable_zero_node_low | at least 0.5 V | 1.048 | 1.007 | 1.082 | 0.9646 | met |
| ramp_plate_low | at least -0.2 V | -0.02755 | -0.008856 | -0.02707 | -0.02051 | met |
| ramp_node_low | at least 0.5 V | 0.8248 | 0.9868 | 1.082 | 0.9645 | met |
| ramp_startup | at most 2 us | 0 | 0 | 0 | 0 | met |
| node_offset with mismatch | at most 50 mV | 6.09 to 22.4 | | | | met |
| model_q_lowest (model, 256 codes) | at least 3 | 4.188 | 3.978 | 4.264 | | met |
| model_q_highest (model, 256 codes) | at most 5.5 | 4.674 | 4.634 | 4.614 | | met |
| model_step (model, 256 codes) | at most 6 % | 2.3 | 2.503 | 2.089 | | met |

The ends of the range are also held at the other end of the temperature range, where
the corners leave them (project rows), and at the crossings of passives against
transistors (signoff/napvhf_rc.toml); NF is held at every crossing of 1.62 to 1.98 V and
-20 to 85 C with each corner's transistors and passives (nf_supply_temp) and at both
crossings of passives against transistors (nf_rc). At every point held the range and NF
meet their limits; the worst points are slow parts at 85 C for the top of the
range and for NF, and fast parts at -20 C for the bottom. From the same CI run:

| Row | Limit | Conditions | Value | Status |
|---|---|---|---|---|
| tuning_top_slow_85c | at least 180 MHz | ss, high R and C, 1.62 V, 85 C | 184.8 | met |
| tuning_bottom_fast_m20c | at most 45 MHz | ff, low R and C, 1.98 V, -20 C | 44 | met |
| tuning_top_ff_rc_high | at least 180 MHz | ff, high R and C, 85 C, 1.62 and 1.98 V | 189, 195.7 | met |
| tuning_bottom_ss_rc_low | at most 45 MHz | ss, low R and C, -20 C, 1.62 and 1.98 V | 43.41, 43.87 | met |
| nf_supply_temp | at most 20 dB | tt, 85 C, 1.62 and 1.98 V | 18.89, 19.07 | met |
| nf_supply_temp | at most 20 dB | ss, high R and C, 85 C, 1.62 and 1.98 V | 19.49, 19.68 | met |
| nf_supply_temp | at most 20 dB | ff, low R and C, 85 C, 1.62 and 1.98 V | 18.21, 18.36 | met |
| nf_supply_temp | at most 20 dB | each corner at -20 C, 1.62 and 1.98 V | 16.59 to 18.11 | met |
| nf_rc | at most 20 dB | ff, high R and C, 85 C, 1.62 and 1.98 V | 19.44, 19.61 | met |
| nf_rc | at most 20 dB | ss, low R and C, 85 C, 1.62 and 1.98 V | 18.19, 18.41 | met |
| nf_rc | at most 20 dB | both crossings at -20 C, 1.62 and 1.98 V | 16.62 to 18.04 | met |

The stretch rows gate nothing: IIP3 of 0 dBm is missed at tt and slow (-4.12 and -4.34
dBm) and NF of 16 dB at every corner. The model rows hold the real-number model with its
parameters from the transistors at each corner (see below). The planted faults are all
caught: the reversed bank bus by q_180, which falls to 2.77 at fast; bank A's MSB tied to
b6 by model_step, which rises to 158 to 171% over the three corners; a unit of the core's
pair row typed as the wrong device, and bit 7's lowest row of the bank drawn on bit 6,
both by LVS in their leaves' own runs. The enable benches (enable at the code nearest
100 MHz, enable_zero at code 0) raise en with the supply up, pulse it low for 1, 4, 10,
30 and 100 ns and take it low for 2 us with the filter running; start-up is counted to
both banks' plates being let go and a tone at f0 within 1 dB of its final level. The
ramp bench raises the supply over 100 us with en tied high, and the code_step bench
steps the code while running, 2 us after en rises, and 2 us after a 10 us supply ramp.
The crossing runs are in doc/crossings.md and the bias currents and headroom in
doc/headroom.md, from `make crossings` on 8d8243e.

## Getting started

The machine must have xschem, ngspice, Magic, Icarus Verilog (iverilog and vvp), the
sky130A kit under `PDK_ROOT` (default `/opt/pdk`), tclsh and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. Two commands do all the set-up and checks:

```
make          # netlists, every leaf's GDS and LEF, then the filter at typical: f0, Q and gain
make check    # netlists and the measurement package's tcltest cases
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws every drawn leaf with Magic into build/gds and its LEF abstract into build/lef (never committed) |
| `make signoff` | the sign-off run of each drawn leaf, then the whole filter's, then the filter's at the crossings of passives against transistors |
| `make crossings` | the shortest benches at the two crossings, the hot crossing's Q over 16 mismatch samples, and the headroom tables, into doc/crossings.md and doc/headroom.md |
| `make trace` | the output noise at 100 MHz by device group at tt, slow and fast, and each transconductor's third-order current at slow, into build/trace/trace.md |
| `make spectrum` | the model bench at typical, then the model with VHF channels and an FM carrier, into build/spectrum |
| `make datasheet RUN=DIR` | doc/datasheet.md and doc/plots from the whole sign-off run in the clone DIR and the spectrum; installs gnuplot and ImageMagick if they are missing |

The whole .ci/run on a fresh clone of 311e75c, as CI runs it, took 10 minutes 24 seconds
of wall time on 8 cores (624 s; nothing else ran on the machine). It draws the four
leaves, writes their LEF abstracts, extracts them and merges their parallel fingers,
then runs the six configurations side by side: signoff reports 467 s for the filter's
rows, 106 s for the reruns under its two circuit faults, 251 s for the four tuning runs
and eight noise runs at the crossings of passives against transistors, and 2 to 4
minutes for each leaf's run. The tcltest cases take under a minute. A second fresh-clone
run on 9cfcfc3, after both filter configurations took their shared benches from one list,
passed in 661 s with every value of the filter's configuration the same. Earlier fresh-clone
runs took 757 s on 57854b7 and 670 s on 4f7708d, and 23 min 33 s and 21 min 16 s on
ca88a3a and 9bd0b0d on a machine of the same kind (1,112 s then for the filter's rows);
why the later runs take about half as long was not looked into. On 2 cores the run
should take about three times as long; that was not measured.

## The drawn leaves

Every leaf is drawn by a short Magic Tcl script of its own from the kit's device
generators, and the scripts share layout/geometry.tcl. Each leaf has its own
configuration, signoff/LEAF.toml, which checks DRC in KLayout and Magic, LVS with
netgen, extraction (capacitance only) and the LEF abstract that `make layout` writes
into build/lef, and holds the leaf's locked row. The rows of the bank, gm_in and bias
simulate the whole filter with all four leaves extracted, and so does every row of
signoff/napvhf.toml.

| Leaf | Script | Matching | Own row |
|---|---|---|---|
| vhf_gyrator | layout/vhf_gyrator.tcl with cmfb_res, pairs_tails and loads | gm1's and gm2's pairs, tails and loads in common-centroid rows with dummies; R_deg and R_Q interdigitated | both common-mode loops of the core alone, each node line loaded by kit MIMs equal to the bank at codes 0 and 255 |
| vhf_gm_in | layout/vhf_gm_in.tcl | pair common-centroid and the one tail in eight units with dummies about R_deg's two bars, loads in two common-centroid rows, the two sides mirrored | the filter's NF at 100 MHz |
| vhf_capbank | layout/vhf_capbank.tcl | the p and n lines mirrored about a channel of code lines; each bit's switch, keeper and holder beside its MIM rows; one cell for both banks | the filter's f0 at code 0, the top of the range |
| vhf_bias | layout/vhf_bias.tcl | the core pair (1 to 8) common-centroid with dummies; every pg mirror in one row with dummies; R_B and the release delay apart | every bias output settled after a supply ramp |

The planted layout faults are tests/faults/pair_unit_swapped.patch, which types one unit
of the core's pair row as the wrong device, and tests/faults/bank_bit7_row_on_bit6.patch,
which draws the lowest row of the bank's bit 7 on bit 6's plate and code line. LVS
refuses both.

## Sign-off

The project's sign-off is `signoff`, a tool this project needs but does not contain. It
runs every bench of `signoff/napvhf.toml` at every corner and holds each figure to the
locked limits in `signoff/napvhf.limits.toml`, and checks each drawn leaf through
`signoff/LEAF.toml` and its locked `signoff/LEAF.limits.toml`.
`signoff/napvhf_rc.toml` holds the tuning range and NF where fast transistors meet high R
and C and slow transistors low R and C, which the locked corners do not pair. signoff's last line is the
verdict, and only `SIGNOFF PASS` is signed off. While `signoff/pending` lists an open row the verdict is
`SIGNOFF OPEN` or `SIGNOFF FAIL`, and no release is cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols: vhf_bias with vhf_seq, vhf_gm_in, vhf_gyrator with vhf_gm and vhf_cmfb, vhf_capbank with vhf_nor2 |
| layout | one Magic Tcl script a drawn leaf (vhf_gyrator with its three blocks, vhf_gm_in, vhf_capbank, vhf_bias) and their shared geometry helpers |
| spice | napvhf, the hand-written top level |
| benches | one ngspice deck a bench, its Tcl post script, and the common surroundings |
| tcl | vhfmeas, the measurement package (f0 and Q, tones, IIP3, NF, margins, settling) |
| tests | tcltest cases, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the filter's configuration, its configuration at the crossings of passives against transistors and the lists of leaves and of benches that both include, one configuration for each drawn leaf, the locked limits and the pending list |
| doc | design notes, the design review, and the generated crossing and headroom tables |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | RF input from the LNA, AC-coupled inside |
| outp, outn | output | node B, drives the mixer input (0.5 pF a side) |
| b7 .. b0 | input | bank code, CMOS levels; code 0 gives the highest f0 |
| en | input | 1 runs the filter, 0 turns every current off and holds outp, outn, both gyrator nodes, the bank plates and V_K at vss. After en rises the lines are released once the bias has settled and the plates 0.3 to 0.6 us later; a code is accepted from 2 us after en rises. A low pulse of any length either does nothing or runs the whole sequence again |
| vdd, vss | supply | 1.62 to 1.98 V |

## References

Limitations and Opportunities of Active Circuits for the Realization of a High
Performance Frequency Tunable RF Selectivity for TV Tuners (doctoral thesis): section
II.4 for gyrator-C filters, section III.2 for source degeneration and Appendix B.2.a for
the in-band IIP3 relation used by the linearity bench.

## The model

model/napvhf_model.sv is a real-number SystemVerilog model of the filter for chip
simulation, with the filter's pins (real voltages on inp, inn, outp and outn, the 8-bit
code and en). It runs in Icarus (`iverilog -g2012`). It integrates the two node
equations of the gyrator,

    Ca dva/dt = i1(vb) - Ga va - ga3 va^3
    Cb dvb/dt = -i2(va) + i3(vin) - Gb vb - gb3 vb^3

with i = g v + k v^3 for each transconductor, each gyrator cell's input delayed by its
excess phase, and Ca, Cb, Ga and Gb summed from code 0 and the bits that are set. The
part of Ga and Gb that rises as f^2 (each on switch in series with its MIM) is taken at
the code's own centre frequency. Integration is classic fourth-order Runge-Kutta at a
fixed 50 ps step. On the test parameters of tests/model.test its f0 at 180.7 MHz lies
0.007% from the analytic biquad, and the test holds it within 0.3%. With en low the outputs sit at their disabled common mode (vss on the
transistors, read by the model bench) and carry nothing. The model leaves out the 0.6 to
1.1 us for which the transistors hold the outputs at vss after en rises.

The parameters come from the `model` bench (benches/model.tcl), which signoff runs at
each corner on the same netlists as every other row, with every leaf extracted. It finds
the code nearest 100 MHz by AC, brings both gyrator nodes out as ports and measures the
nodes' admittance matrix by AC current injection at that code, at code 0 and at each bit
alone, takes each gyrator cell's cubic term from a DC sweep with both loops closed and
the input cell's from two tones, and writes napvhf.params into its run folder. It then
runs the model over all 256 codes from impulse responses in Icarus and prints f0_error_pct
against the transistors at the code nearest 100 MHz, the lowest and highest Q over all
codes, the largest adjacent-code step and the model's IIP3. The tcl package vhfmodel
reads and checks the parameter file, runs the model and holds the analytic biquad that
the tests compare it with.
