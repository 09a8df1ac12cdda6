* napvhf start-up on a supply ramp of 1 us, code nearest 100 MHz
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

* the AC search runs at the dc value, the transient from the ramp
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven den vdd 0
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
