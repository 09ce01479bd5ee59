lapis_cmp offset, delay and resolution

.param vdiff=0 vfirst=0

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* INPUTS AND STROBE
* Each run makes two decisions, vfirst at 50 ns and vdiff at 150 ns, so the second one must overturn the first.
* The idle current is read long after the last reset, because the operating point can leave the output latch metastable.
vinp inp 0 pwl(0 {vdd/2 + vfirst/2} 100n {vdd/2 + vfirst/2} 101n {vdd/2 + vdiff/2})
vinn inn 0 pwl(0 {vdd/2 - vfirst/2} 100n {vdd/2 - vfirst/2} 101n {vdd/2 - vdiff/2})
vclk clk 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 200n {vdd} 201n 0)

* DEVICE UNDER TEST
xdut vdd vss inp inn clk q lapis_cmp
cq q 0 20f

.save v(q) v(clk) v(vdd) i(vsup)

.control
set num_threads=1

* OFFSET BY BISECTION
* Every tran opens a new plot, so the search state is kept in shell variables.
set low = -30e-3
set high = 30e-3
repeat 16
  let middle = (($low) + ($high)) / 2
  let opposite = -middle
  set middle = "$&middle"
  set opposite = "$&opposite"
  alterparam vdiff = $middle
  alterparam vfirst = $opposite
  reset
  tran 0.1n 200n
  let decision = v(q)[length(v(q)) - 1]
  if decision > v(vdd)[0] / 2
    set high = $middle
  else
    set low = $middle
  end
end
let offset = (($low) + ($high)) / 2
set offset = "$&offset"

* ONE MILLIVOLT EACH WAY OF THE OFFSET
set decides = 1
set delay = 0
foreach sign 1 -1
  let level = ($offset) + ($sign) * 1e-3
  let before = ($offset) - ($sign) * 20e-3
  set level = "$&level"
  set before = "$&before"
  alterparam vdiff = $level
  alterparam vfirst = $before
  reset
  tran 0.1n 2u
  let half = v(vdd)[0] / 2
  let final = -1
  meas tran final find v(q) at=199n
  let t_clk = -1
  let t_q = -1
  meas tran t_clk when v(clk)=$&half rise=2
  meas tran t_q when v(q)=$&half cross=last
  if (t_clk < 0) | (t_q < t_clk)
    set decides = 0
  end
  if (($sign) > 0) & (final < v(vdd)[0] * 0.9)
    set decides = 0
  end
  if (($sign) < 0) & (final > v(vdd)[0] * 0.1)
    set decides = 0
  end
  let delay = t_q - t_clk
  if delay > ($delay)
    set delay = "$&delay"
  end
  if ($sign) > 0
    let idle_reset = 0
    let idle_held = 0
    meas tran idle_reset avg i(vsup) from=1.8u to=2u
    meas tran idle_held avg i(vsup) from=190n to=199n
    let idle = -idle_reset
    if -idle_held > idle
      let idle = -idle_held
    end
    set idle = "$&idle"
  end
end

let offset_mv = ($offset) * 1e3
let delay_ns = ($delay) * 1e9
let idle_na = ($idle) * 1e9
echo "cmp_offset_mv = $&offset_mv"
echo "cmp_delay_ns = $&delay_ns"
echo "cmp_decides_1mv = $decides"
echo "cmp_idle_na = $&idle_na"
.endc
.end
