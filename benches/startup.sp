lapis_bias start-up with a slow and a fast supply ramp

* OTA LOADS
* Each bias output feeds the ib pin of a whole lapis_ota, through a meter. Both CMFB phases are held
* on, which ties every OTA output to vcmo through two switches and cmc to vbn, so each OTA sits near
* its working point without a clock. Inputs and vcmo reach the OTAs through ideal buffers, so only the
* bias outputs see the OTAs, and the held output switches pour no common-mode current into vcmo.
.subckt ota_load vdd vss ib vcmi vcmo
xota vdd vss vcmi vcmi outp outn ib vcmo vdd vss vdd vss vss vss vss vss vss lapis_ota
.ends

* SLOW RAMP, 1 MS
vslow vda 0 pwl(0 0 1m {vdd})
xslow vda 0 iba1 iba2 iba3 iba4 vcmoa vcmia lapis_bias
ebufia bufia 0 vcmia 0 1
ebufoa bufoa 0 vcmoa 0 1
vma1 oa1 iba1 0
vma2 oa2 iba2 0
vma3 oa3 iba3 0
vma4 oa4 iba4 0
xloada1 vda 0 oa1 bufia bufoa ota_load
xloada2 vda 0 oa2 bufia bufoa ota_load
xloada3 vda 0 oa3 bufia bufoa ota_load
xloada4 vda 0 oa4 bufia bufoa ota_load

* FAST RAMP, 1 US
vfast vdb 0 pwl(0 0 1u {vdd})
xfast vdb 0 ibb1 ibb2 ibb3 ibb4 vcmob vcmib lapis_bias
ebufib bufib 0 vcmib 0 1
ebufob bufob 0 vcmob 0 1
vmb1 ob1 ibb1 0
vmb2 ob2 ibb2 0
vmb3 ob3 ibb3 0
vmb4 ob4 ibb4 0
xloadb1 vdb 0 ob1 bufib bufob ota_load
xloadb2 vdb 0 ob2 bufib bufob ota_load
xloadb3 vdb 0 ob3 bufib bufob ota_load
xloadb4 vdb 0 ob4 bufib bufob ota_load

* Both instances share one time step. At the default reltol the settled one drifts by
* about 2% while the other ramps, which is numerical, so the tolerance is tightened.
.option reltol=1e-4

.control
set num_threads=1
save time i(vma1) i(vma2) i(vma3) i(vma4) i(vmb1) i(vmb2) i(vmb3) i(vmb4) v(vda) v(vdb) v(vcmia) v(vcmib) v(vcmoa) v(vcmob)
tran 0.1u 1.3m 0 1u
let n = length(time)
let k = vector(n)
let last = n-1

* Last time each signal left its band around the final value: 1% for each of the four ib
* currents and 2 mV for vcmi and vcmo.
let oa = (abs(v(vcmia)-v(vcmia)[last]) gt 2e-3) or (abs(v(vcmoa)-v(vcmoa)[last]) gt 2e-3)
let ob = (abs(v(vcmib)-v(vcmib)[last]) gt 2e-3) or (abs(v(vcmob)-v(vcmob)[last]) gt 2e-3)
let iref = 1
foreach output 1 2 3 4
  let ia = i(vma$output)
  let ib = i(vmb$output)
  let iaf = ia[last]
  let ibf = ib[last]
  let oa = oa or (abs(ia-iaf) gt 0.01*abs(iaf))
  let ob = ob or (abs(ib-ibf) gt 0.01*abs(ibf))
  if iaf lt iref
    let iref = iaf
  end
  if ibf lt iref
    let iref = ibf
  end
end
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
let iref = 1e6*iref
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
