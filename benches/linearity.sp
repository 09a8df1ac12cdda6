* napvhf in-band IIP3: two -20 dBm tones at 99 and 101 MHz, code nearest 100 MHz
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 {vdd}

* 44.7 mV peak differential a tone at the pins is -20 dBm in 100 ohm
vsource sourcep tone 0 ac 0.5 sin(0 22.36m 99e6)
vsecond tone 0 0 sin(0 22.36m 101e6)

.control
set num_threads=1
save outp outn inp inn
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
echo "$&code" > code.txt
tran 25p 2u 0 25p
wrdata tones.txt v(outp) - v(outn) v(inp) - v(inn)
.endc
.end
