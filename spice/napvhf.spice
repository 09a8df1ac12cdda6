* napvhf tunable VHF tracking filter, top level
* Leaf cells come from the xschem netlists in build/netlists.

.subckt napvhf inp inn outp outn b7 b6 b5 b4 b3 b2 b1 b0 en vdd vss

xbias vdd vss en vbn vpb vcm vcmi vk hold seatb vhf_bias

* input transconductor drives node B, which is the output
xinput vdd vss inp inn outp outn vcmi vbn vpb vhf_gm_in

xgyrator vdd vss ap an outp outn vbn vpb vcm vhf_gyrator

* Both banks take the same code, so Ca = Cb on every code. Each bank holds its lines at
* vss while hold is high, and its off plates at V_K while seatb is low. V_K sits at vss
* with the lines, so no MIM keeps a charge in power-down.
xbanka ap an b7 b6 b5 b4 b3 b2 b1 b0 vk vss hold seatb vdd vhf_capbank
xbankb outp outn b7 b6 b5 b4 b3 b2 b1 b0 vk vss hold seatb vdd vhf_capbank

* node A dummy: the mixer's 0.5 pF plus gm_in's 0.86 pF of drain as extracted, so both
* nodes match
xdummyp ap vss sky130_fd_pr__cap_mim_m3_1 W=26.0 L=26.0 MF=1 m=1
xdummyn an vss sky130_fd_pr__cap_mim_m3_1 W=26.0 L=26.0 MF=1 m=1

.ends napvhf
