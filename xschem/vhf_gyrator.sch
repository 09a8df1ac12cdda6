v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ap}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=an}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=bp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vpb}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
T {gm1 from node B to node A, gm2 back with crossed outputs, one CMFB per node, R_Q on node B} -400 -80 0 0 0.25 0.25 {}
C {vhf_gm.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 40 0 0 {name=l12 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 100 60 0 0 {name=l13 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 300 0 0 1 {name=l14 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 300 20 0 1 {name=l15 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 100 80 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 100 0 0 {name=l17 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 100 120 0 0 {name=l18 sig_type=std_logic lab=vpca}
C {devices/lab_pin.sym} 300 40 0 1 {name=l19 sig_type=std_logic lab=sensea}
C {vhf_gm.sym} 200 400 0 0 {name=x2}
C {devices/lab_pin.sym} 100 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 420 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 440 0 0 {name=l22 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 100 460 0 0 {name=l23 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 300 400 0 1 {name=l24 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 300 420 0 1 {name=l25 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 100 480 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 500 0 0 {name=l27 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 100 520 0 0 {name=l28 sig_type=std_logic lab=vpcb}
C {devices/lab_pin.sym} 300 440 0 1 {name=l29 sig_type=std_logic lab=senseb}
C {vhf_cmfb.sym} 700 0 0 0 {name=x3}
C {devices/lab_pin.sym} 600 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 20 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 40 0 0 {name=l32 sig_type=std_logic lab=sensea}
C {devices/lab_pin.sym} 600 60 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 0 0 1 {name=l34 sig_type=std_logic lab=vpca}
C {devices/lab_pin.sym} 600 80 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {vhf_cmfb.sym} 700 400 0 0 {name=x4}
C {devices/lab_pin.sym} 600 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 420 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 440 0 0 {name=l38 sig_type=std_logic lab=senseb}
C {devices/lab_pin.sym} 600 460 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 400 0 1 {name=l40 sig_type=std_logic lab=vpcb}
C {devices/lab_pin.sym} 600 480 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l42 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l43 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {R_Q 4.9 kohm, Q = 4.1 at typical, so the fast corner keeps Q above 3} 1060 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 0 0 0 {name=C1
m=1
value=100f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l45 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate 100f} 1260 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 0 0 0 {name=C2
m=1
value=100f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l47 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate 100f} 1460 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 0 0 0 {name=C3
m=1
value=100f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l49 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate 100f} 1660 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 0 0 0 {name=C4
m=1
value=100f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l51 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate 100f} 1860 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 0 0 0 {name=C5
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l53 sig_type=std_logic lab=vpca}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate 30f} 2060 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 0 0 0 {name=C6
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l55 sig_type=std_logic lab=vpcb}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wire estimate 30f} 2260 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2500 0 0 0 {name=C7
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l57 sig_type=std_logic lab=sensea}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate 10f} 2460 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 0 0 0 {name=C8
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l59 sig_type=std_logic lab=senseb}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire estimate 10f} 2660 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2900 0 0 0 {name=C9
m=1
value=100f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l90 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l91 sig_type=std_logic lab=vss}
T {wire estimate 100f, the vpb line across both cells} 2860 50 0 0 0.15 0.15 {}
