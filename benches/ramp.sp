* napvhf on a slow supply ramp: 100 us from 0 to vdd with en tied high, code nearest 100 MHz
.include $ROOT/spice/napvhf.spice
.include $ROOT/benches/surround.spice
.include $ROOT/benches/code_dc.spice
.csparam vdd = {vdd}

* the AC search runs at the dc value, the transient from the ramp
vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})
ven den vdd 0
vsource sourcep 0 dc 0 ac 0.5

.option method=gear

.control
set num_threads=1
save xdut.ap xdut.an outp outn xdut.vcm xdut.xbanka.sbl xdut.xbankb.sbl vdd
let target = 100e6
.endc
.include $ROOT/benches/find_code.ctl
.include $ROOT/benches/plates.ctl
.control
echo "$&code" > code.txt

* Every node starts at zero with the supply (uic), because at slow the operating point
* at zero supply fails in gmin and source stepping. There is no tone, which would hold
* the step to a fraction of a period for all 100 us, so start-up is read from the
* plates' release and the nodes' common modes.
tran 5n 104u 0 20n uic
let release = (v(xdut.xbanka.sbl) + v(xdut.xbankb.sbl) - abs(v(xdut.xbanka.sbl) - v(xdut.xbankb.sbl))) / 2
wrdata nodes.txt v(vdd) (v(xdut.ap) + v(xdut.an)) / 2 (v(outp) + v(outn)) / 2 v(xdut.vcm) release
wrdata plates_a.txt $plates_a
wrdata plates_b.txt $plates_b
.endc
.end
