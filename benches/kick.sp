* PYRAC kickback bench of the array (PYRAC architecture, Measurement definitions, kick_lsb; DR1, DR2).
* The array and the clock buffer, REFP, REFN, vin and clk from the bench through rsrc each. The clock
* stays low for 5 us of settling, then ten clocks of 100 ns high in 1 us; vin sits near the taps where
* the kick is largest and steps across the scale:
*   clock   0          1          2         3         4         5         6     7      8     9
*   vin     tap15+1/8  tap15-1/8  tap8+1/8  tap8-1/8  tap1+1/8  tap1-1/8  8.5   15.5   0.5   8.5
* the first six in LSB about the tap as the loaded ladder sets it at the corner (an operating point
* first: the two rsrc pull taps 15 and 1 about 0.2 LSB toward mid-scale, more than the 1/8 LSB
* offset), the last four in LSB above refn, between taps: a mid-scale step from below tap 1, a step
* to the top code, a full-scale step down and a mid-scale step up. Each value is applied in the
* middle of the precharge before its evaluation, with a 10 ns ramp, as in the ramp bench. The post
* script (benches/kick_post.py) reads each tap 1 ns before the eleven rising edges (the last at the
* end of the run) against its value at the end of settling, and checks the hold latches' decisions.
* After the transient, small-signal runs give VIN's capacitance for the datasheet.
* pyrac_array and pyrac_clkbuf come from signoff, each extracted from its layout.
.param vdd=1.2 refp=1.05 refn=0.55 rsrc=1000
.param lsb={(refp-refn)/16} t0=5u tper=1u
Vdd vdd 0 {vdd}
* references, input and clock from the bench through rsrc each (PYRAC specification, Conditions)
Vrp refp_s 0 {refp}
Rrp refp_s refp {rsrc}
Vrn refn_s 0 {refn}
Rrn refn_s refn {rsrc}
Vck clk_s 0 pulse(0 {vdd} {t0} 1n 1n 100n {tper})
Rck clk_s clk {rsrc}
* vin levels; vt15, vt8 and vt1 are replaced by the operating point's taps before the transient
.param vt15={refn + 15*lsb} vt8={refn + 8*lsb} vt1={refn + lsb}
* ac 1 is for the small-signal runs after the transient
Vin vin_s 0 ac 1 pwl(0 {vt15 + lsb/8} 5.5u {vt15 + lsb/8}
+ 5.51u {vt15 - lsb/8} 6.5u {vt15 - lsb/8}
+ 6.51u {vt8 + lsb/8} 7.5u {vt8 + lsb/8}
+ 7.51u {vt8 - lsb/8} 8.5u {vt8 - lsb/8}
+ 8.51u {vt1 + lsb/8} 9.5u {vt1 + lsb/8}
+ 9.51u {vt1 - lsb/8} 10.5u {vt1 - lsb/8}
+ 10.51u {refn + 8.5*lsb} 11.5u {refn + 8.5*lsb}
+ 11.51u {refn + 15.5*lsb} 12.5u {refn + 15.5*lsb}
+ 12.51u {refn + 0.5*lsb} 13.5u {refn + 0.5*lsb}
+ 13.51u {refn + 8.5*lsb})
Rin vin_s vin {rsrc}
* the clock buffer and the array, wired as in pyrac_core
Xbuf clk ck ckb vdd 0 pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 pyrac_array
* the encoder's load on each t and on ckb
.include encoder_load.inc
.save v(vin) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(xarr.tap1) v(xarr.tap2) v(xarr.tap3) v(xarr.tap4) v(xarr.tap5) v(xarr.tap6) v(xarr.tap7)
+ v(xarr.tap8) v(xarr.tap9) v(xarr.tap10) v(xarr.tap11) v(xarr.tap12) v(xarr.tap13) v(xarr.tap14)
+ v(xarr.tap15) v(vdd) i(vin)
* tstep 20 ns as in the ramp bench; the clock's breakpoints force fine steps at the edges
.tran 20n 15u
.control
* the loaded ladder's taps 15, 8 and 1 (no current flows into the gates at DC)
let tap15 = 0
let tap8 = 0
let ckhigh = 0
let tap1 = 0
op
let tap15 = v(xarr.tap15)
let tap8 = v(xarr.tap8)
let tap1 = v(xarr.tap1)
alterparam vt15 = $&tap15
alterparam vt8 = $&tap8
alterparam vt1 = $&tap1
reset
run
write kick.raw
* VIN's capacitance at 1 MHz, vin at the midscale tap, the clock held low (precharge) and then high
* (evaluation)
let ckhigh = v(vdd)[0]
alter @vin[dc] = $&tap8
ac lin 1 1meg 1meg
let cin_low_pf = imag(-i(vin)/v(vin))/(2*pi*1e6)*1e12
print cin_low_pf
alter @vck[dc] = $&ckhigh
ac lin 1 1meg 1meg
let cin_high_pf = imag(-i(vin)/v(vin))/(2*pi*1e6)*1e12
print cin_high_pf
.endc
.end
