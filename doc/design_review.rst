Design review
=============

The plan was reviewed before design work began. Each finding below was shown with a
concrete failing case, and the plan was changed before any circuit was drawn. The
table keeps each finding with its fix and with the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At typical the cells' own output resistance (about 20 kohm each) was left out
       of the Q budget, so Q came out near 3.2 at typical and 2.9 at fast.
     - Blocks the Q rows
     - Loads at L = 4 give vhf_gm 13.9 kohm differential at typical and 7.6 kohm at
       fast (AC runs of the cell alone), short of the plan's 15 kohm. R_Q (4.9 kohm)
       is sized to what the cells, the 50 kohm sense resistors, gm_in and the keepers
       leave, for Q = 4.1 at typical and above 3 at fast.
     - q_45, q_100 and q_180 at every corner and their mismatch rows.
   * - R2
     - Node B's error amplifier drove gm_in's loads as well as gm2's, so at code 0 its
       second pole sat near the crossover and the phase margin was 24 to 44 degrees.
     - Blocks the cmfb_b rows
     - Three quarters of every load is a fixed mirror of vpb. The CMFB diode sets one
       quarter of gm1 and gm2 only, and gm_in's loads take vpb alone.
     - cmfb_a and cmfb_b phase and gain margins, worst of codes 0 and 255, at every
       corner.
   * - R3
     - 50 kohm keepers on the off bits lowered Q to about 2.85 at the code nearest
       100 MHz, and the loss changed with the code.
     - Blocks the Q rows
     - Each keeper is a pfet_01v8_lvt (W 0.42, L 5) gated by its own bit, with its
       nwell on the line. It is over 2 Mohm at every corner and adds about 1 fF.
     - q_100, q_180 and tuning_step.
   * - R4
     - With standard-Vt loads at slow the load gates sit near 0.1 to 0.3 V, the error
       amplifier's pair leaves saturation and the common mode ends 0.2 V off.
     - Blocks the slow rows
     - pfet_01v8_lvt loads and diode, nfet_01v8 error-amplifier pair, since made
       nfet_01v8_lvt for the hot crossing (F2).
     - Node common modes printed by the cmfb bench, function and linearity at slow.
   * - R5
     - The constant-gm bias lowers Vov at slow, so IIP3 falls about 3 dB there.
     - Blocks iip3 at slow
     - Degeneration factor near 2.5 at about 1.5 mA per side. The slow corner is the
       binding case, and G3/G is the lever between IIP3 and NF.
     - iip3 at slow.
   * - R6
     - At ss, -20 C, 1.62 V with low resistors the stack does not fit at the largest
       constant-gm current, so a tail or a load leaves saturation at the two-tone peak.
     - Blocks iip3 at a crossing
     - vcm is placed from both rails (see F1), so the tails keep 0.10 V above vdsat at
       the cold crossing. The crossing runs are made by ``make crossings``.
     - doc/crossings.md (linearity at the cold crossing, and the shortest benches at
       both crossings); the function row at the hot crossing.
   * - R7
     - With keepers to vdd, the code step 127 to 128 pulls both nodes about 1.36 V
       down and below ground.
     - No row covered it
     - Keepers hold off plates at vk, about 0.47 V.
     - code_step_low_cm and code_step_settling (project rows).
   * - R8
     - A model fed from a bank bench alone runs 8 to 30% high in f0, and cells benched
       without their common-mode loops give G at the wrong operating point.
     - Blocks model_f0
     - The model's parameters come from the whole filter at its operating point:
       both nodes' admittances by AC current injection with both loops closed, at
       code 0 and each bit alone, and G3 from gm_in on its real loads.
     - model_f0 at every corner (the model bench), with model_q_lowest,
       model_q_highest and model_step over all 256 codes.
   * - R9
     - The noise budget's tail term assumed a tail g_m below what the headroom rule
       allows.
     - Margin
     - Budget restated. The split tails dominate (the input-referred term is
       2 gamma g_mt R_deg^2 a cell), so G3 is raised to 1.25 G, which brings NF under
       20 dB at typical and fast.
     - nf at every corner, nf_stretch printed.

The first whole circuit was then run at the three corners and at the two crossings of
the specification's ranges, and reviewed from those runs. The change of topology that
answers it (vcm from both rails, the lvt error amplifier, the sense MIMs) was reviewed
again by reading, from the requirements and the change alone; its one finding is T1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff, 85 C, 1.62 V with low resistors every load sat 34 mV above vdsat, Q fell
       to 1.9, the gain at f0 to 6.5 dB and both common-mode loops lost their DC gain.
     - Blocks the specification at a crossing
     - vcm from both rails: a tap 26% of the way from a tail-side replica (pair V_GS plus
       a tail vdsat) to a load-side one (vdd less a load vdsat). Pairs 270 um. Loads keep
       0.15 V and tails 70 mV at the hot crossing, and Q there is 3.08 to 3.22 extracted.
     - q_45, q_100, q_180, reject_3f0, function and both loops' margins at fast with
       vdd 1.62 V (project rows); doc/headroom.md.
   * - F2
     - 13 to 20 dB of common-mode loop gain left node B 113 mV off vcm at the hot
       crossing, and the error amplifier's tails left saturation there.
     - Blocks F1's fix
     - Degeneration 0.7 um, a 0.15 pF MIM across each sense resistor for the sense pole,
       an lvt input pair. Loop gain 18 to 35 dB, offset at most 33 mV.
     - node_offset at every corner, at fast with vdd 1.62 V and over 16 mismatch
       samples (project rows, 50 mV).
   * - F3
     - The current sources make 76% of the output noise.
     - Limits IIP3 at slow and the stretch rows
     - None here. iip3 at slow stays pending (-6.1 dBm).
     - nf at every corner; nf_stretch and iip3_stretch, printed.
   * - F4
     - The constant-gm current spans 1.02 to 2.21 mA a side.
     - Drives F1
     - Not flattened: the stack is sized at the largest current by placing vcm from
       both rails (F1).
     - F1's rows; the supply current at every corner in doc/headroom.md.
   * - F5
     - Every leaf schematic had a label on each pin and no wires.
     - Readability
     - Every leaf schematic is drawn with wires: vhf_gm, vhf_cmfb and vhf_gyrator first,
       then vhf_bias, vhf_gm_in and vhf_capbank with netlists unchanged. A few nets stay
       labels where a wire would cross a bus (vk at the keepers, pg, en and enb in
       vhf_bias).
     - Reading the schematics.
   * - T1
     - At slow, two -20 dBm tones swing each source node 0.15 V peak, and the tails
       have 0.14 V above vdsat, so they leave saturation by 10 to 25 mV at each envelope
       peak.
     - Worsens iip3 at slow, already open
     - None: a higher tap gives the tails 35 mV more at slow but takes 20 mV from the
       loads at the hot crossing, where Q is 3.08 against 3. Recorded with iip3.
     - iip3 at slow (pending).
