v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vpc}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
T {common-mode error amplifier, diode on the vcm side so a rising sense raises vpc} -400 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=40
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=dsense}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=srcs}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {0.14 mA, wide for a low Vgs so the tails stay saturated} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.5
W=40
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=srcr}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {matched to M1} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
L=1
W=18.75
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=srcs}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {0.14 mA from vbn} -40 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4
L=1
W=18.75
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
C {devices/lab_pin.sym} 320 270 0 1 {name=l19 sig_type=std_logic lab=srcr}
C {devices/lab_pin.sym} 280 300 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {matched to M3} 260 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1
W=0.69
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l23 sig_type=std_logic lab=srcs}
C {devices/lab_pin.sym} 600 30 0 1 {name=l24 sig_type=std_logic lab=srcr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {3.1 kohm sets loop gain and crossover (13 to 20 dB, 20 to 30 MHz at code 0)} 560 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M5
L=1
W=34
nf=4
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l27 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l28 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {0.14 mA, sized so vpc sits near vpb at balance} 260 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M6
L=1
W=34
nf=4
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
C {devices/lab_pin.sym} -20 -300 0 0 {name=l31 sig_type=std_logic lab=dsense}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l32 sig_type=std_logic lab=dsense}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {matched to M5, keeps the pair symmetric} -40 -250 0 0 0.15 0.15 {}
