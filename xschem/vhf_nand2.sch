v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-input NAND, minimum devices: it only switches the holders' release} -40 -330 0 0 0.25 0.25 {}
C {devices/iopin.sym} 200 -260 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 270 1 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -100 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -40 160 0 0 {name=p4 lab=b}
C {devices/opin.sym} 360 0 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPa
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MPb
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNa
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
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MNb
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
N -40 -100 80 -100 {lab=a}
N -40 160 80 160 {lab=b}
N 200 -260 200 -160 {lab=vdd}
N 120 -160 200 -160 {lab=vdd}
N 200 -160 280 -160 {lab=vdd}
N 120 -160 120 -130 {lab=vdd}
N 280 -160 280 -130 {lab=vdd}
N 120 -70 120 0 {lab=y}
N 280 -70 280 0 {lab=y}
N 120 0 280 0 {lab=y}
N 280 0 360 0 {lab=y}
N 120 0 120 30 {lab=y}
N 120 90 120 130 {lab=m}
N 120 190 120 270 {lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 80 60 0 0 {name=l4 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 160 0 1 {name=l6 sig_type=std_logic lab=vss}
