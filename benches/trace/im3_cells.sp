* napvhf third-order current of each transconductor, two -20 dBm tones at 99 and 101 MHz
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 {vdd}

vsource sourcep tone 0 ac 0.5 sin(0 22.36m 99e6)
vsecond tone 0 0 sin(0 22.36m 101e6)

.control
set num_threads=1
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
save outp outn xdut.ap xdut.an xdut.xinput.gatep xdut.xinput.gaten
save xdut.xinput.srcp xdut.xinput.srcn xdut.xgyrator.x1.srcp xdut.xgyrator.x1.srcn
save @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xinput.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xgyrator.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xgyrator.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xgyrator.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xgyrator.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 25p 2u 0 25p
let out_b = v(outp) - v(outn)
let out_a = v(xdut.ap) - v(xdut.an)
let gate_in = v(xdut.xinput.gatep) - v(xdut.xinput.gaten)
let current_in = @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xinput.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let current_gm1 = @m.xdut.xgyrator.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xgyrator.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let current_gm2 = @m.xdut.xgyrator.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xgyrator.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let source_in = (v(xdut.xinput.srcp) + v(xdut.xinput.srcn)) / 2
let source_gm1 = (v(xdut.xgyrator.x1.srcp) + v(xdut.xgyrator.x1.srcn)) / 2
wrdata cells.txt out_b out_a gate_in current_in current_gm1 current_gm2 source_in source_gm1
.endc
.end
