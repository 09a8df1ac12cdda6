* napvhf whole filter from the supply ramp: tones at f0 and 3 f0, -30 dBm each, code nearest 100 MHz
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven den vdd 0

* 14.1 mV peak differential a tone at the pins is -30 dBm in 100 ohm;
* the frequencies are set once the code is known
vsource sourcep tone 0 ac 0.5 sin(0 7.071m 100e6)
vthird tone 0 0 sin(0 7.071m 300e6)

.control
set num_threads=1
save outp outn inp inn
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
let third = 3 * code_f0
alter @vsource[sin] = [ 0 7.071e-3 $&code_f0 ]
alter @vthird[sin] = [ 0 7.071e-3 $&third ]
echo "$&code_f0" > tone_f0.txt
* At slow the plates are let go about 2.2 us after the ramp starts (bias bench,
* extracted), so the post takes 20 periods of f0 from 2.8 us. A 100 ps step gives 33
* points a period at 3 f0, and reads the rejection within 0.02 dB of a 50 ps step.
tran 100p 3.02u 0 100p
wrdata tones.txt v(outp) - v(outn) v(inp) - v(inn)
.endc
.end
