* pyrac_core: the transistor-level macro, array and clock buffer (PYRAC architecture, Blocks and ports).
* ckb leaves the core for the encoder's output register. The array is a cell that signoff supplies
* (extracted from its layout) and the clock buffer's schematic comes through the configuration's spice
* include: this file includes neither.
.subckt pyrac_core vin refp refn clk ckb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
Xbuf clk ck ckb vdd vss pyrac_clkbuf
Xarr vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss pyrac_array
.ends pyrac_core
