* pyrac_holdlatch: NOR SR latch after the comparator (PYRAC architecture, Blocks and ports).
* s (the comparator's outp) sets q, r (outn) resets it; both are low during precharge, and the latch
* holds the last decision at full logic levels for the whole period. s = r = 1 never occurs in use:
* the comparator's low-threshold output inverters raise only one output (DR4).
* q = NOR(r, qb), qb = NOR(s, q).
.subckt pyrac_holdlatch s r q qb vdd vss
* NOR2 for q: series PMOS twice the NMOS width to balance the stack; L 0.2 um cuts leakage at the
* fast corner (DR8) at little cost in speed, the latch has a whole period to settle.
XMq1 q r vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XMq2 q qb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XMq3 q1 r vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
XMq4 q qb q1 vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
* NOR2 for qb, the mirror image.
XMb1 qb s vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XMb2 qb q vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
XMb3 qb1 s vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
XMb4 qb q qb1 vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
.ends pyrac_holdlatch
