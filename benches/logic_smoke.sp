lapis_logic smoke test with a scripted latch
.include ../cells/lapis_logic.spice

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 25u 5n 5n {25u-5n} 50u)
rclock clock_source clk 1k
cclock clk 0 50f
vreset reset 0 pwl(0 {vdd} 160u {vdd} 160.005u 0)

* Decisions 10110, 01111, 11111 and 00001 for ota1 to ota4, one for each trial, changed in the
* middle of its first cycle, give relative codes 6, 31, 15 and 17.
vq q 0 pwl(0 0 1050u 0 1050.01u {vdd} 1150u {vdd} 1150.01u 0 1250u 0 1250.01u {vdd}
+ 1450u {vdd} 1450.01u 0 1650u 0 1650.01u {vdd} 2550u {vdd} 2550.01u 0 2950u 0 2950.01u {vdd})

xlogic vdd 0 clk reset cal_done
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ sel1 sel0 cal calb osh1 osh1b osh2 osh2b osh3 osh3b osh4 osh4b strobe run q lapis_logic

.control
set num_threads=1
save vdd clk reset cal_done strobe run cal calb sel1 sel0 osh1 osh1b osh2 osh2b osh3 osh3b osh4 osh4b
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
tran 1u 3300u

* EDGES
let half = v(vdd)[0] / 2
let t_release = -1
let t_first = -1
let t_done = -1
let t_strobe = -1
let t_sample = -1
meas tran t_release when v(reset)=$&half fall=1
meas tran t_first when v(clk)=$&half rise=1 td=$&t_release
meas tran t_done when v(cal_done)=$&half rise=1
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran t_sample when v(clk)=$&half rise=1 td=$&t_strobe
if t_release < 0 or t_first < 0 or t_done < 0 or t_strobe < 0 or t_sample < 0
  echo "error: an edge was not found"
  quit 1
end

* FIGURES
let cal_cycles = floor((t_done - t_first) / 50u + 0.5) + 1
let strobe_lead_us = (t_sample - t_strobe) / 1u
let last = length(time) - 1
let trim1 = 16*(v(t4)[last] gt half) + 8*(v(t3)[last] gt half) + 4*(v(t2)[last] gt half) + 2*(v(t1)[last] gt half) + (v(t0)[last] gt half)
let trim2 = 16*(v(t9)[last] gt half) + 8*(v(t8)[last] gt half) + 4*(v(t7)[last] gt half) + 2*(v(t6)[last] gt half) + (v(t5)[last] gt half)
let trim3 = 16*(v(t14)[last] gt half) + 8*(v(t13)[last] gt half) + 4*(v(t12)[last] gt half) + 2*(v(t11)[last] gt half) + (v(t10)[last] gt half)
let trim4 = 16*(v(t19)[last] gt half) + 8*(v(t18)[last] gt half) + 4*(v(t17)[last] gt half) + 2*(v(t16)[last] gt half) + (v(t15)[last] gt half)

* LEVELS
* Nets at the wrong level with reset held (100 us) and at the end
let index = 0
while time[index] lt 100u
  let index = index + 1
end
let held = 0
let ran = 0
foreach net run calb osh1b osh2b osh3b osh4b
  let held = held + (v($net)[index] lt half)
end
foreach net cal strobe cal_done sel1 sel0 osh1 osh2 osh3 osh4 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
  let held = held + (v($net)[index] gt half)
end
foreach net run calb cal_done osh1b osh2b osh3b osh4b
  let ran = ran + (v($net)[last] lt half)
end
foreach net cal strobe osh1 osh2 osh3 osh4
  let ran = ran + (v($net)[last] gt half)
end

* Strobe pulses
let high = v(strobe) gt half
let strobes = mean(high[1,last] gt high[0,last-1]) * last

echo "cal_cycles = $&cal_cycles"
echo "strobes = $&strobes"
echo "strobe_lead_us = $&strobe_lead_us"
echo "trim1 = $&trim1"
echo "trim2 = $&trim2"
echo "trim3 = $&trim3"
echo "trim4 = $&trim4"
echo "wrong_held = $&held"
echo "wrong_after = $&ran"
.endc
.end
