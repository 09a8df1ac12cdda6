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
makes it (a fresh clone, an empty HOME, `bash .ci/run`) on commit 0bb579d on 2026-12-21,
and is taken from its `spec/values.csv`. doc/datasheet.md holds the same run's figures
with plots, made by `make datasheet`. In the filter's rows vhf_gyrator is its
extracted layout (capacitance only), and vhf_bias, vhf_gm_in and vhf_capbank are
schematics with junction areas and wire estimates; signoff marks such a mix "on the
schematic". The corners are tt (27 C, 1.8 V), slow (ss, -20 C, 1.62 V, high R and C) and
fast (ff, 85 C, 1.98 V, low R and C). A blank cell is a corner the row is not held at.
Mismatch rows take 16 fixed-seed samples at typical.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tuning_top | at least 180 MHz | 217.3 | 181.1 | 263.3 | met |
| tuning_bottom | at most 45 MHz | 32.8 | 26.1 | 42.0 | met |
| tuning_step | at most 6 % | 2.24 | 2.49 | 2.08 | met |
| q_45 | 3 to 5.5 | 4.29 | 4.26 | 4.05 | met |
| q_100 | 3 to 5.5 | 4.06 | 3.95 | 3.86 | met |
| q_180 | 3 to 5.5 | 4.02 | 3.96 | 3.88 | met |
| reject_3f0 | at least 17 dB | 20.7 | 20.5 | 20.3 | met |
| iip3 | at least -5 dBm | -2.83 | -6.10 |  | open at slow |
| nf | at most 20 dB | 19.2 | 18.8 | 19.5 | met |
| cmfb_a_phase_margin | at least 45 deg | 58.2 | 64.0 | 52.9 | met |
| cmfb_a_gain_margin | at least 10 dB | 32.4 | 34.2 | 31.7 | met |
| cmfb_b_phase_margin | at least 45 deg | 74.8 | 82.5 | 69.3 | met |
| cmfb_b_gain_margin | at least 10 dB | 33.7 | 35.5 | 33.4 | met |
| startup | at most 2 us | 0.313 | 0.603 | 0.145 | met |
| supply_current | at most 12 mA, tt only | 10.2 |  |  | met |
| function_typical | at least 17 dB, tt only | 20.6 |  |  | met |
| function | at least 17 dB | 20.6 | 20.4 | 20.2 | met |
| q_45, q_100, q_180 with mismatch | 3 to 5.5 | 4.14 to 4.36, 3.91 to 4.15, 3.83 to 4.14 | | | met |
| model_f0 (model) | at most 3 % | 0.23 | 0.29 | 0.26 | met |

Project rows (signoff/napvhf.toml). The hot crossing of the specification's ranges is
the fast corner at 1.62 V (ff, 85 C, low R and C), so these rows are held there.

| Row | Limit | tt | slow | fast | fast at 1.62 V | Status |
|---|---|---|---|---|---|---|
| q_45, q_100, q_180 | 3 to 5.5 | | | | 3.22, 3.08, 3.09 | met |
| reject_3f0 | at least 17 dB | | | | 18.3 | met |
| function | at least 17 dB | | | | 18.3 | met |
| cmfb_a phase and gain margin | 45 deg, 10 dB | | | | 46.4, 33.1 | met |
| cmfb_b phase and gain margin | 45 deg, 10 dB | | | | 67.0, 36.4 | met |
| node_offset | at most 50 mV | 19.1 | 3.3 | 33.1 | 19.9 | met |
| node_offset with mismatch | at most 50 mV | 7.6 to 31.2 | | | | met |
| code_step_low_cm | at least 0.5 V | 0.737 | 0.619 | 0.907 | | met |
| code_step_settling | at most 1 us | 0.053 | 0.077 | 0.031 | | met |
| enable_startup | at most 2 us | 0.684 | 0.912 | 0.526 | | met |
| disabled_current | at most 10 uA | 0.0011 | 0.00025 | 0.107 | | met |
| model_q_lowest (model, 256 codes) | at least 3 | 3.93 | 3.93 | 3.74 | | met |
| model_q_highest (model, 256 codes) | at most 5.5 | 4.40 | 4.47 | 4.08 | | met |
| model_step (model, 256 codes) | at most 6 % | 2.31 | 2.53 | 2.05 | | met |

The drawn core's own row (signoff/vhf_gyrator.toml, extracted layout), with DRC and LVS
clean and the layout fault caught by LVS:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| core_cmfb_phase_margin | at least 45 deg | 60.1 | 67.2 | 53.4 | met |

The stretch rows gate nothing: IIP3 of 0 dBm is missed at tt and slow and NF of 16 dB at
every corner. The model rows hold the real-number model with its parameters from the
transistors at each corner (see below). Both planted circuit faults are caught: the
reversed bank bus by q_180, which falls to 2.43 at fast, and bank A's MSB tied to b6 by
model_step, which rises to 150 to 162% over the three corners. The
crossing runs are in doc/crossings.md and the stack's headroom in doc/headroom.md. Open
items are listed in `signoff/pending`, which CI prints.

## Getting started

The machine must have xschem, ngspice, Magic, Icarus Verilog (iverilog and vvp), the
sky130A kit under `PDK_ROOT` (default `/opt/pdk`), tclsh and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. Two commands do all the set-up and checks:

```
make          # netlists, the core's GDS, then the filter at typical: f0, Q and gain
make check    # netlists and the measurement package's tcltest cases
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws vhf_gyrator with Magic into build/gds/vhf_gyrator.gds (never committed) |
| `make signoff` | both sign-off runs, the drawn core's and the whole filter's |
| `make crossings` | the shortest benches at the two crossings and the headroom table, into doc/crossings.md and doc/headroom.md |
| `make spectrum` | the model bench at typical, then the model with VHF channels and an FM carrier, into build/spectrum |
| `make datasheet RUN=DIR` | doc/datasheet.md and doc/plots from the whole sign-off run in the clone DIR and the spectrum; installs gnuplot and ImageMagick if they are missing |

With the core extracted, CI takes about 44 minutes on 8 cores (43 to 51 in earlier runs),
most of it in the filter's sign-off, in the transient benches and the 256 AC runs of the
tuning bench. The model bench takes about 3 minutes a corner.

## The drawn core

vhf_gyrator is drawn by layout/vhf_gyrator.tcl from the kit's device generators in three
stacked blocks, one file each: the error amplifiers with the sense and R_Q resistor
arrays and the sense MIMs at the bottom (cmfb_res), the NMOS rows of both transconductors
with the R_deg array in the middle (pairs_tails), and all PMOS loads on top (loads).
gm1's and gm2's input pairs share one common-centroid row with dummies at its ends, and
so do their tails and their loads. The node lines run in vertical metal3 straps,
mirrored for each differential pair, over metal2 buses along the blocks' edges. The core
is 199 x 274 um.

`signoff run signoff/vhf_gyrator.toml` checks it on its own: DRC in KLayout and Magic,
LVS with netgen, extraction (capacitance only), and the locked row on the core alone,
the common-mode loops' phase margin with each node line loaded by kit MIMs equal to the
bank at codes 0 and 255 and biased by vhf_bias from its schematic. The planted layout
fault tests/faults/pair_unit_swapped.patch types one unit of the pair row as the wrong
device, and LVS refuses it. In `signoff/napvhf.toml` every row simulates this
extraction in place of the schematic of vhf_gyrator.

## Sign-off

The project's sign-off is `signoff`, a tool this project needs but does not contain. It
runs every bench of `signoff/napvhf.toml` at every corner and holds each figure to the
locked limits in `signoff/napvhf.limits.toml`, and checks the drawn core through
`signoff/vhf_gyrator.toml` and its locked `signoff/vhf_gyrator.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While `signoff/pending` lists an open row the verdict is
`SIGNOFF OPEN` or `SIGNOFF FAIL`, and no release is cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols: vhf_bias, vhf_gm_in, vhf_gm, vhf_cmfb, vhf_gyrator, vhf_capbank |
| layout | the Magic Tcl script of vhf_gyrator and its three blocks |
| spice | napvhf, the hand-written top level |
| benches | one ngspice deck a bench, its Tcl post script, and the common surroundings |
| tcl | vhfmeas, the measurement package (f0 and Q, tones, IIP3, NF, margins, settling) |
| tests | tcltest cases, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | both configurations, the locked limits and the pending list |
| doc | design notes, the design review, and the generated crossing and headroom tables |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | RF input from the LNA, AC-coupled inside |
| outp, outn | output | node B, drives the mixer input (0.5 pF a side) |
| b7 .. b0 | input | bank code, CMOS levels; code 0 gives the highest f0 |
| en | input | 1 runs the filter, 0 turns every current off and holds outp, outn and both gyrator nodes at vss; the outputs are released about 0.8 us after en rises |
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
0.007% from the analytic biquad, and the test holds it within 0.3%. With en low the outputs sit at their disabled common mode and carry
nothing.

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
