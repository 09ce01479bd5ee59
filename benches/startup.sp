lapis_bias start-up with a slow and a fast supply ramp

* SLOW RAMP, 1 MS
vslow vda 0 pwl(0 0 1m {vdd})
xslow vda 0 iba iba iba iba vcmoa vcmia lapis_bias
eloada loada 0 vda 0 0.5
vmeta loada iba 0

* FAST RAMP, 1 US
vfast vdb 0 pwl(0 0 1u {vdd})
xfast vdb 0 ibb ibb ibb ibb vcmob vcmib lapis_bias
eloadb loadb 0 vdb 0 0.5
vmetb loadb ibb 0

* Both instances share one time step. At the default reltol the settled one drifts by
* about 2% while the other ramps, which is numerical, so the tolerance is tightened.
.option reltol=1e-4

.control
set num_threads=1
save time i(vmeta) i(vmetb) v(vda) v(vdb) v(vcmia) v(vcmib) v(vcmoa) v(vcmob)
tran 0.1u 1.3m 0 1u
let n = length(time)
let k = vector(n)
let last = n-1

* Last time each signal left its band around the final value: 1% for the four ib
* currents (which share one meter) and 2 mV for vcmi and vcmo.
let ia = i(vmeta)/4
let ib = i(vmetb)/4
let iaf = ia[last]
let ibf = ib[last]
let oa = (abs(ia-iaf) gt 0.01*abs(iaf)) or (abs(v(vcmia)-v(vcmia)[last]) gt 2e-3) or (abs(v(vcmoa)-v(vcmoa)[last]) gt 2e-3)
let ob = (abs(ib-ibf) gt 0.01*abs(ibf)) or (abs(v(vcmib)-v(vcmib)[last]) gt 2e-3) or (abs(v(vcmob)-v(vcmob)[last]) gt 2e-3)
let ka = vecmax(oa*k)
let kb = vecmax(ob*k)
let ta = time[ka]-1m
let tb = time[kb]-1u
if ta lt 0
  let ta = 0
end
if tb lt 0
  let tb = 0
end
let settle = 1e6*ta
if tb gt ta
  let settle = 1e6*tb
end
let iref = 1e6*iaf
if ibf lt iaf
  let iref = 1e6*ibf
end
let sa = 1e6*ta
let sb = 1e6*tb
let supa = v(vda)[last]
echo "settle_slow_us = $&sa"
echo "settle_fast_us = $&sb"
echo "supply_end_v = $&supa"
echo "settle_us = $&settle"
echo "iref_ua = $&iref"
.endc
.end
