v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 1 {name=p1 lab=vdd}
N 0 -300 5240 -300 {lab=vdd}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=vss}
N 0 300 5240 300 {lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 420 0 0 {name=p4 lab=pg}
C {devices/ipin.sym} 40 480 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 540 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} 5240 420 0 0 {name=p7 lab=off}
C {devices/opin.sym} 5240 480 0 0 {name=p8 lab=offb}
C {devices/opin.sym} 5240 540 0 0 {name=p9 lab=lock}
C {devices/opin.sym} 5240 600 0 0 {name=p10 lab=hold}
C {devices/opin.sym} 5240 660 0 0 {name=p11 lab=seatb}
N 40 0 120 0 {lab=en}
T {en buffer} 140 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Miep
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
N 220 -130 220 -300 {lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mien
L=0.15
W=0.5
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
N 220 130 220 300 {lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l2 sig_type=std_logic lab=vss}
N 220 -70 220 0 {lab=enb0}
N 220 0 220 70 {lab=enb0}
N 220 0 260 0 {lab=enb0}
C {devices/lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=enb0}
N 180 -100 160 -100 {lab=en}
N 160 -100 160 0 {lab=en}
N 160 0 160 100 {lab=en}
N 160 100 180 100 {lab=en}
N 120 0 160 0 {lab=en}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=en}
T {stretched power-down: a low pulse on en of any length} 360 -420 0 0 0.2 0.2 {}
T {empties Cst, which then refills in about 60 ns} 360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=Msc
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
N 440 -130 440 -300 {lab=vdd}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l5 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 sig_type=std_logic lab=enb0}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=Msd
L=0.15
W=4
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
C {devices/lab_pin.sym} 440 70 0 1 {name=l8 sig_type=std_logic lab=dn}
N 440 130 440 300 {lab=vss}
C {devices/lab_pin.sym} 400 100 0 0 {name=l9 sig_type=std_logic lab=enb0}
C {devices/lab_pin.sym} 440 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 -100 0 0 {name=Rst
W=0.35
L=93
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l11 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l12 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {100 kohm} 670 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=Cst model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l14 sig_type=std_logic lab=dn}
N 640 130 640 300 {lab=vss}
T {0.72 pF} 670 80 0 0 0.15 0.15 {}
T {Schmitt trigger, so pd stays a clean pulse} 800 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 0 {name=Mtp1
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
N 880 -230 880 -300 {lab=vdd}
C {devices/lab_pin.sym} 880 -170 0 1 {name=l15 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l16 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -70 0 0 {name=Mtp2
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
C {devices/lab_pin.sym} 880 -100 0 1 {name=l18 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l19 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l20 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 70 0 0 {name=Mtn2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 880 40 0 1 {name=l22 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 880 100 0 1 {name=l23 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 840 70 0 0 {name=l24 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 70 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=Mtn1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 880 170 0 1 {name=l26 sig_type=std_logic lab=ty}
N 880 230 880 300 {lab=vss}
C {devices/lab_pin.sym} 840 200 0 0 {name=l27 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 0 {name=Mtp3
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l30 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l31 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=Mtn3
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1100 70 0 1 {name=l33 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l35 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=Mbqp
L=0.15
W=4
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
N 1320 -130 1320 -300 {lab=vdd}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=Mbqn
L=0.15
W=2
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
N 1320 130 1320 300 {lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1320 -70 1320 0 {lab=pdb}
N 1320 0 1320 70 {lab=pdb}
N 1320 0 1360 0 {lab=pdb}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l39 sig_type=std_logic lab=pdb}
N 1280 -100 1260 -100 {lab=sx}
N 1260 -100 1260 0 {lab=sx}
N 1260 0 1260 100 {lab=sx}
N 1260 100 1280 100 {lab=sx}
N 1220 0 1260 0 {lab=sx}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=sx}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -100 0 0 {name=Mbpp
L=0.15
W=8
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
N 1540 -130 1540 -300 {lab=vdd}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 100 0 0 {name=Mbpn
L=0.15
W=4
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
N 1540 130 1540 300 {lab=vss}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1540 -70 1540 0 {lab=pd}
N 1540 0 1540 70 {lab=pd}
N 1540 0 1580 0 {lab=pd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l43 sig_type=std_logic lab=pd}
N 1500 -100 1480 -100 {lab=pdb}
N 1480 -100 1480 0 {lab=pdb}
N 1480 0 1480 100 {lab=pdb}
N 1480 100 1500 100 {lab=pdb}
N 1440 0 1480 0 {lab=pdb}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l44 sig_type=std_logic lab=pdb}
T {bias off only after pd has stood for about 0.2 us} 1680 -420 0 0 0.2 0.2 {}
T {so a short pulse leaves the bias running} 1680 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -100 0 0 {name=Mxc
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
C {devices/lab_pin.sym} 1760 -130 0 1 {name=l45 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1760 -70 0 1 {name=l46 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l47 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 100 0 0 {name=Mxd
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 70 0 1 {name=l49 sig_type=std_logic lab=dx}
N 1760 130 1760 300 {lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l50 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1760 100 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 -100 0 0 {name=Rx
W=0.35
L=186
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -130 0 1 {name=l52 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1960 -70 0 1 {name=l53 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1940 -100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {200 kohm} 1990 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 100 0 0 {name=Cx model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 70 0 1 {name=l55 sig_type=std_logic lab=dx}
N 1960 130 1960 300 {lab=vss}
T {1.5 pF} 1990 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -100 0 0 {name=Mxip
L=0.15
W=2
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
N 2200 -130 2200 -300 {lab=vdd}
C {devices/lab_pin.sym} 2200 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 100 0 0 {name=Mxin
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
model=nfet_01v8
spiceprefix=X
}
N 2200 130 2200 300 {lab=vss}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2200 -70 2200 0 {lab=offb}
N 2200 0 2200 70 {lab=offb}
N 2200 0 2240 0 {lab=offb}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l58 sig_type=std_logic lab=offb}
N 2160 -100 2140 -100 {lab=dx}
N 2140 -100 2140 0 {lab=dx}
N 2140 0 2140 100 {lab=dx}
N 2140 100 2160 100 {lab=dx}
N 2100 0 2140 0 {lab=dx}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l59 sig_type=std_logic lab=dx}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=Mxop
L=0.15
W=4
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
N 2420 -130 2420 -300 {lab=vdd}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Mxon
L=0.15
W=2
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
N 2420 130 2420 300 {lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l61 sig_type=std_logic lab=vss}
N 2420 -70 2420 0 {lab=off}
N 2420 0 2420 70 {lab=off}
N 2420 0 2460 0 {lab=off}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l62 sig_type=std_logic lab=off}
N 2380 -100 2360 -100 {lab=offb}
N 2360 -100 2360 0 {lab=offb}
N 2360 0 2360 100 {lab=offb}
N 2360 100 2380 100 {lab=offb}
N 2320 0 2360 0 {lab=offb}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l63 sig_type=std_logic lab=offb}
T {supply check: vdd at least a PMOS threshold above vcm} 2560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -100 0 0 {name=Mdet
L=0.5
W=20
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
N 2640 -130 2640 -300 {lab=vdd}
C {devices/lab_pin.sym} 2640 -70 0 1 {name=l64 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l65 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2640 -100 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2620 100 0 0 {name=Mdsk
L=19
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
C {devices/lab_pin.sym} 2640 70 0 1 {name=l67 sig_type=std_logic lab=det}
N 2640 130 2640 170 {lab=dsk}
N 2640 230 2640 300 {lab=vss}
C {devices/lab_pin.sym} 2600 100 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2640 100 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 200 0 0 {name=Mdsk2
L=1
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
C {devices/lab_pin.sym} 2600 200 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2640 200 0 1 {name=l123 sig_type=std_logic lab=vss}
T {20 um in two: the ss model of a single 0.42 x 20 um gate has no solution near Vds = 0} 2460 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -100 0 0 {name=Milop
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
N 2860 -130 2860 -300 {lab=vdd}
C {devices/lab_pin.sym} 2860 -100 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2840 100 0 0 {name=Milon
L=0.15
W=0.5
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
N 2860 130 2860 300 {lab=vss}
C {devices/lab_pin.sym} 2860 100 0 1 {name=l71 sig_type=std_logic lab=vss}
N 2860 -70 2860 0 {lab=low}
N 2860 0 2860 70 {lab=low}
N 2860 0 2900 0 {lab=low}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l72 sig_type=std_logic lab=low}
N 2820 -100 2800 -100 {lab=det}
N 2800 -100 2800 0 {lab=det}
N 2800 0 2800 100 {lab=det}
N 2800 100 2820 100 {lab=det}
N 2760 0 2800 0 {lab=det}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l73 sig_type=std_logic lab=det}
T {line release: ramp charged by the bias current} 3000 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -100 0 0 {name=Mr1
L=1
W=0.5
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
N 3080 -130 3080 -300 {lab=vdd}
C {devices/lab_pin.sym} 3080 -70 0 1 {name=l74 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 3040 -100 0 0 {name=l75 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3080 -100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3060 100 0 0 {name=Mr1d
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 70 0 1 {name=l77 sig_type=std_logic lab=r1}
N 3080 130 3080 300 {lab=vss}
C {devices/lab_pin.sym} 3040 100 0 0 {name=l78 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3080 100 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 -60 0 0 {name=Cr1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -90 0 1 {name=l80 sig_type=std_logic lab=r1}
N 3280 -30 3280 300 {lab=vss}
T {0.72 pF} 3310 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 160 0 0 {name=Mr1l
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3300 130 0 1 {name=l81 sig_type=std_logic lab=r1}
N 3300 190 3300 300 {lab=vss}
C {devices/lab_pin.sym} 3260 160 0 0 {name=l82 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 3300 160 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=Milp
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
N 3520 -130 3520 -300 {lab=vdd}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=Miln
L=0.15
W=0.5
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
N 3520 130 3520 300 {lab=vss}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3520 -70 3520 0 {lab=lock}
N 3520 0 3520 70 {lab=lock}
N 3520 0 3560 0 {lab=lock}
C {devices/lab_pin.sym} 3560 0 0 1 {name=l86 sig_type=std_logic lab=lock}
N 3480 -100 3460 -100 {lab=r1}
N 3460 -100 3460 0 {lab=r1}
N 3460 0 3460 100 {lab=r1}
N 3460 100 3480 100 {lab=r1}
N 3420 0 3460 0 {lab=r1}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l87 sig_type=std_logic lab=r1}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -100 0 0 {name=Mibp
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
N 3740 -130 3740 -300 {lab=vdd}
C {devices/lab_pin.sym} 3740 -100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 100 0 0 {name=Mibn
L=0.15
W=0.5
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
N 3740 130 3740 300 {lab=vss}
C {devices/lab_pin.sym} 3740 100 0 1 {name=l89 sig_type=std_logic lab=vss}
N 3740 -70 3740 0 {lab=lockb}
N 3740 0 3740 70 {lab=lockb}
N 3740 0 3780 0 {lab=lockb}
C {devices/lab_pin.sym} 3780 0 0 1 {name=l90 sig_type=std_logic lab=lockb}
N 3700 -100 3680 -100 {lab=lock}
N 3680 -100 3680 0 {lab=lock}
N 3680 0 3680 100 {lab=lock}
N 3680 100 3700 100 {lab=lock}
N 3640 0 3680 0 {lab=lock}
C {devices/lab_pin.sym} 3640 0 0 0 {name=l91 sig_type=std_logic lab=lock}
T {1 uA pull-up: the lines come down over about 0.1 us} 3880 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3940 -100 0 0 {name=Mhp
L=20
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
N 3960 -130 3960 -300 {lab=vdd}
C {devices/lab_pin.sym} 3960 -70 0 1 {name=l92 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3920 -100 0 0 {name=l93 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 3960 -100 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3940 100 0 0 {name=Mhn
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3960 70 0 1 {name=l95 sig_type=std_logic lab=hold}
N 3960 130 3960 300 {lab=vss}
C {devices/lab_pin.sym} 3920 100 0 0 {name=l96 sig_type=std_logic lab=lockb}
C {devices/lab_pin.sym} 3960 100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 100 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4160 70 0 1 {name=l98 sig_type=std_logic lab=hold}
N 4160 130 4160 300 {lab=vss}
T {plate release, a fixed share of the bias ramp after the lines} 4320 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 -100 0 0 {name=Mr2
L=1
W=0.5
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
N 4400 -130 4400 -300 {lab=vdd}
C {devices/lab_pin.sym} 4400 -70 0 1 {name=l99 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 4360 -100 0 0 {name=l100 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 4400 -100 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4380 100 0 0 {name=Mr2d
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4400 70 0 1 {name=l102 sig_type=std_logic lab=r2}
N 4400 130 4400 300 {lab=vss}
C {devices/lab_pin.sym} 4360 100 0 0 {name=l103 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 4400 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 100 0 0 {name=Cr2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 70 0 1 {name=l105 sig_type=std_logic lab=r2}
N 4600 130 4600 300 {lab=vss}
T {0.51 pF} 4630 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4820 -100 0 0 {name=Misp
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
N 4840 -130 4840 -300 {lab=vdd}
C {devices/lab_pin.sym} 4840 -100 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4820 100 0 0 {name=Misn
L=0.15
W=0.5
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
N 4840 130 4840 300 {lab=vss}
C {devices/lab_pin.sym} 4840 100 0 1 {name=l107 sig_type=std_logic lab=vss}
N 4840 -70 4840 0 {lab=seat}
N 4840 0 4840 70 {lab=seat}
N 4840 0 4880 0 {lab=seat}
C {devices/lab_pin.sym} 4880 0 0 1 {name=l108 sig_type=std_logic lab=seat}
N 4800 -100 4780 -100 {lab=r2}
N 4780 -100 4780 0 {lab=r2}
N 4780 0 4780 100 {lab=r2}
N 4780 100 4800 100 {lab=r2}
N 4740 0 4780 0 {lab=r2}
C {devices/lab_pin.sym} 4740 0 0 0 {name=l109 sig_type=std_logic lab=r2}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -100 0 0 {name=Misbp
L=0.15
W=2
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
N 5060 -130 5060 -300 {lab=vdd}
C {devices/lab_pin.sym} 5060 -100 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5040 100 0 0 {name=Misbn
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
model=nfet_01v8
spiceprefix=X
}
N 5060 130 5060 300 {lab=vss}
C {devices/lab_pin.sym} 5060 100 0 1 {name=l111 sig_type=std_logic lab=vss}
N 5060 -70 5060 0 {lab=seatb}
N 5060 0 5060 70 {lab=seatb}
N 5060 0 5100 0 {lab=seatb}
C {devices/lab_pin.sym} 5100 0 0 1 {name=l112 sig_type=std_logic lab=seatb}
N 5020 -100 5000 -100 {lab=seat}
N 5000 -100 5000 0 {lab=seat}
N 5000 0 5000 100 {lab=seat}
N 5000 100 5020 100 {lab=seat}
N 4960 0 5000 0 {lab=seat}
C {devices/lab_pin.sym} 4960 0 0 0 {name=l113 sig_type=std_logic lab=seat}
C {devices/lab_pin.sym} 5240 420 0 0 {name=l114 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 5240 480 0 0 {name=l115 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 5240 540 0 0 {name=l116 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 5240 600 0 0 {name=l117 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5240 660 0 0 {name=l118 sig_type=std_logic lab=seatb}
C {devices/lab_pin.sym} 40 420 0 1 {name=l119 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 40 480 0 1 {name=l120 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 40 540 0 1 {name=l121 sig_type=std_logic lab=vcm}
