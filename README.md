# napvhf

napvhf is a tunable VHF tracking filter for a fully integrated TV tuner. It sits between
the tuner's LNA and its mixer and replaces the off-chip coils of the usual LC tracking
filter with a fully differential gyrator-C bandpass on SKY130 at 1.8 V. One 8-bit code
tunes it from 45 to 180 MHz at a Q near 4. The code drives two equal MIM banks, one on
each gyrator node, so Ca equals Cb on every code and Q stays constant while f0 moves.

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

Every figure below comes from one whole `signoff run` of each configuration, made as CI
makes it (a fresh clone with shared/ beside it, an empty HOME, `bash .ci/run`) on commit
9b6c986 on 2026-12-21, and is taken from its `spec/values.csv`. Both configurations
end in SIGNOFF PASS, and signoff/pending lists no row. doc/datasheet.md holds the same
run's figures with plots, made by `make datasheet`. In the filter's rows vhf_gyrator is
its extracted layout (capacitance only), and vhf_bias, vhf_gm_in and vhf_capbank are
schematics with junction areas and wire estimates; signoff marks such a mix "on the
schematic". The corners are tt (27 C, 1.8 V), slow (ss, -20 C, 1.62 V, high R and C) and
fast (ff, 85 C, 1.98 V, low R and C). A blank cell is a corner the row is not held at.
Mismatch rows take 16 fixed-seed samples at typical.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tuning_top | at least 180 MHz | 217.4 | 187.2 | 254.6 | met |
| tuning_bottom | at most 45 MHz | 34.55 | 28.33 | 42.64 | met |
| tuning_step | at most 6 % | 2.12 | 2.30 | 2.07 | met |
| q_45 | 3 to 5.5 | 4.40 | 4.25 | 4.44 | met |
| q_100 | 3 to 5.5 | 4.19 | 3.93 | 4.26 | met |
| q_180 | 3 to 5.5 | 4.17 | 3.89 | 4.37 | met |
| reject_3f0 | at least 17 dB | 20.98 | 20.43 | 21.12 | met |
| iip3 | at least -5 dBm | -2.91 | -2.74 |  | met |
| nf | at most 20 dB | 19.24 | 19.03 | 19.36 | met |
| cmfb_a_phase_margin | at least 45 deg | 60.8 | 66.1 | 54.3 | met |
| cmfb_a_gain_margin | at least 10 dB | 33.0 | 35.0 | 31.5 | met |
| cmfb_b_phase_margin | at least 45 deg | 78.4 | 87.7 | 70.0 | met |
| cmfb_b_gain_margin | at least 10 dB | 34.6 | 37.3 | 32.9 | met |
| startup | at most 2 us | 0.614 | 0.864 | 0.407 | met |
| supply_current | at most 12 mA, tt only | 10.85 |  |  | met |
| function_typical | at least 17 dB, tt only | 20.89 |  |  | met |
| function | at least 17 dB | 20.89 | 20.34 | 21.03 | met |
| q_45, q_100, q_180 with mismatch | 3 to 5.5 | 4.32 to 4.48, 4.10 to 4.27, 4.07 to 4.27 | | | met |
| model_f0 (model) | at most 3 % | 0.22 | 0.29 | 0.23 | met |

Project rows (signoff/napvhf.toml). The hot crossing of the specification's ranges is
the fast corner at 1.62 V (ff, 85 C, low R and C), so these rows are held there too.

| Row | Limit | tt | slow | fast | fast at 1.62 V | Status |
|---|---|---|---|---|---|---|
| q_45, q_100, q_180 | 3 to 5.5 | | | | 3.64, 3.50, 3.57 | met |
| reject_3f0 | at least 17 dB | | | | 19.44 | met |
| function | at least 17 dB | | | | 19.37 | met |
| cmfb_a phase and gain margin | 45 deg, 10 dB | | | | 50.9, 32.8 | met |
| cmfb_b phase and gain margin | 45 deg, 10 dB | | | | 71.8, 35.7 | met |
| node_offset | at most 50 mV | 7.3 | 28.3 | 37.6 | 17.5 | met |
| node_offset with mismatch | at most 50 mV | 5.5 to 19.0 | | | | met |
| code_step_low_cm | at least 0.5 V | 0.766 | 0.650 | 0.899 | | met |
| code_step_settling | at most 1 us | 0.051 | 0.070 | 0.032 | | met |
| enable_startup | at most 2 us | 0.979 | 1.232 | 0.767 | 0.855 | met |
| disabled_current | at most 10 uA | 0.012 | 0.0004 | 2.53 | 2.35 | met |
| enable_plate_low | at least -0.2 V | -0.103 | -0.096 | -0.128 | -0.073 | met |
| enable_node_low | at least 0.5 V | 0.788 | 0.841 | 0.774 | 0.750 | met |
| model_q_lowest (model, 256 codes) | at least 3 | 4.05 | 3.87 | 4.18 | | met |
| model_q_highest (model, 256 codes) | at most 5.5 | 4.48 | 4.42 | 4.48 | | met |
| model_step (model, 256 codes) | at most 6 % | 2.16 | 2.36 | 1.92 | | met |

The drawn core's own row (signoff/vhf_gyrator.toml, extracted layout), with DRC and LVS
clean and the layout fault caught by LVS:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| core_cmfb_phase_margin | at least 45 deg | 61.9 | 69.3 | 53.8 | met |

The stretch rows gate nothing: IIP3 of 0 dBm is missed at tt and slow and NF of 16 dB at
every corner. The model rows hold the real-number model with its parameters from the
transistors at each corner (see below). Both planted circuit faults are caught: the
reversed bank bus by q_180, which falls to 2.72 at fast, and bank A's MSB tied to b6 by
model_step, which rises to 144 to 156% over the three corners. The enable rows take en
high at the code nearest 100 MHz and at code 0, where en also falls with the filter
running and rises again 2 us later. The crossing runs are in doc/crossings.md, from
`make crossings` on the netlists of this run (commit e8e2f09), with the hot crossing's Q
over 16 mismatch samples (3.36 to 3.82, a target of at least 3) and loop A's margin
there (50.9 degrees, a target of at least 50). The bias currents and the stack's
headroom are in doc/headroom.md from the same run: the gyrator tail current a side is
1.27 mA at slow, 1.58 mA at tt and 1.72 mA at the hot crossing (headroom bench,
schematic), and every mirror and reference of vhf_bias keeps at least 0.118 V above
vdsat at the corners and both crossings.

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
| `make signoff` | the sign-off run of each drawn leaf, then the whole filter's |
| `make crossings` | the shortest benches at the two crossings, the hot crossing's Q over 16 mismatch samples, and the headroom tables, into doc/crossings.md and doc/headroom.md |
| `make trace` | the output noise at 100 MHz by device group at tt, slow and fast, and each transconductor's third-order current at slow, into build/trace/trace.md |
| `make spectrum` | the model bench at typical, then the model with VHF channels and an FM carrier, into build/spectrum |
| `make datasheet RUN=DIR` | doc/datasheet.md and doc/plots from the whole sign-off run in the clone DIR and the spectrum; installs gnuplot and ImageMagick if they are missing |

With the core extracted, the whole .ci/run took 8 minutes 11 seconds of wall time
(36 CPU-minutes) on 8 cores on a fresh clone, for commit 9b6c986. signoff reports 76 s
for the drawn core's checks, 328 s for the filter's rows and 102 s for the reruns under
its two planted faults, and the tcltest cases take 23 s. A second fresh-clone run on
9bc3d9d, which changes only documents and comments, gave the same figures to the last
digit in 7 minutes 31 seconds. A third, on f98b941, after the AC benches' operating point
hints were renewed, passed in 10 minutes 38 seconds; twelve Q values of the selectivity
bench moved by 0.001 and every other figure was the same. Each transient is
sized to its figure's window (see doc/design_notes.md, "Sign-off run longer than CI
allows"). On 2 cores the same run should take about three times as long; that was not
measured.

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
| vhf_gm_in | layout/vhf_gm_in.tcl | pair and split tails common-centroid with dummies, loads in two common-centroid rows, the two sides mirrored | the filter's NF at 100 MHz |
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
`signoff/LEAF.toml` and its locked `signoff/LEAF.limits.toml`. Its last line is the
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
| signoff | the filter's configuration, one for each drawn leaf, the locked limits and the pending list |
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
each corner on the same netlists as every other row, with the core extracted. It finds
the code nearest 100 MHz by AC, brings both gyrator nodes out as ports and measures the
nodes' admittance matrix by AC current injection at that code, at code 0 and at each bit
alone, takes each gyrator cell's cubic term from a DC sweep with both loops closed and
the input cell's from two tones, and writes napvhf.params into its run folder. It then
runs the model over all 256 codes from impulse responses in Icarus and prints f0_error_pct
against the transistors at the code nearest 100 MHz, the lowest and highest Q over all
codes, the largest adjacent-code step and the model's IIP3. The tcl package vhfmodel
reads and checks the parameter file, runs the model and holds the analytic biquad that
the tests compare it with.
