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
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcmi}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vpb}
T {degenerated lvt pair, split tails, loads fixed from vhf_bias, AC-coupled input} -400 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -30 0 1 {name=l1 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -700 30 0 1 {name=l2 sig_type=std_logic lab=inp}
T {5 pF, ten times the gate, 0.9 dB loss} -740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 300 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 270 0 1 {name=l3 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} -700 330 0 1 {name=l4 sig_type=std_logic lab=inn}
T {matched to C1} -740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1000 0 0 0 {name=R1
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1000 -30 0 1 {name=l5 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -1000 30 0 1 {name=l6 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {38 kohm to vcmi, corner 0.8 MHz} -1040 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -1000 300 0 0 {name=R2
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1000 270 0 1 {name=l8 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} -1000 330 0 1 {name=l9 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} -1020 300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matched to R1} -1040 350 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {same pair as vhf_gm, g_m 16 mS} -40 50 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l16 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=gaten}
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=vbn}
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
C {devices/lab_pin.sym} 320 330 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 300 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 300 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matched to M3} 260 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3
W=5.73
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l27 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l28 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {R_deg 253 ohm, G3 = 1.25 G, trades IIP3 for NF} 560 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M5
L=4
W=800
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l32 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {half of the tail, 800/400 of the vpb diode, L = 4 for output resistance} -40 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M6
L=4
W=800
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l36 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {matched to M5} 260 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M7
L=4
W=800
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l40 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {other half, the model bins stop at W = 1010 um} -40 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M8
L=4
W=800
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
C {devices/lab_pin.sym} 320 -570 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l44 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {matched to M7} 260 -550 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 0 0 0 {name=C3
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l46 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 900 30 0 1 {name=l47 sig_type=std_logic lab=vss}
T {wire load estimate} 860 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 0 0 0 {name=C4
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l48 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l49 sig_type=std_logic lab=vss}
T {wire load estimate} 1060 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 0 0 0 {name=C5
m=1
value=50f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l51 sig_type=std_logic lab=vss}
T {wire load estimate} 1260 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 0 0 0 {name=C6
m=1
value=50f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l52 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l53 sig_type=std_logic lab=vss}
T {wire load estimate} 1460 50 0 0 0.15 0.15 {}
