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
     - None here. iip3 at slow stayed at -6.1 dBm until the bias was flattened (D0).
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
       loads at the hot crossing, where Q was 3.08 against 3. iip3 at slow is met since
       D0 with the tails 0.137 V above vdsat there.
     - iip3 at slow; doc/headroom.md.

The drawn core was reviewed next, from a whole sign-off run on a fresh clone and from
short runs on the schematic (D0 to D5), and the plan's revision that answers it was
reviewed again by reading (V1 to V4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D0
     - The constant-gm current at slow was 0.68 of typical (1.02 against 1.48 mA a
       side), and IIP3 less NF goes with the cells' current, so IIP3 at slow read
       -6.1 dBm.
     - Blocked iip3 at slow
     - A beta multiplier in weak inversion on an n+ diffusion resistor: 1.27 mA a side
       at slow and 1.73 mA at the hot crossing (ratio 1.36), supply under 11.5 mA at
       typical.
     - iip3 at tt and slow, nf at every corner, supply_current; the tail currents in
       doc/headroom.md.
   * - D1
     - The bank's metal3 bottom plates (about 8,600 um^2 a line) and the keepers'
       n-wells add about 0.15 pF a line that no model counted; tuning_top at slow would
       have read about 173 MHz.
     - Blocked tuning_top at slow
     - Counted in the bank's wire estimate (180 fF a line, the arithmetic beside it),
       and R_deg shortened from 1.8 to 1.6 um a bar so that G rises by about 5%.
     - tuning_top and tuning_bottom at every corner.
   * - D2
     - With en low nothing held the nodes, and at enable node B fell to ground and
       the off plates to -0.5 V, forward-biasing the switches.
     - Unchecked mode change
     - The lines are held at vss while hold is high: with en low, and until about
       0.8 us after en rises, once the bias has settled, and each plate at vss with en
       low (C1).
     - enable_plate_low and enable_node_low at every corner and at fast with vdd
       1.62 V, at the code nearest 100 MHz and at code 0; disabled_current.
   * - D3
     - XMpcmi was 16 mV into triode and XMpft had 8 mV left at the hot crossing.
     - Margin
     - The new core runs every pg mirror at 1.55 uA/um; the smallest bias margin at
       any case is now above 0.1 V.
     - The vhf_bias table of doc/headroom.md (make crossings).
   * - D4
     - Q was 3.08 and loop A's phase margin 46.4 degrees at the hot crossing, and Q
       fell to 2.66 over mismatch samples there.
     - Margin
     - Less current at the hot crossing (1.73 against 1.92 mA a side) gives the loads
       more room, and G rises with the shorter R_deg.
     - Targets recorded by make crossings in doc/crossings.md (Q at least 3 over 16
       fixed-seed samples, loop A at least 50 degrees); the rows at fast with vdd
       1.62 V.
   * - D5
     - The model cited a file the project does not hold, and F5 called three redrawn
       schematics undrawn.
     - Readability
     - The model's header cites the README's section on the model; F5 made true.
     - Reading.
   * - V1
     - Bringing the loads up before the tails does not keep the plates above ground,
       because an off plate follows its node.
     - Blocked the plate row
     - Lines at vss in power-down with V_K at vss; no ordering of loads and tails is
       relied on, since the lines are released only after the bias has settled.
     - enable_plate_low.
   * - V2
     - No constant-gm core gives 0.85 of typical at slow; the budget must be set on
       the spread from slow to the hot crossing.
     - Blocked iip3 at slow
     - Budget at least 1.22 mA at slow and at most 1.94 mA at the hot crossing; the
       core on n+ diffusion gives 1.27 and 1.73 mA.
     - iip3 at slow; doc/headroom.md.
   * - V3
     - G follows g_m with a weight of only 0.28, so the flatter current alone does not
       pay for the plates.
     - Blocked tuning_top at slow
     - The range centred about 5% higher with R_deg, not with current.
     - tuning_top at slow, tuning_bottom at fast.
   * - V4
     - The hot crossing, not the fast corner, bounds the current, because its Q falls
       with more current.
     - Blocked the Q rows at the hot crossing
     - Current there held below its former 1.92 mA.
     - q_45, q_100 and q_180 at fast with vdd 1.62 V.

The change that answers D0 to D5 was then read by one more reviewer, from the
requirements, the plan's revision and the change alone, who hunted failing cases at slow,
fast and both crossings and ran short benches on the schematic to show them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - When en fell with the filter running the lines dropped from vcm in a few
       nanoseconds, the off plates went to -0.5 V, and with the keepers off in
       power-down they stayed below ground, so a restart 2 us later read -0.27 V at tt
       and -0.34 V at slow.
     - Blocked the plate row after a short power-down
     - Each plate has an NMOS to vss on enb, wider from bit 4 up, and hold rises through
       a 1 uA pull-up so that the lines come down over about 50 ns while the plates are
       held.
     - enable_plate_low and enable_node_low: the enable bench takes en low at 4 us and
       high again at 6 us at code 0.
   * - C2
     - signoff/pending still listed iip3 and enable_node_low, which the change meets.
     - Bookkeeping
     - Both rows removed.
     - CI prints signoff/pending, which lists no row now.


The landed power-down was then given with the requirements and the plan to a fresh
reviewer, who confirmed each case with short schematic runs (E1 to E4), and the plan's
revision that answers them to another, who ran eleven more (W1 to W4). The plan was
fixed before the work began.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A low pulse on en of 30 to 100 ns with the filter running drove every off plate
       to about -0.5 V (-0.534 V at tt, -0.557 V at slow), still -0.19 V 0.25 us later,
       because the plates were let go when en returned while hold was still pulling
       the lines down.
     - Switch junctions conduct into the substrate
     - vhf_seq stretches any low pulse into pd of at least 40 to 60 ns, which re-runs
       the release of the lines and plates. While the lines are held, V_K sits at vss
       and every off plate is held at V_K by a holder gated by its own bit, so the
       plates come down with the lines.
     - enable_plate_low and enable_node_low at every corner and the hot crossing, with
       pulses of 1, 4, 10, 30 and 100 ns and 2 us at the code nearest 100 MHz and at
       code 0.
   * - E2
     - A code step 2.8 us after en (0 to 255) pulled both nodes to 0.303 V at slow,
       because the off plates were let go near vcm and the keepers took 8 to 10 us to
       bring them to V_K.
     - Breaks code_step_low_cm where a tuner programs its channel
     - Release in two steps: the lines with the off plates held at V_K, then the plates.
       The datasheet accepts a code from 2 us after en.
     - code_step_low_cm and code_step_settling at every corner, with steps of 0 to 255
       and 0 to 128 at 2 us after en rises.
   * - E3
     - On a 100 us supply ramp with en high hold never held: a plate reached -0.21 V at
       fast and the nodes latched at slow while the supply passed 1 V.
     - Plate and node rows on a slow ramp
     - The release ramps are charged by the bias current, and the line ramp is emptied
       while vdd is less than a PMOS threshold above vcm.
     - ramp_plate_low, ramp_node_low and ramp_startup at every corner and the hot
       crossing.
   * - E4
     - The design notes gave n+ diffusion's corner as about ±7% (the kit's model gives
       ±10%), and the function bench's comment said the output settles 1.6 us after
       the ramp at slow.
     - Documentation
     - Both made true. With the two-step release the plates at slow are let go about
       2.2 us after the ramp starts, so the function bench's window now starts at 2.8 us.
     - function and function_fast_1v62.
   * - W1
     - en glitches of 1 to 10 ns never asserted hold but collapsed the bias, and the
       plates still reached -0.47 to -0.51 V. Pulses of 4 and 10 ns did not finish in
       ngspice.
     - The plate row would pass while the case fails
     - The bias switches follow the stretched power-down only once it has stood for
       about 0.2 us, so a short pulse leaves the bias running and re-runs the release.
     - The enable bench's pulses of 1, 4 and 10 ns, at every corner.
   * - W2
     - Holding the plates at V_K until the lines are up took 3.1 to 3.7 us to settle on
       V_K's 2 uA, and the start-up rows, which read the supply current, could not see
       it. A holder not gated by its bit would short V_K through an on bit's switch.
     - Start-up over 2 us unseen
     - V_K carries 10 uA, holders are gated by their own bits, the plates are let go a
       fixed share of the bias ramp after the lines, and start-up is measured to the
       plates' release and a tone at f0 within 1 dB of its final level.
     - enable_startup and enable_startup_fast_1v62.
   * - W3
     - A Q boost of about a quarter put Q above 5.5 at fast and cost 2.8 dB of IIP3 at
       slow.
     - Breaks the Q and IIP3 rows in boost
     - The boost is set aside until Q's corner spread is narrower than about 1.15.
     - No row; the plan's section on modes.
   * - W4
     - A bank row on the largest code step passes while added fixed capacitance takes
       the top of the range below 180 MHz.
     - The locked row would guard the wrong figure
     - The bank's locked row is the filter's f0 at code 0 with the bank extracted.
     - bank_top at every corner, and tuning_top with every leaf extracted.

The change that answers E1 to E4 and W1 to W4, with the three leaves drawn, was then
read by one more reviewer, from the requirements, the plan and the change alone, who
hunted failing cases and confirmed them with short schematic runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 10 us supply ramp with en tied high, and a code step from 0 to 255 2 us after
       the supply is up: at the hot crossing the supply check let the lines go at
       0.88 V, the release latched with line B at 0.16 V and line A at the supply,
       the plates were let go there, and the step pulled node B to 0.491 V.
     - Breaks code_step_low_cm at the hot crossing
     - Each bank holds its off plates at V_K until both of its own lines are above an
       NMOS threshold as well as until seatb rises, so the plates are never let go
       from a latched line. The supply check still lets the lines go at 0.81 V of supply
       there, before V_K has reached its level; with the keepers of H1 the row reads
       0.559 V in the whole run with every leaf extracted.
     - code_step_low_cm at every corner and code_step_low_cm_fast_1v62, with the step
       2 us after a 10 us supply ramp.
   * - G2
     - The enable bench's start-up passed a stretch in which the plates were never let
       go, because it fell back to the tone alone.
     - A start-up that never ends would pass
     - The post fails unless seatb is high 2 us after every rise of en.
     - enable_startup and enable_startup_fast_1v62.

The reviewer also ran, and found sound: low pulses on en of 120, 160, 220 and 400 ns and
1 us at code 0 (lowest off plate -0.137 V at fast and -0.109 V at slow, bank B's bit 3,
whose holder is the weakest for its capacitance), supply ramps of 1 and 10 us at fast and
the hot crossing (lowest plate -0.047 V), and the ramp bench at fast, slow and the hot
crossing.

A later run held the tuning range at the other end of the temperature range and at the
crossings of passives against transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Slow parts at 85 C reach 173.6 MHz; fast parts at -20 C 46.68 MHz.
     - Misses tuning_top and tuning_bottom
     - Node A's dummy 0.39 pF smaller, bank units 8.7% larger, keepers half as long.
     - tuning_top_slow_85c, tuning_bottom_fast_m20c, napvhf_rc.

A later run held NF at every crossing of supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H2
     - NF 20.97 dB at slow, 85 C, 1.98 V; 20.29 dB at typical, 85 C.
     - Misses nf
     - gm_in's tail made one, at R_deg's centre; vcmi 0.06 V higher; R_deg 220 ohm.
     - nf_supply_temp, nf_rc.

A later reading of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H3
     - dBm had no reference, inviting tones 6 dB strong; range and NF shown only at corners.
     - Misleads a user
     - Source row names the pin-voltage reference; two rows give the worst range and NF.
     - make datasheet.
