* napvhf tunable VHF tracking filter, top level
* Leaf cells come from the xschem netlists in build/netlists.

.subckt napvhf inp inn outp outn b7 b6 b5 b4 b3 b2 b1 b0 en vdd vss

xbias vdd vss en vbn vpb vcm vcmi vk hold seatb vhf_bias

* input transconductor drives node B, which is the output
xinput vdd vss inp inn outp outn vcmi vbn vpb vhf_gm_in

xgyrator vdd vss ap an outp outn vbn vpb vcm vhf_gyrator

* Both banks take the same code, so every coded step adds the same C to both nodes.
* Each bank holds its lines at vss while hold is high, and its off plates at V_K while
* seatb is low. V_K sits at vss with the lines, so no MIM keeps a charge in power-down.
xbanka ap an b7 b6 b5 b4 b3 b2 b1 b0 vk vss hold seatb vdd vhf_capbank
xbankb outp outn b7 b6 b5 b4 b3 b2 b1 b0 vk vss hold seatb vdd vhf_capbank

* node A dummy: 0.98 pF, 0.39 pF less than what node B carries beside it (the mixer's
* 0.5 pF and gm_in's 0.86 pF of drain as extracted). f0 goes as 1/sqrt(Ca Cb), so the
* difference lifts code 0 enough for slow parts at 85 C to reach 180 MHz; the banks keep
* every coded step equal on both nodes, and Q at the codes nearest 45, 100 and 180 MHz
* rose by 0.6 to 1.7% at typical against equal nodes (runs on every leaf extracted)
xdummyp ap vss sky130_fd_pr__cap_mim_m3_1 W=22.0 L=22.0 MF=1 m=1
xdummyn an vss sky130_fd_pr__cap_mim_m3_1 W=22.0 L=22.0 MF=1 m=1

.ends napvhf
