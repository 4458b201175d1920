PYRAC review table
==================

The project's own table of the faults found in the plan: PYRAC design review of the plan (DR1 to
DR11 and its suspected cases), the plan's second review (two cases), the review of the layout and
corner plan (L1 to L5), the review of the first cut (items 1 to 8 of the issue that closed the
corners and drew the slice and the array), the review of the model, encoder and budget plan (M1
to M5), the review of the macro's plan (MR1 to MR5 and its two suspected cases), and the integration
trial of the macro in the stock flow (IR1 to IR5) and the review of the views, ladder and power-down
plan (VR1, VR4 and VR5 so far). Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it with its
figure. "Whole run" is the run named in the README's results (`.ci/run` on a clean clone of commit
0d68840, its runs of `signoff run` 2026-12-25, 13:48 to 14:32 UTC), which gave every figure of the
run before it (7865fa6, 08:43 to 09:18 UTC) again and the integration run's; the macro's rows before the views name
the run on d5b1a6c (04:06 to 04:42 UTC), whose figures the whole run repeated but for the encoder's
setup slack and the macro's ckb load and encoder power; rows of earlier reviews name figures of the
run they were first written from where the whole run did not rerun them; "crossings" is doc/crossings.md's run; "hand run" is a
throwaway deck named in doc/design-notes.md. A row covered by a part not built yet is on
signoff/pending as well.

Severity: high (a binding row fails, or the design cannot be signed off), medium (a row's margin or
a target is lost, or a check can pass a wrong design), low (a record or a document is wrong).

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, figure
   * - DR1
     - gate charge of all fifteen pairs kicks the whole ladder; its slowest mode leaves 4 to 10 mV at
       the next evaluation with a 50 % duty
     - high
     - evaluate 100 ns of 1 us; R_seg 4 kohm, Ctap 2 pF
     - ramp bench kick_lsb at four corners and the array's kick bench, extracted array (whole run):
       ramp kick_lsb at most 0.017 LSB (slow), kick bench at most 0.022 LSB (slow)
   * - DR2
     - vin had no capacitance against fifteen gates' charge; comparator 15 could miss the ramp
     - high
     - Cvin = Ctap in every slice; ramp from refn - LSB/2 to refp + LSB/2
     - ramp bench prints vin_dip_mv, tap_dip_mv, dip_difference_mv; missing_codes row (whole run):
       vin dip 5.2 to 11.6 mV and tap dip 5.1 to 11.0 mV at the decision, their difference at most 5.2 mV (fast); missing_codes 0 in all eight ramps
   * - DR3
     - DNL is a difference of two trip points: offset and kickback rows met do not meet DNL
     - medium
     - budget lines per trip point and per DNL; pair W L 12 um2
     - doc/error-budget.md (scripts/error_budget.py); offset sigma on the extracted slice, 200
       samples (doc/offset-200.md): 1.94 mV, 95 % interval 1.77 to 2.16 mV, inside the 2.2 mV allocation
   * - DR4
     - both latch nodes dip together; balanced inverters set and reset the hold latch at once, and
       a decision time on the common mode passes a late comparator
     - high
     - output inverters at a low switching point (0.32 vdd tt, 0.39 vdd slow); decision timed to
       the hold latch's right state at the rails; ckb before ck falls
     - decision row on the extracted slice at four corners (whole run): 23.8 ns tt, 28.8 ns slow, 30.1 ns fast, 36.3 ns slow_hot; hand runs: the
       losing node dips to 0.47 vdd at slow, tap 1 (design notes)
   * - DR5
     - the model sampled the input at the decision time
     - medium
     - the model's aperture block run: vin stepped across each slice's trip point d ns after the
       clock edge, d bisected; each comparator samples the record at its own t_ap
     - model bench (whole run): t_ap 4.8 ns at tap 1 to 2.8 ns at tap 15 at tt, 6.5 to 3.8 ns at
       slow_hot; agreement bench: the model's codes differ from the transistors' in 1 of 64 samples
       (first tt instance) and 0 (second)
   * - DR6
     - the model is blind to the array's systematic errors
     - medium
     - the model's ladder with rsrc at both ends, its kick through the ladder's and vin's RC
       networks from measured charge tables, vin's low pass; its static trip points printed, and
       the agreement bench's static trip points against the transistors' codes
     - model bench (whole run, tt, first sample): taps 1 and 15 moved about 6.5 mV toward midscale
       by the two rsrc, kick_k -1.6 mV (tap 1) to +1.7 mV (tap 15); agreement bench prints
       static_code_differences and model_code_differences (whole run: 24 and 1, first instance)
   * - DR7
     - comparator power without the pair's channel charge
     - low
     - power bench: V x I at VDD, REFP, REFN, each block's share
     - power row, extracted array (whole run): 10.56 uW at tt (ladder 3.68, slices 6.28, clock buffer 0.60 uW)
   * - DR8
     - leakage over the stretch row; a bench starting clock-stopped leaves latches at midpoint
     - low (stretch)
     - leakage bench clocks, stops, checks every latch at a rail; per-block shares; the free
       leakage paths cut (design notes, leakage)
     - leakage row at fast, extracted array (whole run): 55.0 nA (clock buffer 1.8, array 53.2 nA; 100 nA in the first cut), stretch row unmet (pending:
       leakage-stretch)
   * - DR9
     - simulation budget undercounted
     - medium
     - the whole run's core-minutes recorded each issue; the ramp's tolerances chosen on all eight
       instances (design notes, ramp tolerances)
     - whole run: 168 core-minutes against the budget's 200 (datasheet, Verification cost); 152 in
       the run of 14:33 UTC at commit 159c8b6, whose benches differ only in the agreement bench's
       conversion (the same decks took up to a third more processor time in the later run)
   * - DR10
     - the 1/8-LSB ramp grid moves each DNL by up to 1/8 LSB
     - low
     - the grid term in the DNL budget line; the grid stays the specification's
     - doc/error-budget.md, DNL line
   * - DR11
     - no corner pairs fast devices with slow passives
     - medium
     - one kick run at ff, 1.32 V, 70 C, wcs passives, and at ss, 1.08 V, 0 C, bcs passives
     - crossings: kick 0.019 LSB at ff, 1.32 V, 70 C, wcs and 0.0045 LSB at ss, 1.08 V, 0 C, bcs, both under the slow corner's 0.022 LSB: no fifth corner; a ramp at ff/wcs was not run
   * - suspected: the pair at tap 1 near threshold at slow
     - decision and aperture stretched at tap 1, slow
     - medium
     - none needed: the pair's Vt at ss, 0 C is 0.25 V (pyrac.tables), moderate inversion at 0.58 V
     - decision bench prints each tap: at slow, tap 1 26.4 ns, tap 15 28.8 ns, the worst (whole run)
   * - suspected: .noise on a clocked comparator may be far off
     - the noise row passes on a wrong estimate
     - low (stretch)
     - cross-check against a seeded transient
     - not run yet (pending: noise-crosscheck); noise row, extracted slice: at most 0.125 mV (fast)
   * - second review, case 1
     - extracted-array rows ran on a hand-written array of extracted slices
     - high
     - the drawn pyrac_array (tiled slices, Rtop, end dummies, shared wiring) is a listed cell with
       its layout; ramp, power and leakage include no array file
     - signoff/pyrac_array.toml DRC, LVS, extraction and kickback row; pyrac.toml's ramp, power and
       leakage on its extraction (whole run)
   * - second review, case 2
     - the agreement row gives the model the transistors' own trip points
     - medium
     - in the agreement run, measure the instance's offsets and unclocked taps in the same session
     - agreement bench (whole run): conversion, unclocked taps and fifteen trip-point searches in
       one ngspice session; gap 0.215 and 0.000 dB at tt, both instances
   * - L1
     - a tiled rhigh strip gives 18 kohm segments; the residual kick about 0.14 LSB
     - high
     - one discrete rhigh per slice of the schematic's W and L, joined by metal, the tap on a stub
       from the head contact; Rtop a discrete rhigh in the right dummy
     - layout/pyrac_slice.py, layout/pyrac_array.py; LVS of both (whole run); kickback on the
       extracted array (whole run): ramp kick_lsb at most 0.017 LSB (slow), kick bench at most 0.022 LSB (slow)
   * - L2
     - end dummies tied to vss turn their PMOS fully on: 0.6 to 1.4 mW
     - high
     - every NMOS terminal of a dummy on vss, every PMOS terminal on vdd
     - array LVS drops them as shorted dummies (whole run); power row on the extracted array:
       10.56 uW at tt (ladder 3.68, slices 6.28, clock buffer 0.60 uW)
   * - L3
     - a fresh 40-sample draw of a 3.17 mV design exceeds 3.5 mV about one time in five
     - medium
     - schematic offset at most 2.9 mV before drawing: 2.30 mV (design notes, attempt 4)
     - offset row on the extracted slice (whole run): 2.06 mV; 200 samples: 1.94 mV, 95 % interval 1.77 to 2.16 mV
   * - L4
     - decision at low supply and hot never checked: 47.7 ns at slow_hot on the first cut
     - high
     - slow_hot corner on every every-corner row; latch NMOS 4/1.5 um, tail 0.4/3 um as two
       series devices (design notes, four attempts)
     - decision row at slow_hot, extracted slice (whole run): 36.3 ns; crossing ff, 1.08 V, 70 C:
       32.9 ns
   * - L5
     - a single-row ABBA pair loads one drain more than the other: 1 to 6 mV of systematic offset
     - medium
     - two islands with dummies at both ends, straps in the order vss, xa, tail, xb, vss
     - extraction: xa 9.02 fF, xb 8.92 fF, 0.1 fF between them (design notes, layout); mean offset
       at tap 15 over 200 samples: +0.53 mV, sigma 1.94 mV (doc/offset-200.md)
   * - item 1: the lock changed (slow_hot, power.sndr_db, ramp.missing_codes, two cell limits files)
     - the project's copy differed from the lock: a run judged the old rows
     - high
     - copied with rsync; ramp_post prints missing_codes (pyrac.measure.missing_codes, with a
       known-answer test); the power bench prints sndr_db
     - lock check of each configuration (whole run); missing_codes and sndr_transistor rows:
       0 in all eight ramps, 25.1 dB at tt
   * - item 2: slice benches with an ideal clock and no load on t
     - the benches measured a comparator the converter does not have: 50.1 ns at slow_hot with the
       converter's clock and loads
     - high
     - benches/slice_in_array.inc: clock through rsrc and pyrac_clkbuf, fourteen slices' clock
       load and the ck bus on ck, the encoder's 42 fF on t
     - offset, decision and noise rows (whole run); design notes, slice benches
   * - item 3: no wire load in the schematics
     - the margins before drawing were measured without wiring
     - medium
     - estimates with length and per-um figure in cells/pyrac_array.sp until drawn, the encoder's
       input load in benches/encoder_load.inc; dropped with the drawing (extraction: vin 388 fF,
       ck 165 fF, 28 fF a tap)
     - design notes, layout; rows on extracted cells (whole run)
   * - item 4: files above a listed cell included it
     - which netlist ran depended on include order
     - medium
     - no cell file includes a listed cell; benches include only levels above the listed cells;
       the clock buffer's schematic comes through the configurations' spice include
     - every run: signoff's cells.spice holds one definition of each cell
   * - item 5: planted faults missing from pending
     - faults of the specification not built and not listed
     - low
     - four built: stub_open (layout, caught by LVS, signoff/pyrac_slice.toml), latch_narrow
       (circuit, caught by the offset row), ctap_short (circuit, caught by the model's row) and
       majority_two_terms (logic, caught by the encoder bench), the last three in signoff/pyrac.toml
     - faults check of both configurations (whole run)
   * - item 6: power row nets REFN's sink against REFP
     - the pin power hides each reference's term
     - low
     - the row stays the pins' net power; the bench and the README print REFP's and REFN's terms
     - power bench (whole run): REFP 7.90 uW, REFN -4.23 uW, net 3.68 uW
   * - item 7: review table in the wrong place
     - the specification keeps it in doc/design_review.rst
     - low
     - moved here, docs/ to doc/
     - this file
   * - item 8: README silent on stability and start-up; the own rule script
     - a reader looks for rows that do not apply
     - low
     - README: no feedback amplifier and no self-biased block; the rule script listed as pending
       (rule-script) with signoff's drc as the check, both rules built into the layout scripts
     - README; signoff/pending; signoff drc of both cells (whole run)
   * - M1
     - the model took the kick at the decision while sampling vin at the aperture: an INL bow of up
       to 0.7 LSB
     - high
     - kick_k is the tap and vin dips' difference at each comparator's own t_ap; the charges are
       measured tables of the slice (the gate charge flows through the evaluation and vin's
       depends on vin: design notes, model)
     - model bench (whole run): kick_k from -1.6 mV (tap 1) to +1.7 mV (tap 15) at tt, first
       sample; sndr_model 24.07 to 24.77 dB over four corners and two samples
   * - M2
     - three draws a tap leave each tap's offset mean and sigma too loose for a 5th percentile
     - medium
     - 45 slices in one netlist, three a tap, bisected in parallel; the mean fitted as a quadratic
       in tap voltage, one sigma pooled
     - model bench (whole run): os_sigma_mv 2.19 mV at tt, first sample (the offset row: 2.06 mV
       at tap 15, 40 samples)
   * - M3
     - a schematic fault never reaches the model's extracted netlist
     - high
     - ctap_short patches cells/pyrac_slice.sp and layout/pyrac_slice.py alike and redraws the
       slice (build "make layout")
     - faults check (whole run): ctap_short caught by spec:sndr_model
   * - M4
     - the agreement bench had no model inputs of its own, and its cost was not counted
     - medium
     - the agreement bench lists pyrac_slice beside pyrac_array and makes its own block runs; its
       trip-point search takes 3 to 5 trials a comparator (design notes, agreement bench)
     - agreement bench (whole run): 8.8 and 9.0 core-minutes a sample at tt, against 12
   * - M5
     - a reset test that looks only at clock edges passes a synchronous clear
     - medium
     - asynchronous clear (always_ff on negedge rst_n); the reset testbench starts from unknown
       inputs, drives therm before each release and checks code 0 one step after each assertion
       with clk running, held low and held high
     - encoder bench (whole run): 0 failures, 32768 patterns, 608 reset checks; by hand, a
       synchronous clear gave 112 failures and no reset 229
   * - MR1
     - the macro's configurations had no locked limits, and the plan moved the array's kick row
     - high
     - signoff/pyrac_array.toml unchanged; signoff/pyrac_top.toml includes the locked
       pyrac_top.limits.toml (sndr_transistor at tt on the macro alone; corners with vddd); the core
       and the clock buffer are listed drawn cells of it
     - `signoff lock`: LOCK PASS (0 of 4 locked files missing or changed); pyrac_top's lock check and pyrac_array's kick row (whole run): both PASS, kick 0.02184 LSB at slow
   * - MR2
     - the SoC's fill lands beside the input pairs, between inp and inn and on the tap stubs,
       differently in each slice
     - high
     - layout/pyrac_slice.py draws Activ.nofill, GatPoly.nofill and NoMetFiller over the slice so
       they tile; the core's script covers the clock buffer's column; Metal*.nofill left out, since
       Magic read it as an obstruction and dropped the wiring capacitance (design notes, no fill);
       the datasheet states the no-fill region and the core's own density
     - DRC and LVS of the slice, array, clock buffer and core (whole run); the core's own density
       (`make macro`, build/layout/pyrac_core_density.txt): Activ 4.69 %, GatPoly 2.26 %, Metal1
       6.65 %, Metal5 59.61 %; the rows rerun on the cells with the no-fill layers (whole run)
   * - MR3
     - the Verilog black box, the model and the LEF could disagree on VIN; trip points fixed in
       volts; no Liberty of the digital pins
     - medium
     - partly built: one pin list (cells/pyrac.pins) from which the layout's pins, the LEF's
       directions and uses, the encoder's top pins (flow/pins.tcl), the black box (rtl/pyrac.v,
       generated by rtl/pyrac_blackbox.py) and the Liberty (row IR3) take their pins; the
       behavioural model comes with the ladder's second cut
     - pytest (whole run): rtl/pyrac.v equals its generator's output, Icarus compiles it and yosys
       reads its ports equal to the list's, with and without USE_POWER_PINS; the LEF's twelve pins
       are the list's (lef check of pyrac_top, whole run); signoff/pending, MR3
   * - MR4
     - t and ckb loads outside every check: 250 to 300 um t wires with the encoder in a die of its own
     - high
     - the encoder as a strip over the array, each therm pin over its t (flow/pins.tcl); `make macro`
       prints each t's and ckb's extracted load and fails when one exceeds the benches' (42 fF on t,
       35 fF on ckb); the flow's clock tree limited to sg13g2_buf_2 (design notes, the macro's clock
       tree); ckb's edge and lead measured on the macro's extraction
     - `make macro`: t loads 3.7 to 15.8 fF, ckb 25.9 fF; macro bench (whole run): ckb rises in 0.42 ns and leads ck's fall by 0.78 ns, the least of 64 evaluations; the SDC's 2.0 ns input transition on therm is the hold latch's edge into the benches' 42 fF (a hand run, flow/constraint.sdc), over every extracted t; fixed for t and ckb
   * - MR5
     - the budget raised without counting the second flow run and the macro sine's cost
     - medium
     - the macro sine's cost measured before its `minutes` was set (design notes, the macro sine's
       cost); pyrac_top runs beside the short configurations; 215 core-minutes is the cap
     - macro sine 28.3 core-minutes on one run before `minutes` was set (60); the run on d5b1a6c: 194.9 core-minutes of `signoff run` (the macro's 27.5), 197.0 for the whole `.ci/run`; the run on a6d21d2, with other work beside it, 216.6; the run on 7865fa6: 183.3 and 185.0; the same work on 83a02a6, every part 20 to 35 % slower: 224.1 and 226.2, over 215; whole run (0d68840, with the Liberty's 4.6 and the integration bench's and its planted case's 2.4 added, and the Liberty's kind models run on the same machine): 214.3 of `signoff run`, 220.9 for the whole `.ci/run`: open on a slower or busier machine (signoff/pending, sim-budget)
   * - macro suspected 1
     - the macro's flat extraction joins the encoder's power net to the core's vdd by label
     - high
     - the flow's power grid names its nets vddd and vss (flow/pdn.tcl); the top labels VDD on the
       core and VDDD on the encoder's strap only
     - LVS of the macro (whole run): VDD and VDDD separate nets, matched against cells/pyrac.sp;
       the macro bench's encoder power from VDDD alone: 1.91 uW at tt (whole run); fixed
   * - macro suspected 2
     - the routed netlist never simulated against the RTL
     - high
     - the macro bench counts the samples whose code at D3..D0 differs from pyrac.encoder's code of
       the thermometer that the hold latches held (row macro_code_differences, at most 0)
     - macro bench (whole run): 0 of 64 samples differ; SNDR 25.11 dB at D3..D0, the same 64 codes as the power bench's d_cosim encoder; fixed
   * - IR1
     - no macro grid reaches the supplies: 3 x 1 um Metal3 pins and a Metal4 strap's end give
       PDN-0232 and PDN-0233, and the core's grid alone leaves them unconnected (PSM-0039, PSM-0069)
     - high
     - VDDA, VDDD and VSS as TopMetal1 straps 8 um wide and the macro's whole height, over the clock
       column (VDDA) and the left dummy (VDDD, VSS), which hold no other TopMetal1; via stacks down
       to the core's vdd and vss buses and vss line and to the encoder's Metal4 straps, whose vddd
       strap flow/pdn.tcl places under VDDD's; the LEF has each strap as its pin and obstructs the
       rest (TopMetal2 over the capacitors, since a 2.2 um stripe there puts 0.107 LSB on a tap at
       the fast corner: datasheet, Integration)
     - DRC and LVS of all six cells and the lef check (pyrac_top, whole run): clean; the macro's
       sine 25.11 dB with 0 code differences (whole run); the LEF read by the stock flow's OpenROAD
       with no warning (`make macro`); the integration run's macro grid lands on the straps and
       its power-grid analysis finds every supply of the macro connected (integration bench, whole
       run, VR1); fixed
   * - IR2
     - CLK and REFN horizontal Metal2 pins under Metal3 obstruction at a side; D0, D2, D3 off the
       stock tracks (DRT-0419) when the macro is off a 3.36 um grid; pins of unequal length
     - medium
     - every signal pin on the layer that leaves its edge (Metal3 at the sides, Metal2 at the top),
       1.0 um long, its centre on a 3.36 um grid from the origin (the pin list's offsets; the
       encoder's top pins placed there by flow/pins.tcl); Magic's abstract cut at each pin's inner
       end so that no wire beyond it joins the pin (design notes, Magic's abstract takes the wire
       beyond a pin); the placement grid in the datasheet
     - the LEF (`make macro`, whole run): VIN, REFN, CLK and REFP on Metal3, RST_N and D0 to D3 on
       Metal2, each 1.0 um long with no obstruction over it; pyrac/pins.py refuses an offset off the
       grid or a pin on the wrong layer for its edge (pytest); the integration run routes every pin
       from the top's tracks with 0 routing violations and no DRT-0419 (integration bench, whole
       run); fixed
   * - IR4 (renaming)
     - the platform's ^VDD$ global connection ties the macro's analog VDD to the digital VDD
     - high
     - the supplies renamed VDDA (core), VDDD (encoder) and VSS in the pin list, cells/pyrac.sp, the
       layout, the LEF, the black box, the macro bench, README and datasheet; the corner params keep
       vdd and vddd; the integration run's own connection rules and dont_touch: row IR4 (integration)
     - LVS of the macro (whole run) against cells/pyrac.sp with VDDA, VDDD and VSS; the LEF's supply
       pins VDDA, VDDD, VSS; fixed
   * - IR5
     - the flow's VIA_* cells in the macro's GDS share names with an SoC's own, and a merge matches
       cells by name
     - medium
     - layout/pyrac.py renames every cell of the encoder's GDS that is neither the kit's standard
       cell nor the macro's own with a ``pyrac_`` prefix; the datasheet lists the GDS's cell names and
       the kit's version
     - build/gds/pyrac.gds (`make macro`, whole run's commit): 16 cells named ``pyrac`` or ``pyrac_*`` (the
       eight via cells as ``pyrac_VIA_*``) and the kit's standard cells; the datasheet's script stops on
       any other name; fixed
   * - IR3
     - no Liberty: the SoC's synthesis and STA cannot time RST_N's release or D0 to D3 against CLK;
       on the platform only ADDITIONAL_TYP_LIBS reaches STA
     - high
     - build/lib/pyrac_typ.lib, pyrac_slow.lib and pyrac_fast.lib (`make lib`, liberty/pyrac_lib.py)
       at the kit's standard-cell conditions: the routed encoder's timing models by the flow's STA
       at each of the kit's libraries (liberty/timing_model.tcl, liberty/pyrac_lib.sdc: no derate,
       no driving cell), CLK's fall to ckb's rise and the pin capacitances measured by one run a
       corner of liberty/clk_ckb.sp on the extracted macro and added in front of the encoder's
       clock; pg_pins VDDA, VDDD, VSS; D0 to D3 from CLK's fall into a 7 x 7 table, RST_N's
       recovery, removal and clear; VIN, REFP and REFN with no timing; pins from the pin list
     - the integration run reads the three files in its synthesis and STA (whole run, pyrac_top,
       integration bench): setup slack from D0 to D3 at least 898.27 ns and hold slack at least
       99.85 ns at slow and fast; signoff's kind models (`make lib-signoff`): liberty and logic
       passed (datasheet, Digital timing, with the arcs check's verdict and cost); fixed
   * - IR4 (integration)
     - the platform's ^VDD$ rule takes a macro's analog supply, and the placer buffers VIN, REFP and
       REFN (RSZ-0027)
     - high
     - flow/integration/pdn.tcl joins the macro's VDDA and VDDD by rules scoped to its instance
       (VDDA a second power net, VDDD to the top's VDD); flow/integration/dont_touch.tcl sets
       dont_touch on VIN, REFP and REFN before the floorplan; doc/integration.md gives both rules
     - integration bench (whole run): the macro's VDDA on the net VDDA, VDDD on VDD and VSS on VSS,
       each analysed and connected (unconnected supply pins 0), no buffer on the analog nets,
       routing and antenna violations 0; without dont_touch the flow put buffers on the analog
       ports and stopped in placement (a trial of the integration run's first cut, RSZ-0027 and
       RSZ-2008); with the macro's VDDA joined to VDD in flow/integration/pdn.tcl the flow stopped
       at its power grid (PDN-1006, no VDDA net: a hand run on a copy, 15:02 UTC), so no run of
       this script joins the two unseen; the bench itself does not compare VDDA's net with VDDD's;
       fixed
   * - VR1
     - the platform's grid script joins and draws only VDD and VSS, and the final report analyses
       only PWR_NETS_VOLTAGES, so a check of unconnected supplies would pass a macro with none
     - high
     - the integration run's own grid (flow/integration/pdn.tcl: a ring of VDD, VSS and VDDA that
       holds the top's supply pins, VDDA's own TopMetal2 stripes across its strap, a macro grid from
       TopMetal2 to the TopMetal1 straps) and PWR_NETS_VOLTAGES = VDD 1.2 VDDA 1.2; the bench
       counts each supply pin of the macro with no net, whose net the analysis did not analyse, or
       which it found unconnected, and reads the final report's stop at PSM-0069 as such a finding
     - integration bench (whole run): 0 pins; the planted case tests/faults/vdda_dropped.patch
       (VDDA's stripes dropped) caught by the row integration_unconnected_supplies (2 pins: VDDA
       found unconnected, VSS not analysed after the report stopped); fixed
   * - VR4
     - comparing the Liberty with the macro bench's edges would be a check of the project's own;
       arcs on the pending list would block every release; D cannot fall with VIN held at one
       level
     - medium
     - no own check: liberty/pyrac_lib.toml (kind models, including the locked
       signoff/pyrac_lib.limits.toml) lives outside signoff/ and `make lib-signoff` runs it; VIN is
       a data input driven rail to rail, REFP and REFN biased, so the code steps between 0 and 15;
       the Liberty's function has the comparators' register (VIN at CLK's rise) and the encoder's
       (at CLK's fall, cleared by RST_N) (design notes, the Liberty's function)
     - `make lib-signoff`: its verdict, each check's result and its cost in the datasheet (Digital
       timing); logic 12 of 12 items at three corners, 62.4 core-minutes (the logic check alone,
       2026-12-25 13:08 UTC, on the Liberty that `make lib` at cb724f7 rebuilt the same, diffed);
       fixed
   * - VR5
     - a characteriser replaying the extracted macro at three corners, and power-down benches,
       would take the whole run over the cap
     - medium
     - the Liberty from the routed encoder's timing models and one clock-buffer run a corner
       (1.6 to 2.1 core-minutes each); the arcs replay only in `make lib-signoff`, outside CI; the
       power-down benches come with the power-down mode
     - `make lib` at cb724f7: 5.4 core-minutes for its three runs; the integration bench about 1.1
       core-minutes and its planted case about 1 more; the whole run's cost in the README; partly
       built (the power-down benches on signoff/pending, VR5)
   * - statements to integrators
     - leakage without CLK's level (stopped high, far over); a stiff VIN said to move trip points
       15 to 50 mV, from no run
     - low
     - CLK stopped low stated; the VIN clause withdrawn
     - documents only, nothing rerun
