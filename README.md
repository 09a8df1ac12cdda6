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
| vhf_gm_in | xschem | layout/vhf_gm_in.tcl | clean | match | extracted | judged | NF, at most 20: 19.37 / 19.16 / 19.46 dB |
| vhf_capbank | xschem | layout/vhf_capbank.tcl | clean | match | extracted | judged | f0 at code 0, at least 180: 226.3 / 195.7 / 264.1 MHz |
| vhf_bias | xschem | layout/vhf_bias.tcl | clean | match | extracted | judged | start-up, at most 2: 0.7886 / 1.344 / 0.4354 us |

Every figure below comes from one whole `signoff run` of each configuration, made as CI
makes it (a fresh clone with shared/ beside it, an empty HOME, `bash .ci/run`) on commit
57854b7, and is taken from its `spec/values.csv`. All six configurations end in
SIGNOFF PASS. No row holds NF at 85 C yet, where it is above 20 dB with slow and
typical transistors (20.74 and 20.22 dB, hand runs of the noise bench, every leaf
extracted); signoff/pending lists it under the rows nf_supply_temp and nf_rc. doc/datasheet.md holds the same run's
figures with plots, made by `make datasheet`. The corners are tt (27 C, 1.8 V), slow
(ss, -20 C, 1.62 V, high R and C) and fast (ff, 85 C, 1.98 V, low R and C). A blank cell
is a corner the row is not held at. Mismatch rows take 16 fixed-seed samples at typical.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tuning_top | at least 180 MHz | 226.3 | 195.7 | 264.1 | met |
| tuning_bottom | at most 45 MHz | 33.55 | 27.61 | 41.38 | met |
| tuning_step | at most 6 % | 2.319 | 2.469 | 2.185 | met |
| q_45 | 3 to 5.5 | 4.654 | 4.505 | 4.664 | met |
| q_100 | 3 to 5.5 | 4.414 | 4.15 | 4.467 | met |
| q_180 | 3 to 5.5 | 4.312 | 4.025 | 4.516 | met |
| reject_3f0 | at least 17 dB | 21.41 | 20.87 | 21.52 | met |
| iip3 | at least -5 dBm | -3.723 | -3.832 |  | met |
| nf | at most 20 dB | 19.37 | 19.16 | 19.46 | met |
| cmfb_a_phase_margin | at least 45 deg | 61.19 | 65.9 | 55.01 | met |
| cmfb_a_gain_margin | at least 10 dB | 33.44 | 35.43 | 32.01 | met |
| cmfb_b_phase_margin | at least 45 deg | 81.72 | 91.26 | 73.39 | met |
| cmfb_b_gain_margin | at least 10 dB | 36.44 | 39.39 | 34.71 | met |
| startup | at most 2 us | 0.5771 | 1.046 | 0.4237 | met |
| supply_current | at most 12 mA, tt only | 11.28 |  |  | met |
| function_typical | at least 17 dB, tt only | 21.44 |  |  | met |
| function | at least 17 dB | 21.44 | 20.9 | 21.55 | met |
| q_45, q_100, q_180 with mismatch | 3 to 5.5 | 4.48 to 4.769, 4.237 to 4.537, 4.104 to 4.453 | | | met |
| model_f0 (model) | at most 3 % | 0.2532 | 0.3352 | 0.2579 | met |

Project rows (signoff/napvhf.toml). The hot crossing of the specification's ranges is
the fast corner at 1.62 V (ff, 85 C, low R and C), so these rows are held there too.

| Row | Limit | tt | slow | fast | fast at 1.62 V | Status |
|---|---|---|---|---|---|---|
| q_45, q_100, q_180 | 3 to 5.5 | | | | 3.741, 3.58, 3.591 | met |
| reject_3f0 | at least 17 dB | | | | 19.61 | met |
| function | at least 17 dB | | | | 19.63 | met |
| cmfb_a phase and gain margin | 45 deg, 10 dB | | | | 52.02, 33.44 | met |
| cmfb_b phase and gain margin | 45 deg, 10 dB | | | | 75.54, 37.65 | met |
| node_offset | at most 50 mV | 10.23 | 39.52 | 26.82 | 19.63 | met |
| code_step_low_cm | at least 0.5 V | 0.6493 | 0.605 | 0.6741 | 0.5587 | met |
| code_step_settling | at most 1 us | 0.08501 | 0.1028 | 0.06671 |  | met |
| enable_startup | at most 2 us | 1.195 | 1.719 | 0.8819 | 0.8831 | met |
| disabled_current | at most 10 uA | 3.857 | 4.049 | 6.371 | 4.789 | met |
| enable_plate_low | at least -0.2 V | -0.04765 | -0.03421 | -0.09406 | -0.04808 | met |
| enable_node_low | at least 0.5 V | 1.048 | 1.008 | 1.082 | 0.9646 | met |
| enable_zero_startup | at most 2 us | 1.18 | 1.692 | 0.8774 | 0.8445 | met |
| disabled_current_zero | at most 10 uA | 3.856 | 4.048 | 6.187 | 4.687 | met |
| enable_zero_plate_low | at least -0.2 V | -0.0662 | -0.04654 | -0.1213 | -0.06454 | met |
| enable_zero_node_low | at least 0.5 V | 1.048 | 1.007 | 1.082 | 0.9645 | met |
| ramp_plate_low | at least -0.2 V | -0.02828 | -0.008915 | -0.02753 | -0.02079 | met |
| ramp_node_low | at least 0.5 V | 0.8996 | 0.9884 | 1.082 | 0.9645 | met |
| ramp_startup | at most 2 us | 0 | 0 | 0 | 0 | met |
| node_offset with mismatch | at most 50 mV | 5.36 to 26.29 | | | | met |
| model_q_lowest (model, 256 codes) | at least 3 | 4.244 | 4.015 | 4.338 | | met |
| model_q_highest (model, 256 codes) | at most 5.5 | 4.744 | 4.687 | 4.702 | | met |
| model_step (model, 256 codes) | at most 6 % | 2.298 | 2.5 | 2.086 | | met |

The ends of the range are also held at the other end of the temperature range, where
the corners leave them (project rows), and at the crossings of passives against
transistors (signoff/napvhf_rc.toml, from the same CI run):

| Row | Limit | Conditions | Value | Status |
|---|---|---|---|---|
| tuning_top_slow_85c | at least 180 MHz | ss, high R and C, 1.62 V, 85 C | 184.8 | met |
| tuning_bottom_fast_m20c | at most 45 MHz | ff, low R and C, 1.98 V, -20 C | 43.99 | met |
| tuning_top_ff_rc_high | at least 180 MHz | ff, high R and C, 85 C, 1.62 and 1.98 V | 188.7, 195.4 | met |
| tuning_bottom_ss_rc_low | at most 45 MHz | ss, low R and C, -20 C, 1.62 and 1.98 V | 43.42, 43.86 | met |

The stretch rows gate nothing: IIP3 of 0 dBm is missed at tt and slow (-3.72 and -3.83
dBm) and NF of 16 dB at every corner. The model rows hold the real-number model with its
parameters from the transistors at each corner (see below). The planted faults are all
caught: the reversed bank bus by q_180, which falls to 2.83 at fast; bank A's MSB tied to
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

The whole .ci/run on a fresh clone of 57854b7, as CI runs it, took 12 minutes 37 seconds
of wall time on 8 cores (757 s; nothing else ran on the machine). It draws the four
leaves, writes their LEF abstracts, extracts them and merges their parallel fingers,
then runs the six configurations side by side: signoff reports 570 s for the filter's
rows, 121 s for the reruns under its two circuit faults, 287 s for the four tuning runs
at the crossings of passives against transistors, and 2 to 4 minutes for each leaf's
run. The tcltest cases take under a minute. The two fresh-clone runs before this change,
on ca88a3a and 9bd0b0d, took 23 min 33 s and 21 min 16 s on a machine of the same kind
(1,112 s then for the filter's rows); why this run took little more than half as long
was not looked into. A second fresh-clone run on 4f7708d, after the filter's two
configurations took their leaves from one list, passed in 670 s with every value of both
filter configurations the same as on 57854b7. On 2 cores the run should take about three
times as long; that was not measured.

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
| signoff | the filter's configuration, its configuration at the crossings of passives against transistors and the list of leaves that both include, one configuration for each drawn leaf, the locked limits and the pending list |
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
