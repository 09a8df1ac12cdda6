* only node A has a controlled load
.subckt vhf_gyrator vdd vss ap an bp bn vbn vpb vcm
X0 ap vpca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1
X1 an vpca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1
.ends
