# PYRAC design notes

Each design failure met, with its cause and fix. Figures name the bench and corner that gave them
(`signoff sim signoff/pyrac.toml BENCH --corner tt`, schematic, this repository's state at the time).

## Comparator offset 8.2 mV at tap 15 (first cut)
Seen: offset bench, tt, 40 fixed-seed samples: sigma 8.2 mV at tap 15, 4.5 mV at tap 8, 2.8 mV at
tap 1, against the row's 3.5 mV. First cut: tail 1 um / 0.5 um, latch NMOS and PMOS 1 um x 1 um.
Cause: with mismatch switched off device group by device group (the kit's mm_ok = 0, in throwaway
copies), the latch NMOS gave 4.6 mV at tap 15 and 0.7 mV at tap 1; the pair alone 1.9 mV at every
tap; the latch PMOS, output inverters and precharge devices 0.6 mV or less. At the high taps the
pair's gate sits far above threshold, the strong tail lets it conduct heavily, and the pair's
drains fall to where the latch NMOS turn on almost at once: the integration gain that divides the
latch's offset is below one there.
Fix: a weak tail (W 0.3 um, L 3 um) that limits the current, so the pair stays near moderate
inversion at every tap; latch NMOS 3 um x 3 um and PMOS 2 um x 2 um. Offset bench, tt: tail 1/0.5 um
with the larger latch 4.9 mV; 0.5/2 um 4.2 mV; 0.3/3 um 3.1 mV; 0.3/10 um 2.6 mV (latch NMOS 2 um
x 2 um in the last three). A wider pair (12 um / 1 um, same area) made it worse, 4.7 mV.
The weak tail lengthens the decision: decision bench, tt, 19 ns (0.5/2 um), 27 ns (0.3/3 um),
62 ns (0.3/10 um, over the 50 ns row). 0.3/3 um meets both rows at tt; the slow corner is still to
be run, and the design target of 2.2 mV (error budget) is not met.

## 'Timestep too small' near a comparator's metastable point
Seen: offset bench, tt, one sample of 40, at the last bisection trial (vin 7 uV from the trip point):
ngspice stopped with 'Timestep too small', trouble with node xdut.xcmp.tail.
Cause: the latch hanging at its balanced point for tens of ns; a numerical stop, not a circuit
fault (method=trap, reltol 1e-3 or chgtol 1e-16 each ran the same sample through, with trip points
within one bisection step of each other).
Fix: chgtol=1e-16 beside method=gear and reltol=1e-4 in the configuration's spice options.

## Output inverter threshold 0.38 vdd, not about 0.3 vdd
Seen: a DC sweep of the first-cut output inverter (PMOS 0.3 um / 1 um, NMOS 1 um / 0.13 um) at tt
switched at 0.46 V, 0.38 vdd (DR4 asks for about 0.3 vdd).
Cause: the PMOS was too strong; the NMOS threshold at L 0.13 um (0.40 V at tt, pyrac.tables)
bounds the switching point from below.
Fix: PMOS 0.15 um / 2 um, NMOS 2 um / 0.13 um: 0.32 vdd at tt.

## Ramp bench twice as slow with the encoder in d_cosim
Seen: 10 clock cycles of the core took 65 s with the encoder's d_cosim against 36 s with
`set xtrtol=7`.
Cause: ngspice cuts trtol to 1 over the whole circuit when XSPICE A devices are present.
Fix: `set xtrtol=7` in the configuration's spice init lines.

## Noise estimate at the latch's balanced point is not the integration phase
Seen: noise bench, tt, first version: 124 mV input-referred, far above any credible figure.
Cause, two faults: (1) with ck held high and vin = tap, the DC solution is the latch's balanced
point, where the latch holds the pair's drains within a few mV of its source: the pair is in triode
and its gain from vin is small (holding ck at mid-level instead gave figures that moved by three
decades between 0.6 V and 0.8 V); (2) the bench took the square root of ngspice's integrated noise,
which ngspice already gives as an rms voltage unless sqrnoise is set.
Fix: the bench holds the latch nodes at vdd and the pair's drains 0.1 V below it with ideal sources
on those inner nets (as early in the integration), reads the pair's drain currents through CCVSs,
and takes inoise_total as it is. Noise sim tt: 17 nV/rtHz white, 0.088 mV rms from 1 kHz to
1/(2 t_int) = 27 MHz. The cross-check against a seeded transient (PYRAC design review, Suspected)
is still to run.

## Decision slowest at the fast corner, and 40 ns against the 20 ns target
Seen: decision bench at each corner (after the threshold fix below): 30.3 ns tt, 37.4 ns slow, 39.9 ns fast; the row's
limit is 50 ns, the architecture's target 20 ns at slow.
Cause, as far as read: the weak tail (0.3 um / 3 um) chosen for offset sets the integration and the
latch's current; at 70 C its current falls with mobility, and the low-threshold output inverter's
weak PMOS (0.15 um / 2 um) adds its rise time. Not yet split by simulation.
Fix: none yet; the row is met at every corner. The offset-against-speed trade is the comparator's
next piece of work (pending: offset-target).

## Slices draw 6.65 uW against an allocation of 4.5 uW
Seen: power bench, whole run, tt: comparators and hold latches 6.65 uW (allocation 4.0 + 0.5 uW),
ladder 3.68 uW, clock buffer 0.31 uW; total 10.64 uW against the 12 uW row.
Cause: the larger latch devices (NMOS 3 um x 3 um, PMOS 2 um x 2 um) chosen against offset add
capacitance that is precharged every cycle, beside the pair's own channel charge (DR7).
Fix: none needed for the row; the margin to 12 uW is 1.4 uW.

## Bench thresholds fixed at the typical supply
Seen: reading the decision, noise and offset decks after the first whole run: their levels were
written as numbers for 1.2 V (vdd/2 = 0.6 V, 0.9 vdd = 1.08 V, 0.1 vdd = 0.12 V). At slow (1.08 V)
the 'right state' level was the rail itself, at fast (1.32 V) 82 % of it.
Cause: constants in the decks' control scripts, where the corner's vdd parameter is not visible.
Fix: every level is now a fraction of v(vdd) read in the run. Decision at slow went from 37.5 ns to
37.4 ns, at fast from 39.94 ns to 39.91 ns; tt unchanged. The post scripts already took the supply
from SIGNOFF_VDD; they now fail when it is not set instead of assuming 1.2 V.

## Slice benches with an ideal clock and no load on t (second review of the first cut, part 1)
Seen: the offset, decision and noise benches clocked the comparator from an ideal 1 ns source and
left t and tb unloaded. With the converter's surroundings (benches/slice_in_array.inc: the bench's
clock through rsrc and pyrac_clkbuf, the clock load of the other fourteen slices and the ck bus on
ck, the encoder's 42 fF on t), first-cut sizes: decision at slow_hot 50.1 ns (row 50 ns, missed;
`signoff sim ... decision --corner slow_hot`), 31.8 ns at tt (30.3 ns before); offset sigma at tt
2.72 mV (3.17 mV before: the clock buffer's slower edge lengthens the integration).
Cause: the benches measured a comparator that the converter does not have.
Fix: every slice bench includes benches/slice_in_array.inc; the figures below are all with it.

## Decision margin at low supply, top tap (L4), and power before layout: four attempts
Targets before drawing (PYRAC architecture, Layout; L3): decision at most 42 ns at every corner and
crossing, offset sigma at most 2.9 mV (40 samples, tt), power at most 11 uW at tt. "Hand runs" below
are one evaluation of the schematic slice at tap 15 (or 1) in throwaway decks with the bench's
surroundings, 1 mV beyond the trip point, ck at vdd/2 to t at 0.9 vdd.
Seen, first cut with the bench repairs: 50.1 ns at slow_hot. A hand run at ss, 1.08 V, 70 C, tap 15
split it: the pair's drain at vdd/2 at 8.7 ns, the winning latch node at vdd/2 at 31.6 ns, the
output inverter at 46.8 ns, t at 50.1 ns. The winning node falls slowly because the latch NMOS,
sources at the pair's drains, start conducting only when those drains are near the pair's source
(about 0.57 V under tap 15 at 1.08 V), and all the latch's current flows through the weak tail.
- Attempt 1, latch NMOS at the same area and four times the W/L (3/3 um to 6/1.5 um). Hand runs at
  slow_hot, tap 15: 3/3 um 50.1 ns, 4.5/2 um 40.5 ns, 6/1.5 um 36.9 ns (beside: output inverter PMOS
  0.3/1 um 45.7 ns, tail 0.45/3 um 42.9 ns, latch PMOS 1/2 um 48.3 ns); at ff, 1.08 V, 70 C, tap 15:
  48.8 ns to 40.5 ns. Offset bench, tt, 40 samples: 2.72 mV (3/3 um) to 1.79 mV (6/1.5 um). Power
  bench, tt: 11.23 uW (ladder 3.68, slices 7.05, clock buffer 0.50), over the 11 uW target. Decision
  at ff, 1.08 V, 70 C stayed within 1.5 ns of the 42 ns target.
- Attempt 2, tail 0.3/3 um to 0.4/3 um: hand runs at tap 15, 32.9 ns (ff, 1.08 V, 70 C) and 31.7 ns
  (slow_hot); offset 1.93 mV.
- Attempt 3, for leakage (below): tail as two 0.4/1.5 um in series, clock buffer's I2 PMOS 4/0.3 um
  and NMOS 1/0.13 um, hold latch NMOS at L 0.13 um and PMOS at L 0.3 um: decision bench at slow_hot
  34.8 ns; offset 2.09 mV; power 11.29 uW (clock buffer 0.58 uW), still over 11 uW.
- Attempt 4, for power: the latch nodes' capacitance, precharged every cycle, is most of the slices'
  power. A hand run of one slice toggling every cycle at tt: 0.491 uW with latch NMOS 6/1.5 um and
  PMOS 2/2 um, 0.434 uW at NMOS 4/1.5 um, 0.407 uW at NMOS 4/1.5 um and PMOS 1.5/1.5 um (first-cut
  3/3 um NMOS: 0.494 uW). Offset, tt, 40 samples: 2.30 mV at 4/1.5 um with either PMOS. A larger
  R_seg (5 kohm) would also have met 11 uW, but the error budget's DNL line, closed at 15.60 mV of
  15.625 mV with its allocations, does not close with its residual (scripts/error_budget.py stops:
  no pair area up to 60 um2 meets the DNL line); the ladder stays at 4 kohm.
Result (cells as committed): decision bench 19.9 ns tt, 25.4 ns slow, 26.3 ns fast, 32.0 ns
slow_hot (`signoff sim signoff/pyrac.toml decision --corner tt,slow,fast,slow_hot`); offset sigma
2.30 mV at tt; power: see the power note below. The 2.2 mV budget line for offset is not met
(pending: offset-target); the 2.9 mV target is.

## Leakage at fast: 100 nA against the 50 nA stretch row (DR8)
Seen: leakage bench, fast, first cut: 100 nA. Split by block with hand runs at ff, 1.32 V, 70 C,
each block alone in its rest state: clock buffer 9.35 nA, each comparator 3.35 nA (50 nA for
fifteen), each hold latch 2.79 nA (42 nA).
Cause: the kit's NMOS off current at ff, 70 C grows with length (per um of width: 1.1 nA at L
0.13 um, 3.1 at 0.2 um, 7.7 at 0.5 um, 3.9 at 3 um; the halo implant lowers the threshold of longer
devices), so the hold latch's L 0.2 um, chosen to cut leakage, raised it; its PMOS leaks less with
length (2.5 nA/um at 0.13 um, 0.30 at 0.3 um). The clock buffer's I2 PMOS, 4 um at 0.13 um, is off
at rest with vdd across it. In the comparator the tail (one 0.4/3 um NMOS, off) leaks 1.5 nA and
the output inverters' NMOS (2/0.13 um, on at rest) 1.7 nA of gate current.
Fix (the paths that cost nothing): hold latch NMOS at L 0.13 um and PMOS at L 0.3 um (2.79 to
1.12 nA); clock buffer I2 PMOS 4/0.3 um and NMOS 1/0.13 um (9.35 to 1.79 nA); the tail as two
series 0.4/1.5 um devices (comparator 3.35 to 2.5 nA). Leakage bench, fast: 56.3 nA (clock buffer
1.8, array 54.5). Not taken: halving the output inverters (PMOS 0.15/4 um, NMOS 1/0.13 um, the
same switching point) would save about 0.7 nA a comparator, 10 nA in all, for 3.4 ns of decision at
slow_hot, tap 15 (hand runs, 32.0 to 35.4 ns). The stretch row stays unmet (pending: leakage-stretch).

## Layout of the slice and the array: failures met while drawing
Each was seen in signoff's DRC or LVS (`signoff run signoff/pyrac_slice.toml --only drc,lvs,pex`, or
a trial configuration of the array) and is fixed in layout/pyrac_slice.py or layout/pyrac_array.py.
- outp open: the kit's 0.15 um PMOS PCell ends its Metal1 strips 20 nm inside the Activ, so a strip
  extension drawn to the Activ edge missed it. Fix: extensions start from the strip's middle.
- pSD.b: neighbouring PMOS PCells left pSD notches under 0.31 um. Fix: one pSD over the PMOS row.
- M1.e: the deck applies it to lines wider than 0.3 um, so a gate pad that diffusion strips pass
  needs 0.12 um of inset from the poly edges, not 0.10. Fix: PAD_INSET from M1_WIDE_SPACE.
- M1.d: an ng=2 PCell used as a series pair (tail, NOR PMOS) contacts its middle diffusion with a
  Metal1 piece under the 0.09 um2 minimum. Fix: that contact and Metal1 removed from the copy.
- Kit labels: the tap PCells carry texts ("sub!", "well") that became stray ports. Fix: every kit
  label stripped before placing.
- Dummies counted as devices: a dummy sharing diffusion with a drain is an extra transistor to LVS,
  not a shorted dummy. Fix: the pair's dummies have their own Activ with every terminal on vss.
- ck onto the latch nodes: with the la/lb link beside the ck bus, ck coupled 1.40 fF to la and
  0.60 fF to lb (extraction). Fix: vss lines on both sides of the la/lb pair; now equal.
- xb coupled 2.5 fF more to the tail than xa did (against L5) with the pair's straps in the order
  xa, xb, tail. Fix: the order vss, xa, tail, xb, vss, both dummies' Metal1 raised alike: 0.1 fF
  between xa and xb.
- The array's end dummy (L2): the slice leaves the tail's middle diffusion bare, so the dummy's two
  tail devices were not shorted (LVS: 182 NMOS in the layout against 180); each NOR's PMOS and NMOS
  gates are one poly, so no gate could sit on both rails; Metal1 plates over 10 um need 0.6 um to
  their neighbours (M1.f). Fix: the dummy contacts the middle diffusion, cuts the NOR gates' poly, and
  keeps its plates apart.
- Estimated wire loads were low: the drawn array's extraction gives 388 fF on vin (estimate 126 fF),
  165 fF on ck (135 fF) and about 28 fF a tap (7 fF), beside 30 pF and 2 pF; the schematic's
  estimates are gone with the drawing.
- A larger latch NMOS change than the layout script's floorplan allows (L 1.5 to 0.15 um, or the
  tail at 0.15 um wide) breaks DRC and LVS: the script redraws moderate size changes only, and a
  change of sizes is checked by the slice's configuration before anything else.

## Ramp: 'Timestep too small' at a clock edge in some mismatch instances
Seen: the first whole spec run on the extracted array (signoff's faults check, its clean run,
2026-12-24 01:31 to 01:46 UTC): 3 of the 8 ramps stopped with 'Timestep too small' exactly at a
rising clock edge (tt sample 2 at 31 us, slow_hot sample 1 at 19 us, slow_hot sample 2 at 77 us;
ngspice: "trouble with node t1" with every node saved). The schematic array stopped the same way at
slow_hot sample 2 (92 us; `signoff sim ... ramp --corner slow_hot --schematic`). The five other ramps
gave DNL 0.146 to 0.22 LSB, INL up to 0.17 LSB, kick up to 0.012 LSB and no missing code.
Tried on copies of the stopped decks (each a change of the configuration's gear, reltol 1e-4,
chgtol 1e-16, trtol 7): gmin 1e-11 or 1e-10, rshunt 1e12 or 1e10, vntol 1e-7 or 1e-8 with abstol
1e-13, reltol 1e-5, maxord 2, itl4 100, chgtol 1e-18 to 1e-13, trtol 1, 3, 20 or 50, KLU, a 2 ns clock
edge, no encoder, hold latch at L 0.2 um: slow_hot sample 1 still stopped at 19 us (or later, at
33 us to 129 us). reltol 1e-3 and method=trap ran tt sample 2 through (DNL 0.2222, INL 0.1481 LSB,
the same with both); trtol 20 with chgtol 1e-13 ran slow_hot sample 1 through with the same trip
points as that instance with the first cut's clock buffer (DNL 0.156, INL 0.174 LSB), but stopped
slow_hot sample 2 at 77 us. A 5 ns or 1 ns maximum step got slow_hot sample 1 past 19 us at several
times the run time.
Cause: not found. A numerical stop of the transient at a breakpoint, not a wrong conversion: every
instance that ran converts with all fifteen trip points, and each stopped instance ran through under
some setting with the same figures. It appeared with this issue's circuit (the first cut's six ramps
ran through), so a change of the comparator, hold latch or clock buffer made it reachable.
Fix: the ramp's largest time step is 5 ns (`.tran 20n ... 0 5n` in benches/ramp.sp). On copies of
the stopped decks, both slow_hot samples then ran through (DNL 0.156 and 0.222 LSB, INL 0.174 and
0.241 LSB, kick 0.0125 LSB, no missing code), in 823 and 832 s with four runs side by side; extra
breakpoints 10 ns and 2 ns before each clock edge did the same in the same time. The whole run's
ramps (README) are the check on all eight instances.

## Encoder bench: a reset by a declaration's initial value is no event
Seen: first run of benches/encoder_exhaustive_tb.sv: one failure, code unknown before the first
clock edge, with rst_n declared `logic rst_n = 1'b0`.
Cause: a variable's initial value is set at time 0 without a negedge, so the asynchronous clear
never fired and the register stayed unknown until the first edge.
Fix: the testbench starts rst_n high and drives it low at 1 ns. The reset testbench starts every
input unknown, where the step from unknown to 0 is a negedge.

## Flow: the final report timed a clock high for half the period
Seen: first run of the flow bench: setup slack 398.8 ns, where the therm paths have about 43 ns
(55 ns of input delay against the rising edge 100 ns after the falling one). 4_cts.sdc still held
ckb's waveform {100 1000}; 5_1_grt.sdc and 6_final.sdc held the period alone.
Cause: at the end of global route the stock flow's write_ref_sdc.tcl creates the clock again from
its period, so routing, its repair and the final report timed ckb high from 0 to 500 ns.
Fix: flow/post_global_route.tcl (POST_GLOBAL_ROUTE_TCL) reads the SDC again before 5_1_grt.sdc is
written: setup slack 43.0 ns at the slow corner. The flow bench fails if 6_final.sdc lacks the
waveform or the derates.

## Flow: an input edge slower than the library's limit
Seen: first SDC, with a 5 ns input transition on therm and rst_n: 16 max-slew violations in the
final report, against the library's 2.5 ns.
Cause: the 5 ns was an estimate of the hold latch's edge, not a measurement.
Fix: a hand run of pyrac_holdlatch into 42 fF at ss, 1.08 V, 70 C gave a rising edge of 2.0 ns
(20 to 80 %, the library's thresholds) and a falling one of 0.6 ns; the SDC takes 2.0 ns, and the
final report has no slew violation.

## Flow: the kit's density rules on a 160 um macro
Seen: the flow's KLayout DRC (`make drc`, sg13g2_minimal.lydrc) gave 15 markers, each over the
whole die and all of them density rules: global Activ, GatPoly, Metal1 to Metal5 and TopMetal
density, and Activ and Metal coverage in 800 um windows. Detailed routing and check_antennas gave
none. With the flow's metal fill (USE_FILL = 1) 13 were left, TopMetal1 and TopMetal2 met; the flow
has no Activ or GatPoly fill.
Cause: these rules hold for a chip after its fill. The block is 87 cells and filler in a 160 um die
with 25 um of power ring around the core; the global rules ask 35 % Activ and 15 % GatPoly of it,
and an 800 um window does not fit in it.
Fix: none in the block. The flow bench prints these markers apart, as drc_density_markers (the
rules that the deck runs only with its densityRules switch), and counts every other marker in
violations. The chip's fill must meet them. The strip over the core (696 um x 11.34 um, the note
below) gives the same 15 rules' markers (flow bench run of 2026-12-25).

## Flow: the encoder as a strip over the core, and its height
The encoder is drawn as a strip 696 um wide over the core (PYRAC architecture, Macro; design review
MR4), the core inset one row (3.78 um) from the die at top and bottom and 3.84 um at the sides, with
the design's own power grid (flow/pdn.tcl) and pins (flow/pins.tcl). Height trials, 2026-12-25,
each `PYRAC_ROWS=N PLACE_DENSITY=D flow/run.sh build/trials/NAME/flow`, read with the flow bench's
own readers (the first four with the straps 0.8 um left of their places, the slip below):
| rows | die height | PLACE_DENSITY | result |
|---|---|---|---|
| 2 | 15.12 um | 0.35 | routed, 0 routing, antenna and DRC violations; setup 42.04 ns, hold 99.76 ns |
| 1 | 11.34 um | 0.35 | global placement stopped (GPL-0305, diverged) |
| 1 | 11.34 um | 0.50 | GPL-0305 |
| 1 | 11.34 um | 0.60 | GPL-0305 |
| 1 | 11.34 um | 0.70 | routed, 0 violations; setup 41.75 ns, hold 99.75 ns |
| 1 | 11.34 um | 0.80 | routed, 0 violations; setup 42.12 ns, hold 99.75 ns |

One row is the lowest a core inset one row from the die can be, so the strip is 696 um x 11.34 um
with PLACE_DENSITY 0.70. The flow bench on it (`signoff sim signoff/pyrac.toml flow --out
build/sim-flow`, 2026-12-25, ended 00:07 UTC): setup slack 41.746 ns, hold slack 99.754 ns, violations 0,
15 density markers apart, 87 cells, 1086.8 um2.

## Flow: global placement diverged on a single row
Seen: with one row of cells (688 um x 3.78 um, 31 % of it cells before repair) the flow stopped in
global placement with GPL-0305 (RePlAce diverged, step length Inf or NaN) at PLACE_DENSITY 0.35,
0.50 and 0.60.
Cause: not traced inside the placer; the message names numerical instability or a high placement
density, and raising the target density, not lowering it, is what placed the row.
Fix: PLACE_DENSITY 0.70 (0.80 also placed and routed clean); the trials are in the note above.

## Flow: the power straps 0.8 um left of their places
Seen: the first strips' DEF had the Metal4 straps centred at x = 35.2, 195.2, ... instead of 36.0,
196.0, ...
Cause: flow/pdn.tcl gave add_pdn_stripe's -offset as the strap's left edge from the core's edge;
pdngen takes it as the strap's centre.
Fix: -offset is the centre less the core's left edge (3.84 um); the DEF of the bench's run has the
straps centred at 36, 196, 356, 516 and 676 um.

## Hand-run figures behind the cells' sizes
The cells' comments give each device group's reason in a line or two; the figures behind them, from
hand runs of the schematic slice in throwaway decks with the benches' surroundings, are kept here.
- Ladder segment: rhigh at tt is 53 ohm + 465.8 ohm/um x L at W 3 um (pyrac.tables), so L 8.47 um
  gives 4.0 kohm.
- Output inverters: switching point 0.32 vdd at tt, 0.39 vdd at slow (ss, 1.08 V, 0 C) and 0.25 vdd
  at fast. At 1 mV beyond the trip point the losing latch node dips to 0.47 vdd at slow, tap 1, its
  deepest of the corners tried (0.53 to 0.58 vdd elsewhere), so it never crosses the switching point.
  The outputs drive only the hold latch's two NOR inputs, about 2 fF.
- Hold latch: the series PMOS pulls t up, with its 42 fF encoder load, 3.6 ns after qb falls at ss,
  1.08 V, 70 C (decision at tap 15).
- Clock buffer: the slower rising edge of ck after I2's PMOS went to L 0.3 um moved the decision at
  tap 15, ff, 1.08 V, 70 C, by less than 1 ns.

## Ramp tolerances: the eight ramps within the budget
Seen: the eight ramps on the extracted array, with the configuration's reltol 1e-4 and a 5 ns
largest step, took 122.2 core-minutes (`signoff sim signoff/pyrac.toml ramp -j 4`, 06:42 to 07:22
UTC on commit d6f09c4, user and system time, beside other work on the machine), 15.3 on average and
86,000 to 93,000 time points each; the budget gives them 64. About 180 of each clock's 400 points
fell in the 900 ns precharge, where the 5 ns step sets them, and most of the rest within 30 ns of
the two clock edges.
Cause: the 5 ns step was the fix for 'Timestep too small' at a rising clock edge (above), and
reltol 1e-4 holds every step to a tolerance that the trip points do not need.
Tried, each on all eight instances, against the runs above (trip points on the 1/8-LSB grid, kick
from the ramp's post script, any stop):

| deck | core-minutes, eight ramps | time points | trip points | kick, largest change | stops |
|---|---|---|---|---|---|
| reltol 1e-4, 5 ns step (as landed) | 122.2 | 86,076 to 92,838 | | | none |
| reltol 1e-3, 5 ns step | 70.2 | 54,066 to 54,502 | all 120 the same | 0.00002 LSB | none |
| reltol 1e-3, default step, time points 10 ns and 2 ns before each rising edge | 51.0 | 34,930 to 37,393 | all 120 the same | 0.00009 LSB | none |

The core-minutes are `/usr/bin/time` of `signoff sim ... ramp -j 4` in copies of the tree at
d6f09c4 with only the deck changed, two of the three side by side with the model's and the
agreement's work (06:42 to 07:22 UTC), so each is higher than on a quiet machine. Without the 5 ns
step and without the extra time points, reltol 1e-3 stopped at a rising clock edge of the second
slow_hot instance (PYRAC architecture, Simulation budget).
Fix: the third deck. Its extra time points come from a pulse source on a node of its own (Vbp in
benches/ramp.sp), which no part of the circuit sees. The whole run's ramps are the check.

## Model: the gate charge flows through the evaluation, and vin's depends on vin
Seen: the first block runs for the model (hand runs of the extracted slice at tt, one slice per tap
voltage and vin offset, tap and vin held by sources): the charge drawn from tap 8 with vin at its
trip point was about 5 fC 2 ns after ck rose, 11 fC at 5 ns, 26 fC at 10 ns, 54 fC at 30 ns and 69 fC
at 90 ns; the charge drawn from vin by the same comparator 10 ns after ck went from 3.4 fC with vin
8 LSB below the tap to 45 fC with vin 8 LSB above it.
Cause: the weak tail pulls the pair's common source down over tens of nanoseconds, and away from its
trip point the pair's current, and its gate charge, moves to one side. The plan's first-order kick
(q_k at the edge into Ctap, the sum of the q over 15 Cvin on vin) holds neither.
Fix: the model takes both charges as measured tables (pyrac/blockruns.py): for each tap, the charge
drawn from the tap and from the vin side on a 0.25 ns grid from the clock edge to 1 ns past the last
aperture, with vin at the trip point, +-1 and +-3 LSB from it and at both ends of the scale, read in
the same session as the offsets; kick_k is the response of the ladder's RC network and of vin's to
these charges at comparator k's own sampling instant (pyrac/model.py). Model bench, tt, sample 1:
t_ap 2.8 to 4.8 ns after the clock edge, each tap having given 7.0 to 8.2 fC by then; kick_k from
-1.6 mV at tap 1 to +1.7 mV at tap 15.

## Model: the block run's control written in ngspice's control language
Seen: a first parallel bisection of 45 slices written as a .control loop on vectors: `let up = dec >
0.5` on a vector gave back the vector's values, not a 0/1 comparison element by element (ngspice 45,
a small deck), so the brackets would have moved wrongly.
Cause: not established; in that deck the comparison did not act element by element.
Fix: the block run drives one ngspice session in pipe mode from Python (pyrac/blockruns.py): the
sources are altered, one transient a step, each written to a raw file and read back; the session keeps
every slice's mismatch draw across the steps. Every ngspice error line, missing vector or raw file
raises.

## Model: block run over its 3 core-minutes
Seen: one 80 ns transient of the 45 slices at slow_hot's models with the configuration's reltol 1e-4
and a 0.5 ns largest step took 32 core-seconds (hand run), and the run needs twelve to fifteen.
Cause: every step evaluates all of the 45 extracted slices' 1485 MOS devices at each of 690 time
points, about four Newton iterations a point; device loading was 85 % of the time.
Fix: reltol 1e-3 in the block deck: 363 points (260 with a 5 ns largest step; the deck takes 2 ns).
On sample 1 at tt the trip points and apertures of all 45 slices were the same as with reltol 1e-4,
the charges within 0.06 fC and the decision times within 0.73 ns (hand runs). Offsets bisected from
+-16 mV in 6 steps (0.5 mV bracket: 0.14 mV rms, under 0.3 % of the pooled 2 mV sigma), the aperture
in 4 steps of 0 to 16 ns with a tap's three slices staggered by a third of the last step, the charge
runs stopped 1 ns after the last aperture: twelve transients. Model bench (`signoff sim
signoff/pyrac.toml model --corner tt` and `--corner slow_hot`, both samples, as committed): 1.9 and
1.8 core-minutes at tt, 1.5 and 1.5 at slow_hot; with the same steps on a busier machine, earlier
runs took up to 2.3.

## Agreement bench: the encoder's d_cosim lives for one analysis of a session
Seen: in one ngspice session of the extracted array with the encoder, every analysis after the first
re-initialises d_cosim: Icarus refuses ("This VVP simulation has already run and can not be
reused"), the instance is left with no ports (d3..d0 stay at 0, also after `reset`), and each analysis
leaves one more thread in ngspice. 63 short transients of tests/cases/encoder_cosim.sp in one pipe
session ended ngspice; a session of the agreement bench with one transient a trial hung, every
thread waiting on a futex, after about fifty trials.
Cause: Icarus's libvvp runs one simulation a process.
Fix: the conversion is the session's first analysis. The trip points are then searched side by side,
one transient a round with a clock cycle for each comparator still searching, so that a session holds
the conversion, the unclocked taps and about six rounds. A command that takes over 30 minutes kills
ngspice and fails the bench.

## Agreement bench: holds of 1 ohm are not stiff
Seen: a trial of comparator 8 with every tap and vin held through 1 ohm: vin fell by 57 uV, and
vin - tap 8 by 54 uV, within 3 ns of the clock edge, against a search step of 20 uV.
Cause: the fifteen vin-side gates draw their charge through vin's hold at once.
Fix: the holds are altered to 1 mohm, and each trial checks that vin - tap stays within 1 uV of the
value asked through its evaluation.

## Agreement bench: a bisection of each comparator in turn costs as much as the conversion
Seen: one trial (one evaluation of the extracted array from its operating point, read from the hold
latch) took 8 s at reltol 1e-4 with 1 ns steps and 2.4 s at reltol 1e-3 with 5 ns steps; a bisection
from +-8 mV to 20 uV takes 9 trials a comparator, 135 trials in all, beside the conversion's 8.2
core-minutes (power bench, tt) and a 12 core-minute allowance for the whole bench.
Cause: every trial solves the whole array, whose fifteen comparators all decide, for one comparator's
bit.
Fix: the search uses the latch nodes' difference as well as the hold latch. Two trials' differences,
compared at the last instant at which both are within 0.25 V, interpolate to the trip point; the next
trial goes 15 uV off that estimate toward the wider side of the bracket, and the hold latch decides
every bracket end as before. On both tt instances this took 3 to 5 trials a comparator, 62 to 64 in
five transients. With 4 uV brackets on the first instance, reltol 1e-3 in the trials moved the
fifteen trip points by at most 8.3 uV from reltol 1e-4, at 2.7 s a clock cycle against 5.5 s;
reltol 3e-3 moved comparator 9 by 39 uV (before the fix below) and is not used.

## Agreement bench: the first evaluation after the operating point trips elsewhere
Seen: comparator 15 of the first tt instance, trip point bracketed to 4 uV: 1336.0 uV as the first
evaluation of a transient, 1364.2 uV after an evaluation with vin two LSB below its tap and 1359.4 uV
after one two LSB above (comparator 10: -1008.8, -996.8, -998.7 uV; comparator 5: -622.7, -618.3,
-619.2 uV). A search whose comparator was sometimes first in its round wandered (comparator 10:
10 to 11 trials, -1010 to -1025 uV between runs).
Cause: the state that an evaluation and its precharge leave differs from the operating point's,
whose hold latches sit at their balanced point; the converter never evaluates from that state.
Fix: every round starts with one evaluation with vin an LSB below tap 1, so every trial follows an
evaluation, as in the converter; the previous decision's side moves the trip point by 5 uV at most.

## Agreement bench: the model's record runs about 30 ns ahead of the transistors'
Seen: agreement bench with the model's block runs, tt, both samples: the SNDRs agree (gap 0.755 and
0.000 dB), but the model's codes differ from the transistors' in 28 of the 64 samples of the first
instance. The instance's static trip points (tap + offset + kick) give the transistors' codes in all
but 24 samples when the record is sampled at the clock edges, 13 at 10 ns after them, 5 at 30 ns and
15 at 40 ns; the model's own record differs from the ideal one in 8 samples only.
Cause, as far as read: the comparators see vin through rsrc and the fifteen Cvin (1 kohm x 30 pF,
30 ns), while the model samples the source's sine at t_edge + t_ap. A delay common to all samples of
a coherent record leaves its SNDR unchanged, so the row does not see it.
Fix: the model samples vin as the converter does, behind rsrc and the fifteen Cvin: a first-order
low pass of tau = rsrc x 15 Cvin (30.8 ns at tt from the block run's Cvin), which lags the sine by
5.4 degrees and shrinks it by 0.4 % (pyrac.model.inputs, with a known-answer test). Agreement bench
in the whole run (README), tt: the model's codes differ from the transistors' in 1 of 64 samples of
the first instance (28 before) and in none of the second; gaps 0.215 and 0.000 dB. The model's 5th
percentile rose by 0.14 to 0.31 dB over the eight runs (fast, the lowest: 23.92 to 24.07 dB).

## Agreement bench: over its 12 core-minutes a sample under a full machine
Seen: the whole run of 14:33 UTC on 2026-12-24 (commit 159c8b6, eight jobs on eight cores): the
agreement bench took 716 and 731 processor seconds (11.9 and 12.2 core-minutes) at tt, of which the
conversion 420 and 425 s, the offsets 194 and 199 s, the model's block runs 101 and 106 s. The
allowance is 12 core-minutes a sample.
Cause: the conversion, 69.5 us of the extracted array at the configuration's reltol 1e-4, is more
than half of it; the ramp had the same cost before its tolerances were chosen (ramp tolerances).
Fix: the conversion runs at reltol 1e-3, with the ramp's time points 10 ns and 2 ns before each
rising clock edge, and reltol goes back to the configuration's for the unclocked taps
(benches/agree.py, CONVERSION_RELTOL). `signoff sim signoff/pyrac.toml agree --corner tt -j 2`
(commit 159c8b6 with the change): the 64 codes of both instances identical to the whole run's, the
same SNDRs (25.396 and 24.539 dB) and gaps (0.215 and 0.000 dB), the offsets within 21 uV of the
whole run's (each is bracketed to 40 uV); conversion 204 and 207 s, the whole bench 529 and 523 s
(8.8 and 8.7 core-minutes).

## Layout: two slice builds at once, one fails in the kit's PCell library
Seen: CI on the submitting machine at commit 72e90ac, faults check of the converter's configuration:
'the fault's build failed' for ctap_short, `make layout` ending with Error 1 at the slice's GDS;
latch_narrow, which runs the same build in its own copy at the same time, was caught as before. The
same commit's `.ci/run` here had passed, its two slice builds' logs ending 0.3 s apart.
Cause: the kit's PCell library (sg13g2_pycell_lib), on import, writes each module it preprocesses to
one fixed name in the temporary folder (/tmp/NAME_pre.py), loads it and removes it. Two KLayout runs
that import it at the same moment load each other's half-written file or find it gone. Four copies
of the tree built side by side five times: 2 of 20 builds failed, with FileNotFoundError on
/tmp/bondpad_code_pre.py and on a module of the kit.
Fix: layout/pyrac_slice.py gives each KLayout run a temporary folder of its own (TMPDIR), removed
after it. The same four copies ten times: 0 of 40 failed, and the slice's shapes equal the ones
built before. The three fault patches on the slice script were rebuilt against its new lines.

## No fill: one GatPoly no-fill box over the array is too large (GFil.i)
Seen: `signoff run signoff/pyrac_array.toml --only drc` (2026-12-24, the slice drawing every no-fill
layer over its whole 40 um pitch box): 'GFil.i Max. GatPoly:nofill area is 400.0 um x 400.0 um', one
marker at (340, 51.42), the array's middle.
Cause: the kit allows a GatPoly no-fill region of at most 400 um across; boxes that tile edge to edge
merge into one region 680 um wide.
Fix: GatPoly's no-fill box stops 0.25 um short of each side edge of every slice, dummy and the clock
column (a 0.5 um gap between neighbours); the other no-fill layers still tile. The kit's Activ and
GatPoly fill (its sg13g2_filler_ActGatP macro) places a filler only outside both layers' no-fill
regions, and Activ's covers the gaps. Same command after the change: DRC passes.

## No fill: Magic drops the gates and the rhigh body under Activ's no-fill
Seen: `signoff run build/... --only drc,lvs` (a scratch configuration of the core, array, slice and
clock buffer, 2026-12-24), every no-fill layer over the pitch box: DRC passes, LVS fails on the
slice ('rhigh: 0 in the layout, 1 in the schematic', 18 NMOS against 12, 48 nets against 18) and
likewise on the array and the core; the clock buffer, without no-fill layers, matches.
Cause: Magic reads the kit's no-fill layers as obstruction types, and Activ's (1/23) lands on its
active plane, which holds poly and the rhigh body too: painted everywhere but on Activ, it cuts the
field poly of every gate and the resistor's body (PolyRes, no GatPoly) out of the extraction.
Extracting the slice's flat GDS with each no-fill layer removed in turn: only removing 1/23 gives
back the 33 devices and the rhigh.
Fix: Activ's no-fill leaves a hole 0.5 um around each GatPoly and PolyRes shape and around the
segment's footprint (in the dummy too, where the array places Rtop); the holes lie under GatPoly's
no-fill, so the kit's fill still puts nothing there. Same command: LVS and DRC pass for all four.

## No fill: the metals' no-fill layers take the wiring capacitance out of the extraction
Seen: with Metal1..5, TopMetal1 and TopMetal2 no-fill boxes over every slice, DRC and LVS passed but
`signoff sim signoff/pyrac.toml decision --corner tt` (2026-12-25) gave 19.6 ns against the whole
run's 23.8 ns, and `signoff run signoff/pyrac_array.toml` a kickback of 0.0186 LSB against 0.0219;
the slice's extracted wiring was 24.1 fF and the array's 368.5 fF (report figures wiring_fF).
Cause: Magic reads each Metal*.nofill layer as an obstruction type on its metal's plane, painted
wherever that metal is absent, so neighbouring wires and the substrate couple to a layer that is no
net. Magic on the slice's flat GDS: 124.2 fF of capacitance with no no-fill layer, 24.1 fF with all
of them; each metal's alone removed 16 to 31 fF, TopMetal2's none.
Fix: the metals' fill is kept out by the kit's NoMetFiller layer (160/0), which the kit's metal and
top-metal fill macros keep out of as they do each metal's no-fill, and which Magic reads as a
non-electrical fill block: the slice's extraction is 124.2 fF with it as without. Activ's and
GatPoly's no-fill stay (nothing else keeps that fill out); with them the slice extracts 122.85 fF,
1.3 fF (1.1 %) less than with no no-fill layer. After the change: decision 23.7 ns at tt (same
command), kickback 0.0218 LSB, slice wiring 122.85 fF, array 1838 fF.

## Macro: a joining wire wider than its pin made Metal2 notches

Seen: the first DRC of the drawn macro (`signoff run signoff/pyrac_top.toml --only drc,lvs,pex,lef`,
2026-12-25) failed M2.b (0.21 um space or notch) at six places, each where a t wire or ckb met its
encoder pin. Cause: the flow snaps each pin to its 0.48 um track, so a pin lies up to 0.22 um beside
the core's t line, and layout/pyrac.py drew one rectangle over both, 0.35 to 0.54 um wide, up to the
pin's top end, where the flow's own 0.2 um wire leaves the pin: the wide rectangle's top corner and
that wire made a notch. Fix: the joining wire ends 0.4 um into the pin (PIN_OVERLAP), well below the
flow's wire; DRC of all six cells then passed.

## Macro: the clock tree put three sg13g2_buf_16 on ckb

Seen: `make macro` (2026-12-25) printed 44.7 fF on ckb beyond the clock buffer's own wire, against the
45 fF first set in the benches. Cause: the flow's clock tree synthesis drove the encoder's four
registers through three sg13g2_buf_16 (the platform's buffer list), one of 15.9 fF input (slow
Liberty) 223 um along the strip from the clk pin. Fix: CTS_BUF_LIST = sg13g2_buf_2 in flow/config.mk;
the tree is three sg13g2_buf_2, ckb's load 25.9 fF, and the benches carry 35 fF. The flow bench's rows
stayed met (setup slack 41.85 ns, hold slack 99.78 ns, no violation: `signoff sim signoff/pyrac.toml
flow`, 2026-12-25).

## Macro: the flow labels one strap of each supply

Seen: layout/pyrac.py found no vss strap at x 676 um. Cause: the flow's GDS holds a pin shape
(datatype 2) on every Metal4 strap but one label for each net (vss at x 36, vddd at x 196). Fix: the
top script takes every Metal4 pin shape that reaches the strip's bottom edge over the core's vss
lines; which net each strap is, LVS of the macro tells (it matched).

## Agreement bench: the encoder's load on t was missing

Seen while adding ckb's load: benches/agree.sp wires the converter "as benches/power.sp wires it" but
did not include benches/encoder_load.inc, so its t1..t15 carried no encoder load, unlike the power and
ramp benches. Cause: the include was left out when the agreement deck was written from the power
deck. Fix: agree.sp includes encoder_load.inc (t and ckb), and agree.py copies it into each run
folder. The load slows only the hold latches' edges, long after the decision.

## Macro: the sine through the extracted macro over its time-out

Seen: the macro bench (benches/macro.sp: the 64-sample sine through the extracted macro, 1188
transistors and 7061 capacitors, 628 of the transistors the encoder's) had not finished after its
first `minutes` of 30 (1706 s of processor time; `signoff sim signoff/pyrac_top.toml macro --corner
tt`, 2026-12-25 00:47 to 01:17 UTC), with the configuration's Sparse 1.3 and reltol 1e-4, nor with
reltol 1e-3 beside it. The power bench's sine, the same core with the encoder as d_cosim, takes
9 core-minutes.
Cause: ngspice 45 used Sparse 1.3 as its linear solver; on a copy of the deck stopped at 9 us (the
5 us before the first clock and four samples) Sparse had not finished after 579 s, where KLU took
178 s (7652 time points, 2027 rejected; loading the devices took 154 of its 175 s). Each period's
points lie where the comparators decide and the encoder's gates follow (about 250 of 600 in the
10 ns to 20 ns after the rising edge) and where ckb and ck turn (about 130 in 102 to 105 ns).
Tried, on that 9 us copy (one ngspice each, beside other runs) and then on the whole record:

| options over gear, chgtol 1e-16 | 9 us copy, s | whole record, core-minutes | result |
|---|---|---|---|
| Sparse 1.3, reltol 1e-4 | over 579 | over 28.4 (time-out) | none |
| KLU, reltol 1e-4 | 178 | 59.5 | the same 64 codes: SNDR 25.112 dB, 0 code differences, ckb rise 0.411 ns, lead 0.781 ns |
| KLU, reltol 1e-3 | 83 | 28.3 | SNDR 25.112 dB, 0 code differences, ckb rise 0.420 ns, lead 0.780 ns |
| KLU, reltol 1e-3, chgtol 1e-14 | 43 | (9.1 to the stop) | 'Timestep too small' at 49.0 us (node refp) |
| KLU, reltol 1e-3, method=trap | 53 | (5.8 to the stop) | 'Timestep too small' at 23.0 us (node vin) |

The whole records ran in build/ with the deck changed only in its options (2026-12-25, 01:34 to
02:34 UTC, side by side); the 9 us copies' times are ngspice's own by `/usr/bin/time`. Encoder power
from VDDD 1.911 uW at 1e-4 and 1.913 uW at 1e-3.
Fix: KLU and reltol 1e-3 in the deck (`.options klu reltol=1e-3`), gear and chgtol 1e-16 kept from
the configuration; `minutes` 60 over the measured 28.3 (design review MR5). The whole run's macro
bench is the check.

## Converter: the model's and the agreement's benches lost the clock buffer

Seen: the first whole run with the clock buffer drawn (`make test`, 2026-12-25 02:29 UTC, commit
7ae704c): signoff/pyrac.toml's spec check stopped with an error on sndr_model and sndr_agree, 'unknown
subckt ... pyrac_clkbuf' in every run of the model's and the agreement's benches; pyrac_slice,
pyrac_array and pyrac_top passed. Cause: the clock buffer left [spice] include for the drawn cells,
and these two command benches name their cells (cell = [...]), which listed the slice and the array
only, so signoff's netlist held no pyrac_clkbuf. Fix: both list pyrac_clkbuf; `signoff sim
signoff/pyrac.toml model --corner tt` then gave sndr_model 24.46 to 24.63 dB on the two samples.

## Rows that moved with the clock buffer drawn

Seen: between the whole run before the macro (`make test`, 2026-12-24 15:26 to 15:59 UTC, commit
368feff) and the whole runs of the README (`.ci/run`, 2026-12-25, commits a6d21d2 and d5b1a6c, the
same figures), with the clock
buffer drawn and extracted, ckb's bench load raised to 35 fF and the agreement bench given the
encoder's load: power 10.56 to 10.61 uW (the clock buffer's share 0.60 to 0.64 uW), offset sigma
2.055 to 2.058 mV, decision at slow_hot 36.31 to 36.24 ns, the ramp's kick 0.01713 to 0.01714 LSB,
the array's kick 0.02185 to 0.02184 LSB, the model's 5th percentile 24.07 to 24.05 dB, the model
against the transistors 0.215 to 0 dB, leakage 55.01 to 54.97 nA; DNL, INL, missing codes and the
transistor SNDR the same. Each run repeats to the printed digit on the same netlist and seeds, so
every move is the change's. Cause: the clock buffer's share rose by about what 35 fF switched once a
period costs (C VDD^2 f = 0.05 uW at 1.2 V and 1 MHz); the other moves are of the drawn buffer's
edges against the schematic's, and for the agreement of the encoder's load now on its t and ckb
(above, the agreement bench's missing load). The causes of the small moves were not traced further.
Fix: none needed; every row keeps its margin.

## Views: Magic's abstract takes the wire beyond a pin into the pin

Seen: the first LEF of the macro with the pins drawn from the pin list (`make macro`, 2026-12-25)
gave D0, D2 and D3 4.52 um long, D1 4.10 um, VIN 2.0 um, CLK 1.9 um, and REFN and REFP 1.0 um,
although every pin shape in the GDS is 1.0 um long. Cause: with `lef write -hide`, Magic's port is
the label's pin shape together with the paint of the same type that touches it, through the
subcells: the encoder's routed wire leaving each top pin on Metal2 (up to its first via, 3.1 to
3.5 um further), and the Metal3 stub of VIN and CLK up to its via; REFN and REFP had their Via2 at
the pin's end. Fix: layout/pyrac_lef.tcl writes the abstract from a flat copy of the macro in which
a sliver 0.01 um wide is cut from the metal at each signal pin's inner end (the cuts are written by
layout/pyrac.py into build/layout/pyrac_abstract.tcl; the GDS keeps its metal); the core's vin bus
stops 1.3 um from the edge, so that only VIN's pin is on Metal3 within its first micrometre. Every
signal pin is then 1.0 um long in the LEF, and signoff's lef check of pyrac_top passed.

## Views: the flat abstract keeps one port of a supply strapped twice

Seen: with VSS strapped over both end dummies (x 36 and 676 um), the LEF of the flat abstract held
VSS's strap at x 36 only; giving the second label its own port index made Magic write two PIN VSS
blocks. Cause: in the flat copy both labels share one port, and Magic's abstract writes one label's
geometry a port. Fix: VSS has one strap, over the left dummy beside VDDD's; the core's vss buses
and its two Metal4 vss lines join the right end, as before.

## Views: an obstruction layer painted into the abstract is not written

Seen: `paint obsm7` over the capacitors before `lef write -hide` gave no TopMetal2 obstruction in the
LEF. Cause: the hidden abstract obstructs the extent of each metal that the cell holds, and obsm7 is
no metal. Fix: the abstract's flat copy gets TopMetal2 itself painted over the capacitors with 2 um
beyond (never the GDS), which the abstract writes as one TopMetal2 obstruction.

## Views: the flow's grid script wants a pitch for one strap

Seen: the encoder's flow stopped at floorplan with PDN-1009 ("The -pitch argument is required") when
flow/pdn.tcl placed one vddd strap under the macro's VDDD strap with `-number_of_straps 1`. Cause:
add_pdn_stripe asks for -pitch with -offset even for one strap. Fix: -pitch 690 (wider than the
strip), and the flow ran through.

## Views: one register on CLK's fall in the Liberty's function failed signoff's logic

Seen: with the Liberty's function an ff clocked on CLK's fall with VIN as its data (the function an
earlier trial used, with `precharge = "!CLK"`), signoff's logic check of liberty/pyrac_lib.toml failed
at every corner, two of 53 steps on each of D0 to D3: VIN rose while CLK was high, CLK fell, and D
stayed 0 where the function said 1 (`signoff run liberty/pyrac_lib.toml --only logic`, 2026-12-25
12:57 UTC, 23.7 core-minutes). Cause: the comparators take VIN at CLK's rise, and the hold latches
keep that decision; the encoder's register takes the latches' code at CLK's fall, so a VIN that
moves while CLK is high is not converted. Fix: two registers in the function, the comparators and
hold latches (VIN at CLK's rise, which RST_N does not clear) and the encoder's register (their
code at CLK's fall, cleared by RST_N), and no `precharge`, so that the check may move VIN either
way while CLK is high; logic then passed at all three corners, 12 of 12 items (13:08 UTC, 62.4
core-minutes with the longer vectors).

## Views: the Liberty's first kind models run stopped at signoff's time-out

Seen: the first whole run of `make lib-signoff` (commit f8446a2, 2026-12-25 13:35 UTC) passed lock
and liberty, and logic at the slow corner; each corner's two arcs decks (35 to 38 evaluations of the
extracted macro replayed one after another, about 2 minutes each with other work beside them) stopped
after 29 to 30 minutes with 8 to 20 of their evaluations done, and no arcs verdict came. It was
stopped by hand at 14:37 UTC, 61.6 minutes and 147.9 core-minutes in. Cause: signoff's time-out of a
simulation is shorter than one arcs deck. Fix: `patience = 4` in liberty/pyrac_lib.toml (four times
every tool's time-out), and the run on six cores, so that each corner's two decks run side by side.
