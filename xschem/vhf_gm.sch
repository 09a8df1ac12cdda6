v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source-degenerated lvt pair, split tails, three quarter fixed and one quarter CMFB loads} -900 -620 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 0 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 900 0 0 1 {name=p4 lab=inn}
C {devices/opin.sym} 900 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -900 -280 0 1 {name=p6 lab=outn}
C {devices/ipin.sym} -900 200 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -900 -350 0 0 {name=p8 lab=vpb}
C {devices/ipin.sym} -900 -420 0 0 {name=p9 lab=vpc}
C {devices/opin.sym} 0 -100 1 0 {name=p10 lab=sense}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 0 0 0 {name=M1
L=0.5
W=270
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {wide for V_GS headroom at 1.62 V} -320 28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 0 0 1 {name=M2
L=0.5
W=270
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {matched to M1} 320 28 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 200 0 0 {name=M3
L=1
W=200
nf=20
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
T {1.5 mA, 1:32 of the vbn diode} -320 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 200 0 1 {name=M4
L=1
W=200
nf=20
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
T {matched to M3} 320 228 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -80 100 1 1 {name=R1
W=5.73
L=1.31
model=res_high_po
spiceprefix=X
mult=1}
T {two bars, about 320 ohm, sets G} 10 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 80 100 3 0 {name=R4
W=5.73
L=1.31
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -270 -420 0 0 {name=M5
L=4
W=605
nf=16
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
T {3/8 of tail, L = 4 for r_out} -240 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 270 -420 0 1 {name=M6
L=4
W=605
nf=16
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
T {matched to M5} 240 -392 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -420 0 0 {name=M9
L=4
W=605
nf=16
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
T {other half, bins stop at 1010 um} -490 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -420 0 1 {name=M10
L=4
W=605
nf=16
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
T {matched to M9} 490 -392 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -770 -420 0 0 {name=M7
L=1
W=118
nf=10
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
T {0.4 mA, 118/44 of the CMFB diode} -740 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 770 -420 0 1 {name=M8
L=1
W=118
nf=10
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
T {matched to M7} 740 -392 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 190 -280 3 0 {name=R2
W=0.35
L=24.5
model=res_high_po
spiceprefix=X
mult=1}
T {50.7 kohm, light node loss} 50 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 70 -280 3 0 {name=R5
W=0.35
L=24.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -190 -280 1 1 {name=R3
W=0.35
L=24.5
model=res_high_po
spiceprefix=X
mult=1}
T {matched to R2} -50 -215 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -70 -280 1 1 {name=R6
W=0.35
L=24.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 130 -90 3 1 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {cancels the sense pole of the CMFB loop} 50 -195 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 -90 1 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {matched to C1} -50 -195 0 1 0.15 0.15 {}
N -900 -520 -750 -520 {lab=vdd}
N -750 -520 -500 -520 {lab=vdd}
N -500 -520 -250 -520 {lab=vdd}
N -250 -520 250 -520 {lab=vdd}
N 250 -520 500 -520 {lab=vdd}
N 500 -520 750 -520 {lab=vdd}
N -900 300 -330 300 {lab=vss}
N -330 300 0 300 {lab=vss}
N 0 300 330 300 {lab=vss}
N -250 -450 -250 -520 {lab=vdd}
N -250 -420 -250 -450 {lab=vdd}
N -250 -390 -250 -280 {lab=outn}
C {devices/lab_pin.sym} -290 -420 0 0 {name=l1 sig_type=std_logic lab=vpb}
N 250 -450 250 -520 {lab=vdd}
N 250 -420 250 -450 {lab=vdd}
N 250 -390 250 -280 {lab=outp}
C {devices/lab_pin.sym} 290 -420 0 1 {name=l2 sig_type=std_logic lab=vpb}
N -500 -450 -500 -520 {lab=vdd}
N -500 -420 -500 -450 {lab=vdd}
N -500 -390 -500 -280 {lab=outn}
C {devices/lab_pin.sym} -540 -420 0 0 {name=l3 sig_type=std_logic lab=vpb}
N 500 -450 500 -520 {lab=vdd}
N 500 -420 500 -450 {lab=vdd}
N 500 -390 500 -280 {lab=outp}
C {devices/lab_pin.sym} 540 -420 0 1 {name=l4 sig_type=std_logic lab=vpb}
N -750 -450 -750 -520 {lab=vdd}
N -750 -420 -750 -450 {lab=vdd}
N -750 -390 -750 -280 {lab=outn}
N 750 -450 750 -520 {lab=vdd}
N 750 -420 750 -450 {lab=vdd}
N 750 -390 750 -280 {lab=outp}
C {devices/lab_pin.sym} 790 -420 0 1 {name=l5 sig_type=std_logic lab=vpc}
N -900 -420 -790 -420 {lab=vpc}
N -900 -280 -750 -280 {lab=outn}
N -750 -280 -500 -280 {lab=outn}
N -500 -280 -330 -280 {lab=outn}
N -330 -280 -250 -280 {lab=outn}
N -250 -280 -220 -280 {lab=outn}
N 900 -280 750 -280 {lab=outp}
N 750 -280 500 -280 {lab=outp}
N 500 -280 330 -280 {lab=outp}
N 330 -280 250 -280 {lab=outp}
N 250 -280 220 -280 {lab=outp}
C {devices/lab_pin.sym} -190 -260 3 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -70 -260 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 -260 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 -260 3 0 {name=l9 sig_type=std_logic lab=vss}
N -160 -280 -100 -280 {lab=sensen}
C {devices/lab_wire.sym} -110 -280 0 0 {name=l10 sig_type=std_logic lab=sensen}
N 160 -280 100 -280 {lab=sensep}
C {devices/lab_wire.sym} 150 -280 0 0 {name=l11 sig_type=std_logic lab=sensep}
N -40 -280 0 -280 {lab=sense}
N 0 -280 40 -280 {lab=sense}
N 0 -280 0 -100 {lab=sense}
N -220 -280 -220 -90 {lab=outn}
N -220 -90 -160 -90 {lab=outn}
N 220 -280 220 -90 {lab=outp}
N 220 -90 160 -90 {lab=outp}
N -40 -280 -40 -90 {lab=sense}
N -40 -90 -100 -90 {lab=sense}
N 40 -280 40 -90 {lab=sense}
N 40 -90 100 -90 {lab=sense}
N -330 -30 -330 -280 {lab=outn}
N -330 0 -210 0 {lab=vss}
C {devices/lab_pin.sym} -210 0 0 1 {name=l12 sig_type=std_logic lab=vss}
N -330 30 -330 100 {lab=srcp}
N -330 100 -330 170 {lab=srcp}
N -330 100 -110 100 {lab=srcp}
C {devices/lab_wire.sym} -200 100 0 0 {name=l13 sig_type=std_logic lab=srcp}
N -330 200 -330 230 {lab=vss}
N -330 230 -330 300 {lab=vss}
N 330 -30 330 -280 {lab=outp}
N 330 0 210 0 {lab=vss}
C {devices/lab_pin.sym} 210 0 0 0 {name=l14 sig_type=std_logic lab=vss}
N 330 30 330 100 {lab=srcn}
N 330 100 330 170 {lab=srcn}
N 330 100 110 100 {lab=srcn}
C {devices/lab_wire.sym} 200 100 0 0 {name=l15 sig_type=std_logic lab=srcn}
N 330 200 330 230 {lab=vss}
N 330 230 330 300 {lab=vss}
N -900 0 -370 0 {lab=inp}
N 900 0 370 0 {lab=inn}
N -900 200 -370 200 {lab=vbn}
C {devices/lab_pin.sym} 370 200 0 1 {name=l16 sig_type=std_logic lab=vbn}
N -50 100 50 100 {lab=rdeg}
C {devices/lab_wire.sym} 20 100 0 0 {name=l17 sig_type=std_logic lab=rdeg}
N -80 120 -80 140 {lab=vss}
N -80 140 0 140 {lab=vss}
N 0 140 80 140 {lab=vss}
N 80 140 80 120 {lab=vss}
N 0 140 0 300 {lab=vss}
