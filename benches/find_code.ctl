* Code nearest the frequency in vector target (Hz), by bisection on AC runs.
* f0 falls as the code rises. Leaves the code applied, in vector code, with its f0 in code_f0.
.control
* Every vector is made here, before any analysis, so it lives in the const plot and
* survives the destroy of each AC plot below.
let code_low = 0
let code_high = 255
let f0_low = -1
let f0_high = -1
let code = 0
let code_f0 = -1
let probe = 0
let probe_f0 = -1
let bit = 0
let level = 0
let runs = 0

while runs < 12
  if code_high - code_low <= 1
    if f0_low > 0
      if f0_high > 0
        break
      end
    end
  end

  * next code to probe: the middle, or an end still unmeasured
  let probe = floor((code_low + code_high) / 2)
  if code_high - code_low <= 1
    let probe = code_high
    if f0_low < 0
      let probe = code_low
    end
  end

  let bit = 0
  while bit < 8
    let level = vdd * (floor(probe / 2^bit) - 2 * floor(probe / 2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  ac dec 40 5e6 1.5e9
  let gain_db = db(v(outp) - v(outn))
  let slope = deriv(gain_db)
  * a failed meas keeps the old value, so -1 marks a miss
  let peak = -1
  meas ac peak when slope=0 fall=1
  let probe_f0 = peak
  destroy $curplot
  if probe_f0 <= 0
    echo "find_code: no peak found at code $&probe"
    quit 2
  end

  if code_high - code_low <= 1
    if probe eq code_low
      let f0_low = probe_f0
    else
      let f0_high = probe_f0
    end
  else
    if probe_f0 >= target
      let code_low = probe
      let f0_low = probe_f0
    else
      let code_high = probe
      let f0_high = probe_f0
    end
  end
  let runs = runs + 1
end
if runs >= 12
  echo "find_code: no code found in 12 AC runs"
  quit 2
end

* nearer of the two, clipped to the ends of the range
let code = code_low
let code_f0 = f0_low
if abs(f0_high - target) < abs(f0_low - target)
  let code = code_high
  let code_f0 = f0_high
end
let bit = 0
while bit < 8
  let level = vdd * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  alter vb$&bit dc = $&level
  let bit = bit + 1
end
echo "find_code: target $&target Hz, code $&code, f0 $&code_f0 Hz"
.endc
