* pyrac_comparator: clocked, precharged comparator (PYRAC architecture, Blocks and ports).
* NMOS input pair under a cross-coupled NMOS/PMOS latch; every internal node is precharged to vdd
* while ck is low, so the cell draws no static current. ck high: the tail turns on, the pair
* discharges its drains at a rate set by its gate voltages, the latch regenerates, and the side
* whose node falls fully sets its output. outp rises when inp > inn.
* Sizes: see docs/error-budget.md (offset and kickback lines) and the gm/ID tables of pyrac.tables.
.subckt pyrac_comparator inp inn ck outp outn vdd vss
* tail switch, W 0.3 um, L 3 um: a weak tail limits the current, so at the high taps the pair stays
* near moderate inversion and its gain during integration divides the latch's offset. Offset bench,
* sigma at tap 15 (design notes, comparator offset): tail 1/0.5 um 8.2 mV, 0.5/2 um 4.2 mV,
* 0.3/3 um 3.1 mV, 0.3/10 um 2.6 mV; decision bench at tt: 19 ns at 0.5/2 um, 27 ns at 0.3/3 um,
* 62 ns at 0.3/10 um. 0.3/3 um meets both rows at tt.
XMtail tail ck vss vss sg13_lv_nmos w=0.3u l=3u ng=1
* input pair: W 6 um, L 2 um, 12 um2 each: the error budget's input-pair line (at least 10.5 um2 for
* 1.7 mV of pair offset sigma, kit delvto 3.9 mV um / sqrt(W L)); L 2 um rather than 1 um keeps the
* current-factor and length terms at tap 15 small, and tap 1 at slow in moderate inversion (table
* gmid at ss, gate 0.58 V).
XMinp xa inp tail vss sg13_lv_nmos w=6u l=2u ng=1
XMinn xb inn tail vss sg13_lv_nmos w=6u l=2u ng=1
* latch NMOS: 3 um x 3 um (1.3 mV Vt sigma each); their offset is divided by the pair's gain during
* integration, which is lowest at tap 15: the largest share of the offset after the pair's.
XMln1 la lb xa vss sg13_lv_nmos w=3u l=3u ng=1
XMln2 lb la xb vss sg13_lv_nmos w=3u l=3u ng=1
* latch PMOS: 2 um x 2 um (1.1 mV Vt sigma each), restores the winning node to vdd; 0.6 mV of
* input offset at tap 15 at this size.
XMlp1 la lb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMlp2 lb la vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* precharge of latch nodes and pair drains to vdd while ck is low: minimum length, 0.5 um wide,
* enough to restore all four nodes within a few ns of the 900 ns precharge phase.
XMpa la ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpb lb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpxa xa ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpxb xb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* balanced output inverters with a low threshold (DR4): NMOS 2 um / 0.13 um against a weak PMOS
* 0.15 um / 2 um puts the switching point at 0.32 vdd at tt (0.38 vdd with PMOS 0.3/1 um, NMOS
* 1/0.13 um; the NMOS threshold at L 0.13 um, 0.40 V, bounds it from below), so an output rises only
* when its latch node has fallen fully, never on the common-mode dip. The outputs drive only the
* hold latch's two NOR inputs, about 2 fF.
XMop outp la vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMon outp la vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnp outn lb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMnn outn lb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends pyrac_comparator
