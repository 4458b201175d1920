* PYRAC core: clock buffer and array, the transistor-level macro; ckb leaves for the encoder
* Both come from signoff's netlists or its spice include, so this file includes neither.
.subckt pyrac_core vin refp refn clk ckb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
Xbuf clk ck ckb vdd vss pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss pyrac_array
.ends pyrac_core
