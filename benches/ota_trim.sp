lapis_ota offset against trim code, fed by lapis_bias

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
vib2 ib2 0 {vdd/2}
vib3 ib3 0 {vdd/2}
vib4 ib4 0 {vdd/2}

* STATIC PHASES
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* TRIM CODE
* The physical code P is swept from 0 to 31 and stored as t = P xor 10000.
vcode code 0 0
bt4 t4 0 v={vdd}*(1-floor(v(code)/16+1e-3))
bt3 t3 0 v={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bt2 t2 0 v={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bt1 t1 0 v={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bt0 t0 0 v={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))

* OTA WITH ITS INPUTS SERVOED
* The bench-only servo drives the differential input until the differential output is zero,
* so the input difference it settles at is the input-referred offset with opposite sign.
xdut vdd 0 inp inn outp outn ib1 vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0 lapis_ota
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31
eservo sd 0 vol='-1e3*(v(outp)-v(outn))'
einp inp 0 vol='v(vcmi)+v(sd)/2'
einn inn 0 vol='v(vcmi)-v(sd)/2'
ecmfb cq 0 vol='(v(outp)+v(outn))/2-v(vcmo)+v(xdut.vbn)'
rcmfb cq xdut.cmc 1e9

.control
set num_threads=1
dc vcode 0 31 1
let vos = -1e3*(v(inp)-v(inn))
let outd = 1e3*abs(v(outp)-v(outn))
let step = vos[0,30]-vos[1,31]
let mid = vos[16]
let rpos = vos[0]-vos[16]
let rneg = vos[31]-vos[16]
let smax = vecmax(step)
let smin = vecmin(step)
let resid = vecmax(outd)
echo "trim_offset_mid_mv = $&mid"
echo "trim_range_pos_mv = $&rpos"
echo "trim_range_neg_mv = $&rneg"
echo "trim_step_max_mv = $&smax"
echo "trim_step_min_mv = $&smin"
echo "trim_servo_out_mv = $&resid"
.endc
.end
