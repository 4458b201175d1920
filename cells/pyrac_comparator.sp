* PYRAC clocked precharged comparator: outp rises when inp > inn at the end of the evaluation
.subckt pyrac_comparator inp inn ck outp outn vdd vss

* tail switch
* Weak on purpose: it keeps the pair near moderate inversion at the top taps, so the pair's gain
* during integration divides the latch's offset, and it carries the whole latch current, so it also
* sets the decision time. Two 0.4/1.5 um in series leak less at fast than one 0.4/3 um.
XMtail tail ck tail1 vss sg13_lv_nmos w=0.4u l=1.5u ng=1
XMtail2 tail1 ck vss vss sg13_lv_nmos w=0.4u l=1.5u ng=1

* input pair
* 12 um2 each gives 1.7 mV of pair offset sigma. L 2 um keeps the current-factor term small at
* tap 15 and tap 1 in moderate inversion at slow.
XMinp xa inp tail vss sg13_lv_nmos w=6u l=2u ng=1
XMinn xb inn tail vss sg13_lv_nmos w=6u l=2u ng=1

* latch NMOS
* Wide and short because at tap 15 and 1.08 V their sources sit near vdd - Vt and they must conduct
* with little gate drive. Their gates are most of the precharged capacitance, so no wider than 4 um.
XMln1 la lb xa vss sg13_lv_nmos w=4u l=1.5u ng=1
XMln2 lb la xb vss sg13_lv_nmos w=4u l=1.5u ng=1

* latch PMOS
* Only restore the winning node: 1.5 mV of Vt sigma each for little capacitance.
XMlp1 la lb vdd vdd sg13_lv_pmos w=1.5u l=1.5u ng=1
XMlp2 lb la vdd vdd sg13_lv_pmos w=1.5u l=1.5u ng=1

* precharge
* Minimum length; all four nodes are back at vdd within a few ns of the 900 ns precharge.
XMpa la ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpb lb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpxa xa ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpxb xb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters
* A strong NMOS against a weak PMOS puts the switching point at 0.32 vdd at tt. An output then rises
* only when its latch node has fallen fully, never while both nodes dip together, so the hold latch
* is never set and reset at once.
XMop outp la vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMon outp la vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnp outn lb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMnn outn lb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends pyrac_comparator
