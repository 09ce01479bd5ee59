lapis_clkgen phases at switch loads

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK AND RUN
* run moves 2 ns after the rising clk edges at 105 us and 205 us, as from the sequencer flip-flop.
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 24.995u 50u)
rclk clk_src clk 1k
vrun run 0 pwl(0 {vdd} 105.002u {vdd} 105.007u 0 205.002u 0 205.007u {vdd})

* DEVICE UNDER TEST
xdut vdd vss clk run c1 c1b c2 c2b p1 p1b p2 p2b lapis_clkgen

* SWITCH LOADS
* Each phase line carries the switches that lapis_top hangs on it. A switch's channel sits at the
* level of the nets it joins, vcmo or vcmi from a lapis_bias, and vbn for the CMFB's NMOS switches.
* The bias has a supply of its own, so idd_ua stays the clock generator's current.
vbias vdda 0 {vdd}
xbias vdda vss ib ib ib ib vcmo vcmi lapis_bias
xbd ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the four OTAs' xb0
xbm vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the OTA's xn0
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the OTA's xn2

* one biquad's switches on one phase, eight at vcmo and four at vcmi
.subckt biquad_phase g gb vcmo vcmi vdd vss
xs1 vcmo vcmo g gb vdd vss lapis_tg
xs2 vcmo vcmo g gb vdd vss lapis_tg
xs3 vcmo vcmo g gb vdd vss lapis_tg
xs4 vcmo vcmo g gb vdd vss lapis_tg
xs5 vcmo vcmo g gb vdd vss lapis_tg
xs6 vcmo vcmo g gb vdd vss lapis_tg
xs7 vcmo vcmo g gb vdd vss lapis_tg
xs8 vcmo vcmo g gb vdd vss lapis_tg
xs9 vcmi vcmi g gb vdd vss lapis_tg
xs10 vcmi vcmi g gb vdd vss lapis_tg
xs11 vcmi vcmi g gb vdd vss lapis_tg
xs12 vcmi vcmi g gb vdd vss lapis_tg
.ends

* one OTA's CMFB switches on one phase, two gates at vcmo and two NMOS switches at vbn
.subckt cmfb_phase g gb vcmo vbn vdd vss
xw1 vcmo vcmo g gb vdd vss lapis_tg
xw2 vcmo vcmo g gb vdd vss lapis_tg
xw3 vbn g vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4 vbn g vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

xphase1a p1 p1b vcmo vcmi vdd vss biquad_phase
xphase1b p1 p1b vcmo vcmi vdd vss biquad_phase
xphase2a p2 p2b vcmo vcmi vdd vss biquad_phase
xphase2b p2 p2b vcmo vcmi vdd vss biquad_phase
xcmfb1a c1 c1b vcmo vbn vdd vss cmfb_phase
xcmfb1b c1 c1b vcmo vbn vdd vss cmfb_phase
xcmfb1c c1 c1b vcmo vbn vdd vss cmfb_phase
xcmfb1d c1 c1b vcmo vbn vdd vss cmfb_phase
xcmfb2a c2 c2b vcmo vbn vdd vss cmfb_phase
xcmfb2b c2 c2b vcmo vbn vdd vss cmfb_phase
xcmfb2c c2 c2b vcmo vbn vdd vss cmfb_phase
xcmfb2d c2 c2b vcmo vbn vdd vss cmfb_phase

* WIRES
* as estimated in lapis_top
cwp1 p1 0 100f
cwp1b p1b 0 100f
cwp2 p2 0 100f
cwp2b p2b 0 100f
cwc1 c1 0 40f
cwc1b c1b 0 40f
cwc2 c2 0 40f
cwc2b c2b 0 40f

* SOLVER
* Trapezoidal steps of several ns along the gap ramp jump across the driver edges and ring by 0.1 V, so gear and a tight trtol are used.
.option method=gear trtol=1

.save v(p1) v(p1b) v(p2) v(p2b) v(c1) v(c1b) v(c2) v(c2b) v(vdd) i(vsup)

.control
set num_threads=1
tran 1n 310u 0 0.5u
rusage trantime

let supply = v(vdd)[0]
let low = 0.1 * supply
let high = 0.9 * supply
let failed = 0

* GAPS AND EDGES
* Each transition is searched from 0.1 us before its clk edge, two with run high in each direction.
let gap = 1
let tg_gap = 1
let c_gap = 1
let c_tg_gap = 1
let edge = 0
foreach clock_edge 80e-6 105e-6 255e-6 280e-6
  let start = $clock_edge - 0.1e-6
  let phase = $clock_edge - 50e-6 * floor($clock_edge / 50e-6)
  if phase > 20e-6
    set off = 1
    set on = 2
  else
    set off = 2
    set on = 1
  end
  foreach kind 1 2
    if $kind = 1
      set k = p
    else
      set k = c
    end

    * each figure as one trig-targ pair, so the difference keeps full precision
    let gap_nn = -1
    let gap_pp = -1
    let gap_np = -1
    let gap_pn = -1
    let edge_off_n = -1
    let edge_off_p = -1
    let edge_on_n = -1
    let edge_on_p = -1
    meas tran gap_nn trig v({$k}{$off}) val=$&low fall=1 td=$&start targ v({$k}{$on}) val=$&low rise=1 td=$&start
    meas tran gap_pp trig v({$k}{$off}b) val=$&high rise=1 td=$&start targ v({$k}{$on}b) val=$&high fall=1 td=$&start
    meas tran gap_np trig v({$k}{$off}b) val=$&high rise=1 td=$&start targ v({$k}{$on}) val=$&low rise=1 td=$&start
    meas tran gap_pn trig v({$k}{$off}) val=$&low fall=1 td=$&start targ v({$k}{$on}b) val=$&high fall=1 td=$&start
    meas tran edge_off_n trig v({$k}{$off}) val=$&high fall=1 td=$&start targ v({$k}{$off}) val=$&low fall=1 td=$&start
    meas tran edge_off_p trig v({$k}{$off}b) val=$&low rise=1 td=$&start targ v({$k}{$off}b) val=$&high rise=1 td=$&start
    meas tran edge_on_n trig v({$k}{$on}) val=$&low rise=1 td=$&start targ v({$k}{$on}) val=$&high rise=1 td=$&start
    meas tran edge_on_p trig v({$k}{$on}b) val=$&high fall=1 td=$&start targ v({$k}{$on}b) val=$&low fall=1 td=$&start
    if (gap_nn < -0.5) | (gap_pp < -0.5) | (gap_np < -0.5) | (gap_pn < -0.5)
      let failed = failed + 1
    end
    if (edge_off_n < -0.5) | (edge_off_p < -0.5) | (edge_on_n < -0.5) | (edge_on_p < -0.5)
      let failed = failed + 1
    end

    * the pair gaps, then the later turn-off to the earlier turn-on
    let pair_gap = gap_nn
    if gap_pp < pair_gap
      let pair_gap = gap_pp
    end
    let gate_gap = pair_gap
    if gap_np < gate_gap
      let gate_gap = gap_np
    end
    if gap_pn < gate_gap
      let gate_gap = gap_pn
    end
    if $kind = 1
      if pair_gap < gap
        let gap = pair_gap
      end
      if gate_gap < tg_gap
        let tg_gap = gate_gap
      end
    else
      if pair_gap < c_gap
        let c_gap = pair_gap
      end
      if gate_gap < c_tg_gap
        let c_tg_gap = gate_gap
      end
    end

    foreach width edge_off_n edge_off_p edge_on_n edge_on_p
      if $width > edge
        let edge = $width
      end
    end
  end
end

* RUNT PULSES
* A switch phase must match its free phase over the whole half cycle or stay low throughout.
let runt = 0
let p1_pulses = 0
let p2_pulses = 0
let cycle = 1
repeat 5
  foreach n 1 2
    let start = 5e-6 + 50e-6 * cycle + 25e-6 * ($n - 1) - 2e-6
    let stop = start + 29e-6
    let area_p = -1
    let area_c = -1
    let peak = -1
    meas tran area_p integ v(p$n) from=$&start to=$&stop
    meas tran area_c integ v(c$n) from=$&start to=$&stop
    meas tran peak max v(p$n) from=$&start to=$&stop
    if (area_p < -0.5) | (area_c <= 0) | (peak < -0.5)
      let failed = failed + 1
    end
    let ratio = area_p / area_c
    if (peak > high) & (ratio > 0.98) & (ratio < 1.02)
      let p{$n}_pulses = p{$n}_pulses + 1
    else
      if peak > low
        let runt = runt + 1
      end
    end
  end
  let cycle = cycle + 1
end

* SUPPLY
let idd_avg = 0
meas tran idd_avg avg i(vsup) from=55e-6 to=105e-6
let idd = -idd_avg * 1e6

let gap_ns = gap * 1e9
let tg_gap_ns = tg_gap * 1e9
let c_gap_ns = c_gap * 1e9
let c_tg_gap_ns = c_tg_gap * 1e9
let edge_ns = edge * 1e9
echo "measure_failures = $&failed"
if failed = 0
  echo "gap_ns = $&gap_ns"
  echo "tg_gap_ns = $&tg_gap_ns"
  echo "c_gap_ns = $&c_gap_ns"
  echo "c_tg_gap_ns = $&c_tg_gap_ns"
  echo "edge_ns = $&edge_ns"
  echo "runt = $&runt"
  echo "p1_pulses = $&p1_pulses"
  echo "p2_pulses = $&p2_pulses"
  echo "idd_ua = $&idd"
end
.endc
.end
