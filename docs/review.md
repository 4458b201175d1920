# PYRAC review table

The project's own table of the faults found in the plan: PYRAC design review of the plan (DR1 to
DR11, and its suspected case), and the cases of the plan's second review (two cases, by reading).
Each row names the test or run that covers it, and its figure, or the part of the work that will.
Runs named "run" are the whole `signoff run signoff/pyrac.toml` of 2026-12-23, 22:46 to 22:56 UTC, on the
schematic netlists of the commit that carries this table (the README's results). A row covered by a part not built yet is on signoff/pending as well.

| finding | what covers it | figure | state |
|---|---|---|---|
| DR1 kickback residual set by the ladder's slowest mode | evaluate 100 ns of 1 us (every bench clock); R_seg 4 kohm, Ctap 2 pF (cells/pyrac_slice.sp); ramp bench, kick_lsb | error budget: residual 0.37 mV tt, 0.99 mV slow; run: kick_lsb 0.0083 LSB tt, 0.0166 LSB slow, 0.0013 LSB fast | covered at three corners |
| DR2 vin had no capacitance against the gates' charge | Cvin = Ctap in every slice; ramp from refn - LSB/2 to refp + LSB/2 (benches/ramp.sp); the ramp bench prints vin_dip_mv, tap_dip_mv and dip_difference_mv (at edge + 5 ns, vin within 1 LSB of the tap) | run, tt sample 1: vin dip 12.5 mV, tap dip 12.7 mV, difference at a decision 6.0 mV (slow 4.8 mV, fast 7.2 mV); all fifteen comparators trip in all six ramps | covered at three corners |
| DR3 error budget per trip point, rows on differences | docs/error-budget.md (scripts/error_budget.py), both forms; pair W L 12 um2 | per trip point 7.9 mV, per DNL 15.6 mV against 15.625 mV (with allocations); run: offset sigma 3.17 mV at tap 15, over the 2.2 mV design target | budget written; the measured offset is over its allocation (pending) |
| DR4 hold latch set and reset together; decision time on the common mode | output inverters at 0.32 vdd (cells/pyrac_comparator.sp); decision bench times to the hold latch's right state at the rails, both signs, all fifteen taps, from a wrong prior state; ckb from the clock buffer's first inverter | decision (signoff sim at each corner, after the threshold fix of the design notes) 30.3 ns tt, 37.4 ns slow, 39.9 ns fast; run: code_errors 0 and nonmonotone_steps 0 in all six ramps | covered at three corners |
| DR5 model sampled the input at the decision time | the model's aperture block run | - | not built yet (pending: model) |
| DR6 model blind to the array's systematic errors | the model's ladder, vin and kick terms; predicted static trip points printed against the ramp's | - | not built yet (pending: model) |
| DR7 comparator power without the pair's channel charge | power bench: V x I at VDD, REFP, REFN over 64 whole periods, each block's share | run, tt: 10.64 uW: ladder 3.68, slices 6.65, clock buffer 0.31 uW | covered |
| DR8 leakage over the stretch row; a bench starting with the clock stopped | leakage bench: three clocks, stop, all fifteen latches checked at a rail, I(VDD) averaged in the same transient | run, fast: 100 nA, latches_at_rail 15 (stretch row 50 nA: unmet) | bench built; figure unmet (pending) |
| DR9 simulation budget undercounted | the whole run's core-minutes, slowest bench named | run: 68 core-minutes of 150 (10.1 min on 8 cores); ramp 51 (6 runs, longest 9.1 min), offset 6.9, power 6.4, decision 4.1, leakage 0.3, noise under 0.1 | recorded per run |
| DR10 ramp grid in the DNL figure | the grid term LSB/8 in the DNL line of docs/error-budget.md; the ramp keeps the specification's 1/8 LSB | DNL line 15.6 mV of 15.625 mV | covered by the budget |
| DR11 no corner pairs fast devices with slow passives | one recorded ramp at ff, 1.32 V, 70 C, wcs passives | error budget estimate: residual 0.76 mV | not run yet (pending: corner closure) |
| Suspected: the pair at tap 1 near threshold at slow | pyrac.tables: Vt of the pair (L 2 um) at ss 0 C | Vt 0.25 V (0.27 V with its source at 0.15 V); gm/ID 13 at a 0.58 V gate, source 0.15 V: moderate inversion, not near threshold; run: decision at tap 1, slow, 28.7 ns | not confirmed |
| Suspected: the .noise estimate on a clocked comparator may be far off | noise bench (.noise at an integration-phase operating point held by the bench), and a seeded-transient cross-check | see README (noise row); the first version's 124 mV came from the latch's balanced point and a squared figure (design notes) | .noise built; cross-check not run yet (pending: noise-crosscheck) |
| Second review, case 1: the rows for the extracted array run on a hand-written array of extracted slices | the drawn pyrac_array (tiled slices, Rtop, end dummies, shared vin, clock and supply wiring) as a signoff cell, through DRC, LVS and Magic extraction, and its extracted netlist in the ramp bench | - | not built yet (pending: slice-layout, array-layout) |
| Second review, case 2: the agreement row gives the model the transistors' own trip points | the agreement run measures, in the same session, that instance's offsets with taps and vin held stiff and its unclocked tap voltages, and builds the model's trip points from these and the model's own kick_k | - | not built yet (pending: model) |

Both cases of the second review held for the plan as read: case 1 because signoff's configuration
lists only the leaf cells and every bench includes the hand-written array, so a broken drawn array
would pass; case 2 because the agreement row as planned feeds the model the ramp's trip points,
so a static bend the model lacks cancels out of the SNDR difference.
