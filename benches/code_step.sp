* napvhf code steps while running: 127 to 128, 128 to 0 and 0 to 255
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 {vdd}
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
.endc
.end
