* PYRAC slice: ladder segment, decoupled tap, comparator and hold latch; t is 1 when vin was above tap
.include pyrac_comparator.sp
.include pyrac_holdlatch.sp
.subckt pyrac_slice vin tap_lo tap ck t tb vdd vss

* ladder segment
* rhigh 3 um x 8.47 um, 4.0 kohm at tt: 7.8 uA through sixteen segments, and 25 um2 keeps the
* mid-scale tap sigma near 0.64 mV.
XRseg tap_lo tap vss rhigh w=3e-6 l=8.47e-6 b=0 m=1

* tap decoupling
* cap_cmim 36.5 um square, 2.0 pF, on the side stub. It holds the tap against the pair's gate charge
* (30 to 100 fC), and with R_seg it sets the ladder's slowest mode, 26 R_seg Ctap = 210 ns, so the
* kick has decayed to about 1 mV by the next evaluation.
XCtap tap vss cap_cmim w=36.5e-6 l=36.5e-6

* vin decoupling
* The same 2.0 pF on vin in every slice, so that vin, loaded by fifteen gates, dips as much as each
* tap does when the comparators start.
XCvin vin vss cap_cmim w=36.5e-6 l=36.5e-6

* comparator and hold latch
Xcmp vin tap ck outp outn vdd vss pyrac_comparator
Xhold outp outn t tb vdd vss pyrac_holdlatch

.ends pyrac_slice
