* PYRAC decision bench (PYRAC architecture, Measurement definitions, t_resolve_ns; DR4).
* One slice; its tap and the segment's low end are held by ideal sources at each of the fifteen tap
* voltages in turn, vin likewise. First its own trip point is bisected from +-30 mV to 15 uV (one
* evaluation a trial, read from the hold latch). Then, for vin 1 mV above and 1 mV below it, two
* evaluations: the first 10 mV on the other side sets the hold latch to the wrong state, the second
* is timed from ck at vdd/2 until the latch holds the right state at the rails (q above 0.9 vdd and
* qb below 0.1 vdd, or the reverse). An unreached state fails its measure and prints no value.
* The bench's clock has a 300 ns period; the precharge restores every node within a few ns.
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param lsb={(refp-refn)/16} ktap=8 vtap={refn + ktap*lsb} dv=0 pre=0
Vdd vdd 0 {vdd}
Vtap tap 0 {vtap}
Vlo tap_lo 0 {vtap - lsb}
* vin: vtap + pre during the first evaluation, vtap + dv from 250 ns on
Vin vin 0 pwl(0 {vtap + pre} 250n {vtap + pre} 251n {vtap + dv})
* the clock through rsrc and the clock buffer, with the converter's loads on ck and t
Vck clk_s 0 pulse(0 {vdd} 100n 1n 1n 100n 300n)
.include slice_in_array.inc
Xdut vin tap_lo tap ck t tb vdd 0 pyrac_slice
.save v(t) v(tb) v(ck) v(vdd)
.tran 0.2n 520n
.control
* every vector that outlives a run is made here, in the constant plot, before the first run
let worst = 0
let lo = 0
let hi = 0
let n = 0
let mid = 0
let q = 0
let trip = 0
let dvp = 0
let prep = 0
let dvn = 0
let pren = 0
let tup = 0
let tdn = 0
let tk = 0
* thresholds from the corner's supply, read off the vdd node
let vhalf = 0
let vhigh = 0
let vlow = 0
let k = 1
while k < 16
  alterparam ktap = $&k
  * bisection: one evaluation a trial (the first, at 100 ns), pre = dv
  let lo = -30e-3
  let hi = 30e-3
  let n = 0
  while n < 12
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    alterparam pre = $&mid
    reset
    tran 0.5n 240n
    let q = v(t)[length(v(t)) - 1]
    if q > v(vdd)[0]/2
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  let trip = (lo + hi)/2
  * timed runs: 1 mV above (t rises), then 1 mV below (t falls)
  let dvp = trip + 1e-3
  let prep = trip - 10e-3
  alterparam dv = $&dvp
  alterparam pre = $&prep
  reset
  run
  let vhalf = v(vdd)[0]/2
  let vhigh = 0.9*v(vdd)[0]
  let vlow = 0.1*v(vdd)[0]
  meas tran tck_up when v(ck)=$&vhalf rise=2
  meas tran tq_up when v(t)=$&vhigh rise=1 td=250n
  meas tran tqb_up when v(tb)=$&vlow fall=1 td=250n
  let tup = max(tq_up, tqb_up) - tck_up
  destroy all
  let dvn = trip - 1e-3
  let pren = trip + 10e-3
  alterparam dv = $&dvn
  alterparam pre = $&pren
  reset
  run
  meas tran tck_dn when v(ck)=$&vhalf rise=2
  meas tran tq_dn when v(t)=$&vlow fall=1 td=250n
  meas tran tqb_dn when v(tb)=$&vhigh rise=1 td=250n
  let tdn = max(tq_dn, tqb_dn) - tck_dn
  destroy all
  let tk = max(tup, tdn)*1e9
  echo tap $&k trip_minus_tap_v $&trip tresolve_ns $&tk
  if tk > worst
    let worst = tk
  end
  let k = k + 1
end
let t_resolve_ns = worst
print t_resolve_ns
.endc
.end
