* napvhf enable: supply current with en low, then start-up when en rises with the supply up
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd})
vsource sourcep 0 dc 0 ac 0.5

.control
set num_threads=1
save outp outn vsupply#branch
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
tran 1n 6u 0 2n
wrdata supply.txt -i(vsupply)
.endc
.end
