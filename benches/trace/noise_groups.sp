* napvhf output noise at 100 MHz by device, code nearest 100 MHz
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 {vdd}
vsource sourcep 0 dc 0 ac 0.5

.control
set num_threads=1
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
op
* one point a summary keeps each device's contribution in the noise1 plot
noise v(outp,outn) vsource lin 1 100e6 100e6 1
setplot noise1
print all > contributions.txt
.endc
.end
