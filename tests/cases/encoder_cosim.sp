* tests/cases/encoder_cosim.sp: the PYRAC encoder through d_cosim
* (benches/encoder_cosim.inc) from ideal sources, checked by
* tests/test_encoder.py against pyrac/encoder.py. $ROOT is the project root;
* the test replaces it.
*
* One pattern a 200 ns period: t changes 20 ns into period n, ckb rises at
* 150 ns and samples it, d3..d0 are read at 180 ns, and just before the next
* ckb edge they must still hold the last code while t has already moved on.
* rst_n is low from 0 to 100 ns, and again from 1250 to 1300 ns between two
* edges with ckb low: the code must fall to 0 then, not at the next edge.
*
*   n  t1 .. t15         code  case
*   0  000000000000000     0   all zero
*   1  100000000000000     1
*   2  111111110000000     8
*   3  111011111100000    10   bubble below the edge (t4 = 0)
*   4  111110001000000     5   bubble above the edge (t9 = 1)
*   5  111111111111111    15   all one
*   6  111000000000000     3
*   7  000000000000000     0   all zero again

.param vdd=1.2
.include $ROOT/benches/encoder_cosim.inc

vckb ckb 0 pulse(0 {vdd} 150n 1n 1n 50n 200n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd} 1250n {vdd} 1251n 0 1300n 0 1301n {vdd})

vt1  t1  0 pwl(0 0 220n 0 221n {vdd} 1420n {vdd} 1421n 0)
vt2  t2  0 pwl(0 0 420n 0 421n {vdd} 1420n {vdd} 1421n 0)
vt3  t3  0 pwl(0 0 420n 0 421n {vdd} 1420n {vdd} 1421n 0)
vt4  t4  0 pwl(0 0 420n 0 421n {vdd} 620n {vdd} 621n 0 820n 0 821n {vdd}
+                1220n {vdd} 1221n 0)
vt5  t5  0 pwl(0 0 420n 0 421n {vdd} 1220n {vdd} 1221n 0)
vt6  t6  0 pwl(0 0 420n 0 421n {vdd} 820n {vdd} 821n 0 1020n 0 1021n {vdd}
+                1220n {vdd} 1221n 0)
vt7  t7  0 pwl(0 0 420n 0 421n {vdd} 820n {vdd} 821n 0 1020n 0 1021n {vdd}
+                1220n {vdd} 1221n 0)
vt8  t8  0 pwl(0 0 420n 0 421n {vdd} 820n {vdd} 821n 0 1020n 0 1021n {vdd}
+                1220n {vdd} 1221n 0)
vt9  t9  0 pwl(0 0 620n 0 621n {vdd} 1220n {vdd} 1221n 0)
vt10 t10 0 pwl(0 0 620n 0 621n {vdd} 820n {vdd} 821n 0 1020n 0 1021n {vdd}
+                1220n {vdd} 1221n 0)
vt11 t11 0 pwl(0 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)
vt12 t12 0 pwl(0 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)
vt13 t13 0 pwl(0 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)
vt14 t14 0 pwl(0 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)
vt15 t15 0 pwl(0 0 1020n 0 1021n {vdd} 1220n {vdd} 1221n 0)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1.6u
eprint enc_d3 enc_d2 enc_d1 enc_d0
linearize v(ckb) v(rst_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9)
+ v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(d3) v(d2) v(d1) v(d0)
wrdata encoder_cosim.dat v(ckb) v(rst_n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(d3) v(d2) v(d1) v(d0)
.endc
.end
