# PYRAC: a 4-bit flash ADC macro for IHP SG13G2

PYRAC converts at 1 MS/s for under 12 uW on sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C),
beside an MCU's comparators and wake-up logic. REFP = 1.05 V and REFN = 0.55 V give a full scale of
0.5 V and an LSB of 31.25 mV. Fifteen clocked, precharged comparators sit on an rhigh ladder whose
taps leave on side stubs decoupled by cap_cmim; each comparator sets an SR hold latch; a clock buffer
of plain inverters drives them; a SystemVerilog encoder with three-input bubble correction turns the
thermometer into a registered 4-bit code, cleared by an asynchronous reset. The clock is high for
100 ns (evaluate) and low for 900 ns (precharge) of each 1 us period; the code is valid after the
clock buffer's ckb rises, at the end of the evaluation. The macro is drawn whole, 696 um x 116.18 um:
the core (the array with the clock buffer at its slice-1 end) on VDDA, and the encoder placed and
routed by the stock OpenROAD flow as a strip over the array on its own supply VDDD, each thermometer
wire running straight up into its pin. Its supplies VDDA, VDDD and VSS are TopMetal1 straps the
macro's whole height, where an SoC's power grid lands; its signal pins sit on a 3.36 um grid. One pin
list (cells/pyrac.pins) gives the layout's pins, the LEF (build/lef/pyrac.lef), the Verilog black
box (rtl/pyrac.v) and the Liberty (build/lib/, at the kit's typ, slow and fast standard-cell
conditions). An integration run puts these views beside four MCU registers through the stock flow
with no hand edit, in CI. doc/datasheet.md gives pins, timing, the Liberty's figures and every
figure with its curves; doc/integration.md is the integrator's page.

## Block diagram

```
REFP -rsrc-+- Rtop -+- tap15 ... tap2 -+- R2 -+- tap1 -+- R1 -+- REFN    rsrc: the bench's source, 1 kohm
                    |                  |      |        |      |
VIN  -rsrc--------- slice15 ........ slice2 ......  slice1    |          slice k: segment Rk (tap k-1 to tap k),
CLK  -rsrc- clkbuf -ck--------------------------------------- +          side stub, Ctap k, Cvin k, comparator k,
                   -ckb -> encoder register                              hold latch k
slices -> t[15:1] (hold latches) -> encoder: majority-of-3 bubble fix, one-hot, ROM, register -> D[3:0]
```

The macro's floorplan and pins (not to scale; layout in doc/layout_macro.png):

```
          VDDA   VDDD VSS     RST_N D0 D1 D2 D3 (Metal2, top edge)
       +---|------|----|---------|----|--|--|--|----------------------------------+
       |   |      |    |  encoder: standard cells on VDDD and VSS, 696 x 11.34 um |  y 104.84 to 116.18
       +---|------|----|---^t1-------^t2--------- ... -------^t15-----------------+
       | clock |  dummy     | slice 1 | slice 2 | ... | slice 15 | dummy, Rtop    |  y 0 to 102.84
       | buffer|            |  core on VDDA and VSS: ladder, comparators, latches |
REFN --+                                                                          +-- REFP
VIN  --+ (Metal3, left edge)                                   (Metal3, right edge)|
CLK  --+---------------------------------------------------------------------------+
       VDDA's TopMetal1 strap over the clock column, VDDD's and VSS's over the left dummy,
       each the whole height
```

| pin | domain | layer, edge | function |
|---|---|---|---|
| VIN, REFP, REFN | VDDA, analog | Metal3; left, right, left | input, upper reference (1.05 V), lower reference (0.55 V) |
| CLK | VDDA | Metal3, left | conversion clock, 1 MHz, high for the 100 ns evaluation |
| RST_N | VDDD | Metal2, top | clears the output register to 0, low active, asynchronous |
| D0 to D3 | VDDD | Metal2, top | the registered code, D0 the least significant bit |
| VDDA, VDDD, VSS | supplies | TopMetal1 straps | the core; the encoder (VDDA's range, the same regulator in the MCU); one ground |

Each pin's offset is in cells/pyrac.pins and the datasheet. Place the macro unrotated with its
origin on a 3.36 um grid. TopMetal2 is obstructed over the capacitors, because a stripe there
couples more than 0.1 LSB into a tap (datasheet, Integration); VDDA must stay apart from the
digital VDD in the SoC's global connections.

| block | file |
|---|---|
| comparator (NMOS pair under a cross-coupled latch, precharged, low-threshold output inverters) | cells/pyrac_comparator.sp |
| hold latch (NOR SR latch) | cells/pyrac_holdlatch.sp |
| slice (segment, stub, Ctap, Cvin, comparator, hold latch) | cells/pyrac_slice.sp, drawn by layout/pyrac_slice.py |
| clock buffer | cells/pyrac_clkbuf.sp, drawn by layout/pyrac_clkbuf.py |
| array (15 slices, Rtop, end dummies) and core (array and clock buffer) | cells/pyrac_array.sp, drawn by layout/pyrac_array.py; cells/pyrac_core.sp, drawn by layout/pyrac_core.py |
| the macro's pin list, read by the layout, the LEF script, the flow's pin and grid scripts and the black box's generator | cells/pyrac.pins; pyrac/pins.py (Python), flow/pinlist.tcl (Tcl) |
| the macro (core and routed encoder, joined; pins and supply straps) and its LEF | cells/pyrac.sp, drawn by layout/pyrac.py; layout/pyrac_lef.tcl (Magic's LEF writer); scripts/macro_loads.py (t and ckb loads from the macro's extraction) |
| the macro's Verilog black box | rtl/pyrac.v, generated by rtl/pyrac_blackbox.py from the pin list (`make blackbox`) |
| the macro's Liberty (`make lib`): the routed encoder's timing models by the flow's STA, the clock buffer measured on the extracted macro | liberty/pyrac_lib.py, liberty/timing_model.tcl, liberty/pyrac_lib.sdc, liberty/clk_ckb.sp and its configuration liberty/clk_ckb.toml; into build/lib/ |
| the Liberty's check by signoff's kind models, outside CI (`make lib-signoff`) | liberty/pyrac_lib.toml |
| the integration run: the macro beside four MCU registers through the stock flow (`make integration`), and its bench | flow/integration/ (pyrac_mcu.sv, config.mk, constraint.sdc, macro.tcl, pins.tcl, dont_touch.tcl, pdn.tcl, run.sh); benches/integration_bench.py, benches/integration_sta.tcl |
| encoder, and its one-vector wrapper for ngspice's d_cosim | rtl/pyrac_encoder.sv, rtl/pyrac_encoder_cosim.sv |
| encoder through the stock OpenROAD flow, a strip 696 um x 11.34 um over the core, and its final netlist as SPICE of the kit's cells | flow/ (config.mk, constraint.sdc, pins.tcl, pdn.tcl, run.sh, encoder_spice.py) |
| converter model and its block runs of the slice | pyrac/model.py, pyrac/blockruns.py |
| measurements, encoder model, sizing tables | pyrac/measure.py, pyrac/encoder.py, pyrac/tables.py |
| benches: plain ngspice decks with post scripts, and command benches for the model, the agreement, the encoder and the flow | benches/ |
| sign-off configurations: the converter, the drawn slice, the drawn array, the drawn macro and its integration run | signoff/pyrac.toml, signoff/pyrac_slice.toml, signoff/pyrac_array.toml, signoff/pyrac_top.toml |
| datasheet (generated by scripts/datasheet.py), error budget (generated by scripts/error_budget.py), the integrator's page | doc/datasheet.md, doc/error-budget.md, doc/integration.md |

PYRAC has no feedback amplifier and no self-biased block (no bias generator, no reference buffer,
no loop): rows of loop stability and of start-up do not apply to it.

![The drawn slice](doc/layout_slice.png)

The slice as drawn, 40 um x 102.8 um (`make layout-png`, scripts/layout_png.py): Ctap over the
ladder segment at the bottom, the bus band, the comparator mirrored about the vertical axis, the
hold latch under Cvin at the top. The array (doc/layout_array.png) is 680 um x 102.8 um: a dummy
slice, slices 1 to 15, and a dummy slice holding Rtop.

![The drawn macro](doc/layout_macro.png)

The macro as drawn, 696 um x 116.18 um (80861 um2): the core (the clock buffer's column, 16 um wide,
beside the array's slice-1 end) and 2 um above it the encoder's routed strip; t1..t15 and ckb run
straight up into their pins, and vss joins on Metal4 at x 36 and 676 um. The supplies' TopMetal1
straps run the whole height at x 8 (VDDA), 24 (VDDD) and 36 um (VSS). The kit's no-fill layers
cover the core (Activ, GatPoly and the metals), so the SoC's fill stays out of it.

## Results

"Whole run" is `.ci/run` on a clean clone of commit 0d68840 beside the specification's folder, with
an empty HOME, on 8 cores: pytest (139 passed), `make macro`'s and `make lib`'s builds, then
`signoff run` of signoff/pyrac_slice.toml, signoff/pyrac_array.toml and signoff/pyrac.toml, with
signoff/pyrac_top.toml (the drawn macro and the integration run) beside them, from 2026-12-25 13:48
to 14:32 UTC: all four SIGNOFF PASS, the planted cases caught (vdda_dropped among them). Every
converter and macro figure below is the same as in the run before the views' Liberty and
integration run (commit 7865fa6; its spec tables compared row by row with this README's table of
that run); the integration rows are new.
"Extracted" means the drawn cells as signoff extracts them (Magic, capacitance only): the slice,
the array and the clock buffer under the core's schematic, or for the macro's rows the whole macro
flat, the encoder as its routed standard cells on VDDD; "model" is pyrac.model fed by block runs of
the extracted slice at the same corner and sample. Corners tt (1.2 V, 27 C), slow (ss, 1.08 V,
0 C, wcs passives), fast (ff, 1.32 V, 70 C, bcs passives), slow_hot (ss, 1.08 V, 70 C, wcs
passives), VDDD equal to VDDA in each; two fixed-seed mismatch instances for the ramp, model and
agreement rows, forty for the offset.

| row | limit | worst | where | judged on |
|---|---|---|---|---|
| power (ladder, comparators, hold latches, clock buffer) | at most 12 uW | 10.61 uW | tt | extracted |
| comparator offset sigma, 40 instances, tap 15 | at most 3.5 mV | 2.058 mV | tt, sigma of 40 samples | extracted |
| DNL | at most 0.5 LSB | 0.2364 LSB | slow sample 2 (of 8) | extracted |
| INL | at most 0.5 LSB | 0.2407 LSB | slow_hot sample 2 (of 8) | extracted |
| decision, 1 mV beyond the trip point, all taps | at most 50 ns | 36.24 ns | slow_hot (of 4) | extracted |
| kickback at the next evaluation (ramp) | at most 0.1 LSB | 0.01714 LSB | slow sample 1 (of 8) | extracted |
| kickback, the array's short clocked bench (pyrac_array.toml) | at most 0.1 LSB | 0.02184 LSB | slow (of 4) | extracted |
| missing codes over the ramp, through the encoder | at most 0 | 0 | every ramp (8) | extracted |
| SNDR of the transistor converter through the encoder, 64-sample sine | at least 23.5 dB | 25.11 dB | tt | extracted (encoder in d_cosim) |
| SNDR of the drawn macro, 64-sample sine, codes at D3..D0 (pyrac_top.toml) | at least 23.5 dB | 25.11 dB | tt | extracted macro |
| macro: samples whose code differs from the encoder model's code of the held t | at most 0 | 0 of 64 | tt | extracted macro |
| SNDR, model, 5th percentile of 200 | at least 23.5 dB | 24.05 dB | fast sample 2 (of 8) | model (block runs on the extracted slice) |
| model and transistors agree on SNDR | at most 1 dB | 0 dB | both samples at tt | model and extracted |
| encoder against the model, every pattern, and the reset test: failures | at most 0 | 0 | no corner: a logic simulation | RTL (Icarus) |
| encoder patterns compared | at least 32768 | 32768 | no corner: a logic simulation | RTL (Icarus) |
| encoder setup slack, worst of slow and fast | at least 0 ns | 42.02 ns | the kit's slow and fast libraries | routed (stock OpenROAD flow) |
| encoder hold slack, worst of slow and fast | at least 0 ns | 99.78 ns | the kit's slow and fast libraries | routed (stock OpenROAD flow) |
| encoder routing, antenna and DRC violations | at most 0 | 0 | the routed strip | routed (stock OpenROAD flow) |
| DRC and LVS of the six drawn cells, the macro's LEF (its supply straps and pins) | clean | clean | pyrac, core, array, slice, clock buffer, encoder | layout |
| integration run: routing and antenna violations (pyrac_top.toml) | at most 0 | 0 and 0 | the MCU-side top | the macro's views, stock flow |
| integration run: the macro's supply pins with no net, not analysed or found unconnected | at most 0 | 0 of 3 | the top's VDD, VDDA, VSS | the macro's views, stock flow |
| integration run: setup slack, D0..D3 to the MCU's registers | at least 0 ns | 898.27 ns | the kit's slow library (fast: 899.02) | the macro's Liberty, stock flow |
| integration run: hold slack, D0..D3 to the MCU's registers | at least 0 ns | 99.85 ns | the kit's fast library (slow: 100.36) | the macro's Liberty, stock flow |
| noise (stretch), .noise estimate | at most 1 mV | 0.1248 mV | fast (of 4) | extracted |
| leakage (stretch), CLK stopped low | at most 50 nA | 54.97 nA (missed) | fast | extracted |

Beside the rows, from the same run: power shares at tt: ladder 3.68 uW (REFP's term 7.90 uW,
REFN's -4.23 uW: REFN sinks the ladder current, and the row nets the two, as the macro's pin
power), slices 6.29 uW, clock buffer 0.64 uW; reference current 7.58 uA; the encoder's power from
VDDD 1.87 uW (outside the row). VIN's capacitance 30.7 pF with the clock low and 32.6 pF with it
high (tt). The 64-sample sine's SNDR 25.1 dB against 26.1 dB for an ideal 4-bit quantizer of the
same record, the same 64 codes at the macro's D3..D0 as through d_cosim; in every ramp no
non-monotone step and no code differing from the encoder model's. The macro: 696 um x 116.18 um
(80861 um2), build/lef/pyrac.lef (Magic's abstract, checked by signoff's lef check and read by the
stock flow's OpenROAD with no warning in `make macro`); the encoder 87 cells (978 um2) in its
696 um x 11.34 um strip; each t's load from the macro's extraction 3.7 to 11.7 fF and ckb's 27.6 fF,
against the benches' 42 fF and 35 fF (`make macro`); on the macro's extraction at tt ckb rises in
0.43 ns (10 to 90 %) and leads ck's falling edge by 0.78 ns (the least of the 64 evaluations). The
flow's DRC also flags 15 of the kit's chip-level density markers on the strip alone, which the
violations row does not count (signoff/pending, flow-density).

The Liberty (`make lib`, in the whole run): CLK falling to D 0.74 to 0.89 ns at typ, 1.14 to
1.37 ns at slow and 0.51 to 0.60 ns at fast, the clear 0.70 to 0.78, 1.11 to 1.25 and 0.47 to
0.52 ns, RST_N's recovery before CLK's fall 0.044, 0.121 and 0.006 ns (at 0.174 ns transitions and
23.4 fF; datasheet, Digital timing). The integration run (pyrac_top, integration bench): the macro
placed R0 at (50.40, 50.40) um, 15 steps of its grid, in a 796.8 um x 257.04 um die beside four
registers; VDDA, VDDD and VSS on the top's VDDA, VDD and VSS, each found connected by the final
report's power-grid analysis; no buffer on VIN, REFP or REFN. Its check by signoff's kind models
(`make lib-signoff`, outside CI) is recorded in the datasheet with its verdict and cost.

Cost: the four `signoff run`s took 214.3 core-minutes (pyrac 165.6, pyrac_slice 9.9, pyrac_array
5.3, pyrac_top 33.6, of which the integration bench about 1.5 and its planted case 0.9), `make lib`'s
three clock-buffer runs 4.6, and the whole `.ci/run` 220.9 (`/usr/bin/time`: its apt-get and venv
install, `make macro`'s and `make lib`'s builds, pytest and the four runs; 47.9 minutes elapsed),
against the 215 core-minutes of the whole `make test` (PYRAC architecture, Simulation budget;
Macro; Views and integration): over the cap (signoff/pending, sim-budget). The views added about
7.0 core-minutes (the Liberty's runs 4.6, the integration bench and its planted case 2.4), within the
15 that the views' budget allows without a saving elsewhere. The same work cost more than in the
run on 7865fa6 (183.3 and 185.0): the Liberty's kind models run (three ngspice jobs) ran on the
same machine for the whole of it, so more jobs ran than the machine has cores. The runs on 83a02a6
(224.1 and 226.2) and on 02621c1 (251.2 and 253.1) did the same work as 7865fa6's with no other
job beside them: the machine's speed moves the cost by more than the margin. The datasheet's
Verification cost section gives each part's share.

Outside CI: offset sigma at tap 15 of 200 instances 1.95 mV, 95 % interval 1.77 to 2.16 mV, mean
+0.55 mV (`make offset200`, doc/offset-200.md, 2026-12-25 09:30 UTC, commit 7eedf3c, 70.4 core-minutes;
the same figures as its run on befc4df);
crossings (`make crossings`, doc/crossings.md, commit 86971c9, before the clock buffer was drawn):
decision at most 32.9 ns (ff, 1.08 V, 70 C), kick at most 0.022 LSB, noise at most 0.126 mV; leakage
55.0 nA at ff, 1.32 V, 70 C, wcs passives. What is not met or not built is on signoff/pending.

## Commands

Needs the machine's tools: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, yosys, the stock
OpenROAD flow in $FLOW_HOME with its ihp-sg13g2 platform, KLayout with its Python module in
$PYTHON_EXE (the layout scripts read the kit's PCells through it), Magic and netgen (signoff's
extraction and LVS), the ihp-sg13g2 kit under $PDK_ROOT, Python 3 with venv, GNU time, and
`signoff`, the sign-off command that judges the project (it is on PATH; `signoff help`). Only a
last line SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means every failure is on
signoff/pending.

    make converter    # the converter at typical: the ramp (trip points, DNL, INL, kickback, missing
                      # codes) and the 64-sample sine near Nyquist (SNDR, power and its shares),
                      # through the encoder, on the drawn array's extraction
    make test         # the tests: pytest, then signoff run of signoff/pyrac_slice.toml,
                      # signoff/pyrac_array.toml and signoff/pyrac.toml, with signoff/pyrac_top.toml
                      # (the drawn macro) beside them, then signoff/pending

`.ci/run` installs what the tests use and calls `make test`. Outside CI: `make layout` draws the slice,
the array, the clock buffer and the core into build/gds/, `make macro` the encoder's flow and the
macro (build/gds/pyrac.gds), its LEF (build/lef/pyrac.lef, failing unless the stock flow's OpenROAD
reads it with no warning) and each t's and ckb's load from its extraction (failing when one exceeds
the benches' load), `make blackbox` rtl/pyrac.v from the pin list, `make layout-png` their pictures, `make flow` the encoder through the
stock flow into build/flow, `make encoder` the flow and then the encoder's SPICE netlist
(build/cells/pyrac_encoder.sp) and routed GDS (build/gds/pyrac_encoder.gds), `make datasheet` doc/datasheet.md from a whole run, `make crossings` the
short benches at the crossing corners (doc/crossings.md), `make offset200` the 200-instance offset
(doc/offset-200.md), `make tables` the gm/ID and delay tables (build/tables/), `make budget`
doc/error-budget.md from them, `make lib` the Liberty (build/lib/pyrac_typ.lib, pyrac_slow.lib,
pyrac_fast.lib; `make test` builds it too), `make lib-signoff` its check by signoff's kind models
(liberty/pyrac_lib.toml; more than an hour, its record in build/lib-signoff/), `make integration`
the integration run alone into build/integration.

## Documents

doc/datasheet.md (pins, timing, integration, every figure with its source and run, curves), doc/error-budget.md
(the error budget), doc/design_review.rst (the project's review table of the plan's faults),
doc/design-notes.md (each design failure met, its cause and fix, and the attempts of the margin
work), doc/crossings.md (the crossing runs), doc/offset-200.md (the offset with its spread),
doc/layout_slice.png, doc/layout_array.png and doc/layout_macro.png (the drawn cells), signoff/pending (what is open).
