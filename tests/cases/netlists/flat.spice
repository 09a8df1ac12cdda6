* vhf_gyrator as an extraction writes it: channel ends in either order
.subckt vhf_gyrator vdd vss ap an bp bn vbn vpb vcm
X0 vdd vpcb bn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.7 pd=12 as=1.7 ps=12 w=11.8 l=1
X1 bp vpcb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.7 pd=12 as=1.7 ps=12 w=11.8 l=1
X2 an vpca vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.7 pd=12 as=1.7 ps=12 w=11.8 l=1
X3 vdd vpca ap vdd sky130_fd_pr__pfet_01v8_lvt ad=1.7 pd=12 as=1.7 ps=12 w=11.8 l=1
X4 vpca vpca vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=12 as=1.4 ps=12 w=11 l=1
X5 vdd vpcb vpcb vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=12 as=1.4 ps=12 w=11 l=1
X6 ap vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60 as=8.7 ps=60 w=60.5 l=4
C0 ap vss 2.8e-14
.ends
