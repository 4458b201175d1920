* PYRAC ramp bench: trip points, DNL, INL and kickback of the converter (PYRAC architecture,
* Measurement definitions, Ramp, DNL and INL, kick_lsb). Clock stopped low for 5 us of settling,
* then vin rises 1/8 LSB per clock from refn - LSB/2 to refp + LSB/2: 136 steps. Each step is
* applied in the middle of the precharge before its evaluation. The post script reads the hold
* latches' thermometer and the encoder's code after each evaluation.
* pyrac_array (and the slices in it) and pyrac_clkbuf come from signoff, extracted from their layouts;
* the core from here
.include ../cells/pyrac_core.sp
.include encoder_cosim.inc
.include encoder_load.inc
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param lsb={(refp-refn)/16} t0=5u tper=1u nstep=136
Vdd vdd 0 {vdd}
* references, input and clock from the bench through rsrc each (PYRAC specification, Conditions)
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
Vck clk_s 0 pulse(0 {vdd} {t0} 1n 1n 100n {tper})
Rck clk_s clk {rsrc}
* encoder reset, released 4 us before the first clock
Vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
* staircase: step n (0..135) holds from t0 + (n - 0.5) tper to t0 + (n + 0.5) tper, with a 10 ns ramp
Bin vin_s 0 v = {refn - lsb/2} + {lsb/8} * min({nstep-1}, max(0, floor((time - {t0})/{tper} + 0.5)
+ + min(1, max(0, ((time - {t0})/{tper} + 0.5 - floor((time - {t0})/{tper} + 0.5)) * {tper}/10n)) - 1))
Rin vin_s vin {rsrc}
Xdut vin refp refn clk ckb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 pyrac_core
.save v(vin) v(clk) v(ckb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15) v(xdut.xarr.tap1) v(xdut.xarr.tap2) v(xdut.xarr.tap3) v(xdut.xarr.tap4) v(xdut.xarr.tap5)
+ v(xdut.xarr.tap6) v(xdut.xarr.tap7) v(xdut.xarr.tap8) v(xdut.xarr.tap9) v(xdut.xarr.tap10) v(xdut.xarr.tap11)
+ v(xdut.xarr.tap12) v(xdut.xarr.tap13) v(xdut.xarr.tap14) v(xdut.xarr.tap15) v(d0) v(d1) v(d2) v(d3)
* reltol 1e-3 over the configuration's 1e-4, and the default largest step: on all eight instances
* the trip points were the same as at 1e-4 with a 5 ns step, and the kick within 0.0001 LSB, in
* 2.4 times less processor time (design notes, ramp tolerances)
.options reltol=1e-3
* Vbp is no part of the circuit. Its corners put time points 10 ns and 2 ns before each rising clock
* edge, so no long step runs into the edge, where 'Timestep too small' stopped some instances.
Vbp bp 0 pulse(0 1 {t0 - 10n} 8n 1n 10n {tper})
Rbp bp 0 1k
.tran 20n {t0 + nstep*tper}
.control
run
write ramp.raw
.endc
.end
