* napvhf code steps while running (127 to 128, 128 to 0, 0 to 255), from the moment a code is accepted after en rises (0 to 255, 0 to 128), and after a supply ramp (0 to 255)
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.csparam vdd = {vdd}

vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven den 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vsource sourcep 0 0

* steps at 0.3, 1.8 and 3.3 us with 100 ps edges
vb7 d7 0 pwl(0 0 0.3u 0 0.3001u {vdd} 1.8u {vdd} 1.8001u 0 3.3u 0 3.3001u {vdd})
vb6 d6 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})
vb5 d5 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})
vb4 d4 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})
vb3 d3 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})
vb2 d2 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})
vb1 d1 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})
vb0 d0 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 3.3u 0 3.3001u {vdd})

.control
set num_threads=1
save outp outn xdut.ap xdut.an
tran 1n 4.8u 0 1n
wrdata cm.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2
destroy $curplot

* From power-down at code 0: en rises at 0.5 us and the code steps 2 us later, the
* earliest moment the datasheet accepts a code, to 255 and then, in a second run, to 128.
alter @ven[pwl] = [ 0 0 0.5e-6 0 0.501e-6 $&vdd ]
alter @vb7[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb6[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb5[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb4[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb3[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb2[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb1[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
alter @vb0[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 $&vdd ]
tran 1n 4u 0 1n
wrdata cm_release_255.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2
destroy $curplot
alter @vb6[pwl] = [ 0 0 4e-6 0 ]
alter @vb5[pwl] = [ 0 0 4e-6 0 ]
alter @vb4[pwl] = [ 0 0 4e-6 0 ]
alter @vb3[pwl] = [ 0 0 4e-6 0 ]
alter @vb2[pwl] = [ 0 0 4e-6 0 ]
alter @vb1[pwl] = [ 0 0 4e-6 0 ]
alter @vb0[pwl] = [ 0 0 4e-6 0 ]
tran 1n 4u 0 1n
wrdata cm_release_128.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2
destroy $curplot

* From a 10 us supply ramp with en tied high: the code steps from 0 to 255 2 us after
* the supply is up. Every node starts at zero with the supply (uic).
alter @ven[pwl] = [ 0 0 10e-6 $&vdd ]
alter @vsupply[pwl] = [ 0 0 10e-6 $&vdd ]
alter @vb7[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb6[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb5[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb4[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb3[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb2[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb1[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
alter @vb0[pwl] = [ 0 0 12e-6 0 12.0001e-6 $&vdd ]
tran 1n 13.5u 0 2n uic
wrdata cm_ramp_255.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2
.endc
.end
