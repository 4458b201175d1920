* PYRAC hold latch: NOR SR latch, set by the comparator's outp and reset by its outn
.subckt pyrac_holdlatch s r q qb vdd vss

* NOR for q
* NMOS at minimum length and PMOS at L 0.3 um, because at ff and 70 C the kit's NMOS leaks least at
* minimum length and its PMOS less as L grows. The series PMOS is twice the NMOS width.
XMq1 q r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq3 q1 r vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
XMq4 q qb q1 vdd sg13_lv_pmos w=0.6u l=0.3u ng=1

* NOR for qb
XMb1 qb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb3 qb1 s vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
XMb4 qb q qb1 vdd sg13_lv_pmos w=0.6u l=0.3u ng=1

.ends pyrac_holdlatch
