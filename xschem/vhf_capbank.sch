v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=b7}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=b6}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=b5}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=b4}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=b1}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=b0}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=vk}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=vss}
T {binary MIM bank, one line per row} -600 -120 0 0 0.25 0.25 {}
T {Top plate (c0) goes to the switch so the bottom plate's parasitic lands on the line, not in Coff.} -600 -90 0 0 0.2 0.2 {}
T {line p} -600 80 0 0 0.3 0.3 {}
C {devices/capa.sym} -150 200 0 0 {name=Cpwire
m=1
value=25f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} -150 170 0 0 {name=l3 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -150 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {estimate, line wiring} -110 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=Cp0 model=cap_mim_m3_1 W=5.63 L=5.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l5 sig_type=std_logic lab=plate_p0}
C {devices/lab_pin.sym} 100 230 0 0 {name=l6 sig_type=std_logic lab=p}
T {1 x 66.9 fF} 140 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=Mps0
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
C {devices/lab_pin.sym} 120 370 0 1 {name=l7 sig_type=std_logic lab=plate_p0}
C {devices/lab_pin.sym} 80 400 0 0 {name=l8 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 120 430 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {263 ohm, RonC 20 ps at slow} 60 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 230 400 0 0 {name=Mpk0
L=5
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
C {devices/lab_pin.sym} 250 370 0 1 {name=l11 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 210 400 0 0 {name=l12 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 250 430 0 1 {name=l13 sig_type=std_logic lab=plate_p0}
C {devices/lab_pin.sym} 250 400 0 1 {name=l14 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 190 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 190 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=Cp1 model=cap_mim_m3_1 W=8.03 L=8.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l15 sig_type=std_logic lab=plate_p1}
C {devices/lab_pin.sym} 360 230 0 0 {name=l16 sig_type=std_logic lab=p}
T {2 x 66.9 fF} 400 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=Mps1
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
C {devices/lab_pin.sym} 380 370 0 1 {name=l17 sig_type=std_logic lab=plate_p1}
C {devices/lab_pin.sym} 340 400 0 0 {name=l18 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {131 ohm, RonC 20 ps at slow} 320 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 490 400 0 0 {name=Mpk1
L=5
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
C {devices/lab_pin.sym} 510 370 0 1 {name=l21 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 470 400 0 0 {name=l22 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 510 430 0 1 {name=l23 sig_type=std_logic lab=plate_p1}
C {devices/lab_pin.sym} 510 400 0 1 {name=l24 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 450 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 450 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=Cp2 model=cap_mim_m3_1 W=11.42 L=11.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=plate_p2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 sig_type=std_logic lab=p}
T {4 x 66.9 fF} 660 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=Mps2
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
C {devices/lab_pin.sym} 640 370 0 1 {name=l27 sig_type=std_logic lab=plate_p2}
C {devices/lab_pin.sym} 600 400 0 0 {name=l28 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 640 430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {66 ohm, RonC 20 ps at slow} 580 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 400 0 0 {name=Mpk2
L=5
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
C {devices/lab_pin.sym} 770 370 0 1 {name=l31 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 730 400 0 0 {name=l32 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 770 430 0 1 {name=l33 sig_type=std_logic lab=plate_p2}
C {devices/lab_pin.sym} 770 400 0 1 {name=l34 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 710 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 710 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 0 {name=Cp3 model=cap_mim_m3_1 W=16.21 L=16.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 0 {name=l35 sig_type=std_logic lab=plate_p3}
C {devices/lab_pin.sym} 880 230 0 0 {name=l36 sig_type=std_logic lab=p}
T {8 x 66.9 fF} 920 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=Mps3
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
C {devices/lab_pin.sym} 900 370 0 1 {name=l37 sig_type=std_logic lab=plate_p3}
C {devices/lab_pin.sym} 860 400 0 0 {name=l38 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 900 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {33 ohm, RonC 20 ps at slow} 840 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 400 0 0 {name=Mpk3
L=5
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
C {devices/lab_pin.sym} 1030 370 0 1 {name=l41 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 990 400 0 0 {name=l42 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1030 430 0 1 {name=l43 sig_type=std_logic lab=plate_p3}
C {devices/lab_pin.sym} 1030 400 0 1 {name=l44 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 970 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 970 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 200 0 0 {name=Cp4 model=cap_mim_m3_1 W=22.98 L=22.98 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l45 sig_type=std_logic lab=plate_p4}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l46 sig_type=std_logic lab=p}
T {16 x 66.9 fF} 1180 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=Mps4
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
C {devices/lab_pin.sym} 1160 370 0 1 {name=l47 sig_type=std_logic lab=plate_p4}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l48 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {16 ohm, RonC 20 ps at slow} 1100 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1270 400 0 0 {name=Mpk4
L=5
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
C {devices/lab_pin.sym} 1290 370 0 1 {name=l51 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1250 400 0 0 {name=l52 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1290 430 0 1 {name=l53 sig_type=std_logic lab=plate_p4}
C {devices/lab_pin.sym} 1290 400 0 1 {name=l54 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 1230 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1230 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=Cp5 model=cap_mim_m3_1 W=32.57 L=32.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l55 sig_type=std_logic lab=plate_p5}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l56 sig_type=std_logic lab=p}
T {32 x 66.9 fF} 1440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mps5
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l57 sig_type=std_logic lab=plate_p5}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l58 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {16 ohm, RonC 40 ps at slow, less Coff at the top} 1360 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1530 400 0 0 {name=Mpk5
L=5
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
C {devices/lab_pin.sym} 1550 370 0 1 {name=l61 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1510 400 0 0 {name=l62 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1550 430 0 1 {name=l63 sig_type=std_logic lab=plate_p5}
C {devices/lab_pin.sym} 1550 400 0 1 {name=l64 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 1490 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1490 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 200 0 0 {name=Cp6 model=cap_mim_m3_1 W=32.5 L=65.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 0 {name=l65 sig_type=std_logic lab=plate_p6}
C {devices/lab_pin.sym} 1660 230 0 0 {name=l66 sig_type=std_logic lab=p}
T {64 x 66.9 fF} 1700 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 400 0 0 {name=Mps6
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
C {devices/lab_pin.sym} 1680 370 0 1 {name=l67 sig_type=std_logic lab=plate_p6}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l68 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {8.2 ohm, RonC 40 ps at slow} 1620 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1790 400 0 0 {name=Mpk6
L=5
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
C {devices/lab_pin.sym} 1810 370 0 1 {name=l71 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1770 400 0 0 {name=l72 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1810 430 0 1 {name=l73 sig_type=std_logic lab=plate_p6}
C {devices/lab_pin.sym} 1810 400 0 1 {name=l74 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 1750 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1750 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 200 0 0 {name=Cp7 model=cap_mim_m3_1 W=32.5 L=130.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l75 sig_type=std_logic lab=plate_p7}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l76 sig_type=std_logic lab=p}
T {128 x 66.9 fF} 1960 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=Mps7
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
C {devices/lab_pin.sym} 1940 370 0 1 {name=l77 sig_type=std_logic lab=plate_p7}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l78 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {4.1 ohm, RonC 40 ps at slow} 1880 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 400 0 0 {name=Mpk7
L=5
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
C {devices/lab_pin.sym} 2070 370 0 1 {name=l81 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 2030 400 0 0 {name=l82 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2070 430 0 1 {name=l83 sig_type=std_logic lab=plate_p7}
C {devices/lab_pin.sym} 2070 400 0 1 {name=l84 sig_type=std_logic lab=p}
T {2.2 Mohm at fast, off with the bit} 2010 460 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 2010 480 0 0 0.15 0.15 {}
T {line n} -600 780 0 0 0.3 0.3 {}
C {devices/capa.sym} -150 900 0 0 {name=Cnwire
m=1
value=25f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} -150 870 0 0 {name=l87 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -150 930 0 0 {name=l88 sig_type=std_logic lab=vss}
T {estimate, line wiring} -110 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=Cn0 model=cap_mim_m3_1 W=5.63 L=5.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l89 sig_type=std_logic lab=plate_n0}
C {devices/lab_pin.sym} 100 930 0 0 {name=l90 sig_type=std_logic lab=n}
T {1 x 66.9 fF} 140 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=Mns0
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
C {devices/lab_pin.sym} 120 1070 0 1 {name=l91 sig_type=std_logic lab=plate_n0}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l92 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l94 sig_type=std_logic lab=vss}
T {263 ohm, RonC 20 ps at slow} 60 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 230 1100 0 0 {name=Mnk0
L=5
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
C {devices/lab_pin.sym} 250 1070 0 1 {name=l95 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 210 1100 0 0 {name=l96 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 250 1130 0 1 {name=l97 sig_type=std_logic lab=plate_n0}
C {devices/lab_pin.sym} 250 1100 0 1 {name=l98 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 190 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 190 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 900 0 0 {name=Cn1 model=cap_mim_m3_1 W=8.03 L=8.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 870 0 0 {name=l99 sig_type=std_logic lab=plate_n1}
C {devices/lab_pin.sym} 360 930 0 0 {name=l100 sig_type=std_logic lab=n}
T {2 x 66.9 fF} 400 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=Mns1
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
C {devices/lab_pin.sym} 380 1070 0 1 {name=l101 sig_type=std_logic lab=plate_n1}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l102 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {131 ohm, RonC 20 ps at slow} 320 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 490 1100 0 0 {name=Mnk1
L=5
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
C {devices/lab_pin.sym} 510 1070 0 1 {name=l105 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 470 1100 0 0 {name=l106 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 510 1130 0 1 {name=l107 sig_type=std_logic lab=plate_n1}
C {devices/lab_pin.sym} 510 1100 0 1 {name=l108 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 450 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 450 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 900 0 0 {name=Cn2 model=cap_mim_m3_1 W=11.42 L=11.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l109 sig_type=std_logic lab=plate_n2}
C {devices/lab_pin.sym} 620 930 0 0 {name=l110 sig_type=std_logic lab=n}
T {4 x 66.9 fF} 660 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=Mns2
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
C {devices/lab_pin.sym} 640 1070 0 1 {name=l111 sig_type=std_logic lab=plate_n2}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l112 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l114 sig_type=std_logic lab=vss}
T {66 ohm, RonC 20 ps at slow} 580 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 1100 0 0 {name=Mnk2
L=5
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
C {devices/lab_pin.sym} 770 1070 0 1 {name=l115 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 730 1100 0 0 {name=l116 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 770 1130 0 1 {name=l117 sig_type=std_logic lab=plate_n2}
C {devices/lab_pin.sym} 770 1100 0 1 {name=l118 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 710 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 710 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 900 0 0 {name=Cn3 model=cap_mim_m3_1 W=16.21 L=16.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 870 0 0 {name=l119 sig_type=std_logic lab=plate_n3}
C {devices/lab_pin.sym} 880 930 0 0 {name=l120 sig_type=std_logic lab=n}
T {8 x 66.9 fF} 920 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1100 0 0 {name=Mns3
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
C {devices/lab_pin.sym} 900 1070 0 1 {name=l121 sig_type=std_logic lab=plate_n3}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l122 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l124 sig_type=std_logic lab=vss}
T {33 ohm, RonC 20 ps at slow} 840 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 1100 0 0 {name=Mnk3
L=5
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
C {devices/lab_pin.sym} 1030 1070 0 1 {name=l125 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 990 1100 0 0 {name=l126 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1030 1130 0 1 {name=l127 sig_type=std_logic lab=plate_n3}
C {devices/lab_pin.sym} 1030 1100 0 1 {name=l128 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 970 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 970 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 900 0 0 {name=Cn4 model=cap_mim_m3_1 W=22.98 L=22.98 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l129 sig_type=std_logic lab=plate_n4}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l130 sig_type=std_logic lab=n}
T {16 x 66.9 fF} 1180 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1100 0 0 {name=Mns4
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
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l131 sig_type=std_logic lab=plate_n4}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l132 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1160 1130 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l134 sig_type=std_logic lab=vss}
T {16 ohm, RonC 20 ps at slow} 1100 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1270 1100 0 0 {name=Mnk4
L=5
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
C {devices/lab_pin.sym} 1290 1070 0 1 {name=l135 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1250 1100 0 0 {name=l136 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1290 1130 0 1 {name=l137 sig_type=std_logic lab=plate_n4}
C {devices/lab_pin.sym} 1290 1100 0 1 {name=l138 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 1230 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1230 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=Cn5 model=cap_mim_m3_1 W=32.57 L=32.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l139 sig_type=std_logic lab=plate_n5}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l140 sig_type=std_logic lab=n}
T {32 x 66.9 fF} 1440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=Mns5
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
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l141 sig_type=std_logic lab=plate_n5}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l142 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l144 sig_type=std_logic lab=vss}
T {16 ohm, RonC 40 ps at slow, less Coff at the top} 1360 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1530 1100 0 0 {name=Mnk5
L=5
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
C {devices/lab_pin.sym} 1550 1070 0 1 {name=l145 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1510 1100 0 0 {name=l146 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1550 1130 0 1 {name=l147 sig_type=std_logic lab=plate_n5}
C {devices/lab_pin.sym} 1550 1100 0 1 {name=l148 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 1490 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1490 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 900 0 0 {name=Cn6 model=cap_mim_m3_1 W=32.5 L=65.42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 870 0 0 {name=l149 sig_type=std_logic lab=plate_n6}
C {devices/lab_pin.sym} 1660 930 0 0 {name=l150 sig_type=std_logic lab=n}
T {64 x 66.9 fF} 1700 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1100 0 0 {name=Mns6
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
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l151 sig_type=std_logic lab=plate_n6}
C {devices/lab_pin.sym} 1640 1100 0 0 {name=l152 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l154 sig_type=std_logic lab=vss}
T {8.2 ohm, RonC 40 ps at slow} 1620 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1790 1100 0 0 {name=Mnk6
L=5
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
C {devices/lab_pin.sym} 1810 1070 0 1 {name=l155 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 1770 1100 0 0 {name=l156 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1810 1130 0 1 {name=l157 sig_type=std_logic lab=plate_n6}
C {devices/lab_pin.sym} 1810 1100 0 1 {name=l158 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 1750 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 1750 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 900 0 0 {name=Cn7 model=cap_mim_m3_1 W=32.5 L=130.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 0 {name=l159 sig_type=std_logic lab=plate_n7}
C {devices/lab_pin.sym} 1920 930 0 0 {name=l160 sig_type=std_logic lab=n}
T {128 x 66.9 fF} 1960 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1100 0 0 {name=Mns7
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
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l161 sig_type=std_logic lab=plate_n7}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l162 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 1940 1130 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 1100 0 1 {name=l164 sig_type=std_logic lab=vss}
T {4.1 ohm, RonC 40 ps at slow} 1880 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 1100 0 0 {name=Mnk7
L=5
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
C {devices/lab_pin.sym} 2070 1070 0 1 {name=l165 sig_type=std_logic lab=vk}
C {devices/lab_pin.sym} 2030 1100 0 0 {name=l166 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2070 1130 0 1 {name=l167 sig_type=std_logic lab=plate_n7}
C {devices/lab_pin.sym} 2070 1100 0 1 {name=l168 sig_type=std_logic lab=n}
T {2.2 Mohm at fast, off with the bit} 2010 1160 0 0 0.15 0.15 {}
T {nwell on the line raises |Vth|} 2010 1180 0 0 0.15 0.15 {}
