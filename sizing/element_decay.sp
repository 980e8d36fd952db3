* Decay of a known capacitor on B through the element pair, from a 1 mV kick
* run.sp holds the models, .temp, gmin and the pair as in element.sp, and
* the parameters chold, vkick, tkick, tstep, tstop, t1 and t2. B rests
* at A in the operating point; the kick couples vkick onto it through
* chold, which then discharges through the pair alone.
.include "run.sp"

.option reltol=1e-5 vntol=1e-12 abstol=1e-22

* ---- Bias, as in element.sp
Vsub   vss 0    {-vwell}
Vend   a 0      0
Vwell  well 0   0

* ---- Kick and capacitor
Vkick  k 0      pwl(0 0 {tkick} {vkick})
Chold  b k      {chold}

* ---- Element pair
X1     a b well vss  element

.tran {tstep} {tstop} 0 {tstep}
.meas tran v_first  find v(b) at={t1}
.meas tran v_second find v(b) at={t2}
.end
