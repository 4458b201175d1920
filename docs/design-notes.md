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
