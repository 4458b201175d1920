* PYRAC power bench, also the converter's 64-sample sine (PYRAC architecture, Power budget;
* Measurement definitions, SNDR). Typical, 1 MS/s, full-scale sine near Nyquist:
* fin = 31/64 MHz, amplitude (refp - refn)/2 about (refp + refn)/2, phase pi/64 rad = 0.0490874 (pyrac.measure.SNDR_PHASE).
* Power is the average of V x I at the macro's VDD, REFP and REFN pins over the 64 whole periods
* after t0 (REFN's term is negative: it sinks the ladder current). The clock buffer and the array
* (pyrac_core's two instances) have supplies of their own so that each block's share prints.
* It also prints the reference current.
* pyrac_array (and the slices in it) and pyrac_clkbuf come from signoff, extracted from their layouts
.include encoder_cosim.inc
.include encoder_load.inc
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param t0=5u tper=1u nsamp=64 fin={31/64/tper} phase=0.04908738521234052
Vbuf vdd_buf 0 {vdd}
Varr vdd_arr 0 {vdd}
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
Vck clk_s 0 pulse(0 {vdd} {t0} 1n 1n 100n {tper})
Rck clk_s clk {rsrc}
* encoder reset, released 4 us before the first clock
Vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
Bin vin_s 0 v = {(refp+refn)/2} + {(refp-refn)/2} * sin(2*pi*{fin}*(time - {t0}) + {phase})
Rin vin_s vin {rsrc}
* pyrac_core: clock buffer and array
Xbuf clk ck ckb vdd_buf 0 pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd_arr 0 pyrac_array
.save v(vin) v(clk) v(ckb) v(d0) v(d1) v(d2) v(d3) v(refp) v(refn) v(vdd_arr) v(vdd_buf) i(vbuf) i(varr) i(vrp) i(vrn)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.tran 20n {t0 + nsamp*tper + 0.5u}
.control
run
write sine.raw
* the window: the 64 whole periods from t0 = 5 us
let p_arr = -v(vdd_arr)*i(varr)
let p_buf = -v(vdd_buf)*i(vbuf)
* the reference pins' terms apart: REFP sources the ladder current, REFN sinks it (a negative term);
* their sum is the ladder's share, and the row nets them, as the macro's pin power
let p_refp = -v(refp)*i(vrp)
let p_refn = -v(refn)*i(vrn)
meas tran slices_w avg p_arr from=5u to=69u
meas tran clkbuf_w avg p_buf from=5u to=69u
meas tran refp_w avg p_refp from=5u to=69u
meas tran refn_w avg p_refn from=5u to=69u
let power_uw = (slices_w + clkbuf_w + refp_w + refn_w)*1e6
let ladder_uw = (refp_w + refn_w)*1e6
let refp_uw = refp_w*1e6
let refn_uw = refn_w*1e6
let slices_uw = slices_w*1e6
let clkbuf_uw = clkbuf_w*1e6
print power_uw ladder_uw refp_uw refn_uw slices_uw clkbuf_uw
* the ladder's current, which REFP sources
meas tran irefp avg i(vrp) from=5u to=69u
let iref_ua = -irefp*1e6
print iref_ua
.endc
.end
