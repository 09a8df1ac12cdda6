v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 1 {name=p1 lab=vdd}
N 0 -300 8220 -300 {lab=vdd}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=vss}
N 0 300 8220 300 {lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 420 0 0 {name=p4 lab=pg}
C {devices/ipin.sym} 40 480 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 540 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} 8220 420 0 0 {name=p7 lab=off}
C {devices/opin.sym} 8220 480 0 0 {name=p8 lab=offb}
C {devices/opin.sym} 8220 540 0 0 {name=p9 lab=lock}
C {devices/opin.sym} 8220 600 0 0 {name=p10 lab=hold}
C {devices/opin.sym} 8220 660 0 0 {name=p11 lab=seatb}
N 40 0 120 0 {lab=en}
T {en buffer} 140 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -100 0 0 {name=Miep
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 100 0 0 {name=Mien
L=0.15
body=vss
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
N 220 -70 220 0 {lab=enb0}
N 220 0 220 70 {lab=enb0}
N 220 0 260 0 {lab=enb0}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1 sig_type=std_logic lab=enb0}
N 180 -100 160 -100 {lab=en}
N 160 -100 160 0 {lab=en}
N 160 0 160 100 {lab=en}
N 160 100 180 100 {lab=en}
N 120 0 160 0 {lab=en}
C {devices/lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=en}
T {stretched power-down: a low pulse on en of any length} 480 -420 0 0 0.2 0.2 {}
T {empties Cst, which then refills in about 60 ns} 480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -100 0 0 {name=Msc
L=0.15
body=vdd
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
N 560 -130 560 -300 {lab=vdd}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l3 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l4 sig_type=std_logic lab=enb0}
C {sky130_fd_pr/nfet3_01v8.sym} 540 100 0 0 {name=Msd
L=0.15
body=vss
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
N 560 70 560 30 {lab=dn}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 sig_type=std_logic lab=dn}
N 560 130 560 300 {lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=enb0}
C {sky130_fd_pr/res_high_po.sym} 880 -100 0 0 {name=Rst
W=0.35
L=93
model=res_high_po
spiceprefix=X
mult=1}
N 880 -130 880 -160 {lab=sc}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l7 sig_type=std_logic lab=sc}
N 880 -70 880 -40 {lab=dn}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l8 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {100 kohm} 770 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 100 0 0 {name=Cst model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 880 70 880 40 {lab=dn}
C {devices/lab_pin.sym} 880 40 0 1 {name=l10 sig_type=std_logic lab=dn}
N 880 130 880 300 {lab=vss}
T {0.72 pF} 770 60 0 0 0.15 0.15 {}
T {Schmitt trigger, so pd stays a clean pulse} 1160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 -200 0 0 {name=Mtp1
L=0.15
body=vdd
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
N 1240 -230 1240 -300 {lab=vdd}
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l11 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l12 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 -70 0 0 {name=Mtp2
L=0.15
body=vdd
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
N 1240 -100 1240 -140 {lab=tx}
C {devices/lab_pin.sym} 1240 -140 0 1 {name=l13 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l14 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l15 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 70 0 0 {name=Mtn2
L=0.15
body=vss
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
N 1240 40 1240 0 {lab=sx}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l17 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l18 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 200 0 0 {name=Mtn1
L=0.15
body=vss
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
N 1240 170 1240 130 {lab=ty}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l19 sig_type=std_logic lab=ty}
N 1240 230 1240 300 {lab=vss}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l20 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -100 0 0 {name=Mtp3
L=0.15
body=vdd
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
N 1580 -130 1580 -170 {lab=vss}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l22 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l23 sig_type=std_logic lab=sx}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 100 0 0 {name=Mtn3
L=0.15
body=vss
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
N 1580 70 1580 30 {lab=ty}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l24 sig_type=std_logic lab=ty}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l26 sig_type=std_logic lab=sx}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -100 0 0 {name=Mbqp
L=0.15
body=vdd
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
N 1920 -130 1920 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 100 0 0 {name=Mbqn
L=0.15
body=vss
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
N 1920 130 1920 300 {lab=vss}
N 1920 -70 1920 0 {lab=pdb}
N 1920 0 1920 70 {lab=pdb}
N 1920 0 1960 0 {lab=pdb}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l27 sig_type=std_logic lab=pdb}
N 1880 -100 1860 -100 {lab=sx}
N 1860 -100 1860 0 {lab=sx}
N 1860 0 1860 100 {lab=sx}
N 1860 100 1880 100 {lab=sx}
N 1820 0 1860 0 {lab=sx}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=sx}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 -100 0 0 {name=Mbpp
L=0.15
body=vdd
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
N 2260 -130 2260 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 100 0 0 {name=Mbpn
L=0.15
body=vss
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
N 2260 130 2260 300 {lab=vss}
N 2260 -70 2260 0 {lab=pd}
N 2260 0 2260 70 {lab=pd}
N 2260 0 2300 0 {lab=pd}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l29 sig_type=std_logic lab=pd}
N 2220 -100 2200 -100 {lab=pdb}
N 2200 -100 2200 0 {lab=pdb}
N 2200 0 2200 100 {lab=pdb}
N 2200 100 2220 100 {lab=pdb}
N 2160 0 2200 0 {lab=pdb}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l30 sig_type=std_logic lab=pdb}
T {bias off only after pd has stood for about 0.2 us} 2520 -420 0 0 0.2 0.2 {}
T {so a short pulse leaves the bias running} 2520 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 -100 0 0 {name=Mxc
L=0.15
body=vdd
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
N 2600 -130 2600 -170 {lab=pd}
C {devices/lab_pin.sym} 2600 -170 0 1 {name=l31 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l32 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 2560 -100 0 0 {name=l33 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 100 0 0 {name=Mxd
L=0.15
body=vss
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
N 2600 70 2600 30 {lab=dx}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l34 sig_type=std_logic lab=dx}
N 2600 130 2600 300 {lab=vss}
C {devices/lab_pin.sym} 2560 100 0 0 {name=l35 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/res_high_po.sym} 2920 -100 0 0 {name=Rx
W=0.35
L=186
model=res_high_po
spiceprefix=X
mult=1}
N 2920 -130 2920 -160 {lab=xc}
C {devices/lab_pin.sym} 2920 -160 0 1 {name=l36 sig_type=std_logic lab=xc}
N 2920 -70 2920 -40 {lab=dx}
C {devices/lab_pin.sym} 2920 -40 0 1 {name=l37 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 2900 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
T {200 kohm} 2810 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 100 0 0 {name=Cx model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 2920 70 2920 40 {lab=dx}
C {devices/lab_pin.sym} 2920 40 0 1 {name=l39 sig_type=std_logic lab=dx}
N 2920 130 2920 300 {lab=vss}
T {1.5 pF} 2810 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3260 -100 0 0 {name=Mxip
L=0.15
body=vdd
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
N 3280 -130 3280 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3260 100 0 0 {name=Mxin
L=0.15
body=vss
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
N 3280 130 3280 300 {lab=vss}
N 3280 -70 3280 0 {lab=offb}
N 3280 0 3280 70 {lab=offb}
N 3280 0 3320 0 {lab=offb}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l40 sig_type=std_logic lab=offb}
N 3240 -100 3220 -100 {lab=dx}
N 3220 -100 3220 0 {lab=dx}
N 3220 0 3220 100 {lab=dx}
N 3220 100 3240 100 {lab=dx}
N 3180 0 3220 0 {lab=dx}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l41 sig_type=std_logic lab=dx}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 -100 0 0 {name=Mxop
L=0.15
body=vdd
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
N 3620 -130 3620 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 100 0 0 {name=Mxon
L=0.15
body=vss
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
N 3620 130 3620 300 {lab=vss}
N 3620 -70 3620 0 {lab=off}
N 3620 0 3620 70 {lab=off}
N 3620 0 3660 0 {lab=off}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l42 sig_type=std_logic lab=off}
N 3580 -100 3560 -100 {lab=offb}
N 3560 -100 3560 0 {lab=offb}
N 3560 0 3560 100 {lab=offb}
N 3560 100 3580 100 {lab=offb}
N 3520 0 3560 0 {lab=offb}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l43 sig_type=std_logic lab=offb}
T {supply check: vdd at least a PMOS threshold above vcm} 3880 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3940 -100 0 0 {name=Mdet
L=0.5
body=vdd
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
N 3960 -130 3960 -300 {lab=vdd}
C {devices/lab_pin.sym} 3960 -70 0 1 {name=l44 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 3920 -100 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet3_01v8.sym} 3940 100 0 0 {name=Mdsk
L=19
body=vss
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
N 3960 70 3960 30 {lab=det}
C {devices/lab_pin.sym} 3960 30 0 1 {name=l46 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 3920 100 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 3940 200 0 0 {name=Mdsk2
L=1
body=vss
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
N 3960 170 3960 130 {lab=dsk}
C {devices/lab_pin.sym} 3960 130 0 1 {name=l48 sig_type=std_logic lab=dsk}
N 3960 230 3960 300 {lab=vss}
C {devices/lab_pin.sym} 3920 200 0 0 {name=l49 sig_type=std_logic lab=vbn}
T {20 um in two: the ss model of one 0.42 x 20 um gate} 4000 250 0 0 0.15 0.15 {}
T {has no solution near Vds = 0} 4000 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4280 -100 0 0 {name=Milop
L=0.15
body=vdd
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
N 4300 -130 4300 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4280 100 0 0 {name=Milon
L=0.15
body=vss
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
N 4300 130 4300 300 {lab=vss}
N 4300 -70 4300 0 {lab=low}
N 4300 0 4300 70 {lab=low}
N 4300 0 4340 0 {lab=low}
C {devices/lab_pin.sym} 4340 0 0 1 {name=l50 sig_type=std_logic lab=low}
N 4260 -100 4240 -100 {lab=det}
N 4240 -100 4240 0 {lab=det}
N 4240 0 4240 100 {lab=det}
N 4240 100 4260 100 {lab=det}
N 4200 0 4240 0 {lab=det}
C {devices/lab_pin.sym} 4200 0 0 0 {name=l51 sig_type=std_logic lab=det}
T {line release: ramp charged by the bias current} 4560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4620 -100 0 0 {name=Mr1
L=1
body=vdd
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
N 4640 -130 4640 -300 {lab=vdd}
C {devices/lab_pin.sym} 4640 -70 0 1 {name=l52 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 4600 -100 0 0 {name=l53 sig_type=std_logic lab=pg}
C {sky130_fd_pr/nfet3_01v8.sym} 4620 100 0 0 {name=Mr1d
L=0.15
body=vss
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
N 4640 70 4640 30 {lab=r1}
C {devices/lab_pin.sym} 4640 30 0 1 {name=l54 sig_type=std_logic lab=r1}
N 4640 130 4640 300 {lab=vss}
C {devices/lab_pin.sym} 4600 100 0 0 {name=l55 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet3_01v8.sym} 4960 100 0 0 {name=Mr1l
L=0.15
body=vss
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
N 4980 70 4980 30 {lab=r1}
C {devices/lab_pin.sym} 4980 30 0 1 {name=l56 sig_type=std_logic lab=r1}
N 4980 130 4980 300 {lab=vss}
C {devices/lab_pin.sym} 4940 100 0 0 {name=l57 sig_type=std_logic lab=low}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 100 0 0 {name=Cr1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 5300 70 5300 40 {lab=r1}
C {devices/lab_pin.sym} 5300 40 0 1 {name=l58 sig_type=std_logic lab=r1}
N 5300 130 5300 300 {lab=vss}
T {0.72 pF} 5190 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5640 -100 0 0 {name=Milp
L=0.15
body=vdd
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
N 5660 -130 5660 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 5640 100 0 0 {name=Miln
L=0.15
body=vss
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
N 5660 130 5660 300 {lab=vss}
N 5660 -70 5660 0 {lab=lock}
N 5660 0 5660 70 {lab=lock}
N 5660 0 5700 0 {lab=lock}
C {devices/lab_pin.sym} 5700 0 0 1 {name=l59 sig_type=std_logic lab=lock}
N 5620 -100 5600 -100 {lab=r1}
N 5600 -100 5600 0 {lab=r1}
N 5600 0 5600 100 {lab=r1}
N 5600 100 5620 100 {lab=r1}
N 5560 0 5600 0 {lab=r1}
C {devices/lab_pin.sym} 5560 0 0 0 {name=l60 sig_type=std_logic lab=r1}
C {sky130_fd_pr/pfet3_01v8.sym} 5980 -100 0 0 {name=Mibp
L=0.15
body=vdd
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
N 6000 -130 6000 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 5980 100 0 0 {name=Mibn
L=0.15
body=vss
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
N 6000 130 6000 300 {lab=vss}
N 6000 -70 6000 0 {lab=lockb}
N 6000 0 6000 70 {lab=lockb}
N 6000 0 6040 0 {lab=lockb}
C {devices/lab_pin.sym} 6040 0 0 1 {name=l61 sig_type=std_logic lab=lockb}
N 5960 -100 5940 -100 {lab=lock}
N 5940 -100 5940 0 {lab=lock}
N 5940 0 5940 100 {lab=lock}
N 5940 100 5960 100 {lab=lock}
N 5900 0 5940 0 {lab=lock}
C {devices/lab_pin.sym} 5900 0 0 0 {name=l62 sig_type=std_logic lab=lock}
T {1 uA pull-up: the lines come down over about 0.1 us} 6260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6320 -100 0 0 {name=Mhp
L=20
body=vdd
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
N 6340 -130 6340 -300 {lab=vdd}
C {devices/lab_pin.sym} 6340 -70 0 1 {name=l63 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 6300 -100 0 0 {name=l64 sig_type=std_logic lab=lockb}
C {sky130_fd_pr/nfet3_01v8.sym} 6320 100 0 0 {name=Mhn
L=0.15
body=vss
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
N 6340 70 6340 30 {lab=hold}
C {devices/lab_pin.sym} 6340 30 0 1 {name=l65 sig_type=std_logic lab=hold}
N 6340 130 6340 300 {lab=vss}
C {devices/lab_pin.sym} 6300 100 0 0 {name=l66 sig_type=std_logic lab=lockb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6660 100 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 6660 70 6660 40 {lab=hold}
C {devices/lab_pin.sym} 6660 40 0 1 {name=l67 sig_type=std_logic lab=hold}
N 6660 130 6660 300 {lab=vss}
T {plate release, a fixed share of the bias ramp after the lines} 6940 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7000 -100 0 0 {name=Mr2
L=1
body=vdd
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
N 7020 -130 7020 -300 {lab=vdd}
C {devices/lab_pin.sym} 7020 -70 0 1 {name=l68 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 6980 -100 0 0 {name=l69 sig_type=std_logic lab=pg}
C {sky130_fd_pr/nfet3_01v8.sym} 7000 100 0 0 {name=Mr2d
L=0.15
body=vss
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
N 7020 70 7020 30 {lab=r2}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l70 sig_type=std_logic lab=r2}
N 7020 130 7020 300 {lab=vss}
C {devices/lab_pin.sym} 6980 100 0 0 {name=l71 sig_type=std_logic lab=lock}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7340 100 0 0 {name=Cr2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
N 7340 70 7340 40 {lab=r2}
C {devices/lab_pin.sym} 7340 40 0 1 {name=l72 sig_type=std_logic lab=r2}
N 7340 130 7340 300 {lab=vss}
T {0.34 pF} 7230 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 7680 -100 0 0 {name=Misp
L=0.15
body=vdd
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
N 7700 -130 7700 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 7680 100 0 0 {name=Misn
L=0.15
body=vss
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
N 7700 130 7700 300 {lab=vss}
N 7700 -70 7700 0 {lab=seat}
N 7700 0 7700 70 {lab=seat}
N 7700 0 7740 0 {lab=seat}
C {devices/lab_pin.sym} 7740 0 0 1 {name=l73 sig_type=std_logic lab=seat}
N 7660 -100 7640 -100 {lab=r2}
N 7640 -100 7640 0 {lab=r2}
N 7640 0 7640 100 {lab=r2}
N 7640 100 7660 100 {lab=r2}
N 7600 0 7640 0 {lab=r2}
C {devices/lab_pin.sym} 7600 0 0 0 {name=l74 sig_type=std_logic lab=r2}
C {sky130_fd_pr/pfet3_01v8.sym} 8020 -100 0 0 {name=Misbp
L=0.15
body=vdd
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
N 8040 -130 8040 -300 {lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 8020 100 0 0 {name=Misbn
L=0.15
body=vss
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
N 8040 130 8040 300 {lab=vss}
N 8040 -70 8040 0 {lab=seatb}
N 8040 0 8040 70 {lab=seatb}
N 8040 0 8080 0 {lab=seatb}
C {devices/lab_pin.sym} 8080 0 0 1 {name=l75 sig_type=std_logic lab=seatb}
N 8000 -100 7980 -100 {lab=seat}
N 7980 -100 7980 0 {lab=seat}
N 7980 0 7980 100 {lab=seat}
N 7980 100 8000 100 {lab=seat}
N 7940 0 7980 0 {lab=seat}
C {devices/lab_pin.sym} 7940 0 0 0 {name=l76 sig_type=std_logic lab=seat}
C {devices/lab_pin.sym} 8220 420 0 0 {name=l77 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 8220 480 0 0 {name=l78 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 8220 540 0 0 {name=l79 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 8220 600 0 0 {name=l80 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 8220 660 0 0 {name=l81 sig_type=std_logic lab=seatb}
C {devices/lab_pin.sym} 40 420 0 1 {name=l82 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 40 480 0 1 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 40 540 0 1 {name=l84 sig_type=std_logic lab=vcm}
