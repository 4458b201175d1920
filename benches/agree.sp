* PYRAC agreement bench: one mismatch instance of the extracted array, clocked, then held stiff
* benches/agree.py fills in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes encoder_cosim.inc with $ROOT
* and encoder_load.inc into the run folder, and drives the session.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include encoder_cosim.inc
.include encoder_load.inc
.param t0=5u tper=1u nsamp=64 fin={31/64/tper} phase=0.04908738521234052

* the converter as benches/power.sp wires it
Vbuf vdd_buf 0 {vdd}
Varr vdd_arr 0 {vdd}
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
Vck clk_s 0 pulse(0 {vdd} {t0} 1n 1n 100n {tper})
Rck clk_s clk {rsrc}
Bin vin_s 0 v = {(refp+refn)/2} + {(refp-refn)/2} * sin(2*pi*{fin}*(time - {t0}) + {phase})
Rin vin_s vin {rsrc}
Xbuf clk ck ckb vdd_buf 0 pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd_arr 0 pyrac_array

* the encoder's reset, held low for the first microsecond
Vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

* holds: open (1e12 ohm, 1 pA at most) in the conversion, 1 mohm once altered
Rhold1 xarr.tap1 hold1 1e12
Vhold1 hold1 0 {refn + 1*(refp-refn)/16}
Rhold2 xarr.tap2 hold2 1e12
Vhold2 hold2 0 {refn + 2*(refp-refn)/16}
Rhold3 xarr.tap3 hold3 1e12
Vhold3 hold3 0 {refn + 3*(refp-refn)/16}
Rhold4 xarr.tap4 hold4 1e12
Vhold4 hold4 0 {refn + 4*(refp-refn)/16}
Rhold5 xarr.tap5 hold5 1e12
Vhold5 hold5 0 {refn + 5*(refp-refn)/16}
Rhold6 xarr.tap6 hold6 1e12
Vhold6 hold6 0 {refn + 6*(refp-refn)/16}
Rhold7 xarr.tap7 hold7 1e12
Vhold7 hold7 0 {refn + 7*(refp-refn)/16}
Rhold8 xarr.tap8 hold8 1e12
Vhold8 hold8 0 {refn + 8*(refp-refn)/16}
Rhold9 xarr.tap9 hold9 1e12
Vhold9 hold9 0 {refn + 9*(refp-refn)/16}
Rhold10 xarr.tap10 hold10 1e12
Vhold10 hold10 0 {refn + 10*(refp-refn)/16}
Rhold11 xarr.tap11 hold11 1e12
Vhold11 hold11 0 {refn + 11*(refp-refn)/16}
Rhold12 xarr.tap12 hold12 1e12
Vhold12 hold12 0 {refn + 12*(refp-refn)/16}
Rhold13 xarr.tap13 hold13 1e12
Vhold13 hold13 0 {refn + 13*(refp-refn)/16}
Rhold14 xarr.tap14 hold14 1e12
Vhold14 hold14 0 {refn + 14*(refp-refn)/16}
Rhold15 xarr.tap15 hold15 1e12
Vhold15 hold15 0 {refn + 15*(refp-refn)/16}
Rholdin vin holdin 1e12
* a value a clock cycle once altered
Vholdin holdin 0 pwl(0 {(refp+refn)/2} 1 {(refp+refn)/2})

* saved: the codes and thermometer of the conversion; the taps, vin and each comparator's latch
* nodes for the trials
.save v(d0) v(d1) v(d2) v(d3) v(vin)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
+ v(xarr.tap1) v(xarr.tap2) v(xarr.tap3) v(xarr.tap4) v(xarr.tap5) v(xarr.tap6) v(xarr.tap7)
+ v(xarr.tap8) v(xarr.tap9) v(xarr.tap10) v(xarr.tap11) v(xarr.tap12) v(xarr.tap13) v(xarr.tap14)
+ v(xarr.tap15)
+ v(xarr.xs1_xcmp_la) v(xarr.xs2_xcmp_la) v(xarr.xs3_xcmp_la) v(xarr.xs4_xcmp_la) v(xarr.xs5_xcmp_la)
+ v(xarr.xs6_xcmp_la) v(xarr.xs7_xcmp_la) v(xarr.xs8_xcmp_la) v(xarr.xs9_xcmp_la) v(xarr.xs10_xcmp_la)
+ v(xarr.xs11_xcmp_la) v(xarr.xs12_xcmp_la) v(xarr.xs13_xcmp_la) v(xarr.xs14_xcmp_la)
+ v(xarr.xs15_xcmp_la)
+ v(xarr.xs1_xcmp_lb) v(xarr.xs2_xcmp_lb) v(xarr.xs3_xcmp_lb) v(xarr.xs4_xcmp_lb) v(xarr.xs5_xcmp_lb)
+ v(xarr.xs6_xcmp_lb) v(xarr.xs7_xcmp_lb) v(xarr.xs8_xcmp_lb) v(xarr.xs9_xcmp_lb) v(xarr.xs10_xcmp_lb)
+ v(xarr.xs11_xcmp_lb) v(xarr.xs12_xcmp_lb) v(xarr.xs13_xcmp_lb) v(xarr.xs14_xcmp_lb)
+ v(xarr.xs15_xcmp_lb)

* Vbp is no part of the circuit. Its corners put time points 10 ns and 2 ns before each rising clock
* edge, so no long step runs into the edge (benches/ramp.sp).
Vbp bp 0 pulse(0 1 {t0 - 10n} 8n 1n 10n {tper})
Rbp bp 0 1k

* the conversion: benches/power.sp's record and stop, at the reltol that benches/agree.py sets
.tran 20n {t0 + nsamp*tper + 0.5u}
.end
