* a vpca-gated load on node B, which breaks no loop cleanly
.subckt vhf_gyrator vdd vss ap an bp bn vbn vpb vcm
X0 vdd vpca bn vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1
X1 ap vpca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1
X2 an vpcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1
.ends
