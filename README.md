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

Every figure below is from the schematic (no layout is drawn yet) and comes from one
whole `signoff run signoff/napvhf.toml`, the run that CI makes, taken from its
`spec/values.csv` on 2026-12-20. The corners are tt (27 C, 1.8 V), slow (ss, -20 C,
1.62 V, high R and C) and fast (ff, 85 C, 1.98 V, low R and C). A blank cell is a corner
the row is not held at. Mismatch rows take 16 fixed-seed samples at typical.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tuning_top | at least 180 MHz | 237.2 | 199.3 | 281.7 | met |
| tuning_bottom | at most 45 MHz | 32.6 | 26.1 | 41.4 | met |
| tuning_step | at most 6 % | 2.51 | 2.83 | 2.31 | met |
| q_45 | 3 to 5.5 | 4.12 | 4.32 | 3.31 | met |
| q_100 | 3 to 5.5 | 3.98 | 4.11 | 3.25 | met |
| q_180 | 3 to 5.5 | 3.88 | 3.99 | 3.21 | met |
| reject_3f0 | at least 17 dB | 20.5 | 20.8 | 18.8 | met |
| iip3 | at least -5 dBm | -3.86 | -6.78 |  | open at slow |
| nf | at most 20 dB | 19.0 | 18.6 | 19.3 | met |
| cmfb_a_phase_margin | at least 45 deg | 69.0 | 68.4 | 80.0 | met |
| cmfb_a_gain_margin | at least 10 dB | 16.0 | 16.6 | 16.3 | met |
| cmfb_b_phase_margin | at least 45 deg | 98.9 | 93.4 | 115.4 | met |
| cmfb_b_gain_margin | at least 10 dB | 18.1 | 18.6 | 19.0 | met |
| startup | at most 2 us | 0.379 | 0.673 | 0.127 | met |
| supply_current | at most 12 mA, tt only | 10.2 |  |  | met |
| function_typical | at least 17 dB, tt only | 20.4 |  |  | met |
| function | at least 17 dB | 20.4 | 20.7 | 18.7 | met |
| code_step_low_cm | at least 0.5 V (project) | 0.873 | 0.676 | 1.11 | met |
| code_step_settling | at most 1 us (project) | 0.0867 | 0.122 | 0.0499 | met |
| enable_startup | at most 2 us (project) | 0.624 | 0.749 | 0.506 | met |
| disabled_current | at most 10 uA (project) | 0.00062 | 7.1e-05 | 0.0984 | met |
| q_45, q_100, q_180 with mismatch | 3 to 5.5 | 3.67 to 4.33, 3.55 to 4.18, 3.46 to 4.09 | | | met |
| model_f0 | at most 3 % | | | | open, no model yet |

The stretch rows gate nothing: IIP3 of 0 dBm is missed at both corners it is held at,
and NF of 16 dB at every corner. The same run's startup bench prints 7.0 mA of supply current at slow and
15.1 mA at fast, where no row holds it. Open items are listed in `signoff/pending`, which CI prints.

## Getting started

The machine must have xschem, ngspice, Magic, the sky130A kit under `PDK_ROOT` (default
`/opt/pdk`), tclsh and `signoff`. Two commands do all the set-up and checks:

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

With the core extracted, the whole filter's sign-off takes about 35 minutes on 8 cores,
most of it in the transient benches and the 256 AC runs of the tuning bench.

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
| en | input | 1 runs the filter, 0 turns every current off |
| vdd, vss | supply | 1.62 to 1.98 V |

## References

Limitations and Opportunities of Active Circuits for the Realization of a High
Performance Frequency Tunable RF Selectivity for TV Tuners (doctoral thesis): section
II.4 for gyrator-C filters, section III.2 for source degeneration and Appendix B.2.a for
the in-band IIP3 relation used by the linearity bench.
