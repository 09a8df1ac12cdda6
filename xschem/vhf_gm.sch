v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vpb}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vpc}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=sense}
T {source-degenerated lvt pair, split tails, three quarter fixed and one quarter CMFB loads} -400 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
W=180
nf=18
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {g_m 16 mS at 1.5 mA, wide for tail headroom} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=0.5
W=180
nf=18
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matched to M1} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {1:32 of the vbn diode, 1.5 mA} -40 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 280 300 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matched to M3} 260 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1
W=5.73
L=4.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l27 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l28 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {R_deg 345 ohm, G = 2.0 mS, g_m R_deg/2 = 2.8} 560 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l31 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {3/8 of the tail, 605/400 of the vpb diode, L = 4 for output resistance} -40 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M6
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l35 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {matched to M5} 260 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l39 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l40 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {other half, the model bins stop at W = 1010 um} -40 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M10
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l43 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l44 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {matched to M9} 260 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M7
L=1
W=91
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l47 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {0.4 mA from vpc, 91/34 of the CMFB diode at balance} 560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M8
L=1
W=91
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l51 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {matched to M7} 860 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2
W=0.35
L=49
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 30 0 1 {name=l55 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 880 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {49.8 kohm, light loss on the node} 860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R3
W=0.35
L=49
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l58 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l59 sig_type=std_logic lab=vss}
T {matched to R2} 1060 50 0 0 0.15 0.15 {}
