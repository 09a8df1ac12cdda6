* napvhf tuning: f0 over all 256 codes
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
set appendwrite
* At the default reltol a code's f0 moves by up to 0.01% with the path the operating
* point took, which shows in the largest step.
option reltol=1e-4
save outp outn
let code = 0
let bit = 0
let level = 0
while code < 256
  let bit = 0
  while bit < 8
    let level = vdd * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  * 50 points a decade fit f0 within 0.05% on a biquad of Q 4, and the sweep holds
  * both -3 dB edges over the range at every corner (26 to 263 MHz)
  ac dec 50 1e7 1.5e9
  wrdata ac_codes.txt v(outp) - v(outn)
  destroy $curplot
  let code = code + 1
end
.endc
.end
