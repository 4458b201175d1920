* pyrac_holdlatch: NOR SR latch after the comparator (PYRAC architecture, Blocks and ports).
* s (the comparator's outp) sets q, r (outn) resets it; both are low during precharge, and the latch
* holds the last decision at full logic levels for the whole period. s = r = 1 never occurs in use:
* the comparator's low-threshold output inverters raise only one output (DR4).
* q = NOR(r, qb), qb = NOR(s, q).
.subckt pyrac_holdlatch s r q qb vdd vss
* NOR2 for q: NMOS 0.3 um / 0.13 um, series PMOS 0.6 um / 0.3 um. Sized for leakage at the fast
* corner (DR8): at rest two NMOS and one PMOS of the latch are off with vdd across them, and the
* kit's NMOS leaks least at minimum length (off current at ff, 1.32 V, 70 C: 1.1 nA/um at L 0.13 um,
* 3.1 at 0.2, 7.7 at 0.5: the halo implant lowers Vt of longer devices), while its PMOS leaks less as
* L grows (2.5 nA/um at 0.13 um, 0.57 at 0.2, 0.30 at 0.3). The latch leaks 1.1 nA at ff, 70 C, from
* 2.8 nA with every device at L 0.2 um (design notes, leakage). The PMOS, twice the NMOS width in the
* series stack, pulls t up with its 42 fF load 3.6 ns after qb falls at ss, 1.08 V, 70 C (a hand
* run of the decision at tap 15).
XMq1 q r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq3 q1 r vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
XMq4 q qb q1 vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
* NOR2 for qb, the mirror image.
XMb1 qb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb3 qb1 s vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
XMb4 qb q qb1 vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
.ends pyrac_holdlatch
