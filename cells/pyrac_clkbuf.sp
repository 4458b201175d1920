* pyrac_clkbuf: clock buffer of plain inverters (PYRAC architecture, Blocks and ports; DR4).
* clk -> I1 -> ckb (encoder register clock) -> I2 -> ck (the fifteen comparators).
* ckb comes from the first inverter, so on the falling clk edge it rises one inverter delay before ck
* falls: the register samples the hold latches after the last decision and before precharge.
.subckt pyrac_clkbuf clk ck ckb vdd vss
* I1: small, its input is behind the bench's 1 kohm clock source; drives I2 and the register's clock.
XM1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* I2: drives 15 tails and 60 precharge gates, about 0.25 pF with the wiring, with an edge of a few ns.
XM2n ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2p ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends pyrac_clkbuf
