* pyrac_clkbuf: clock buffer of plain inverters (PYRAC architecture, Blocks and ports; DR4).
* clk -> I1 -> ckb (encoder register clock) -> I2 -> ck (the fifteen comparators).
* ckb comes from the first inverter, so on the falling clk edge it rises one inverter delay before ck
* falls: the register samples the hold latches after the last decision and before precharge.
.subckt pyrac_clkbuf clk ck ckb vdd vss
* I1: small, its input is behind the bench's 1 kohm clock source; drives I2 and the register's clock.
XM1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* I2: drives 15 tails and 60 precharge gates, 13 fF a slice (a slice's ck charge over vdd at tt),
* and the ck bus: about 0.33 pF, with an edge of a few ns. At rest (clock stopped low) its PMOS is off
* with vdd across it: L 0.3 um cuts its off current at ff, 1.32 V, 70 C from 2.5 to 0.3 nA/um, and
* the NMOS, on at rest, is 1 um wide for less gate leakage; the clock buffer leaks 1.8 nA there
* against 9.4 nA at 4/0.13 um and 2/0.13 um (design notes, leakage). The slower rising edge of ck
* moved the decision at tap 15, ff 1.08 V 70 C, by less than 1 ns (hand runs).
XM2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2p ck ckb vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1
.ends pyrac_clkbuf
