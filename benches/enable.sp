* napvhf enable at the code nearest 100 MHz: power-down, start-up to a settled output, and low pulses on en
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
vsource sourcep 0 dc 0 ac 0.5 sin(0 7.071m 100e6)

* en rises at 1 us; low pulses of 1, 4, 10, 30 and 100 ns every 2.5 us from 3.5 us;
* then 2 us low from 16 us and a last rise at 18 us. Edges of 1 ns.
ven den 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd}
+ 3.5u {vdd} 3.501u 0 3.502u 0 3.503u {vdd}
+ 6u {vdd} 6.001u 0 6.005u 0 6.006u {vdd}
+ 8.5u {vdd} 8.501u 0 8.511u 0 8.512u {vdd}
+ 11u {vdd} 11.001u 0 11.031u 0 11.032u {vdd}
+ 13.5u {vdd} 13.501u 0 13.601u 0 13.602u {vdd}
+ 16u {vdd} 16.001u 0 18u 0 18.001u {vdd})

* Gear integration: with trapezoidal steps the supply current rang from step to step by
* 5% at the cold crossing once the nodes had settled.
.option method=gear

.control
set num_threads=1
save outp outn xdut.ap xdut.an xdut.vcm xdut.xbanka.sbl xdut.xbankb.sbl vsupply#branch
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.include $ROOT/benches/plates.ctl

* tone at the code's f0; 1 ns steps give ten points a period
.control
let tone = code_f0
.endc
.control
alter @vsource[sin] = [ 0 7.071e-3 $&tone ]
echo "$&code $&tone" > code.txt
tran 1n 20.5u 0 1n
wrdata supply.txt -i(vsupply)
* the later release of the two banks' plates, the lower of their sbl
let release = (v(xdut.xbanka.sbl) + v(xdut.xbankb.sbl) - abs(v(xdut.xbanka.sbl) - v(xdut.xbankb.sbl))) / 2
wrdata nodes.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm) release v(outp) - v(outn)
wrdata plates_a.txt $plates_a
wrdata plates_b.txt $plates_b
.endc
.end
