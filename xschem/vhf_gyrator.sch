v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm1 from node B to node A, gm2 back with crossed outputs, one CMFB per node, R_Q on node B} -500 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 340 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 380 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 300 -60 3 0 {name=p3 lab=ap}
C {devices/iopin.sym} 300 100 1 0 {name=p4 lab=an}
C {devices/iopin.sym} 700 -340 3 0 {name=p5 lab=bp}
C {devices/iopin.sym} 700 -100 1 0 {name=p6 lab=bn}
C {devices/ipin.sym} -500 420 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -500 460 0 0 {name=p8 lab=vpb}
C {devices/ipin.sym} -500 500 0 0 {name=p9 lab=vcm}
C {vhf_gm.sym} 0 0 0 0 {name=x1}
C {vhf_gm.sym} 800 0 0 0 {name=x2}
C {vhf_cmfb.sym} 0 340 0 0 {name=x3}
C {vhf_cmfb.sym} 800 340 0 0 {name=x4}
C {sky130_fd_pr/res_high_po.sym} -150 -170 0 0 {name=R1
W=1.41
L=9.4
model=res_high_po
spiceprefix=X
mult=1}
T {two bars, R_Q 4.9 kohm sets Q} -50 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -150 -270 2 1 {name=R2
W=1.41
L=9.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 80 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -100 100 0 0 {name=l4 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} -100 340 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 360 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 400 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 420 0 0 {name=l8 sig_type=std_logic lab=vbn}
N 100 40 140 40 {lab=sensea}
N 140 40 140 240 {lab=sensea}
N 140 240 -170 240 {lab=sensea}
N -170 240 -170 380 {lab=sensea}
N -170 380 -100 380 {lab=sensea}
N 100 340 200 340 {lab=vpca}
N 200 340 200 520 {lab=vpca}
N 200 520 -200 520 {lab=vpca}
N -200 520 -200 120 {lab=vpca}
N -200 120 -100 120 {lab=vpca}
C {devices/lab_wire.sym} -40 240 0 0 {name=l9 sig_type=std_logic lab=sensea}
C {devices/lab_wire.sym} -40 520 0 0 {name=l10 sig_type=std_logic lab=vpca}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 20 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 80 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 100 0 0 {name=l14 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 700 340 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 360 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 400 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 420 0 0 {name=l18 sig_type=std_logic lab=vbn}
N 900 40 940 40 {lab=senseb}
N 940 40 940 240 {lab=senseb}
N 940 240 630 240 {lab=senseb}
N 630 240 630 380 {lab=senseb}
N 630 380 700 380 {lab=senseb}
N 900 340 1000 340 {lab=vpcb}
N 1000 340 1000 520 {lab=vpcb}
N 1000 520 600 520 {lab=vpcb}
N 600 520 600 120 {lab=vpcb}
N 600 120 700 120 {lab=vpcb}
C {devices/lab_wire.sym} 760 240 0 0 {name=l19 sig_type=std_logic lab=senseb}
C {devices/lab_wire.sym} 760 520 0 0 {name=l20 sig_type=std_logic lab=vpcb}
N 100 0 420 0 {lab=ap}
N 420 0 420 40 {lab=ap}
N 420 40 700 40 {lab=ap}
N 100 20 400 20 {lab=an}
N 400 20 400 60 {lab=an}
N 400 60 700 60 {lab=an}
N 300 0 300 -60 {lab=ap}
N 300 20 300 100 {lab=an}
N 900 0 960 0 {lab=bn}
N 960 0 960 -140 {lab=bn}
N 960 -140 700 -140 {lab=bn}
N 700 -140 -150 -140 {lab=bn}
N -150 -140 -300 -140 {lab=bn}
N -300 -140 -300 60 {lab=bn}
N -300 60 -100 60 {lab=bn}
N 900 20 980 20 {lab=bp}
N 980 20 980 -300 {lab=bp}
N 980 -300 700 -300 {lab=bp}
N 700 -300 -150 -300 {lab=bp}
N -150 -300 -340 -300 {lab=bp}
N -340 -300 -340 40 {lab=bp}
N -340 40 -100 40 {lab=bp}
N 700 -300 700 -340 {lab=bp}
N 700 -140 700 -100 {lab=bn}
N -150 -240 -150 -200 {lab=rq}
C {devices/lab_wire.sym} -150 -220 3 0 {name=l21 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} -170 -170 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -170 -270 0 0 {name=l23 sig_type=std_logic lab=vss}
