* napvhf enable: supply current with en low, then start-up, off plates and node common modes when en rises
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

vsupply vdd 0 {vdd}
ven den 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd})
vsource sourcep 0 dc 0 ac 0.5

* Gear integration: with trapezoidal steps the supply current rang from step to step by
* 5% at the cold crossing once the nodes had settled, which the settling test read as a
* current that never settles.
.option method=gear

.control
set num_threads=1
save outp outn xdut.ap xdut.an xdut.vcm vsupply#branch
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.control
echo "$&code" > code.txt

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

* The lines are released about 1 us after en at slow and settle within 0.2 us more, so
* 3 us after en leaves the last 1 us for the settled current; 2 ns steps resolve the
* 0.1 us dips of the nodes and plates.
tran 1n 5u 0 2n
wrdata supply.txt -i(vsupply)
wrdata nodes.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm)
wrdata plates_a.txt $plates_a
wrdata plates_b.txt $plates_b
destroy $curplot

* code 0 again: every bit off, the least node capacitance and the fastest keepers. en
* also falls at 4 us and rises again at 6 us, so power-down from a running filter and a
* second start after it are held to the same figures.
let bit = 0
while bit < 8
  alter vb$&bit dc = 0
  let bit = bit + 1
end
alter @ven[pwl] = [ 0 0 2e-6 0 2.001e-6 $&vdd 4e-6 $&vdd 4.001e-6 0 6e-6 0 6.001e-6 $&vdd ]
tran 1n 8u 0 2n
wrdata nodes_code0.txt (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm)
wrdata plates_a_code0.txt $plates_a
wrdata plates_b_code0.txt $plates_b
.endc
.end
