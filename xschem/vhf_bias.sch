v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 1120 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 250 825 0 1 {name=p4 lab=vbn}
C {devices/opin.sym} 690 825 0 0 {name=p5 lab=vpb}
C {devices/opin.sym} 2090 785 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} 1500 825 0 0 {name=p7 lab=vcmi}
C {devices/opin.sym} 3160 825 0 0 {name=p8 lab=vk}
T {constant-gm core in weak inversion} 1130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 110 0 0 {name=Mcp1
L=1
W=6.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 uA, 1.55 uA/um, so every pg mirror keeps a low vdsat} 1490 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 110 0 1 {name=Mcp2
L=1
W=6.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 uA, 1.55 uA/um} 1220 138 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 260 0 0 {name=Mcn2
L=1
W=800
nf=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {K = 8, 0.013 uA/um, weak inversion} 1490 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 260 0 1 {name=Mcn1
L=1
W=100
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {10 uA, 0.1 uA/um, gm n V_T / I = 0.8 at typical} 1220 288 0 1 0.2 0.2 {}
T {start-up} 550 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1480 390 0 1 {name=RB
W=2
L=122.9
model=res_generic_nd
spiceprefix=X
mult=1}
T {R_B 7.3 kohm of n+ diffusion, I = n V_T ln K / R_B. Its +1,420 ppm/K takes back part of V_T's rise, so the hot crossing carries 1.36 times slow} 1530 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 110 0 0 {name=Msp
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {weak pull-up, about 1 uA} 660 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 260 0 0 {name=Msn
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {releases start-up once vbn is up} 660 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 890 110 0 0 {name=Msi
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {kicks ng off zero current} 920 138 0 0 0.2 0.2 {}
T {off state, once the power-down has stood for 0.2 us} 1730 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1810 110 0 0 {name=Moffpg
L=0.35
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {off-state switch} 1840 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 110 0 0 {name=Moffvpb
L=0.35
W=20
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {slews the load gates off in a few ns} 2070 138 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1810 260 0 0 {name=Moffng
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {L = 2: a fast edge pulls sb below ground} 1840 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 260 0 0 {name=Moffst
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {off-state switch} 2070 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2270 260 0 0 {name=Moffvbn
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {off-state switch} 2300 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 260 0 0 {name=Moffvcm
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {off-state switch} 2530 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2730 260 0 0 {name=Moffvcmi
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {off-state switch} 2760 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 260 0 0 {name=Moffvk
L=0.15
W=50
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {V_K to vss while the lines are held} 2990 288 0 0 0.2 0.2 {}
N 2060 0 3400 0 {lab=vdd}
T {vbn and vpb} 250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 750 0 0 {name=Mpn
L=1
W=31.5
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {49 uA into the vbn diode} 360 778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 370 900 0 1 {name=Mnref
L=1
W=6.25
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {8.3 uA/um as a diode, tails 1:32} 340 928 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 750 0 0 {name=Mpref
L=4
W=400
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {L = 4 as the loads, so they track; 400 uA slews the 330 pF of load gates in under 1 us} 600 778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 570 900 0 0 {name=Mnp
L=1
W=48.6
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {400 uA into Mpref} 600 928 0 0 0.2 0.2 {}
T {vcm and vcmi replicas} 1100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 750 0 0 {name=Mpcm
L=1
W=63
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {100 uA, 1/16 of a side} 1770 778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 900 0 1 {name=Mrcm
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {replica at 12.5 uA/um, denser than the pair, so vcm errs high} 1750 928 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 1030 0 1 {name=Rtcm
W=1
L=5.2
model=res_high_po
spiceprefix=X
mult=1}
T {tail vdsat replica, 0.18 V at typical;
4.5 um left loop A 44.9 degrees hot} 1750 1062 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1030 0 0 {name=Ccm model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, quiet vcm} 2115 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 750 0 0 {name=Mpcmi
L=1
W=63
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {100 uA, 1/16 of a side} 1210 778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 900 0 1 {name=Mrcmi
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {replica at 12.5 uA/um, denser than the pair, so vcm errs high} 1190 928 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1030 0 1 {name=Rtcmi
W=1
L=14.5
model=res_high_po
spiceprefix=X
mult=1}
T {lifts vcmi: gm_in's tail and Mpcmi both keep 57 mV or more when hot} 1190 1075 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1030 0 0 {name=Ccmi model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, quiet vcmi} 1415 1075 0 0 0.2 0.2 {}
T {vk} 2740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 750 0 0 {name=Mpk
L=2
W=12.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {about 10 uA, so V_K is back within 0.1 V before the plates are let go} 2850 778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 900 0 0 {name=Mnk
L=1
W=40
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {about 0.5 V} 2850 928 0 0 0.2 0.2 {}
T {vcm between the load and tail limits} 1910 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 1030 0 0 {name=Ck model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF} 3075 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 750 0 0 {name=Mpft
L=1
W=15.25
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {25 uA} 2370 778 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 900 0 0 {name=Mft
L=4
W=400
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {follower near threshold, vtop = vdd - load vdsat} 2370 928 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 825 1 1 {name=Rtop
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
T {vcm 26% of the way from vbot to vtop} 2000 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 825 3 0 {name=Rbot
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
N 650 80 650 0 {lab=vdd}
N 650 110 650 80 {lab=vdd}
N 650 290 650 480 {lab=vss}
N 650 260 650 290 {lab=vss}
C {devices/lab_pin.sym} 610 260 0 0 {name=l1 sig_type=std_logic lab=vbn}
N 650 140 650 185 {lab=st}
N 650 185 650 230 {lab=st}
N 910 80 910 0 {lab=vdd}
N 650 185 870 185 {lab=st}
N 870 185 870 110 {lab=st}
C {devices/lab_wire.sym} 750 185 0 0 {name=l3 sig_type=std_logic lab=st}
N 910 110 1030 110 {lab=vss}
C {devices/lab_pin.sym} 1030 110 0 1 {name=l4 sig_type=std_logic lab=vss}
N 1230 80 1230 0 {lab=vdd}
N 1230 110 1230 80 {lab=vdd}
N 1480 80 1480 0 {lab=vdd}
N 1480 110 1480 80 {lab=vdd}
N 1230 290 1230 480 {lab=vss}
N 1230 260 1230 290 {lab=vss}
N 1270 110 1410 110 {lab=pg}
N 1410 110 1440 110 {lab=pg}
N 1410 110 1410 160 {lab=pg}
N 1410 160 1480 160 {lab=pg}
N 1480 140 1480 160 {lab=pg}
N 1480 160 1480 230 {lab=pg}
C {devices/lab_wire.sym} 1360 110 0 0 {name=l5 sig_type=std_logic lab=pg}
N 1270 260 1300 260 {lab=ng}
N 1300 260 1440 260 {lab=ng}
N 1300 260 1300 210 {lab=ng}
N 1300 210 1230 210 {lab=ng}
N 1230 140 1230 210 {lab=ng}
N 1230 210 1230 230 {lab=ng}
N 910 140 910 210 {lab=ng}
N 910 210 1230 210 {lab=ng}
C {devices/lab_wire.sym} 1060 210 0 0 {name=l6 sig_type=std_logic lab=ng}
N 1480 260 1600 260 {lab=vss}
C {devices/lab_pin.sym} 1600 260 0 1 {name=l7 sig_type=std_logic lab=vss}
N 1480 290 1480 360 {lab=sb}
C {devices/lab_wire.sym} 1480 325 3 0 {name=l8 sig_type=std_logic lab=sb}
N 1480 420 1480 480 {lab=vss}
N 1500 390 1520 390 {lab=vss}
N 1520 390 1520 480 {lab=vss}
N 1830 80 1830 0 {lab=vdd}
N 1830 110 1830 80 {lab=vdd}
C {devices/lab_pin.sym} 1790 110 0 0 {name=l9 sig_type=std_logic lab=offb}
N 1830 140 1830 165 {lab=pg}
C {devices/lab_pin.sym} 1830 165 0 1 {name=l10 sig_type=std_logic lab=pg}
N 2060 80 2060 0 {lab=vdd}
N 2060 110 2060 80 {lab=vdd}
C {devices/lab_pin.sym} 2020 110 0 0 {name=l11 sig_type=std_logic lab=offb}
N 2060 140 2060 165 {lab=vpb}
C {devices/lab_pin.sym} 2060 165 0 1 {name=l12 sig_type=std_logic lab=vpb}
N 1830 290 1830 480 {lab=vss}
N 1830 260 1830 290 {lab=vss}
C {devices/lab_pin.sym} 1790 260 0 0 {name=l13 sig_type=std_logic lab=off}
N 1830 230 1830 205 {lab=ng}
C {devices/lab_pin.sym} 1830 205 0 1 {name=l14 sig_type=std_logic lab=ng}
N 2060 290 2060 480 {lab=vss}
N 2060 260 2060 290 {lab=vss}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l15 sig_type=std_logic lab=off}
N 2060 230 2060 205 {lab=st}
C {devices/lab_pin.sym} 2060 205 0 1 {name=l16 sig_type=std_logic lab=st}
N 2290 290 2290 480 {lab=vss}
N 2290 260 2290 290 {lab=vss}
C {devices/lab_pin.sym} 2250 260 0 0 {name=l17 sig_type=std_logic lab=off}
N 2290 230 2290 205 {lab=vbn}
C {devices/lab_pin.sym} 2290 205 0 1 {name=l18 sig_type=std_logic lab=vbn}
N 2520 290 2520 480 {lab=vss}
N 2520 260 2520 290 {lab=vss}
C {devices/lab_pin.sym} 2480 260 0 0 {name=l19 sig_type=std_logic lab=off}
N 2520 230 2520 205 {lab=vcm}
C {devices/lab_pin.sym} 2520 205 0 1 {name=l20 sig_type=std_logic lab=vcm}
N 2750 290 2750 480 {lab=vss}
N 2750 260 2750 290 {lab=vss}
C {devices/lab_pin.sym} 2710 260 0 0 {name=l21 sig_type=std_logic lab=off}
N 2750 230 2750 205 {lab=vcmi}
C {devices/lab_pin.sym} 2750 205 0 1 {name=l22 sig_type=std_logic lab=vcmi}
N 2980 290 2980 480 {lab=vss}
N 2980 260 2980 290 {lab=vss}
C {devices/lab_pin.sym} 2940 260 0 0 {name=l23 sig_type=std_logic lab=lock}
N 2980 230 2980 205 {lab=vk}
C {devices/lab_pin.sym} 2980 205 0 1 {name=l24 sig_type=std_logic lab=vk}
N 350 720 350 640 {lab=vdd}
N 350 750 350 720 {lab=vdd}
N 350 930 350 1120 {lab=vss}
N 350 900 350 930 {lab=vss}
N 590 720 590 640 {lab=vdd}
N 590 750 590 720 {lab=vdd}
N 590 930 590 1120 {lab=vss}
N 590 900 590 930 {lab=vss}
C {devices/lab_pin.sym} 310 750 0 0 {name=l25 sig_type=std_logic lab=pg}
N 350 780 350 825 {lab=vbn}
N 350 825 350 870 {lab=vbn}
N 390 900 420 900 {lab=vbn}
N 420 900 420 825 {lab=vbn}
N 420 825 350 825 {lab=vbn}
N 420 900 550 900 {lab=vbn}
N 350 825 250 825 {lab=vbn}
N 550 750 520 750 {lab=vpb}
N 520 750 520 825 {lab=vpb}
N 520 825 590 825 {lab=vpb}
N 590 780 590 825 {lab=vpb}
N 590 825 590 870 {lab=vpb}
N 590 825 690 825 {lab=vpb}
N 1200 720 1200 640 {lab=vdd}
N 1200 750 1200 720 {lab=vdd}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l26 sig_type=std_logic lab=pg}
N 1200 780 1200 825 {lab=vcmi}
N 1200 825 1200 870 {lab=vcmi}
N 1240 900 1270 900 {lab=vcmi}
N 1270 900 1270 825 {lab=vcmi}
N 1270 825 1200 825 {lab=vcmi}
N 1200 900 1080 900 {lab=vss}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1200 930 1200 1000 {lab=tcmi}
C {devices/lab_wire.sym} 1200 965 3 0 {name=l28 sig_type=std_logic lab=tcmi}
N 1200 1060 1200 1120 {lab=vss}
N 1220 1030 1240 1030 {lab=vss}
N 1240 1030 1240 1120 {lab=vss}
N 1760 720 1760 640 {lab=vdd}
N 1760 750 1760 720 {lab=vdd}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l29 sig_type=std_logic lab=pg}
N 1760 780 1760 825 {lab=vbot}
N 1760 825 1760 870 {lab=vbot}
N 1800 900 1830 900 {lab=vbot}
N 1830 900 1830 825 {lab=vbot}
N 1830 825 1760 825 {lab=vbot}
N 1760 900 1640 900 {lab=vss}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1760 930 1760 1000 {lab=tcm}
C {devices/lab_wire.sym} 1760 965 3 0 {name=l31 sig_type=std_logic lab=tcm}
N 1760 1060 1760 1120 {lab=vss}
N 1780 1030 1800 1030 {lab=vss}
N 1800 1030 1800 1120 {lab=vss}
N 1270 825 1400 825 {lab=vcmi}
N 1400 825 1500 825 {lab=vcmi}
N 1400 825 1400 1000 {lab=vcmi}
N 1400 1060 1400 1120 {lab=vss}
N 1830 825 1930 825 {lab=vbot}
C {devices/lab_wire.sym} 1870 825 0 0 {name=l32 sig_type=std_logic lab=vbot}
N 1990 825 2040 825 {lab=vcm}
N 2040 825 2100 825 {lab=vcm}
N 2100 825 2210 825 {lab=vcm}
N 2100 825 2100 1000 {lab=vcm}
N 2100 1060 2100 1120 {lab=vss}
N 2040 825 2040 785 {lab=vcm}
N 2040 785 2090 785 {lab=vcm}
N 1960 845 1960 1120 {lab=vss}
N 2240 845 2240 1120 {lab=vss}
N 2360 720 2360 640 {lab=vdd}
N 2360 750 2360 720 {lab=vdd}
N 2360 900 2360 870 {lab=vtop}
N 2360 930 2360 1120 {lab=vss}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l34 sig_type=std_logic lab=vpb}
N 2270 825 2360 825 {lab=vtop}
N 2360 780 2360 825 {lab=vtop}
N 2360 825 2360 870 {lab=vtop}
C {devices/lab_wire.sym} 2340 825 0 0 {name=l35 sig_type=std_logic lab=vtop}
N 2840 720 2840 640 {lab=vdd}
N 2840 750 2840 720 {lab=vdd}
N 2840 930 2840 1120 {lab=vss}
N 2840 900 2840 930 {lab=vss}
C {devices/lab_pin.sym} 2800 750 0 0 {name=l36 sig_type=std_logic lab=pg}
N 2840 780 2840 825 {lab=vk}
N 2840 825 2840 870 {lab=vk}
N 2800 900 2770 900 {lab=vk}
N 2770 900 2770 825 {lab=vk}
N 2770 825 2840 825 {lab=vk}
N 2840 825 3060 825 {lab=vk}
N 3060 825 3160 825 {lab=vk}
N 3060 825 3060 1000 {lab=vk}
N 3060 1060 3060 1120 {lab=vss}
N 40 0 40 640 {lab=vdd}
N 3310 480 3310 1120 {lab=vss}
N 0 0 40 0 {lab=vdd}
N 40 0 650 0 {lab=vdd}
N 650 0 910 0 {lab=vdd}
N 910 0 1230 0 {lab=vdd}
N 1230 0 1480 0 {lab=vdd}
N 1480 0 1830 0 {lab=vdd}
N 1830 0 2060 0 {lab=vdd}
N 40 640 350 640 {lab=vdd}
N 350 640 590 640 {lab=vdd}
N 590 640 1200 640 {lab=vdd}
N 1200 640 1760 640 {lab=vdd}
N 1760 640 2360 640 {lab=vdd}
N 2360 640 2840 640 {lab=vdd}
N 300 480 650 480 {lab=vss}
N 650 480 1230 480 {lab=vss}
N 1230 480 1480 480 {lab=vss}
N 1480 480 1520 480 {lab=vss}
N 1520 480 1830 480 {lab=vss}
N 1830 480 2060 480 {lab=vss}
N 2060 480 2290 480 {lab=vss}
N 2290 480 2520 480 {lab=vss}
N 2520 480 2750 480 {lab=vss}
N 2750 480 2980 480 {lab=vss}
N 2980 480 3310 480 {lab=vss}
N 3310 480 3400 480 {lab=vss}
N 0 1120 350 1120 {lab=vss}
N 350 1120 590 1120 {lab=vss}
N 590 1120 1200 1120 {lab=vss}
N 1200 1120 1240 1120 {lab=vss}
N 1240 1120 1400 1120 {lab=vss}
N 1400 1120 1760 1120 {lab=vss}
N 1760 1120 1800 1120 {lab=vss}
N 1800 1120 1960 1120 {lab=vss}
N 1960 1120 2100 1120 {lab=vss}
N 2100 1120 2240 1120 {lab=vss}
N 2240 1120 2360 1120 {lab=vss}
N 2360 1120 2840 1120 {lab=vss}
N 2840 1120 3060 1120 {lab=vss}
N 3060 1120 3310 1120 {lab=vss}

C {vhf_seq.sym} 3400 240 0 0 {name=xseq}
N 3400 140 3400 0 {lab=vdd}
N 3400 380 3400 480 {lab=vss}
C {devices/ipin.sym} 3200 200 0 0 {name=p3 lab=en}
N 3200 200 3300 200 {lab=en}
C {devices/lab_pin.sym} 3300 240 0 0 {name=lqpg sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3300 280 0 0 {name=lqvbn sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3300 320 0 0 {name=lqvcm sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3500 180 0 1 {name=lqoff sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 3500 220 0 1 {name=lqoffb sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 3500 260 0 1 {name=lqlock sig_type=std_logic lab=lock}
N 3500 300 3640 300 {lab=hold}
N 3500 340 3640 340 {lab=seatb}
C {devices/opin.sym} 3640 300 0 0 {name=p9 lab=hold}
C {devices/opin.sym} 3640 340 0 0 {name=p10 lab=seatb}
T {power-down sequence: bias off, lines held, off plates held at V_K, then the release in two steps timed from the bias} 3150 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 610 110 0 0 {name=l2 sig_type=std_logic lab=off}
