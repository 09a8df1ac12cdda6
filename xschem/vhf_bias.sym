v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=vbn dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vpb dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vcm dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vcmi dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vk dir=out}
B 5 117.5 117.5 122.5 122.5 {name=hold dir=out}
B 5 117.5 137.5 122.5 142.5 {name=seatb dir=out}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 170 0 0 0.3 0.3 {hcenter=true}
T {vdd} -95 -88 0 0 0.2 0.2 {}
T {vss} -95 -48 0 0 0.2 0.2 {}
T {en} -95 -8 0 0 0.2 0.2 {}
T {vbn} 95 -88 0 1 0.2 0.2 {}
T {vpb} 95 -48 0 1 0.2 0.2 {}
T {vcm} 95 -8 0 1 0.2 0.2 {}
T {vcmi} 95 32 0 1 0.2 0.2 {}
T {vk} 95 72 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
T {hold} 95 112 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
T {seatb} 95 132 0 1 0.2 0.2 {}
