v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degenerated lvt pair, one tail at the centre of R_deg, loads fixed from vhf_bias, AC-coupled input} -1100 -620 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1100 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 180 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1100 -120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 1100 -120 0 1 {name=p4 lab=inn}
C {devices/opin.sym} 1100 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -1100 -280 0 1 {name=p6 lab=outn}
C {devices/ipin.sym} -1100 20 0 0 {name=p7 lab=vcmi}
C {devices/ipin.sym} -1100 80 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -1100 -420 0 0 {name=p9 lab=vpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -950 -120 1 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF, ten times the gate, 0.9 dB loss} -1000 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -120 3 1 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {matched to C1} 1000 -20 0 1 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -790 -90 0 1 {name=R1
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
T {38 kohm to vcmi, corner 0.8 MHz} -760 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 790 -90 0 0 {name=R2
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
T {matched to R1} 760 -50 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 -120 0 0 {name=M1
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
T {g_m 17 mS at typical} -320 -92 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 -120 0 1 {name=M2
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
T {matched to M1} 320 -92 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=M3
L=1
W=400
nf=40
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
T {1:64 of the vbn diode, both sides' 3 mA: one tail, so its noise is common mode} 10 108 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -165 -20 3 0 {name=R3
W=5.73
L=0.72
model=res_high_po
spiceprefix=X
mult=1}
T {half of R_deg, 110 ohm; 220 ohm in all sets G_in, traded for NF against IIP3} -340 62 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 165 -20 3 0 {name=R4
W=5.73
L=0.72
model=res_high_po
spiceprefix=X
mult=1}
T {matched to R3} 150 62 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -350 -420 0 0 {name=M5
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
T {half of a side, 800/400 of the vpb diode, L = 4 for output resistance} -320 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -420 0 1 {name=M6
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
T {matched to M5} 320 -392 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -670 -420 0 0 {name=M7
L=4
W=761.6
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
T {other half, 4.8% short so node B sits within 34 mV of vcm at every corner} -640 -392 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 670 -420 0 1 {name=M8
L=4
W=761.6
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
T {matched to M7} 640 -392 0 1 0.15 0.15 {}
N -1100 -520 -650 -520 {lab=vdd}
N -650 -520 -330 -520 {lab=vdd}
N -330 -520 330 -520 {lab=vdd}
N 330 -520 650 -520 {lab=vdd}
N -1100 180 0 180 {lab=vss}
N -330 -450 -330 -520 {lab=vdd}
N -330 -420 -330 -450 {lab=vdd}
N -650 -450 -650 -520 {lab=vdd}
N -650 -420 -650 -450 {lab=vdd}
N -650 -390 -650 -280 {lab=outn}
N -330 -390 -330 -280 {lab=outn}
N -330 -280 -330 -150 {lab=outn}
N -1100 -280 -650 -280 {lab=outn}
N -650 -280 -330 -280 {lab=outn}
N -330 -120 -210 -120 {lab=vss}
C {devices/lab_pin.sym} -210 -120 0 1 {name=l1 sig_type=std_logic lab=vss}
N -330 -90 -330 -20 {lab=srcp}
N -330 -20 -195 -20 {lab=srcp}
C {devices/lab_wire.sym} -270 -20 0 0 {name=l2 sig_type=std_logic lab=srcp}
N -1100 -120 -980 -120 {lab=inp}
N -920 -120 -790 -120 {lab=gatep}
N -790 -120 -370 -120 {lab=gatep}
C {devices/lab_wire.sym} -480 -120 0 0 {name=l3 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -770 -90 0 1 {name=l4 sig_type=std_logic lab=vss}
N 330 -450 330 -520 {lab=vdd}
N 330 -420 330 -450 {lab=vdd}
N 650 -450 650 -520 {lab=vdd}
N 650 -420 650 -450 {lab=vdd}
N 650 -390 650 -280 {lab=outp}
N 330 -390 330 -280 {lab=outp}
N 330 -280 330 -150 {lab=outp}
N 1100 -280 650 -280 {lab=outp}
N 650 -280 330 -280 {lab=outp}
N 330 -120 210 -120 {lab=vss}
C {devices/lab_pin.sym} 210 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
N 330 -90 330 -20 {lab=srcn}
N 330 -20 195 -20 {lab=srcn}
C {devices/lab_wire.sym} 270 -20 0 0 {name=l8 sig_type=std_logic lab=srcn}
N 1100 -120 980 -120 {lab=inn}
N 920 -120 790 -120 {lab=gaten}
N 790 -120 370 -120 {lab=gaten}
C {devices/lab_wire.sym} 480 -120 0 0 {name=l9 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 770 -90 0 0 {name=l10 sig_type=std_logic lab=vss}
N -1100 -420 -690 -420 {lab=vpb}
C {devices/lab_pin.sym} -370 -420 0 0 {name=l13 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 370 -420 0 1 {name=l14 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 690 -420 0 1 {name=l15 sig_type=std_logic lab=vpb}
N -1100 80 -40 80 {lab=vbn}
N -790 -60 -790 20 {lab=vcmi}
N -790 20 -1100 20 {lab=vcmi}
N 790 -60 790 20 {lab=vcmi}
N 790 20 880 20 {lab=vcmi}
C {devices/lab_pin.sym} 880 20 0 1 {name=l17 sig_type=std_logic lab=vcmi}
N -135 -20 135 -20 {lab=ctail}
N 0 -20 0 50 {lab=ctail}
C {devices/lab_wire.sym} -70 -20 0 0 {name=l18 sig_type=std_logic lab=ctail}
N 0 80 0 110 {lab=vss}
N 0 110 0 180 {lab=vss}
C {devices/lab_pin.sym} -165 0 1 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 165 0 1 1 {name=l20 sig_type=std_logic lab=vss}
