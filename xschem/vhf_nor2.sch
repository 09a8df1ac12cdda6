v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-input NOR, minimum devices: it only switches a holder gate} -40 -330 0 0 0.25 0.25 {}
C {devices/iopin.sym} 120 -260 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 170 1 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -160 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -40 -60 0 0 {name=p4 lab=b}
C {devices/opin.sym} 360 0 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MPa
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MPb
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
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=MNb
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
N -40 -160 80 -160 {lab=a}
N -40 -60 80 -60 {lab=b}
N 120 -260 120 -190 {lab=vdd}
N 120 -130 120 -90 {lab=m}
N 120 -30 120 0 {lab=y}
N 120 0 120 30 {lab=y}
N 120 0 280 0 {lab=y}
N 280 0 280 30 {lab=y}
N 280 0 360 0 {lab=y}
N 120 90 120 120 {lab=vss}
N 280 90 280 120 {lab=vss}
N 120 120 200 120 {lab=vss}
N 200 120 280 120 {lab=vss}
N 200 120 200 170 {lab=vss}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 60 0 0 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 240 60 0 0 {name=l4 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 60 0 1 {name=l6 sig_type=std_logic lab=vss}
