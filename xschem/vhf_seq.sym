v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=pg dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=off dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=offb dir=out}
B 5 97.5 17.5 102.5 22.5 {name=lock dir=out}
B 5 97.5 57.5 102.5 62.5 {name=hold dir=out}
B 5 97.5 97.5 102.5 102.5 {name=seatb dir=out}
L 4 -80 -80 80 -80 {}
L 4 -80 120 80 120 {}
L 4 -80 -80 -80 120 {}
L 4 80 -80 80 120 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} 5 100 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {pg} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {vcm} -75 74 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {off} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {offb} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {lock} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {hold} 75 54 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {seatb} 75 94 0 1 0.2 0.2 {}
T {@symname} -75 100 0 0 0.2 0.2 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
