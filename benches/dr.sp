* dr.sp  Filter input at 1 % THD and dynamic range
* ----------------------------------------------------------------------

* ---- Supply, reference, input and load
Vdd    vdda 0     {vdd}
Iref   vdda ibias {ibias}
Vin    in 0       dc {vcm} ac 1 sin({vcm} 1m 20)
Cl     out 0      1p
XDUT   vdda 0 in out ibias  gmc_lpf4

.control
* ---- Output noise, on the grid and in the units of the noise bench
unset sqrnoise
noise v(out) vin dec 65 0.05 150
let noise_out_uvrms = 1e6 * noise2.onoise_total
print noise_out_uvrms
set noise_uv = $&noise_out_uvrms

op
let vcm_in = v(in)
set vcm_v = $&vcm_in

* ---- Search limits
* Peak amplitudes in volts. The upper limit takes IN 0.1 V below VSS,
* because some corners reach 1 % only near IN = VSS.
set a_lo = 0.05
set a_hi = 1.0
set bisections = 7
set step = 0
let last = $bisections + 1
set last = $&last

* ---- Bracket, then bisect in log amplitude
* Step 0 runs the lower limit and step 1 the upper one, and each later
* step halves the bracket. Each run's vectors live in its own plot, so
* the search state passes between runs as variables.
while $step le $last
  if $step eq 0
    set amp = $a_lo
  else
    if $step eq 1
      set amp = $a_hi
    else
      let mid = sqrt($a_lo * $a_hi)
      set amp = $&mid
    end
  end
  alter @vin[sin] = [ $vcm_v $amp 20 ]
  tran 50u 0.4 0 50u
  linearize v(out)

* 4 periods to settle, then 4 whole periods at 1000 points a period
  let w = (time ge 0.2 - 25u) * (time lt 0.4 - 25u)
  let n = mean(w)
  let h = vector(5)
  let k = 1
  while k le 5
    let re = mean(v(out) * cos(2 * pi * 20 * k * time) * w) / n
    let im = mean(v(out) * sin(2 * pi * 20 * k * time) * w) / n
    let h[k - 1] = 2 * sqrt(re * re + im * im)
    let k = k + 1
  end
  let thd = 100 * sqrt(h[1] * h[1] + h[2] * h[2] + h[3] * h[3] + h[4] * h[4]) / h[0]
  let amp_mv = 1000 * $amp / sqrt(2)
  echo "dr step $step: $&amp_mv mV rms, THD $&thd %"

  if $step eq 0
    if thd ge 1
      echo "Error: dr: THD is $&thd % at the lower limit, $&amp_mv mV rms; 1 % is not bracketed"
      quit 1
    end
  end
  if $step eq 1
    if thd lt 1
      echo "Error: dr: THD is $&thd % at the upper limit, $&amp_mv mV rms; 1 % is not bracketed"
      quit 1
    end
  end
  if thd lt 1
    set a_lo = $amp
    set t_lo = $&thd
  else
    set a_hi = $amp
    set t_hi = $&thd
  end
  destroy
  let next = $step + 1
  set step = $&next
end

* ---- Amplitude at 1 %, log-log inside the last bracket
let fraction = ln(1 / $t_lo) / ln($t_hi / $t_lo)
let a_pct = $a_lo * exp(fraction * ln($a_hi / $a_lo))
let amp_1pct_mvrms = 1000 * a_pct / sqrt(2)
let dr_db = 20 * log10(1e3 * amp_1pct_mvrms / $noise_uv)
print amp_1pct_mvrms dr_db
.endc
.end
