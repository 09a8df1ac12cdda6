v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=n dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b7 dir=in}
B 5 97.5 17.5 102.5 22.5 {name=b6 dir=in}
B 5 97.5 37.5 102.5 42.5 {name=b5 dir=in}
B 5 97.5 57.5 102.5 62.5 {name=b4 dir=in}
B 5 97.5 77.5 102.5 82.5 {name=b3 dir=in}
B 5 97.5 97.5 102.5 102.5 {name=b2 dir=in}
B 5 97.5 117.5 102.5 122.5 {name=b1 dir=in}
B 5 97.5 137.5 102.5 142.5 {name=b0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vk dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=hold dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=seatb dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
L 4 -100 0 -80 0 {}
T {p} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {n} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {b7} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {b6} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {b5} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {b4} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {b3} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {b2} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {b1} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {b0} 75 134 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vk} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
T {@symname} -75 160 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {hold} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {seatb} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {vdd} -75 114 0 0 0.2 0.2 {}
