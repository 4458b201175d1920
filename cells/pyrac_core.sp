* PYRAC core: clock buffer and array, the transistor-level macro; ckb leaves for the encoder
* Both come from signoff's netlists (each drawn and extracted), so this file includes neither.
* Drawn by layout/pyrac_core.py: the clock buffer in a 16 um column at the array's slice-1 end.
.subckt pyrac_core vin refp refn clk ckb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
Xbuf clk ck ckb vdd vss pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss pyrac_array
.ends pyrac_core
