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
* The tones and their third-order products repeat every 1 us, and at slow IIP3 is
* settled to 0.01 dB by 0.2 us, so the post takes the period from 0.3 us. A 100 ps
* step (97 points a period at 103 MHz) moves IIP3 by less than 0.01 dB from a 25 ps step.
tran 100p 1.3u 0 100p
wrdata tones.txt v(outp) - v(outn) v(inp) - v(inn)
.endc
.end
