* Group capacitance of the MIM arrays to VSS at 1 kHz
* Every top-plate pin of both arrays is driven by 1 V ac at once, so the
* current of each source is j 2 pi f times its group's capacitance to
* VSS alone. Capacitances are printed in pF, and the spread of each
* array's groups from their mean in percent.

* ---- Filter array: four groups
Vf1   f1 0  dc 0 ac 1
Vf2   f2 0  dc 0 ac 1
Vf3   f3 0  dc 0 ac 1
Vf4   f4 0  dc 0 ac 1
XF    f1 f2 f3 f4 0  caparray_filter

* ---- Small array: two groups
Vs1   s1 0  dc 0 ac 1
Vs2   s2 0  dc 0 ac 1
XS    s1 s2 0  caparray_small

.control
ac lin 1 1k 1k
let scale = 1e12 / (2 * pi * 1k)
let c_f1 = abs(imag(i(Vf1))) * scale
let c_f2 = abs(imag(i(Vf2))) * scale
let c_f3 = abs(imag(i(Vf3))) * scale
let c_f4 = abs(imag(i(Vf4))) * scale
let c_s1 = abs(imag(i(Vs1))) * scale
let c_s2 = abs(imag(i(Vs2))) * scale
let mean_f = (c_f1 + c_f2 + c_f3 + c_f4) / 4
let mean_s = (c_s1 + c_s2) / 2
let spread = 0
foreach c c_f1 c_f2 c_f3 c_f4
  let d = 100 * abs($c / mean_f - 1)
  if d > spread
    let spread = d
  end
end
foreach c c_s1 c_s2
  let d = 100 * abs($c / mean_s - 1)
  if d > spread
    let spread = d
  end
end
print c_f1 c_f2 c_f3 c_f4 c_s1 c_s2 spread
.endc
.end
