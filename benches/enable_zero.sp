* napvhf enable at code 0, every bit off with the least node capacitance and the fastest keepers: power-down, start-up and low pulses on en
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

* f0 at code 0 for its own tone; 0.5 ns steps give six or more points a period there
let code = 0
let tone = -1
ac dec 40 5e6 1.5e9
let gain_db = db(v(outp) - v(outn))
let slope = deriv(gain_db)
meas ac peak when slope=0 fall=1
let tone = peak
destroy $curplot
if tone <= 0
  echo "enable_zero: no peak found at code 0"
  quit 2
end
.endc
.include $ROOT/benches/plates.ctl
.control
alter @vsource[sin] = [ 0 7.071e-3 $&tone ]
echo "$&code $&tone" > code.txt
tran 0.5n 20.5u 0 0.5n
wrdata supply.txt -i(vsupply)
* the later release of the two banks' plates, the lower of their sbl
let release = (v(xdut.xbanka.sbl) + v(xdut.xbankb.sbl) - abs(v(xdut.xbanka.sbl) - v(xdut.xbankb.sbl))) / 2
wrdata nodes.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm) release v(outp) - v(outn)
wrdata plates_a.txt $plates_a
wrdata plates_b.txt $plates_b
.endc
.end
