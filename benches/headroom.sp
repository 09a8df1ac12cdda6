* napvhf stack headroom at code 0: margin of each load and tail above its vdsat, node offsets
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 {vdd}
vsource sourcep 0 0

.control
set num_threads=1
op
let vcm_v = v(xdut.vcm)
let node_a_v = (v(xdut.ap) + v(xdut.an)) / 2
let node_b_v = (v(outp) + v(outn)) / 2
let idd_ma = -i(vsupply) * 1000
let tail_ma = @m.xdut.xgyrator.x1.xm3.msky130_fd_pr__nfet_01v8[id] * 1000
* gm1 drives node A from node B, gm2 and gm_in drive node B
let load_gm1_v = vdd - node_a_v - @m.xdut.xgyrator.x1.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let control_gm1_v = vdd - node_a_v - @m.xdut.xgyrator.x1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let load_gm2_v = vdd - node_b_v - @m.xdut.xgyrator.x2.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let load_gm_in_v = vdd - node_b_v - @m.xdut.xinput.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_gm1_v = v(xdut.xgyrator.x1.srcp) - @m.xdut.xgyrator.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_gm2_v = v(xdut.xgyrator.x2.srcp) - @m.xdut.xgyrator.x2.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_gm_in_v = v(xdut.xinput.srcp) - @m.xdut.xinput.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_cmfb_v = v(xdut.xgyrator.x3.srcs) - @m.xdut.xgyrator.x3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
print vcm_v node_a_v node_b_v idd_ma tail_ma load_gm1_v control_gm1_v load_gm2_v load_gm_in_v tail_gm1_v tail_gm2_v tail_gm_in_v tail_cmfb_v
.endc
.end
