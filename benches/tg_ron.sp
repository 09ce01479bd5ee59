lapis_tg on-resistance against level

* SUPPLIES AND GATE DRIVE
vsup vdd 0 {vdd}
vgnd vss 0 0
vgate g 0 {vdd}
vgateb gb 0 0

* SWITCH UNDER TEST
* The 1 mV source reads the current through the closed switch.
vin a 0 0.8
vdelta a b 1m
xdut a b g gb vdd vss lapis_tg

* OUTPUT SHORT ON A RAILED PAIR
* 10 pF per side starts at the rails, so the short must settle it alone.
xshort ra rb g gb vdd vss lapis_tg
cra ra 0 10p
crb rb 0 10p
.ic v(ra)={vdd} v(rb)=0

.control
set num_threads=1
dc vin 0.3 1.3 0.1
let ron_kohm = 1e-3 / abs(i(vdelta)) / 1e3
let ron_max = vecmax(ron_kohm)
let ron_mid = ron_kohm[6]
echo "ron_max_kohm = $&ron_max"
echo "ron_at_0p9_kohm = $&ron_mid"
let r300 = ron_kohm[0]
echo "ron_300mv_kohm = $&r300"
let r400 = ron_kohm[1]
echo "ron_400mv_kohm = $&r400"
let r500 = ron_kohm[2]
echo "ron_500mv_kohm = $&r500"
let r600 = ron_kohm[3]
echo "ron_600mv_kohm = $&r600"
let r700 = ron_kohm[4]
echo "ron_700mv_kohm = $&r700"
let r800 = ron_kohm[5]
echo "ron_800mv_kohm = $&r800"
let r900 = ron_kohm[6]
echo "ron_900mv_kohm = $&r900"
let r1000 = ron_kohm[7]
echo "ron_1000mv_kohm = $&r1000"
let r1100 = ron_kohm[8]
echo "ron_1100mv_kohm = $&r1100"
let r1200 = ron_kohm[9]
echo "ron_1200mv_kohm = $&r1200"
let r1300 = ron_kohm[10]
echo "ron_1300mv_kohm = $&r1300"
let rc_us = (ron_max + 10) * 1e3 * 1e-12 * 1e6
echo "ron_c_1pf_us = $&rc_us"

tran 10n 5u uic
let vshort = v(ra) - v(rb)
meas tran short_settle_s when vshort=1m fall=1
let settle = short_settle_s * 1e6
echo "short_settle_us = $&settle"
.endc
.end
