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

Every figure below comes from the whole `signoff run signoff/napvhf.toml` on the
schematic (no layout is drawn yet), as CI runs it, and is the worst over the corners the
row is held at: tt (27 C, 1.8 V), slow (ss, -20 C, 1.62 V, high R and C) and fast (ff,
85 C, 1.98 V, low R and C). Mismatch rows take 16 fixed-seed samples at typical.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| tuning_top | at least 180 MHz | 204.8 MHz | slow | met |
| tuning_bottom | at most 45 MHz | 41.6 MHz | fast | met |
| tuning_step | at most 6 % | 2.96 % | slow | met |
| q_45, q_100, q_180 | 3 to 5.5 | 3.15 to 4.19 | fast (low end) | met |
| q mismatch, 16 samples | 3 to 5.5 | 3.67 to 4.23 | tt | met |
| reject_3f0 | at least 17 dB | 18.6 dB | fast | met |
| iip3 | at least -5 dBm | -3.4 dBm (tt), -6.3 dBm (slow) | slow | pending at slow |
| nf | at most 20 dB | 19.4 dB | fast | met |
| cmfb phase margin, A and B | at least 45 deg | 65.8 deg | slow | met |
| cmfb gain margin, A and B | at least 10 dB | 15.2 dB | tt | met |
| startup | at most 2 us | 0.67 us | slow | met |
| supply_current | at most 12 mA at tt | 10.2 mA | tt | met |
| function_typical | at least 17 dB | 20.3 dB | tt | met |
| function | at least 17 dB | 18.5 dB | fast | met |
| model_f0 | at most 3 % | none | | pending, no model yet |
| code_step_low_cm (project) | at least 0.5 V | 0.67 V | slow | met |
| code_step_settling (project) | at most 1 us | 0.12 us | slow | met |
| enable_startup (project) | at most 2 us | 0.75 us | slow | met |
| disabled_current (project) | at most 10 uA | 0.10 uA | fast | met |

The stretch rows are printed and gate nothing: IIP3 of 0 dBm is missed at both corners
and NF of 16 dB at every corner (18.8 to 19.4 dB). Open items are listed in
`signoff/pending`, which CI prints.

## Getting started

The machine must have xschem, ngspice, the sky130A kit under `PDK_ROOT` (default
`/opt/pdk`), tclsh and `signoff`. Two commands do all the set-up and checks:

```
make          # netlists from the schematics, then the filter at typical: f0, Q and gain
make check    # netlists and the measurement package's tcltest cases
```

`make signoff` runs the whole sign-off, which takes about five minutes on 8 cores.

## Sign-off

The project's sign-off is `signoff`, a tool this project needs but does not contain. It
runs every bench of `signoff/napvhf.toml` at every corner and holds each figure to the
locked limits in `signoff/napvhf.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While `signoff/pending` lists an open row the verdict is
`SIGNOFF OPEN` or `SIGNOFF FAIL`, and no release is cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols: vhf_bias, vhf_gm_in, vhf_gm, vhf_cmfb, vhf_gyrator, vhf_capbank |
| spice | napvhf, the hand-written top level |
| benches | one ngspice deck a bench, its Tcl post script, and the common surroundings |
| tcl | vhfmeas, the measurement package (f0 and Q, tones, IIP3, NF, margins, settling) |
| tests | tcltest cases, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes and the design review |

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
