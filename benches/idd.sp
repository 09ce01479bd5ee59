LAPIS supply current after calibration
.include ../cells/lapis_logic.spice
.include ../cells/lapis_bq1.spice
.include ../cells/lapis_bq2.spice
.include ../cells/lapis_top.spice

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10u 5n 5n 24.995u 50u)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 {vdd} 120u {vdd} 120.005u 0)
rreset reset_source reset 1k

* INPUT THROUGH 10 KOHM A SIDE, MID-SCALE
vinp source_p 0 0.9
vinn source_n 0 0.9
rinp source_p inp 10k
rinn source_n inn 10k

* ADC LOAD
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 inp inn outp outn clk reset cal_done lapis_top

* Solver settings as in the whole-circuit benches of scripts/bench.tcl.
.option klu reltol=1e-3 trtol=20 chgtol=1e-13 method=trap

* Calibration ends near 3.2 ms, so 20 periods from 3.5 ms are filtering.
.control
set num_threads=1
save vsupply#branch cal_done
tran 100n 4.51m 0 5u
meas tran done find v(cal_done) at=3.5m
meas tran isupply avg i(vsupply) from=3.51m to=4.51m
let idd_ua = -isupply * 1e6
if done < 0.8
  echo "Error: cal_done is low in the window, so the filter was not running"
else
  print idd_ua
end
.endc
.end
