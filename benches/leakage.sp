* PYRAC leakage bench (PYRAC architecture, Measurement definitions, leak_na; DR8).
* The core is clocked for three cycles with vin at mid-scale, so the hold latches hold both states;
* then the clock stops low (precharge: every comparator node at vdd). Every hold latch must
* sit at a rail (each t within 0.1 vdd of a rail at the end of the run); I(VDD) is averaged over
* 5 us to 15 us of the same transient. A latch off the rails prints no leak_na. The clock buffer and the array (pyrac_core's two instances) have supplies
* of their own, so that each block's share prints (clkbuf_na, array_na); leak_na is their sum.
* pyrac_array (and the slices in it) and pyrac_clkbuf come from signoff, extracted from their layouts
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
Vbuf vdd_buf 0 {vdd}
Varr vdd 0 {vdd}
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
* three evaluations of 100 ns at 1 us, then the clock stays low
Vck clk_s 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 2u 0 2.001u {vdd} 2.1u {vdd} 2.101u 0
+ 3u 0 3.001u {vdd} 3.1u {vdd} 3.101u 0)
Rck clk_s clk {rsrc}
Vin vin_s 0 {(refp + refn)/2 + (refp - refn)/64}
Rin vin_s vin {rsrc}
* pyrac_core: clock buffer and array
Xbuf clk ck ckb vdd_buf 0 pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 pyrac_array
.save i(vbuf) i(varr) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(vdd)
.tran 20n 15u
.control
run
meas tran ibuf avg i(vbuf) from=5u to=15u
meas tran iarr avg i(varr) from=5u to=15u
let railed = 0
let rail = v(vdd)[0]
let k = 1
while k < 16
  let v = v(t$&k)[length(time) - 1]
  if (v < 0.1*rail) | (v > 0.9*rail)
    let railed = railed + 1
  end
  let k = k + 1
end
let latches_at_rail = railed
print latches_at_rail
if latches_at_rail = 15
  let clkbuf_na = -ibuf*1e9
  let array_na = -iarr*1e9
  let leak_na = clkbuf_na + array_na
  print leak_na clkbuf_na array_na
end
.endc
.end
