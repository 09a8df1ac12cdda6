* vhf_gyrator as the schematic writes it
.subckt vhf_gyrator vdd vss ap an bp bn vbn vpb vcm
x1 vdd vss bp bn ap an vbn vpb vpca sensea vhf_gm
x2 vdd vss ap an bn bp vbn vpb vpcb senseb vhf_gm
x3 vdd vss sensea vcm vpca vbn vhf_cmfb
x4 vdd vss senseb vcm vpcb vbn vhf_cmfb
XR1 bn rq vss sky130_fd_pr__res_high_po W=1.41 L=9.4
+ mult=1 m=1
.ends
