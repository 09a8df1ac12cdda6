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
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vpb dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=vpc dir=in}
B 5 97.5 37.5 102.5 42.5 {name=sense dir=out}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {vpb} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {vpc} -75 114 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
T {sense} 75 34 0 1 0.2 0.2 {}
T {@symname} -75 140 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
