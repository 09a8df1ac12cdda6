* napvhf enable: power-down, start-up to a settled output, and low pulses on en, at the code nearest 100 MHz and at code 0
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
save outp outn xdut.ap xdut.an xdut.vcm xdut.seatb vsupply#branch
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
echo "$&code $&code_f0" > code.txt

* f0 at code 0 for its own tone
let f0_zero = -1
let bit = 0
while bit < 8
  alter vb$&bit dc = 0
  let bit = bit + 1
end
ac dec 40 5e6 1.5e9
let gain_db = db(v(outp) - v(outn))
let slope = deriv(gain_db)
meas ac peak_zero when slope=0 fall=1
let f0_zero = peak_zero
destroy $curplot
if f0_zero <= 0
  echo "enable: no peak found at code 0"
  quit 2
end
echo "$&f0_zero" > code0.txt

* switch-side plates, bits 0 to 7 of lines p and n, one list a bank
set plates_a = (
+ v(xdut.xbanka.plate_p0) v(xdut.xbanka.plate_p1) v(xdut.xbanka.plate_p2) v(xdut.xbanka.plate_p3)
+ v(xdut.xbanka.plate_p4) v(xdut.xbanka.plate_p5) v(xdut.xbanka.plate_p6) v(xdut.xbanka.plate_p7)
+ v(xdut.xbanka.plate_n0) v(xdut.xbanka.plate_n1) v(xdut.xbanka.plate_n2) v(xdut.xbanka.plate_n3)
+ v(xdut.xbanka.plate_n4) v(xdut.xbanka.plate_n5) v(xdut.xbanka.plate_n6) v(xdut.xbanka.plate_n7)
+ )
set plates_b = (
+ v(xdut.xbankb.plate_p0) v(xdut.xbankb.plate_p1) v(xdut.xbankb.plate_p2) v(xdut.xbankb.plate_p3)
+ v(xdut.xbankb.plate_p4) v(xdut.xbankb.plate_p5) v(xdut.xbankb.plate_p6) v(xdut.xbankb.plate_p7)
+ v(xdut.xbankb.plate_n0) v(xdut.xbankb.plate_n1) v(xdut.xbankb.plate_n2) v(xdut.xbankb.plate_n3)
+ v(xdut.xbankb.plate_n4) v(xdut.xbankb.plate_n5) v(xdut.xbankb.plate_n6) v(xdut.xbankb.plate_n7)
+ )
save $plates_a $plates_b

* the bench's code with a tone at its f0; 0.4 ns steps give ten points a period at
* the top of the range
let bit = 0
while bit < 8
  let level = vdd * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vb$&bit dc = $&level
  let bit = bit + 1
end
alter @vsource[sin] = [ 0 7.071e-3 $&code_f0 ]
tran 0.4n 20.5u 0 0.4n
wrdata supply.txt -i(vsupply)
wrdata nodes.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm) v(xdut.seatb) v(outp) - v(outn)
wrdata plates_a.txt $plates_a
wrdata plates_b.txt $plates_b
destroy $curplot

* code 0: every bit off, the least node capacitance and the fastest keepers
let bit = 0
while bit < 8
  alter vb$&bit dc = 0
  let bit = bit + 1
end
alter @vsource[sin] = [ 0 7.071e-3 $&f0_zero ]
tran 0.4n 20.5u 0 0.4n
wrdata supply_code0.txt -i(vsupply)
wrdata nodes_code0.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm) v(xdut.seatb) v(outp) - v(outn)
wrdata plates_a_code0.txt $plates_a
wrdata plates_b_code0.txt $plates_b
.endc
.end
