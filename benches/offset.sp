* PYRAC offset bench: the slice's untrimmed trip point minus its tap (PYRAC architecture,
* Measurement definitions, offset_mv). The tap and the segment's low end are held by ideal sources,
* vin likewise, so only the comparator's own offset is measured. For each tap (15: the pair's lowest
* gm/ID, the row's figure; 8 and 1 for the record) vin - tap is bisected from +-30 mV to 15 uV:
* each trial is a fresh 300 ns transient with one evaluation, read from the hold latch.
* One run is one mismatch sample; the row draws 40.
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param lsb={(refp-refn)/16} ktap=15 vtap={refn + ktap*lsb} dv=0
Vdd vdd 0 {vdd}
Vtap tap 0 {vtap}
Vlo tap_lo 0 {vtap - lsb}
Vin vin 0 {vtap + dv}
* the clock through rsrc and the clock buffer, with the converter's loads on ck and t
Vck clk_s 0 pulse(0 {vdd} 150n 1n 1n 100n 1u)
.include slice_in_array.inc
Xdut vin tap_lo tap ck t tb vdd 0 pyrac_slice
.save v(t) v(vdd)
.tran 1n 300n
.control
let taps = vector(3)
let taps[0] = 15
let taps[1] = 8
let taps[2] = 1
let result = vector(3)
let k = 0
while k < 3
  let vt = taps[k]
  alterparam ktap = $&vt
  let lo = -30e-3
  let hi = 30e-3
  let n = 0
  while n < 12
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    run
    let q = v(t)[length(v(t)) - 1]
    if q > v(vdd)[0]/2
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
  let result[k] = (lo + hi)/2*1e3
  let k = k + 1
end
let offset_mv = result[0]
let offset8_mv = result[1]
let offset1_mv = result[2]
print offset_mv offset8_mv offset1_mv
.endc
.end
