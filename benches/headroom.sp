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
let tail_gm_in_v = v(xdut.xinput.ctail) - @m.xdut.xinput.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_cmfb_v = v(xdut.xgyrator.x3.srcs) - @m.xdut.xgyrator.x3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
print vcm_v node_a_v node_b_v idd_ma tail_ma load_gm1_v control_gm1_v load_gm2_v load_gm_in_v tail_gm1_v tail_gm2_v tail_gm_in_v tail_cmfb_v
* vhf_bias mirrors and references, switches and the en inverter aside
let core_ua = @m.xdut.xbias.xmcp1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let core_n1_gm_id = @m.xdut.xbias.xmcn1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xbias.xmcn1.msky130_fd_pr__nfet_01v8_lvt[id]
let core_n2_gm_id = @m.xdut.xbias.xmcn2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xbias.xmcn2.msky130_fd_pr__nfet_01v8_lvt[id]
let vbn_v = v(xdut.vbn)
let vpb_v = v(xdut.vpb)
let vcmi_v = v(xdut.vcmi)
let vtop_v = v(xdut.xbias.vtop)
let bias_cp1_v = abs(@m.xdut.xbias.xmcp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmcp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_cp2_v = abs(@m.xdut.xbias.xmcp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmcp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_cn1_v = abs(@m.xdut.xbias.xmcn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmcn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_cn2_v = abs(@m.xdut.xbias.xmcn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmcn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_pn_v = abs(@m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_nref_v = abs(@m.xdut.xbias.xmnref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmnref.msky130_fd_pr__nfet_01v8[vdsat])
let bias_np_v = abs(@m.xdut.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let bias_pref_v = abs(@m.xdut.xbias.xmpref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_pcm_v = abs(@m.xdut.xbias.xmpcm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpcm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_rcm_v = abs(@m.xdut.xbias.xmrcm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmrcm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_pcmi_v = abs(@m.xdut.xbias.xmpcmi.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpcmi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_rcmi_v = abs(@m.xdut.xbias.xmrcmi.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmrcmi.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_pft_v = abs(@m.xdut.xbias.xmpft.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpft.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_ft_v = abs(@m.xdut.xbias.xmft.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmft.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_pk_v = abs(@m.xdut.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_nk_v = abs(@m.xdut.xbias.xmnk.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmnk.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print core_ua core_n1_gm_id core_n2_gm_id vbn_v vpb_v vcmi_v vtop_v bias_cp1_v bias_cp2_v bias_cn1_v bias_cn2_v bias_pn_v bias_nref_v bias_np_v bias_pref_v bias_pcm_v bias_rcm_v bias_pcmi_v bias_rcmi_v bias_pft_v bias_ft_v bias_pk_v bias_nk_v
.endc
.end
