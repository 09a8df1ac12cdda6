v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode error amplifier, diode on the vcm side so a rising sense raises vpc} -500 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -500 0 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} 500 0 0 1 {name=p4 lab=vcm}
C {devices/opin.sym} 500 -120 0 0 {name=p5 lab=vpc}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 0 0 0 {name=M1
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt, keeps the tails saturated at 1.62 V} -190 28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 1 {name=M2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {matched to M1} 190 28 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 200 0 0 {name=M3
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
T {0.14 mA from vbn} -190 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 1 {name=M4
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
T {matched to M3} 190 228 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 3 0 {name=R1
W=0.69
L=0.7
model=res_high_po
spiceprefix=X
mult=1}
T {light degeneration, loop gain 20 dB} 10 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -200 0 1 {name=M5
L=1
W=44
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
T {0.14 mA, sets vpc at balance} 190 -172 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -200 0 0 {name=M6
L=1
W=44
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
T {matched to M5, keeps the pair symmetric} -190 -172 0 0 0.15 0.15 {}
N -500 -300 -200 -300 {lab=vdd}
N -200 -300 200 -300 {lab=vdd}
N -500 300 -200 300 {lab=vss}
N -200 300 0 300 {lab=vss}
N 0 300 200 300 {lab=vss}
N -200 -230 -200 -300 {lab=vdd}
N -200 -200 -200 -230 {lab=vdd}
N -240 -200 -260 -200 {lab=dsense}
N -260 -200 -260 -120 {lab=dsense}
N -200 -120 -260 -120 {lab=dsense}
N -200 -170 -200 -120 {lab=dsense}
N -200 -120 -200 -30 {lab=dsense}
N 200 -230 200 -300 {lab=vdd}
N 200 -200 200 -230 {lab=vdd}
N 240 -200 260 -200 {lab=vpc}
N 260 -200 260 -120 {lab=vpc}
N 200 -120 260 -120 {lab=vpc}
N 200 -170 200 -120 {lab=vpc}
N 200 -120 200 -30 {lab=vpc}
C {devices/lab_wire.sym} -230 -120 0 0 {name=l1 sig_type=std_logic lab=dsense}
N 260 -120 500 -120 {lab=vpc}
N -200 0 -80 0 {lab=vss}
C {devices/lab_pin.sym} -80 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N -200 30 -200 100 {lab=srcs}
N -200 100 -200 170 {lab=srcs}
N -200 100 -30 100 {lab=srcs}
C {devices/lab_wire.sym} -120 100 0 0 {name=l3 sig_type=std_logic lab=srcs}
N -200 200 -200 230 {lab=vss}
N -200 230 -200 300 {lab=vss}
N 200 0 80 0 {lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N 200 30 200 100 {lab=srcr}
N 200 100 200 170 {lab=srcr}
N 200 100 30 100 {lab=srcr}
C {devices/lab_wire.sym} 120 100 0 0 {name=l5 sig_type=std_logic lab=srcr}
N 200 200 200 230 {lab=vss}
N 200 230 200 300 {lab=vss}
N -500 0 -240 0 {lab=sense}
N 500 0 240 0 {lab=vcm}
N -500 200 -240 200 {lab=vbn}
C {devices/lab_pin.sym} 240 200 0 1 {name=l6 sig_type=std_logic lab=vbn}
N 0 120 0 300 {lab=vss}
