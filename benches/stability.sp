Loop gain of the four OTAs in lapis_bq1 and lapis_bq2, differential and common mode

.include ../cells/lapis_bq2.spice

* The loop is broken at devices found by name, which the extracted netlist of the drawn
* first biquad does not keep. Its OTAs are therefore read in a copy of its schematic,
* which `make layout` writes under the name lapis_bq1_schematic.
.include ../build/layout/lapis_bq1_schematic.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias

* PHASES, SET BY THE CONTROL SECTION
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* CALIBRATION OFF, TRIMS AT MID-SCALE
vcal cal 0 0
vcalb calb 0 {vdd}
vosh osh 0 0
voshb oshb 0 {vdd}
vt t0 0 0

* FILTER
* The input source sits at vcmo behind 10 kOhm per side, the output drives the ADC's 2 pF.
vsrc src 0 {vdd/2}
rsp src fip 10k
rsn src fin 10k
xq1 vdd 0 fip fin mdp mdn a1p a1n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib1 ib2
+ t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 cal calb osh oshb osh oshb lapis_bq1_schematic
xq2 vdd 0 mdp mdn fop fon a2p a2n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib3 ib4
+ t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 cal calb osh oshb osh oshb lapis_bq2
xclp fop 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln fon 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* DC LEVELS OF THE CAPACITOR-ONLY NODES
* Each OTA's inputs reach vcmi through 1 GOhm. A bench-only servo, closed through an
* inductor so that it acts at DC only, moves the two levels apart until the differential
* output is zero. Each CMFB sense node gets its steady-state level (output common mode
* minus vcmo, plus the refresh reference) through 1 GOhm.
es1a x1a 0 vol='-10*(v(a1p)-v(a1n))'
ls1a x1a f1a 1e6
cs1a f1a 0 1
ep1a d1ap 0 vol='v(vcmi)+v(f1a)/2'
en1a d1an 0 vol='v(vcmi)-v(f1a)/2'
rp1a d1ap xq1.gap 1e9
rn1a d1an xq1.gan 1e9
ec1a q1a 0 vol='(v(a1p)+v(a1n))/2-v(vcmo)+v(xq1.xa.vbn)'
rc1a q1a xq1.xa.cmc 1e9

es1b x1b 0 vol='-10*(v(mdp)-v(mdn))'
ls1b x1b f1b 1e6
cs1b f1b 0 1
ep1b d1bp 0 vol='v(vcmi)+v(f1b)/2'
en1b d1bn 0 vol='v(vcmi)-v(f1b)/2'
rp1b d1bp xq1.gbp 1e9
rn1b d1bn xq1.gbn 1e9
ec1b q1b 0 vol='(v(mdp)+v(mdn))/2-v(vcmo)+v(xq1.xb.vbn)'
rc1b q1b xq1.xb.cmc 1e9

es2a x2a 0 vol='-10*(v(a2p)-v(a2n))'
ls2a x2a f2a 1e6
cs2a f2a 0 1
ep2a d2ap 0 vol='v(vcmi)+v(f2a)/2'
en2a d2an 0 vol='v(vcmi)-v(f2a)/2'
rp2a d2ap xq2.gap 1e9
rn2a d2an xq2.gan 1e9
ec2a q2a 0 vol='(v(a2p)+v(a2n))/2-v(vcmo)+v(xq2.xa.vbn)'
rc2a q2a xq2.xa.cmc 1e9

es2b x2b 0 vol='-10*(v(fop)-v(fon))'
ls2b x2b f2b 1e6
cs2b f2b 0 1
ep2b d2bp 0 vol='v(vcmi)+v(f2b)/2'
en2b d2bn 0 vol='v(vcmi)-v(f2b)/2'
rp2b d2bp xq2.gbp 1e9
rn2b d2bn xq2.gbn 1e9
ec2b q2b 0 vol='(v(fop)+v(fon))/2-v(vcmo)+v(xq2.xb.vbn)'
rc2b q2b xq2.xb.cmc 1e9

* LOOP BREAKING BY RETURN RATIO
* The differential loop is broken at the transconductance of the input pair and the common-
* mode loop at that of the CMFB sinks. A bench-only VCCS, fed by the AC part of the device's
* gate-source voltage (1 uF and 1 MOhm make the coupling), cancels the device's own gm, and a
* test current takes its place at the folding nodes. The loop gain is minus the current the
* cancelled gm would return, over the test current. The switched-capacitor CMFB is frozen in
* each phase, so its sense and refresh capacitors act as the capacitive divider of that
* phase, which is their equivalent at the operating point.
ek1a ks1ap 0 xq1.xa.ts xq1.gap 1
ek1an ks1an 0 xq1.xa.ts xq1.gan 1
ek1ac ks1ac 0 xq1.xa.cmc 0 1
ek1b ks1bp 0 xq1.xb.ts xq1.gbp 1
ek1bn ks1bn 0 xq1.xb.ts xq1.gbn 1
ek1bc ks1bc 0 xq1.xb.cmc 0 1
ek2a ks2ap 0 xq2.xa.ts xq2.gap 1
ek2an ks2an 0 xq2.xa.ts xq2.gan 1
ek2ac ks2ac 0 xq2.xa.cmc 0 1
ek2b ks2bp 0 xq2.xb.ts xq2.gbp 1
ek2bn ks2bn 0 xq2.xb.ts xq2.gbn 1
ek2bc ks2bc 0 xq2.xb.cmc 0 1
cg1ap ks1ap h1ap 1u
rg1ap h1ap 0 1meg
cg1an ks1an h1an 1u
rg1an h1an 0 1meg
cg1ac ks1ac h1ac 1u
rg1ac h1ac 0 1meg
cg1bp ks1bp h1bp 1u
rg1bp h1bp 0 1meg
cg1bn ks1bn h1bn 1u
rg1bn h1bn 0 1meg
cg1bc ks1bc h1bc 1u
rg1bc h1bc 0 1meg
cg2ap ks2ap h2ap 1u
rg2ap h2ap 0 1meg
cg2an ks2an h2an 1u
rg2an h2an 0 1meg
cg2ac ks2ac h2ac 1u
rg2ac h2ac 0 1meg
cg2bp ks2bp h2bp 1u
rg2bp h2bp 0 1meg
cg2bn ks2bn h2bn 1u
rg2bn h2bn 0 1meg
cg2bc ks2bc h2bc 1u
rg2bc h2bc 0 1meg

gkps1a xq1.xa.fa 0 h1ap 0 0
gkns1a xq1.xa.fb 0 h1an 0 0
gkcs1a 0 xq1.xa.fa h1ac 0 0
gkds1a 0 xq1.xa.fb h1ac 0 0
gkps1b xq1.xb.fa 0 h1bp 0 0
gkns1b xq1.xb.fb 0 h1bn 0 0
gkcs1b 0 xq1.xb.fa h1bc 0 0
gkds1b 0 xq1.xb.fb h1bc 0 0
gkps2a xq2.xa.fa 0 h2ap 0 0
gkns2a xq2.xa.fb 0 h2an 0 0
gkcs2a 0 xq2.xa.fa h2ac 0 0
gkds2a 0 xq2.xa.fb h2ac 0 0
gkps2b xq2.xb.fa 0 h2bp 0 0
gkns2b xq2.xb.fb 0 h2bn 0 0
gkcs2b 0 xq2.xb.fa h2bc 0 0
gkds2b 0 xq2.xb.fb h2bc 0 0

itps1a 0 xq1.xa.fa dc 0 ac 0 pwl(0 0 0.1u 0 0.1001u 0.1u)
itns1a 0 xq1.xa.fb dc 0 ac 0 pwl(0 0 0.1u 0 0.1001u -0.1u)
itps1b 0 xq1.xb.fa dc 0 ac 0
itns1b 0 xq1.xb.fb dc 0 ac 0
itps2a 0 xq2.xa.fa dc 0 ac 0
itns2a 0 xq2.xa.fb dc 0 ac 0
itps2b 0 xq2.xb.fa dc 0 ac 0
itns2b 0 xq2.xb.fb dc 0 ac 0

.control
set num_threads=1
op
let vddv = v(vdd)
set vddn = "$&vddv"
set pmleast = 1000
set cmleast = 1000
set opok = 1
set measok = 1

foreach phase 1 2
  if $phase eq 2
    alter vp1 dc=0
    alter vp1b dc=$vddn
    alter vp2 dc=$vddn
    alter vp2b dc=0
    alter vc1 dc=0
    alter vc1b dc=$vddn
    alter vc2 dc=$vddn
    alter vc2b dc=0
  end

* OPERATING POINT CHECK
  op
  let ein = abs(v(xq1.gap)-v(vcmi))
  let eout = abs(v(a1p)-v(vcmo))
  foreach n xq1.gan xq1.gbp xq1.gbn xq2.gap xq2.gan xq2.gbp xq2.gbn
    let e = abs(v({$n})-v(vcmi))
    if e gt ein
      let ein = e
    end
  end
  foreach n a1n mdp mdn a2p a2n fop fon
    let e = abs(v({$n})-v(vcmo))
    if e gt eout
      let eout = e
    end
  end
  let einmv = 1e3*ein
  let eoutmv = 1e3*eout
  echo "op_p{$phase}_input_mv = $&einmv"
  echo "op_p{$phase}_output_mv = $&eoutmv"
  if (ein gt 0.02) or (eout gt 0.02)
    set opok = 0
  end

* LOOP GAINS OF THE FOUR OTAS
  foreach k 1 2 3 4
    if $k eq 1
      set sfx = s1a
      set ota = xq1.xa
      set lbl = ota1
    end
    if $k eq 2
      set sfx = s1b
      set ota = xq1.xb
      set lbl = ota2
    end
    if $k eq 3
      set sfx = s2a
      set ota = xq2.xa
      set lbl = ota3
    end
    if $k eq 4
      set sfx = s2b
      set ota = xq2.xb
      set lbl = ota4
    end
    op
    let gm1 = @m.{$ota}.x1.msky130_fd_pr__pfet_01v8_lvt[gm]
    let gm2 = @m.{$ota}.x2.msky130_fd_pr__pfet_01v8_lvt[gm]
    let gmc = @m.{$ota}.xka.msky130_fd_pr__nfet_01v8[gm]
    let gmd = @m.{$ota}.xkb.msky130_fd_pr__nfet_01v8[gm]
    set gm1v = "$&gm1"
    set gm2v = "$&gm2"
    set gmcv = "$&gmc"
    set gmdv = "$&gmd"

* differential: test current into fa, its negative into fb
    alter gkp{$sfx} gain=$gm1v
    alter gkn{$sfx} gain=$gm2v
    alter itp{$sfx} acmag=1
    alter itn{$sfx} acmag=-1
    ac dec 20 1k 500meg
    let lg = -(($gm1v)*v(k{$sfx}p)-($gm2v)*v(k{$sfx}n))/2
    let lgdb = db(lg)
    let lgph = 180/pi*cph(lg)
    let fu = -1
    let phu = 0
    meas ac fu when lgdb=0 fall=1
    meas ac phu find lgph at=fu
    if fu lt 0
      set measok = 0
    end
    let pm = 180+phu
    let pm = pm-360*floor((pm+180)/360)
    let fumhz = fu/1e6
    echo "pm_p{$phase}_{$lbl}_deg = $&pm"
    echo "ugf_p{$phase}_{$lbl}_mhz = $&fumhz"
    if ($phase eq 1) and ($k eq 1)
      set refpm = "$&pm"
      set refugf = "$&fumhz"
    end
    if pm lt $pmleast
      set pmleast = "$&pm"
    end
    alter gkp{$sfx} gain=0
    alter gkn{$sfx} gain=0

* common mode: test current drawn from both folding nodes
    alter gkc{$sfx} gain=$gmcv
    alter gkd{$sfx} gain=$gmdv
    alter itp{$sfx} acmag=-1
    alter itn{$sfx} acmag=-1
    ac dec 20 1k 500meg
    let lg = -(($gmcv)+($gmdv))*v(k{$sfx}c)/2
    let lgdb = db(lg)
    let lgph = 180/pi*cph(lg)
    let fu = -1
    let phu = 0
    meas ac fu when lgdb=0 fall=1
    meas ac phu find lgph at=fu
    if fu lt 0
      set measok = 0
    end
    let pm = 180+phu
    let pm = pm-360*floor((pm+180)/360)
    let fumhz = fu/1e6
    echo "cm_pm_p{$phase}_{$lbl}_deg = $&pm"
    echo "cm_ugf_p{$phase}_{$lbl}_mhz = $&fumhz"
    if pm lt $cmleast
      set cmleast = "$&pm"
    end
    alter gkc{$sfx} gain=0
    alter gkd{$sfx} gain=0
    alter itp{$sfx} acmag=0
    alter itn{$sfx} acmag=0
    destroy all
  end
end

echo "op_ok = $opok"
echo "loop_meas_ok = $measok"
if ($opok eq 1) and ($measok eq 1)
  echo "pm_deg = $pmleast"
  echo "cm_pm_deg = $cmleast"
end

* STEP CROSS-CHECK, FIRST OTA OF LAPIS_BQ1 IN PHASE 1
* A 0.1 uA differential current step at its folding nodes acts like an input offset step,
* so its output follows the closed loop T/(1+T) with no feedthrough. The ratio of the 90%
* and 50% times, read against a two-pole loop, gives the phase margin. The polynomial fits
* that relation within 0.1 degree for ratios from 1.52 to 3.1 (33 to 86 degrees); above 3.1
* the response is first order and only the bound is printed.
alter vp1 dc=$vddn
alter vp1b dc=0
alter vp2 dc=0
alter vp2b dc=$vddn
alter vc1 dc=$vddn
alter vc1b dc=0
alter vc2 dc=0
alter vc2b dc=$vddn
alter ek1a gain=0
alter ek1an gain=0
alter ek1ac gain=0
alter ek1b gain=0
alter ek1bn gain=0
alter ek1bc gain=0
alter ek2a gain=0
alter ek2an gain=0
alter ek2ac gain=0
alter ek2b gain=0
alter ek2bn gain=0
alter ek2bc gain=0
tran 0.1n 0.6u 0 0.2n

* The step starts from the transient's own operating point, which ngspice may reach
* only through its transient fallback. Its figures stand only if every OTA sits
* within 20 mV of vcmi and vcmo there, as in the loop-gain runs.
let sein = abs(v(xq1.gap)[0]-v(vcmi)[0])
let seout = abs(v(a1p)[0]-v(vcmo)[0])
foreach n xq1.gan xq1.gbp xq1.gbn xq2.gap xq2.gan xq2.gbp xq2.gbn
  let e = abs(v({$n})[0]-v(vcmi)[0])
  if e gt sein
    let sein = e
  end
end
foreach n a1n mdp mdn a2p a2n fop fon
  let e = abs(v({$n})[0]-v(vcmo)[0])
  if e gt seout
    let seout = e
  end
end
let seinmv = 1e3*sein
let seoutmv = 1e3*seout
echo "op_step_input_mv = $&seinmv"
echo "op_step_output_mv = $&seoutmv"
set stepok = 1
if (sein gt 0.02) or (seout gt 0.02)
  set stepok = 0
end
echo "step_op_ok = $stepok"

let vo = v(a1p)-v(a1n)
meas tran vzero find vo at=0.09u
meas tran vfin find vo at=0.59u
let dv = vfin-vzero
let l50 = vzero+0.5*dv
let l90 = vzero+0.9*dv
let t50 = -1
let t90 = -1
let tpk = 0
if dv gt 0
  meas tran t50 when vo=l50 rise=1 td=0.1u
  meas tran t90 when vo=l90 rise=1 td=0.1u
  meas tran vpk max vo from=0.1u to=0.6u
else
  meas tran t50 when vo=l50 fall=1 td=0.1u
  meas tran t90 when vo=l90 fall=1 td=0.1u
  meas tran vpk min vo from=0.1u to=0.6u
end
let over = 100*(vpk-vfin)/dv
echo "step_overshoot_pct = $&over"
if (t50 gt 0.1u) and (t90 gt 0.1u) and ($stepok eq 1)
  let ratio = (t90-0.1u)/(t50-0.1u)
  let fstep = 1e-6*ln(5)/(2*pi*(t90-t50))
  echo "step_ratio_90_50 = $&ratio"
  echo "ugf_step_mhz = $&fstep"
  echo "ugf_ac_mhz = $refugf"
  echo "pm_ac_deg = $refpm"
  if ratio le 3.1
    let u = ratio-2.3
    let pmstep = 76.1269+u*(14.91194+u*(-10.30006+u*(13.19044+u*(0.19917+u*(8.92254+u*(-44.01536+u*32.3489))))))
    echo "pm_step_deg = $&pmstep"
  else
    echo "pm_step_min_deg = 86"
  end
end
.endc
.end
