* napvhf selectivity: Q at the codes nearest 45, 100 and 180 MHz, rejection at 3 f0
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.include $ROOT/benches/nodeset.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 {vdd}
vsource sourcep 0 dc 0 ac 0.5

.control
set num_threads=1
save outp outn
let target = 45e6
.endc
.include $ROOT/benches/find_code.ctl
.control
ac dec 100 5e6 2e9
wrdata ac_45.txt v(outp) - v(outn)
destroy $curplot
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
ac dec 100 5e6 2e9
wrdata ac_100.txt v(outp) - v(outn)
destroy $curplot
let target = 180e6
.endc
.include $ROOT/benches/find_code.ctl
.control
ac dec 100 5e6 2e9
wrdata ac_180.txt v(outp) - v(outn)
.endc
.end
