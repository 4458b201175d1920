* pyrac_comparator: clocked, precharged comparator (PYRAC architecture, Blocks and ports).
* NMOS input pair under a cross-coupled NMOS/PMOS latch; every internal node is precharged to vdd
* while ck is low, so the cell draws no static current. ck high: the tail turns on, the pair
* discharges its drains at a rate set by its gate voltages, the latch regenerates, and the side
* whose node falls fully sets its output. outp rises when inp > inn.
* Sizes: see doc/error-budget.md (offset and kickback lines) and the gm/ID tables of pyrac.tables.
.subckt pyrac_comparator inp inn ck outp outn vdd vss
* tail switch, W 0.4 um, L 3 um, drawn as two 0.4 um / 1.5 um devices in series: a weak tail limits
* the current, so at the high taps the pair stays near moderate inversion and its gain during
* integration divides the latch's offset; it also carries the whole latch current, so it sets the
* decision time. Offset bench (tt, 40 samples, tap 15, the clock through the clock buffer, latch NMOS
* 6/1.5 um, single 0.3/3 or 0.4/3 um tail): 1.79 mV at 0.3/3 um, 1.93 mV at 0.4/3 um; decision at
* tap 15, ff 1.08 V 70 C (hand runs): 40.5 ns at 0.3/3 um, 32.9 ns at 0.4/3 um (design notes,
* decision margin). The series pair leaks less with the clock stopped (ff, 1.32 V, 70 C: the kit's
* NMOS leaks more at L 1.5 to 3 um than at minimum length, and the stack's middle node cuts it):
* the comparator leaks 2.5 nA against 3.35 nA with one 0.4/3 um device. Earlier trials with a
* 2 um x 2 um latch: 1/0.5 um 8.2 mV, 0.5/2 um 4.2 mV.
XMtail tail ck tail1 vss sg13_lv_nmos w=0.4u l=1.5u ng=1
XMtail2 tail1 ck vss vss sg13_lv_nmos w=0.4u l=1.5u ng=1
* input pair: W 6 um, L 2 um, 12 um2 each: the error budget's input-pair line (at least 10.5 um2 for
* 1.7 mV of pair offset sigma, kit delvto 3.9 mV um / sqrt(W L)); L 2 um rather than 1 um keeps the
* current-factor and length terms at tap 15 small, and tap 1 at slow in moderate inversion (table
* gmid at ss, gate 0.58 V).
XMinp xa inp tail vss sg13_lv_nmos w=6u l=2u ng=1
XMinn xb inn tail vss sg13_lv_nmos w=6u l=2u ng=1
* latch NMOS: W 4 um, L 1.5 um. At tap 15 and 1.08 V the pair's source sits near 0.57 V and the
* latch NMOS must conduct with its source (xa) barely below vdd - Vt: a wide, short device carries
* the latch current at less gate drive (L4). Decision at tap 15, ss 1.08 V 70 C (hand runs, tail
* 0.3/3 um): 50.1 ns at the first cut's 3/3 um, 40.5 ns at 4.5/2 um, 36.9 ns at 6/1.5 um. Their gates
* are most of the latch nodes' capacitance, which is precharged every cycle and so most of the
* slices' power: 6 um down to 4 um saved 0.06 uW a slice at tt (hand run, the comparator toggling each
* cycle) for 1.2 times the Vt sigma (design notes, decision margin and power).
XMln1 la lb xa vss sg13_lv_nmos w=4u l=1.5u ng=1
XMln2 lb la xb vss sg13_lv_nmos w=4u l=1.5u ng=1
* latch PMOS: W 1.5 um, L 1.5 um (1.5 mV Vt sigma each), restores the winning node to vdd. From the
* first cut's 2/2 um for the latch nodes' capacitance: with the 4/1.5 um NMOS, 0.08 uW a slice less
* than 6/1.5 and 2/2 um; offset sigma at tap 15, tt, 40 samples: 2.09 mV (NMOS 6/1.5, PMOS 2/2),
* 2.30 mV (4/1.5, 2/2), 2.30 mV (4/1.5, 1.5/1.5), against the 2.9 mV target before layout.
XMlp1 la lb vdd vdd sg13_lv_pmos w=1.5u l=1.5u ng=1
XMlp2 lb la vdd vdd sg13_lv_pmos w=1.5u l=1.5u ng=1
* precharge of latch nodes and pair drains to vdd while ck is low: minimum length, 0.5 um wide,
* enough to restore all four nodes within a few ns of the 900 ns precharge phase.
XMpa la ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpb lb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpxa xa ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpxb xb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* balanced output inverters with a low threshold (DR4): NMOS 2 um / 0.13 um against a weak PMOS
* 0.15 um / 2 um puts the switching point at 0.32 vdd at tt (0.38 vdd with PMOS 0.3/1 um, NMOS
* 1/0.13 um; the NMOS threshold at L 0.13 um, 0.40 V, bounds it from below), so an output rises only
* when its latch node has fallen fully, never on the common-mode dip. Hand runs: the switching point
* is 0.39 vdd at slow (ss, 1.08 V, 0 C) and 0.25 vdd at fast; at 1 mV beyond the trip point the
* losing latch node dips to 0.47 vdd at slow, tap 1, its deepest of the corners tried (0.53 to 0.58
* vdd elsewhere). The outputs drive only the hold latch's two NOR inputs, about 2 fF.
XMop outp la vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMon outp la vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMnp outn lb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMnn outn lb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends pyrac_comparator
