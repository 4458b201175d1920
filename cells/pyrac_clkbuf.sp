* PYRAC clock buffer: clk -> I1 -> ckb (encoder register) -> I2 -> ck (the fifteen comparators)
* Drawn by layout/pyrac_clkbuf.py (I1 left, I2 right, each NMOS under its PMOS).
.subckt pyrac_clkbuf clk ck ckb vdd vss

* I1
* Small, because its input sits behind the bench's 1 kohm clock source. ckb is taken here so that it
* rises one inverter delay before ck falls: the register samples before the precharge starts.
XM1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* I2
* Drives about 0.33 pF (15 tails, 60 precharge gates and the ck bus) with an edge of a few ns. With
* the clock stopped low its PMOS is off with vdd across it, so L 0.3 um cuts its leakage at fast;
* the NMOS, on at rest, is narrow for less gate leakage.
XM2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2p ck ckb vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1

.ends pyrac_clkbuf
