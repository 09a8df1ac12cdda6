v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=sense dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vcm dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vpc dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {sense} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vcm} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {vpc} 75 -6 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.2 0.2 {}
T {@symname} -75 100 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
