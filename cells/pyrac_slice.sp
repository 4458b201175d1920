* pyrac_slice: one of fifteen identical slices of the converter (PYRAC architecture, Blocks and ports).
* Ladder segment tap_lo -> tap, the tap's side stub to the comparator's inn with its decoupling
* capacitor, the mirror capacitor on vin, the comparator and its hold latch. t is 1 when vin is
* above tap at the last evaluation.
.include pyrac_comparator.sp
.include pyrac_holdlatch.sp
.subckt pyrac_slice vin tap_lo tap ck t tb vdd vss
* ladder segment: rhigh, W 3 um, L 8.47 um: 4.0 kohm at tt (table rhigh: 53 ohm + 465.8 ohm/um x L), the error
* budget's R_seg (ladder current 7.8 uA over 16 segments, tap sigma 0.64 mV at mid-scale from
* rhigh's 5 % um mismatch over 25 um2). bn on vss.
XRseg tap_lo tap vss rhigh w=3e-6 l=8.47e-6 b=0 m=1
* Ctap: cap_cmim 36.5 um x 36.5 um = 2.0 pF from the side stub to vss. It holds the tap against the
* pair's gate charge (30 to 100 fC, a dip of 15 to 50 mV at the edge) and sets, with R_seg, the
* ladder's slowest mode tau1 = 26 R_seg Ctap = 210 ns, so the kick has decayed to about 1 mV by the
* next evaluation (DR1). The stub leaves the segment's end beside the current path (drawn so).
XCtap tap vss cap_cmim w=36.5e-6 l=36.5e-6
* Cvin: the same 2.0 pF from vin to vss in every slice, so vin carries 15 Ctap against the fifteen
* vin-side gates and dips as much as each tap does at the decision (DR2).
XCvin vin vss cap_cmim w=36.5e-6 l=36.5e-6
* comparator: inp on vin, inn on the tap's stub.
Xcmp vin tap ck outp outn vdd vss pyrac_comparator
* hold latch: set by outp, reset by outn; t = q.
Xhold outp outn t tb vdd vss pyrac_holdlatch
.ends pyrac_slice
