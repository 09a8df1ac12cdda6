v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -780 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 -740 0 0 {name=p5 lab=vpb}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} -400 -660 0 0 {name=p7 lab=vcmi}
C {devices/opin.sym} -400 -620 0 0 {name=p8 lab=vk}
T {enable} 0 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=Minvp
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
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
T {en inverter, minimum} 60 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -780 0 0 {name=Minvn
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
C {devices/lab_pin.sym} 20 -810 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l8 lab=vss}
T {en inverter, minimum} 60 -830 0 0 0.2 0.2 {}
T {constant-gm core} 400 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=Mcp1
L=1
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
C {devices/lab_pin.sym} 420 -930 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l12 lab=vdd}
T {50 uA, 4 uA/um} 460 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -900 0 0 {name=Mcp2
L=1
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
C {devices/lab_pin.sym} 720 -930 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l15 lab=ng}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l16 lab=vdd}
T {50 uA, 4 uA/um} 760 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=Mcn2
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l17 lab=pg}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l19 lab=sb}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l20 lab=vss}
T {K = 4, four fingers of Mcn1} 460 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -760 0 0 {name=Mcn1
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l21 lab=ng}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -760 0 1 {name=l24 lab=vss}
T {50 uA, 12.5 uA/um as the input pair} 760 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -640 0 0 {name=RB
W=1
L=5.86
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l25 lab=sb}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l27 lab=vss}
T {R_B 2.3 kohm, 12.5 uA/um in Mcn1} 460 -690 0 0 0.2 0.2 {}
T {start-up} 1000 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=Msp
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
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l30 lab=st}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l31 lab=vdd}
T {weak pull-up, about 1 uA} 1060 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -760 0 0 {name=Msn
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
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l32 lab=st}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1020 -760 0 1 {name=l35 lab=vss}
T {releases start-up once vbn is up} 1060 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -760 0 0 {name=Msi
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
C {devices/lab_pin.sym} 1320 -790 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1280 -760 0 0 {name=l37 lab=st}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l38 lab=ng}
C {devices/lab_pin.sym} 1320 -760 0 1 {name=l39 lab=vss}
T {kicks ng off zero current} 1360 -810 0 0 0.2 0.2 {}
T {off state, en low} 1600 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -900 0 0 {name=Moffpg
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
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l42 lab=pg}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l43 lab=vdd}
T {off-state switch} 1660 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -900 0 0 {name=Moffvpb
L=0.35
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l46 lab=vpb}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l47 lab=vdd}
T {off-state switch} 1960 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -760 0 0 {name=Moffng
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
C {devices/lab_pin.sym} 1620 -790 0 1 {name=l48 lab=ng}
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l51 lab=vss}
T {off-state switch} 1660 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -760 0 0 {name=Moffst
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
C {devices/lab_pin.sym} 1920 -790 0 1 {name=l52 lab=st}
C {devices/lab_pin.sym} 1880 -760 0 0 {name=l53 lab=enb}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1920 -760 0 1 {name=l55 lab=vss}
T {off-state switch} 1960 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -620 0 0 {name=Moffvbn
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
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1580 -620 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l59 lab=vss}
T {off-state switch} 1660 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -620 0 0 {name=Moffvcm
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
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l63 lab=vss}
T {off-state switch} 1960 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -620 0 0 {name=Moffvcmi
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
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l64 lab=vcmi}
C {devices/lab_pin.sym} 2180 -620 0 0 {name=l65 lab=enb}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2220 -620 0 1 {name=l67 lab=vss}
T {off-state switch} 2260 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -760 0 0 {name=Moffvk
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
C {devices/lab_pin.sym} 2220 -790 0 1 {name=l68 lab=vk}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l69 lab=enb}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2220 -760 0 1 {name=l71 lab=vss}
T {off-state switch} 2260 -810 0 0 0.2 0.2 {}
T {vbn and vpb} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -320 0 0 {name=Mpn
L=1
W=12.9
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l73 lab=pg}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l75 lab=vdd}
T {51 uA into the vbn diode} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=Mnref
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
C {devices/lab_pin.sym} 20 -210 0 1 {name=l76 lab=vbn}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l79 lab=vss}
T {8.3 uA/um as a diode, tails 1:32} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -320 0 0 {name=Mpref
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
C {devices/lab_pin.sym} 320 -350 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l81 lab=vpb}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l82 lab=vpb}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l83 lab=vdd}
T {L = 4 as the loads, so they track; 400 uA slews the 330 pF of load gates in under 1 us} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=Mnp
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
C {devices/lab_pin.sym} 320 -210 0 1 {name=l84 lab=vpb}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l87 lab=vss}
T {400 uA into Mpref} 360 -230 0 0 0.2 0.2 {}
T {vcm and vcmi replicas} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -320 0 0 {name=Mpcm
L=1
W=25.8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l89 lab=pg}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l90 lab=vbot}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l91 lab=vdd}
T {100 uA, 1/16 of a side} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -180 0 0 {name=Mrcm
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
C {devices/lab_pin.sym} 720 -210 0 1 {name=l92 lab=vbot}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l93 lab=vbot}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l94 lab=tcm}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l95 lab=vss}
T {replica at 12.5 uA/um, denser than the pair, so vcm errs high} 760 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -60 0 0 {name=Rtcm
W=1
L=4.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l96 lab=tcm}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l98 lab=vss}
T {tail vdsat replica, 0.16 V at typical} 760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -60 0 0 {name=Ccm model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -90 0 1 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l100 lab=vss}
T {0.8 pF, quiet vcm} 990 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -320 0 0 {name=Mpcmi
L=1
W=25.8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l102 lab=pg}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l103 lab=vcmi}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l104 lab=vdd}
T {100 uA, 1/16 of a side} 1360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -180 0 0 {name=Mrcmi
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
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l105 lab=vcmi}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l106 lab=vcmi}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l107 lab=tcmi}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l108 lab=vss}
T {replica at 12.5 uA/um, denser than the pair, so vcm errs high} 1360 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -60 0 0 {name=Rtcmi
W=1
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l109 lab=tcmi}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l111 lab=vss}
T {tail V_DS replica, 0.45 V, so the tails keep 0.33 V at slow} 1360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -60 0 0 {name=Ccmi model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -90 0 1 {name=l112 lab=vcmi}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l113 lab=vss}
T {0.8 pF, quiet vcmi} 1590 -110 0 0 0.2 0.2 {}
T {vk} 1900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -320 0 0 {name=Mpk
L=2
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
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l115 lab=pg}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l116 lab=vk}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=l117 lab=vdd}
T {about 2 uA, weak inversion below} 1960 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -180 0 0 {name=Mnk
L=1
W=8.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l118 lab=vk}
C {devices/lab_pin.sym} 1880 -180 0 0 {name=l119 lab=vk}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l121 lab=vss}
T {about 0.5 V with 1 uA of keepers} 1960 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -60 0 0 {name=Ck model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l122 lab=vk}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l123 lab=vss}
T {0.2 pF} 1960 -110 0 0 0.2 0.2 {}
T {vcm between the load and tail limits} 2200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -320 0 0 {name=Mpft
L=1
W=6.25
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l201 lab=pg}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l202 lab=vtop}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l203 lab=vdd}
T {25 uA} 2260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -180 0 0 {name=Mft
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
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l204 lab=vtop}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l205 lab=vpb}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l207 lab=vtop}
T {follower near threshold, vtop = vdd - load vdsat} 2260 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -60 0 0 {name=Rtop
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l208 lab=vtop}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l209 lab=vcm}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l210 lab=vss}
T {vcm 26% of the way from vbot to vtop} 2560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -60 0 0 {name=Rbot
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l211 lab=vbot}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l212 lab=vcm}
C {devices/lab_pin.sym} 2800 -60 0 0 {name=l213 lab=vss}
