lapis_ota in its integrator network, fed by lapis_bias

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
vib3 ib3 0 {vdd/2}
vib4 ib4 0 {vdd/2}

* STATIC PHASES AND MID-SCALE TRIM
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* INTEGRATOR NETWORK
xdut vddo 0 inp inn outp outn ib1 vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0 lapis_ota
xcip outp inn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xcin outn inp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xcsp inp vcmo sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcsn inn vcmo sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* A bench-only servo holds the differential output at vtarget through an inductor, so it acts
* at DC only. The inputs are capacitor-only nodes and reach their levels through 1 GOhm.
vtarget target 0 0
eservo sx 0 vol='10*(v(target)-v(outp)+v(outn))'
lservo sx sf 1e6
cservo sf 0 1
vac sd sf dc 0 ac 1
einp dp 0 vol='v(vcmi)+v(sd)/2'
einn dn 0 vol='v(vcmi)-v(sd)/2'
rinp dp inp 1e9
rinn dn inn 1e9

* The CMFB sense node sees only capacitors and switches, so its steady-state level (output
* common mode minus vcmo, plus the refresh reference) is applied through 1 GOhm.
ecmfb cq 0 vol='(v(outp)+v(outn))/2-v(vcmo)+v(xdut.vbn)'
rcmfb cq xdut.cmc 1e9

* OPEN-LOOP COPY WITH 12 PF PER SIDE
xugf vdd 0 inq inr outq outr ib2 vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0 lapis_ota
xclq outq 0 sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31
xclr outr 0 sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31
eservo2 sx2 0 vol='-10*(v(outq)-v(outr))'
lservo2 sx2 sf2 1e6
cservo2 sf2 0 1
vac2 sd2 sf2 dc 0 ac 1
einq inq 0 vol='v(vcmi)+v(sd2)/2'
einr inr 0 vol='v(vcmi)-v(sd2)/2'
ecmfb2 cq2 0 vol='(v(outq)+v(outr))/2-v(vcmo)+v(xugf.vbn)'
rcmfb2 cq2 xugf.cmc 1e9

.control
set num_threads=1
save all

* OPERATING POINT
op
let dinp = abs(v(inp)-v(vcmi))
let dinn = abs(v(inn)-v(vcmi))
let doutp = abs(v(outp)-v(vcmo))
let doutn = abs(v(outn)-v(vcmo))
let ok = (dinp lt 0.02) and (dinn lt 0.02) and (doutp lt 0.02) and (doutn lt 0.02)
let vcmi_v = v(vcmi)
let vcmo_v = v(vcmo)
let outcm_mv = 1e3*((v(outp)+v(outn))/2-v(vcmo))
let incm_mv = 1e3*((v(inp)+v(inn))/2-v(vcmi))
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "op_outcm_mv = $&outcm_mv"
echo "op_incm_mv = $&incm_mv"
echo "op_ok = $&ok"

* Saturation margin of every device that carries bias current. The DAC steering switches,
* the CMFB switches and the trim inverters work in triode or off and are left out.
foreach d xb0 xn0 xc0 xt xpa xpb xr0 xr1
  let m = 1e3*(abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "vdsat_margin_{$d}_mv = $&m"
end
foreach d xb1 xp2 x1 x2 xqa xqb
  let m = 1e3*(abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "vdsat_margin_{$d}_mv = $&m"
end
foreach d xn1 xn2 xc1 xp0 xsa xsb xka xkb xna xnb xr2 xd0 xd1 xd2 xd3 xd4
  let m = 1e3*(abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "vdsat_margin_{$d}_mv = $&m"
end
let tail = 1e3*(abs(@m.xdut.xt.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xt.msky130_fd_pr__pfet_01v8[vdsat]))
echo "tail_margin_mv = $&tail"

* GAIN OVER THE OUTPUT SWING
* The gain is read at 0.1 Hz, three decades below the open-loop pole.
if ok eq 1
  alter vac2 acmag=0
  set gleast = 1e12
  set cmworst = 0
  set held = 1
  foreach target -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
    alter vtarget dc=$target
    op
    let terr = abs(v(outp)-v(outn)-$target)
    if terr gt 1e-3
      set held = 0
    end
    let cmdev = 500*abs(v(outp)+v(outn)-2*v(vcmo))
    if cmdev gt $cmworst
      set cmworst = "$&cmdev"
    end
    ac lin 1 0.1 0.1
    let g = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
    if g lt $gleast
      set gleast = "$&g"
    end
    if $target eq 0
      let gmid = 20*log10(g)
      set gmidv = "$&gmid"
    end
    destroy all
  end
  echo "gain_sweep_held = $held"
  if $held eq 1
    let gdb = 20*log10($gleast)
    echo "ota_gain_min_db = $&gdb"
    echo "ota_gain_mid_db = $gmidv"
    echo "swing_outcm_max_mv = $cmworst"
  end

* UNITY-GAIN FREQUENCY WITH 12 PF PER SIDE
  alter vtarget dc=0
  alter vac acmag=0
  alter vac2 acmag=1
  ac dec 40 1k 100meg
  let a = db((v(outq)-v(outr))/(v(inq)-v(inr)))
  let ph = 180/pi*cph((v(outq)-v(outr))/(v(inq)-v(inr)))
  let ugf = -1
  let phu = 0
  meas ac ugf when a=0
  meas ac phu find ph at=ugf
  if ugf gt 0
    let ugf_mhz = ugf/1e6
    let pm = 180+phu
    let pm = pm-360*floor((pm+180)/360)
    echo "ota_ugf_mhz = $&ugf_mhz"
    echo "ota_open_pm_deg = $&pm"
  end
end

* SUPPLY CURRENT FROM A TRANSIENT
tran 0.1u 5u
meas tran iddo avg i(vddo) from=4u to=5u
let idd_ua = -1e6*iddo
echo "ota_idd_ua = $&idd_ua"
.endc
.end
