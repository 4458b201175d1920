* PYRAC array: fifteen slices on one ladder from refn to refp; tap k = refn + k (refp - refn)/16
* The slices come from signoff (schematic or extracted), so this file includes no cell.
.subckt pyrac_array vin refp refn ck t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss

* slices
Xs1 vin refn tap1 ck t1 tb1 vdd vss pyrac_slice
Xs2 vin tap1 tap2 ck t2 tb2 vdd vss pyrac_slice
Xs3 vin tap2 tap3 ck t3 tb3 vdd vss pyrac_slice
Xs4 vin tap3 tap4 ck t4 tb4 vdd vss pyrac_slice
Xs5 vin tap4 tap5 ck t5 tb5 vdd vss pyrac_slice
Xs6 vin tap5 tap6 ck t6 tb6 vdd vss pyrac_slice
Xs7 vin tap6 tap7 ck t7 tb7 vdd vss pyrac_slice
Xs8 vin tap7 tap8 ck t8 tb8 vdd vss pyrac_slice
Xs9 vin tap8 tap9 ck t9 tb9 vdd vss pyrac_slice
Xs10 vin tap9 tap10 ck t10 tb10 vdd vss pyrac_slice
Xs11 vin tap10 tap11 ck t11 tb11 vdd vss pyrac_slice
Xs12 vin tap11 tap12 ck t12 tb12 vdd vss pyrac_slice
Xs13 vin tap12 tap13 ck t13 tb13 vdd vss pyrac_slice
Xs14 vin tap13 tap14 ck t14 tb14 vdd vss pyrac_slice
Xs15 vin tap14 tap15 ck t15 tb15 vdd vss pyrac_slice

* top segment
* The sixteenth segment, a discrete rhigh of each slice's size. It is drawn in the right end dummy,
* where every slice has its segment, so all sixteen have the same surroundings.
XRtop tap15 refp vss rhigh w=3e-6 l=8.47e-6 b=0 m=1

.ends pyrac_array
