v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary MIM bank, one row per bit} 150 -100 0 0 0.25 0.25 {}
T {Top plate (c0) goes to the switch so the bottom plate's parasitic lands on the line, not in Coff.} 150 -60 0 0 0.2 0.2 {}
T {line p} 20 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -120 0 1 {name=p1 lab=p}
C {devices/iopin.sym} 850 -120 0 1 {name=p2 lab=n}
C {devices/ipin.sym} -300 200 0 0 {name=p3 lab=b7}
C {devices/ipin.sym} -300 260 0 0 {name=p4 lab=b6}
C {devices/ipin.sym} -300 320 0 0 {name=p5 lab=b5}
C {devices/ipin.sym} -300 380 0 0 {name=p6 lab=b4}
C {devices/ipin.sym} -300 440 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -300 500 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -300 560 0 0 {name=p9 lab=b1}
C {devices/ipin.sym} -300 620 0 0 {name=p10 lab=b0}
C {devices/ipin.sym} -300 680 0 0 {name=p11 lab=vk}
C {devices/ipin.sym} -300 740 0 0 {name=p13 lab=hold}
C {devices/ipin.sym} -300 800 0 0 {name=p14 lab=seatb}
C {devices/iopin.sym} -300 860 0 1 {name=p15 lab=vdd}
C {devices/iopin.sym} -300 2250 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 1 0 {name=Cp0 model=cap_mim_m3_1 W=5.88 L=5.88 MF=1 spiceprefix=X}
T {1 x 72.7 fF} 165 178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 1 {name=Mps0
L=0.15
W=3.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {263 ohm, RonC 22 ps at slow} 370 288 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 140 0 1 {name=Mpk0
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 125 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 450 1 0 {name=Cp1 model=cap_mim_m3_1 W=8.37 L=8.37 MF=1 spiceprefix=X}
T {2 x 72.7 fF} 165 428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 510 0 1 {name=Mps1
L=0.15
W=7.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {131 ohm, RonC 22 ps at slow} 370 538 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 390 0 1 {name=Mpk1
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 375 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 393 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 700 1 0 {name=Cp2 model=cap_mim_m3_1 W=11.9 L=11.9 MF=1 spiceprefix=X}
T {4 x 72.7 fF} 165 678 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 1 {name=Mps2
L=0.15
W=14.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {66 ohm, RonC 22 ps at slow} 370 788 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 1 {name=Mpk2
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 625 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 643 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 950 1 0 {name=Cp3 model=cap_mim_m3_1 W=16.9 L=16.9 MF=1 spiceprefix=X}
T {8 x 72.7 fF} 165 928 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1010 0 1 {name=Mps3
L=0.15
W=28.8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {33 ohm, RonC 22 ps at slow} 370 1038 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 890 0 1 {name=Mpk3
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 875 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 893 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1200 1 0 {name=Cp4 model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {16 x 72.7 fF} 165 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 1 {name=Mps4
L=0.15
W=57.6
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 ohm, RonC 22 ps at slow} 370 1288 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1140 0 1 {name=Mpk4
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 1125 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 1143 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1450 1 0 {name=Cp5[1:0] model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {32 x 72.7 fF} 165 1428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1510 0 1 {name=Mps5
L=0.15
W=57.6
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 ohm, RonC 43 ps at slow} 370 1538 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1390 0 1 {name=Mpk5
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 1375 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 1393 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1700 1 0 {name=Cp6[3:0] model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {64 x 72.7 fF} 165 1678 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 1 {name=Mps6
L=0.15
W=115.2
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {8.2 ohm, RonC 43 ps at slow} 370 1788 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1640 0 1 {name=Mpk6
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 1625 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 1643 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1950 1 0 {name=Cp7[7:0] model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {128 x 72.7 fF} 165 1928 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2010 0 1 {name=Mps7
L=0.15
W=230.4
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4.1 ohm, RonC 43 ps at slow} 370 2038 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1890 0 1 {name=Mpk7
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 465 1875 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 465 1893 0 0 0.15 0.15 {}
T {The kit draws MIM units of at most 30 um a side, so bits 5 to 7 are separate units of bit 4's size, each with its own mismatch. Their switches are half as wide a unit as bits 0 to 4, for less Coff at the top of the range.
The drawn bank is extracted, so the plates and routes need no wire estimate here.} -300 2280 0 0 0.15 0.15 {}
T {line n} 1020 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 1 0 {name=Cn0 model=cap_mim_m3_1 W=5.88 L=5.88 MF=1 spiceprefix=X}
T {1 x 72.7 fF} 1165 178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 1 {name=Mns0
L=0.15
W=3.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {263 ohm, RonC 22 ps at slow} 1370 288 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 140 0 1 {name=Mnk0
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 125 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 450 1 0 {name=Cn1 model=cap_mim_m3_1 W=8.37 L=8.37 MF=1 spiceprefix=X}
T {2 x 72.7 fF} 1165 428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 510 0 1 {name=Mns1
L=0.15
W=7.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {131 ohm, RonC 22 ps at slow} 1370 538 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 390 0 1 {name=Mnk1
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 375 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 393 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 700 1 0 {name=Cn2 model=cap_mim_m3_1 W=11.9 L=11.9 MF=1 spiceprefix=X}
T {4 x 72.7 fF} 1165 678 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 1 {name=Mns2
L=0.15
W=14.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {66 ohm, RonC 22 ps at slow} 1370 788 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 640 0 1 {name=Mnk2
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 625 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 643 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 950 1 0 {name=Cn3 model=cap_mim_m3_1 W=16.9 L=16.9 MF=1 spiceprefix=X}
T {8 x 72.7 fF} 1165 928 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1010 0 1 {name=Mns3
L=0.15
W=28.8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {33 ohm, RonC 22 ps at slow} 1370 1038 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 890 0 1 {name=Mnk3
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 875 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 893 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1200 1 0 {name=Cn4 model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {16 x 72.7 fF} 1165 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1260 0 1 {name=Mns4
L=0.15
W=57.6
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 ohm, RonC 22 ps at slow} 1370 1288 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1140 0 1 {name=Mnk4
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 1125 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 1143 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1450 1 0 {name=Cn5[1:0] model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {32 x 72.7 fF} 1165 1428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1510 0 1 {name=Mns5
L=0.15
W=57.6
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 ohm, RonC 43 ps at slow} 1370 1538 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1390 0 1 {name=Mnk5
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 1375 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 1393 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1700 1 0 {name=Cn6[3:0] model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {64 x 72.7 fF} 1165 1678 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1760 0 1 {name=Mns6
L=0.15
W=115.2
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {8.2 ohm, RonC 43 ps at slow} 1370 1788 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1640 0 1 {name=Mnk6
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 1625 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 1643 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1950 1 0 {name=Cn7[7:0] model=cap_mim_m3_1 W=23.96 L=23.96 MF=1 spiceprefix=X}
T {128 x 72.7 fF} 1165 1928 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2010 0 1 {name=Mns7
L=0.15
W=230.4
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4.1 ohm, RonC 43 ps at slow} 1370 2038 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1890 0 1 {name=Mnk7
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {3 Mohm at fast, off with the bit} 1465 1875 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1465 1893 0 0 0.15 0.15 {}
N 0 200 90 200 {lab=p}
N 150 200 380 200 {lab=plate_p0}
N 380 170 380 200 {lab=plate_p0}
N 380 200 380 230 {lab=plate_p0}
C {devices/lab_wire.sym} 300 200 0 0 {name=l1 sig_type=std_logic lab=plate_p0}
N 380 260 380 290 {lab=vss}
N 380 290 680 290 {lab=vss}
N 380 110 380 90 {lab=vk}
C {devices/lab_pin.sym} 380 90 0 1 {name=l2 sig_type=std_logic lab=vk}
N 380 140 240 140 {lab=p}
C {devices/lab_pin.sym} 240 140 0 0 {name=l3 sig_type=std_logic lab=p}
N 420 140 440 140 {lab=b0}
N 440 140 440 200 {lab=b0}
N 440 200 440 260 {lab=b0}
N 440 260 420 260 {lab=b0}
N 440 200 480 200 {lab=b0}
C {devices/lab_pin.sym} 480 200 0 1 {name=l4 sig_type=std_logic lab=b0}
N 0 450 90 450 {lab=p}
N 150 450 380 450 {lab=plate_p1}
N 380 420 380 450 {lab=plate_p1}
N 380 450 380 480 {lab=plate_p1}
C {devices/lab_wire.sym} 300 450 0 0 {name=l5 sig_type=std_logic lab=plate_p1}
N 380 510 380 540 {lab=vss}
N 380 540 680 540 {lab=vss}
N 380 360 380 340 {lab=vk}
C {devices/lab_pin.sym} 380 340 0 1 {name=l6 sig_type=std_logic lab=vk}
N 380 390 240 390 {lab=p}
C {devices/lab_pin.sym} 240 390 0 0 {name=l7 sig_type=std_logic lab=p}
N 420 390 440 390 {lab=b1}
N 440 390 440 450 {lab=b1}
N 440 450 440 510 {lab=b1}
N 440 510 420 510 {lab=b1}
N 440 450 480 450 {lab=b1}
C {devices/lab_pin.sym} 480 450 0 1 {name=l8 sig_type=std_logic lab=b1}
N 0 700 90 700 {lab=p}
N 150 700 380 700 {lab=plate_p2}
N 380 670 380 700 {lab=plate_p2}
N 380 700 380 730 {lab=plate_p2}
C {devices/lab_wire.sym} 300 700 0 0 {name=l9 sig_type=std_logic lab=plate_p2}
N 380 760 380 790 {lab=vss}
N 380 790 680 790 {lab=vss}
N 380 610 380 590 {lab=vk}
C {devices/lab_pin.sym} 380 590 0 1 {name=l10 sig_type=std_logic lab=vk}
N 380 640 240 640 {lab=p}
C {devices/lab_pin.sym} 240 640 0 0 {name=l11 sig_type=std_logic lab=p}
N 420 640 440 640 {lab=b2}
N 440 640 440 700 {lab=b2}
N 440 700 440 760 {lab=b2}
N 440 760 420 760 {lab=b2}
N 440 700 480 700 {lab=b2}
C {devices/lab_pin.sym} 480 700 0 1 {name=l12 sig_type=std_logic lab=b2}
N 0 950 90 950 {lab=p}
N 150 950 380 950 {lab=plate_p3}
N 380 920 380 950 {lab=plate_p3}
N 380 950 380 980 {lab=plate_p3}
C {devices/lab_wire.sym} 300 950 0 0 {name=l13 sig_type=std_logic lab=plate_p3}
N 380 1010 380 1040 {lab=vss}
N 380 1040 680 1040 {lab=vss}
N 380 860 380 840 {lab=vk}
C {devices/lab_pin.sym} 380 840 0 1 {name=l14 sig_type=std_logic lab=vk}
N 380 890 240 890 {lab=p}
C {devices/lab_pin.sym} 240 890 0 0 {name=l15 sig_type=std_logic lab=p}
N 420 890 440 890 {lab=b3}
N 440 890 440 950 {lab=b3}
N 440 950 440 1010 {lab=b3}
N 440 1010 420 1010 {lab=b3}
N 440 950 480 950 {lab=b3}
C {devices/lab_pin.sym} 480 950 0 1 {name=l16 sig_type=std_logic lab=b3}
N 0 1200 90 1200 {lab=p}
N 150 1200 380 1200 {lab=plate_p4}
N 380 1170 380 1200 {lab=plate_p4}
N 380 1200 380 1230 {lab=plate_p4}
C {devices/lab_wire.sym} 300 1200 0 0 {name=l17 sig_type=std_logic lab=plate_p4}
N 380 1260 380 1290 {lab=vss}
N 380 1290 680 1290 {lab=vss}
N 380 1110 380 1090 {lab=vk}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l18 sig_type=std_logic lab=vk}
N 380 1140 240 1140 {lab=p}
C {devices/lab_pin.sym} 240 1140 0 0 {name=l19 sig_type=std_logic lab=p}
N 420 1140 440 1140 {lab=b4}
N 440 1140 440 1200 {lab=b4}
N 440 1200 440 1260 {lab=b4}
N 440 1260 420 1260 {lab=b4}
N 440 1200 480 1200 {lab=b4}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l20 sig_type=std_logic lab=b4}
N 0 1450 90 1450 {lab=p}
N 150 1450 380 1450 {lab=plate_p5}
N 380 1420 380 1450 {lab=plate_p5}
N 380 1450 380 1480 {lab=plate_p5}
C {devices/lab_wire.sym} 300 1450 0 0 {name=l21 sig_type=std_logic lab=plate_p5}
N 380 1510 380 1540 {lab=vss}
N 380 1540 680 1540 {lab=vss}
N 380 1360 380 1340 {lab=vk}
C {devices/lab_pin.sym} 380 1340 0 1 {name=l22 sig_type=std_logic lab=vk}
N 380 1390 240 1390 {lab=p}
C {devices/lab_pin.sym} 240 1390 0 0 {name=l23 sig_type=std_logic lab=p}
N 420 1390 440 1390 {lab=b5}
N 440 1390 440 1450 {lab=b5}
N 440 1450 440 1510 {lab=b5}
N 440 1510 420 1510 {lab=b5}
N 440 1450 480 1450 {lab=b5}
C {devices/lab_pin.sym} 480 1450 0 1 {name=l24 sig_type=std_logic lab=b5}
N 0 1700 90 1700 {lab=p}
N 150 1700 380 1700 {lab=plate_p6}
N 380 1670 380 1700 {lab=plate_p6}
N 380 1700 380 1730 {lab=plate_p6}
C {devices/lab_wire.sym} 300 1700 0 0 {name=l25 sig_type=std_logic lab=plate_p6}
N 380 1760 380 1790 {lab=vss}
N 380 1790 680 1790 {lab=vss}
N 380 1610 380 1590 {lab=vk}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l26 sig_type=std_logic lab=vk}
N 380 1640 240 1640 {lab=p}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l27 sig_type=std_logic lab=p}
N 420 1640 440 1640 {lab=b6}
N 440 1640 440 1700 {lab=b6}
N 440 1700 440 1760 {lab=b6}
N 440 1760 420 1760 {lab=b6}
N 440 1700 480 1700 {lab=b6}
C {devices/lab_pin.sym} 480 1700 0 1 {name=l28 sig_type=std_logic lab=b6}
N 0 1950 90 1950 {lab=p}
N 150 1950 380 1950 {lab=plate_p7}
N 380 1920 380 1950 {lab=plate_p7}
N 380 1950 380 1980 {lab=plate_p7}
C {devices/lab_wire.sym} 300 1950 0 0 {name=l29 sig_type=std_logic lab=plate_p7}
N 380 2010 380 2040 {lab=vss}
N 380 2040 680 2040 {lab=vss}
N 380 1860 380 1840 {lab=vk}
C {devices/lab_pin.sym} 380 1840 0 1 {name=l30 sig_type=std_logic lab=vk}
N 380 1890 240 1890 {lab=p}
C {devices/lab_pin.sym} 240 1890 0 0 {name=l31 sig_type=std_logic lab=p}
N 420 1890 440 1890 {lab=b7}
N 440 1890 440 1950 {lab=b7}
N 440 1950 440 2010 {lab=b7}
N 440 2010 420 2010 {lab=b7}
N 440 1950 480 1950 {lab=b7}
C {devices/lab_pin.sym} 480 1950 0 1 {name=l32 sig_type=std_logic lab=b7}
N 0 -120 0 200 {lab=p}
N 0 200 0 450 {lab=p}
N 0 450 0 700 {lab=p}
N 0 700 0 950 {lab=p}
N 0 950 0 1200 {lab=p}
N 0 1200 0 1450 {lab=p}
N 0 1450 0 1700 {lab=p}
N 0 1700 0 1950 {lab=p}
N 0 1950 0 2060 {lab=p}
N 680 290 680 540 {lab=vss}
N 680 540 680 790 {lab=vss}
N 680 790 680 1040 {lab=vss}
N 680 1040 680 1290 {lab=vss}
N 680 1290 680 1540 {lab=vss}
N 680 1540 680 1790 {lab=vss}
N 680 1790 680 2040 {lab=vss}
N 680 2040 680 2250 {lab=vss}
N 1000 200 1090 200 {lab=n}
N 1150 200 1380 200 {lab=plate_n0}
N 1380 170 1380 200 {lab=plate_n0}
N 1380 200 1380 230 {lab=plate_n0}
C {devices/lab_wire.sym} 1300 200 0 0 {name=l33 sig_type=std_logic lab=plate_n0}
N 1380 260 1380 290 {lab=vss}
N 1380 290 1680 290 {lab=vss}
N 1380 110 1380 90 {lab=vk}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l34 sig_type=std_logic lab=vk}
N 1380 140 1240 140 {lab=n}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l35 sig_type=std_logic lab=n}
N 1420 140 1440 140 {lab=b0}
N 1440 140 1440 200 {lab=b0}
N 1440 200 1440 260 {lab=b0}
N 1440 260 1420 260 {lab=b0}
N 1440 200 1480 200 {lab=b0}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l36 sig_type=std_logic lab=b0}
N 1000 450 1090 450 {lab=n}
N 1150 450 1380 450 {lab=plate_n1}
N 1380 420 1380 450 {lab=plate_n1}
N 1380 450 1380 480 {lab=plate_n1}
C {devices/lab_wire.sym} 1300 450 0 0 {name=l37 sig_type=std_logic lab=plate_n1}
N 1380 510 1380 540 {lab=vss}
N 1380 540 1680 540 {lab=vss}
N 1380 360 1380 340 {lab=vk}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l38 sig_type=std_logic lab=vk}
N 1380 390 1240 390 {lab=n}
C {devices/lab_pin.sym} 1240 390 0 0 {name=l39 sig_type=std_logic lab=n}
N 1420 390 1440 390 {lab=b1}
N 1440 390 1440 450 {lab=b1}
N 1440 450 1440 510 {lab=b1}
N 1440 510 1420 510 {lab=b1}
N 1440 450 1480 450 {lab=b1}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l40 sig_type=std_logic lab=b1}
N 1000 700 1090 700 {lab=n}
N 1150 700 1380 700 {lab=plate_n2}
N 1380 670 1380 700 {lab=plate_n2}
N 1380 700 1380 730 {lab=plate_n2}
C {devices/lab_wire.sym} 1300 700 0 0 {name=l41 sig_type=std_logic lab=plate_n2}
N 1380 760 1380 790 {lab=vss}
N 1380 790 1680 790 {lab=vss}
N 1380 610 1380 590 {lab=vk}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l42 sig_type=std_logic lab=vk}
N 1380 640 1240 640 {lab=n}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l43 sig_type=std_logic lab=n}
N 1420 640 1440 640 {lab=b2}
N 1440 640 1440 700 {lab=b2}
N 1440 700 1440 760 {lab=b2}
N 1440 760 1420 760 {lab=b2}
N 1440 700 1480 700 {lab=b2}
C {devices/lab_pin.sym} 1480 700 0 1 {name=l44 sig_type=std_logic lab=b2}
N 1000 950 1090 950 {lab=n}
N 1150 950 1380 950 {lab=plate_n3}
N 1380 920 1380 950 {lab=plate_n3}
N 1380 950 1380 980 {lab=plate_n3}
C {devices/lab_wire.sym} 1300 950 0 0 {name=l45 sig_type=std_logic lab=plate_n3}
N 1380 1010 1380 1040 {lab=vss}
N 1380 1040 1680 1040 {lab=vss}
N 1380 860 1380 840 {lab=vk}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l46 sig_type=std_logic lab=vk}
N 1380 890 1240 890 {lab=n}
C {devices/lab_pin.sym} 1240 890 0 0 {name=l47 sig_type=std_logic lab=n}
N 1420 890 1440 890 {lab=b3}
N 1440 890 1440 950 {lab=b3}
N 1440 950 1440 1010 {lab=b3}
N 1440 1010 1420 1010 {lab=b3}
N 1440 950 1480 950 {lab=b3}
C {devices/lab_pin.sym} 1480 950 0 1 {name=l48 sig_type=std_logic lab=b3}
N 1000 1200 1090 1200 {lab=n}
N 1150 1200 1380 1200 {lab=plate_n4}
N 1380 1170 1380 1200 {lab=plate_n4}
N 1380 1200 1380 1230 {lab=plate_n4}
C {devices/lab_wire.sym} 1300 1200 0 0 {name=l49 sig_type=std_logic lab=plate_n4}
N 1380 1260 1380 1290 {lab=vss}
N 1380 1290 1680 1290 {lab=vss}
N 1380 1110 1380 1090 {lab=vk}
C {devices/lab_pin.sym} 1380 1090 0 1 {name=l50 sig_type=std_logic lab=vk}
N 1380 1140 1240 1140 {lab=n}
C {devices/lab_pin.sym} 1240 1140 0 0 {name=l51 sig_type=std_logic lab=n}
N 1420 1140 1440 1140 {lab=b4}
N 1440 1140 1440 1200 {lab=b4}
N 1440 1200 1440 1260 {lab=b4}
N 1440 1260 1420 1260 {lab=b4}
N 1440 1200 1480 1200 {lab=b4}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l52 sig_type=std_logic lab=b4}
N 1000 1450 1090 1450 {lab=n}
N 1150 1450 1380 1450 {lab=plate_n5}
N 1380 1420 1380 1450 {lab=plate_n5}
N 1380 1450 1380 1480 {lab=plate_n5}
C {devices/lab_wire.sym} 1300 1450 0 0 {name=l53 sig_type=std_logic lab=plate_n5}
N 1380 1510 1380 1540 {lab=vss}
N 1380 1540 1680 1540 {lab=vss}
N 1380 1360 1380 1340 {lab=vk}
C {devices/lab_pin.sym} 1380 1340 0 1 {name=l54 sig_type=std_logic lab=vk}
N 1380 1390 1240 1390 {lab=n}
C {devices/lab_pin.sym} 1240 1390 0 0 {name=l55 sig_type=std_logic lab=n}
N 1420 1390 1440 1390 {lab=b5}
N 1440 1390 1440 1450 {lab=b5}
N 1440 1450 1440 1510 {lab=b5}
N 1440 1510 1420 1510 {lab=b5}
N 1440 1450 1480 1450 {lab=b5}
C {devices/lab_pin.sym} 1480 1450 0 1 {name=l56 sig_type=std_logic lab=b5}
N 1000 1700 1090 1700 {lab=n}
N 1150 1700 1380 1700 {lab=plate_n6}
N 1380 1670 1380 1700 {lab=plate_n6}
N 1380 1700 1380 1730 {lab=plate_n6}
C {devices/lab_wire.sym} 1300 1700 0 0 {name=l57 sig_type=std_logic lab=plate_n6}
N 1380 1760 1380 1790 {lab=vss}
N 1380 1790 1680 1790 {lab=vss}
N 1380 1610 1380 1590 {lab=vk}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l58 sig_type=std_logic lab=vk}
N 1380 1640 1240 1640 {lab=n}
C {devices/lab_pin.sym} 1240 1640 0 0 {name=l59 sig_type=std_logic lab=n}
N 1420 1640 1440 1640 {lab=b6}
N 1440 1640 1440 1700 {lab=b6}
N 1440 1700 1440 1760 {lab=b6}
N 1440 1760 1420 1760 {lab=b6}
N 1440 1700 1480 1700 {lab=b6}
C {devices/lab_pin.sym} 1480 1700 0 1 {name=l60 sig_type=std_logic lab=b6}
N 1000 1950 1090 1950 {lab=n}
N 1150 1950 1380 1950 {lab=plate_n7}
N 1380 1920 1380 1950 {lab=plate_n7}
N 1380 1950 1380 1980 {lab=plate_n7}
C {devices/lab_wire.sym} 1300 1950 0 0 {name=l61 sig_type=std_logic lab=plate_n7}
N 1380 2010 1380 2040 {lab=vss}
N 1380 2040 1680 2040 {lab=vss}
N 1380 1860 1380 1840 {lab=vk}
C {devices/lab_pin.sym} 1380 1840 0 1 {name=l62 sig_type=std_logic lab=vk}
N 1380 1890 1240 1890 {lab=n}
C {devices/lab_pin.sym} 1240 1890 0 0 {name=l63 sig_type=std_logic lab=n}
N 1420 1890 1440 1890 {lab=b7}
N 1440 1890 1440 1950 {lab=b7}
N 1440 1950 1440 2010 {lab=b7}
N 1440 2010 1420 2010 {lab=b7}
N 1440 1950 1480 1950 {lab=b7}
C {devices/lab_pin.sym} 1480 1950 0 1 {name=l64 sig_type=std_logic lab=b7}
N 1000 -120 1000 200 {lab=n}
N 1000 200 1000 450 {lab=n}
N 1000 450 1000 700 {lab=n}
N 1000 700 1000 950 {lab=n}
N 1000 950 1000 1200 {lab=n}
N 1000 1200 1000 1450 {lab=n}
N 1000 1450 1000 1700 {lab=n}
N 1000 1700 1000 1950 {lab=n}
N 1000 1950 1000 2060 {lab=n}
N 1680 290 1680 540 {lab=vss}
N 1680 540 1680 790 {lab=vss}
N 1680 790 1680 1040 {lab=vss}
N 1680 1040 1680 1290 {lab=vss}
N 1680 1290 1680 1540 {lab=vss}
N 1680 1540 1680 1790 {lab=vss}
N 1680 1790 1680 2040 {lab=vss}
N 1680 2040 1680 2250 {lab=vss}
N -300 -120 0 -120 {lab=p}
N 850 -120 1000 -120 {lab=n}
N -300 2250 -140 2250 {lab=vss}
N -140 2250 0 2250 {lab=vss}
N 0 2250 680 2250 {lab=vss}
N 680 2250 860 2250 {lab=vss}
N 860 2250 1000 2250 {lab=vss}
N 1000 2250 1680 2250 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 2090 0 0 {name=Mpoff
L=0.15
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {holds the line at vss until the bias is up; sinks the loads' 3 mA at 0.1 V} -150 2140 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2090 0 0 {name=Mnoff
L=0.15
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {holds the line at vss until the bias is up; sinks the loads' 3 mA at 0.1 V} 870 2140 0 0 0.15 0.15 {}
N -140 2060 0 2060 {lab=p}
N -140 2090 -140 2120 {lab=vss}
N -140 2120 -140 2250 {lab=vss}
N -220 2090 -180 2090 {lab=hold}
C {devices/lab_pin.sym} -220 2090 0 0 {name=l65 sig_type=std_logic lab=hold}
N 860 2060 1000 2060 {lab=n}
N 860 2090 860 2120 {lab=vss}
N 860 2120 860 2250 {lab=vss}
N 780 2090 820 2090 {lab=hold}
C {devices/lab_pin.sym} 780 2090 0 0 {name=l66 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 220 330 0 0 {name=Mph0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 200 240 300 {lab=plate_p0}
C {devices/lab_pin.sym} 200 330 0 0 {name=lhp0 sig_type=std_logic lab=h0}
C {sky130_fd_pr/nfet_01v8.sym} 220 580 0 0 {name=Mph1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 450 240 550 {lab=plate_p1}
C {devices/lab_pin.sym} 200 580 0 0 {name=lhp1 sig_type=std_logic lab=h1}
C {sky130_fd_pr/nfet_01v8.sym} 220 830 0 0 {name=Mph2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 700 240 800 {lab=plate_p2}
C {devices/lab_pin.sym} 200 830 0 0 {name=lhp2 sig_type=std_logic lab=h2}
C {sky130_fd_pr/nfet_01v8.sym} 220 1080 0 0 {name=Mph3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 950 240 1050 {lab=plate_p3}
C {devices/lab_pin.sym} 200 1080 0 0 {name=lhp3 sig_type=std_logic lab=h3}
C {sky130_fd_pr/nfet_01v8.sym} 220 1330 0 0 {name=Mph4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 1200 240 1300 {lab=plate_p4}
C {devices/lab_pin.sym} 200 1330 0 0 {name=lhp4 sig_type=std_logic lab=h4}
C {sky130_fd_pr/nfet_01v8.sym} 220 1580 0 0 {name=Mph5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 1450 240 1550 {lab=plate_p5}
C {devices/lab_pin.sym} 200 1580 0 0 {name=lhp5 sig_type=std_logic lab=h5}
C {sky130_fd_pr/nfet_01v8.sym} 220 1830 0 0 {name=Mph6
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 1700 240 1800 {lab=plate_p6}
C {devices/lab_pin.sym} 200 1830 0 0 {name=lhp6 sig_type=std_logic lab=h6}
C {sky130_fd_pr/nfet_01v8.sym} 220 2080 0 0 {name=Mph7
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 240 1950 240 2050 {lab=plate_p7}
C {devices/lab_pin.sym} 200 2080 0 0 {name=lhp7 sig_type=std_logic lab=h7}
T {plate to vss with en low, so no MIM keeps a charge in power-down; wider from bit 4 up, to hold the plate while its line comes down} 150 2165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 330 0 0 {name=Mnh0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 200 1240 300 {lab=plate_n0}
C {devices/lab_pin.sym} 1200 330 0 0 {name=lhn0 sig_type=std_logic lab=h0}
C {sky130_fd_pr/nfet_01v8.sym} 1220 580 0 0 {name=Mnh1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 450 1240 550 {lab=plate_n1}
C {devices/lab_pin.sym} 1200 580 0 0 {name=lhn1 sig_type=std_logic lab=h1}
C {sky130_fd_pr/nfet_01v8.sym} 1220 830 0 0 {name=Mnh2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 700 1240 800 {lab=plate_n2}
C {devices/lab_pin.sym} 1200 830 0 0 {name=lhn2 sig_type=std_logic lab=h2}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1080 0 0 {name=Mnh3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 950 1240 1050 {lab=plate_n3}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=lhn3 sig_type=std_logic lab=h3}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1330 0 0 {name=Mnh4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 1200 1240 1300 {lab=plate_n4}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=lhn4 sig_type=std_logic lab=h4}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1580 0 0 {name=Mnh5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 1450 1240 1550 {lab=plate_n5}
C {devices/lab_pin.sym} 1200 1580 0 0 {name=lhn5 sig_type=std_logic lab=h5}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1830 0 0 {name=Mnh6
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 1700 1240 1800 {lab=plate_n6}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=lhn6 sig_type=std_logic lab=h6}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2080 0 0 {name=Mnh7
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 1950 1240 2050 {lab=plate_n7}
C {devices/lab_pin.sym} 1200 2080 0 0 {name=lhn7 sig_type=std_logic lab=h7}
T {plate to vss with en low, so no MIM keeps a charge in power-down; wider from bit 4 up, to hold the plate while its line comes down} 1150 2165 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 360 0 1 {name=lkp0 sig_type=std_logic lab=vk}
N 240 330 305 330 {lab=vss}
C {devices/lab_pin.sym} 305 330 0 1 {name=lbp0 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 360 0 1 {name=lkn0 sig_type=std_logic lab=vk}
N 1240 330 1305 330 {lab=vss}
C {devices/lab_pin.sym} 1305 330 0 1 {name=lbn0 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 610 0 1 {name=lkp1 sig_type=std_logic lab=vk}
N 240 580 305 580 {lab=vss}
C {devices/lab_pin.sym} 305 580 0 1 {name=lbp1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 610 0 1 {name=lkn1 sig_type=std_logic lab=vk}
N 1240 580 1305 580 {lab=vss}
C {devices/lab_pin.sym} 1305 580 0 1 {name=lbn1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 860 0 1 {name=lkp2 sig_type=std_logic lab=vk}
N 240 830 305 830 {lab=vss}
C {devices/lab_pin.sym} 305 830 0 1 {name=lbp2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 860 0 1 {name=lkn2 sig_type=std_logic lab=vk}
N 1240 830 1305 830 {lab=vss}
C {devices/lab_pin.sym} 1305 830 0 1 {name=lbn2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1110 0 1 {name=lkp3 sig_type=std_logic lab=vk}
N 240 1080 305 1080 {lab=vss}
C {devices/lab_pin.sym} 305 1080 0 1 {name=lbp3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1110 0 1 {name=lkn3 sig_type=std_logic lab=vk}
N 1240 1080 1305 1080 {lab=vss}
C {devices/lab_pin.sym} 1305 1080 0 1 {name=lbn3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1360 0 1 {name=lkp4 sig_type=std_logic lab=vk}
N 240 1330 305 1330 {lab=vss}
C {devices/lab_pin.sym} 305 1330 0 1 {name=lbp4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1360 0 1 {name=lkn4 sig_type=std_logic lab=vk}
N 1240 1330 1305 1330 {lab=vss}
C {devices/lab_pin.sym} 1305 1330 0 1 {name=lbn4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1610 0 1 {name=lkp5 sig_type=std_logic lab=vk}
N 240 1580 305 1580 {lab=vss}
C {devices/lab_pin.sym} 305 1580 0 1 {name=lbp5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1610 0 1 {name=lkn5 sig_type=std_logic lab=vk}
N 1240 1580 1305 1580 {lab=vss}
C {devices/lab_pin.sym} 1305 1580 0 1 {name=lbn5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1860 0 1 {name=lkp6 sig_type=std_logic lab=vk}
N 240 1830 305 1830 {lab=vss}
C {devices/lab_pin.sym} 305 1830 0 1 {name=lbp6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1860 0 1 {name=lkn6 sig_type=std_logic lab=vk}
N 1240 1830 1305 1830 {lab=vss}
C {devices/lab_pin.sym} 1305 1830 0 1 {name=lbn6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 2110 0 1 {name=lkp7 sig_type=std_logic lab=vk}
N 240 2080 305 2080 {lab=vss}
C {devices/lab_pin.sym} 305 2080 0 1 {name=lbp7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 2110 0 1 {name=lkn7 sig_type=std_logic lab=vk}
N 1240 2080 1305 2080 {lab=vss}
C {devices/lab_pin.sym} 1305 2080 0 1 {name=lbn7 sig_type=std_logic lab=vss}
T {off-bit plate holders: on while sbl is low and the bit is off} -330 820 0 0 0.15 0.15 {}
C {vhf_nor2.sym} -200 900 0 0 {name=xg7}
C {devices/lab_pin.sym} -260 880 0 0 {name=lga7 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} -260 920 0 0 {name=lgb7 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 900 0 1 {name=lgy7 sig_type=std_logic lab=h7}
N -200 840 -170 840 {lab=vdd}
C {devices/lab_pin.sym} -170 840 0 1 {name=lgd7 sig_type=std_logic lab=vdd}
N -200 960 -170 960 {lab=vss}
C {devices/lab_pin.sym} -170 960 0 1 {name=lgs7 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1050 0 0 {name=xg6}
C {devices/lab_pin.sym} -260 1030 0 0 {name=lga6 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} -260 1070 0 0 {name=lgb6 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1050 0 1 {name=lgy6 sig_type=std_logic lab=h6}
N -200 990 -170 990 {lab=vdd}
C {devices/lab_pin.sym} -170 990 0 1 {name=lgd6 sig_type=std_logic lab=vdd}
N -200 1110 -170 1110 {lab=vss}
C {devices/lab_pin.sym} -170 1110 0 1 {name=lgs6 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1200 0 0 {name=xg5}
C {devices/lab_pin.sym} -260 1180 0 0 {name=lga5 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -260 1220 0 0 {name=lgb5 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1200 0 1 {name=lgy5 sig_type=std_logic lab=h5}
N -200 1140 -170 1140 {lab=vdd}
C {devices/lab_pin.sym} -170 1140 0 1 {name=lgd5 sig_type=std_logic lab=vdd}
N -200 1260 -170 1260 {lab=vss}
C {devices/lab_pin.sym} -170 1260 0 1 {name=lgs5 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1350 0 0 {name=xg4}
C {devices/lab_pin.sym} -260 1330 0 0 {name=lga4 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -260 1370 0 0 {name=lgb4 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1350 0 1 {name=lgy4 sig_type=std_logic lab=h4}
N -200 1290 -170 1290 {lab=vdd}
C {devices/lab_pin.sym} -170 1290 0 1 {name=lgd4 sig_type=std_logic lab=vdd}
N -200 1410 -170 1410 {lab=vss}
C {devices/lab_pin.sym} -170 1410 0 1 {name=lgs4 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1500 0 0 {name=xg3}
C {devices/lab_pin.sym} -260 1480 0 0 {name=lga3 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -260 1520 0 0 {name=lgb3 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1500 0 1 {name=lgy3 sig_type=std_logic lab=h3}
N -200 1440 -170 1440 {lab=vdd}
C {devices/lab_pin.sym} -170 1440 0 1 {name=lgd3 sig_type=std_logic lab=vdd}
N -200 1560 -170 1560 {lab=vss}
C {devices/lab_pin.sym} -170 1560 0 1 {name=lgs3 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1650 0 0 {name=xg2}
C {devices/lab_pin.sym} -260 1630 0 0 {name=lga2 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -260 1670 0 0 {name=lgb2 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1650 0 1 {name=lgy2 sig_type=std_logic lab=h2}
N -200 1590 -170 1590 {lab=vdd}
C {devices/lab_pin.sym} -170 1590 0 1 {name=lgd2 sig_type=std_logic lab=vdd}
N -200 1710 -170 1710 {lab=vss}
C {devices/lab_pin.sym} -170 1710 0 1 {name=lgs2 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1800 0 0 {name=xg1}
C {devices/lab_pin.sym} -260 1780 0 0 {name=lga1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -260 1820 0 0 {name=lgb1 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1800 0 1 {name=lgy1 sig_type=std_logic lab=h1}
N -200 1740 -170 1740 {lab=vdd}
C {devices/lab_pin.sym} -170 1740 0 1 {name=lgd1 sig_type=std_logic lab=vdd}
N -200 1860 -170 1860 {lab=vss}
C {devices/lab_pin.sym} -170 1860 0 1 {name=lgs1 sig_type=std_logic lab=vss}
C {vhf_nor2.sym} -200 1950 0 0 {name=xg0}
C {devices/lab_pin.sym} -260 1930 0 0 {name=lga0 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -260 1970 0 0 {name=lgb0 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} -140 1950 0 1 {name=lgy0 sig_type=std_logic lab=h0}
N -200 1890 -170 1890 {lab=vdd}
C {devices/lab_pin.sym} -170 1890 0 1 {name=lgd0 sig_type=std_logic lab=vdd}
N -200 2010 -170 2010 {lab=vss}
C {devices/lab_pin.sym} -170 2010 0 1 {name=lgs0 sig_type=std_logic lab=vss}
T {plates held until both lines are up} -1180 840 0 0 0.2 0.2 {}
T {about 1 uA} -1250 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1120 960 0 0 {name=Mdu
L=20
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -1120 1080 0 0 {name=Mdp
L=0.5
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -1120 1170 0 0 {name=Mdn
L=0.5
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} -960 960 0 0 {name=Mup
L=0.15
W=1
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -960 1080 0 0 {name=Mun
L=0.15
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {vhf_nand2.sym} -660 1040 0 0 {name=xrelease}
C {sky130_fd_pr/pfet3_01v8.sym} -520 960 0 0 {name=Msp
L=0.15
W=1
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -520 1120 0 0 {name=Msn
L=0.15
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -1180 900 -1100 900 {lab=vdd}
N -1100 900 -940 900 {lab=vdd}
N -940 900 -660 900 {lab=vdd}
N -660 900 -500 900 {lab=vdd}
C {devices/lab_pin.sym} -1180 900 0 0 {name=lrel_vdd sig_type=std_logic lab=vdd}
N -1180 1260 -1100 1260 {lab=vss}
N -1100 1260 -940 1260 {lab=vss}
N -940 1260 -660 1260 {lab=vss}
N -660 1260 -500 1260 {lab=vss}
C {devices/lab_pin.sym} -1180 1260 0 0 {name=lrel_vss sig_type=std_logic lab=vss}
N -1100 900 -1100 930 {lab=vdd}
N -1100 990 -1100 1020 {lab=dnl}
N -1100 1020 -1100 1050 {lab=dnl}
N -1100 1110 -1100 1140 {lab=net_detector}
N -1100 1200 -1100 1260 {lab=vss}
N -1160 960 -1140 960 {lab=vss}
C {devices/lab_pin.sym} -1160 960 0 0 {name=lrel1 sig_type=std_logic lab=vss}
N -1180 1080 -1140 1080 {lab=p}
C {devices/lab_pin.sym} -1180 1080 0 0 {name=lrel2 sig_type=std_logic lab=p}
N -1180 1170 -1140 1170 {lab=n}
C {devices/lab_pin.sym} -1180 1170 0 0 {name=lrel3 sig_type=std_logic lab=n}
N -1100 1020 -980 1020 {lab=dnl}
C {devices/lab_wire.sym} -1040 1020 0 0 {name=lrel4 sig_type=std_logic lab=dnl}
N -940 900 -940 930 {lab=vdd}
N -980 960 -980 1020 {lab=dnl}
N -980 1020 -980 1080 {lab=dnl}
N -940 990 -940 1020 {lab=up}
N -940 1020 -940 1050 {lab=up}
N -940 1110 -940 1260 {lab=vss}
N -940 1020 -720 1020 {lab=up}
C {devices/lab_wire.sym} -870 1020 0 0 {name=lrel5 sig_type=std_logic lab=up}
N -740 1060 -720 1060 {lab=seatb}
C {devices/lab_pin.sym} -740 1060 0 0 {name=lrel6 sig_type=std_logic lab=seatb}
N -660 900 -660 980 {lab=vdd}
N -660 1100 -660 1260 {lab=vss}
N -600 1040 -540 1040 {lab=release_b}
N -540 960 -540 1040 {lab=release_b}
N -540 1040 -540 1120 {lab=release_b}
N -500 900 -500 930 {lab=vdd}
N -500 990 -500 1040 {lab=sbl}
N -500 1040 -500 1090 {lab=sbl}
N -500 1150 -500 1260 {lab=vss}
N -500 1040 -400 1040 {lab=sbl}
C {devices/lab_pin.sym} -400 1040 0 1 {name=lrel7 sig_type=std_logic lab=sbl}
