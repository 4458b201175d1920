# PYRAC: integrating the macro

The integrator's page: what the SoC's flow reads, how it is built, and the rules that the macro
needs around it. flow/integration/ is a worked example that the project runs in CI: the smallest
MCU-side top (the macro and four registers taking its code) through the stock OpenROAD flow on
ihp-sg13g2, with no hand edit (the integration run). Its figures are in the README's results.

## Views and how they are built

| view | file | built by |
|---|---|---|
| layout | build/gds/pyrac.gds | `make macro` (layout/pyrac.py: the drawn core and the encoder routed by the stock flow) |
| abstract | build/lef/pyrac.lef | `make macro` (Magic's abstract, layout/pyrac_lef.tcl), read by the stock flow's OpenROAD with no warning |
| timing | build/lib/pyrac_typ.lib, pyrac_slow.lib, pyrac_fast.lib | `make lib` (liberty/pyrac_lib.py), after `make macro` |
| Verilog black box | rtl/pyrac.v | `make blackbox` (rtl/pyrac_blackbox.py), committed; supplies as ports under `USE_POWER_PINS` |
| pin list | cells/pyrac.pins | written by hand: the one list that the layout, the LEF, the black box and the Liberty take their pins from |

The Liberty's corners are the kit's standard-cell conditions: typ 1.20 V 25 C, slow 1.08 V 125 C,
fast 1.32 V -40 C, so that the SoC's STA loads it beside the kit's libraries. They lie outside the
converter's 0 to 70 C: only the digital timing is given there. On the stock flow's ihp-sg13g2
platform the typical library reaches synthesis and STA only through ADDITIONAL_TYP_LIBS (the
platform builds LIB_FILES from TYP_LIB_FILES); with CORNERS = slow fast, ADDITIONAL_SLOW_LIBS and
ADDITIONAL_FAST_LIBS carry the other two. The datasheet's Digital timing section gives CLK to D,
RST_N's clear, recovery and removal at each corner, and the Liberty's verdict by signoff's kind
models (`make lib-signoff`).

In flow/integration/: pyrac_mcu.sv (the top), config.mk (the flow's variables), constraint.sdc,
macro.tcl (the placement), pins.tcl (the top's pins), dont_touch.tcl and pdn.tcl (the power grid).
`make integration` runs it into build/integration after `make macro` and `make lib`.

## Placement

Place the macro unrotated (R0) with its origin on a 3.36 um grid from the die's origin. Every signal
pin's centre lies on that grid from the macro's origin, and 3.36 um is a multiple of the stock
0.42 um Metal2 and 0.48 um Metal3 pitches, so the pins fall on the SoC's tracks. The outline is
696 um x 116.18 um, no multiple of 3.36 um, so a mirrored or rotated macro's pins fall off them.
flow/integration/macro.tcl places it with `place_macro ... -orientation R0 -exact` and stops when
the origin is off the grid; the flow's macro placer then has nothing to move (a halo of 10 um fits
the rows left around it).

## Supplies and the connection rules they need

VDDA (the core: comparators, hold latches, clock buffer), VDDD (the encoder) and VSS are TopMetal1
straps 8 um wide, the macro's whole height, at x 8, 24 and 36 um. A macro grid that joins TopMetal2
to TopMetal1 lands the SoC's TopMetal2 stripes on them:

    define_pdn_grid -name pyrac -voltage_domains {CORE} -macro -cells {pyrac}
    add_pdn_connect -grid pyrac -layers {TopMetal2 TopMetal1}

- VDDA must not be joined to the digital VDD. The platform's global connections match `^VDD$` on
  every instance; VDDA's name escapes that rule, and the top joins it by a rule scoped to the
  macro's instance: `add_global_connection -net VDDA -inst_pattern {^u_adc$} -pin_pattern {^VDDA$} -power`.
  VDDA is a second power net of the top with its own supply pins and its own TopMetal2 stripes
  crossing the macro's VDDA strap (set_voltage_domain ... -secondary_power {VDDA}).
- VDDD may join the MCU's core supply (the same regulator): an instance-scoped rule joins the
  macro's VDDD to the top's VDD. VSS is the top's VSS (the platform's `^VSS$` rule takes it).
- The platform's own pdn.tcl joins only ^VDD$, ^VDDPE$, ^VDDCE$ and ^VSS$ and draws only VDD and VSS
  stripes, so the top needs its own PDN_TCL (flow/integration/pdn.tcl is one).
- List both power nets in PWR_NETS_VOLTAGES (`VDD 1.2 VDDA 1.2`): the final report's power-grid
  analysis checks only the nets listed there, and a net left out is never found unconnected.
- The top's TopMetal2 stripes must cross each strap: the macro is 116 um high, so a pitch under
  that puts at least one stripe of each net across it.

## VIN, REFP and REFN

They are analog inputs with no timing in the Liberty.

- Set dont_touch on their nets before the floorplan (flow/integration/dont_touch.tcl), or the
  flow's repair and the placer's port buffering put buffers on them (RSZ-0027).
- Route them as short, wide wires, away from digital lines. REFP and REFN carry the ladder's
  current, 7.6 uA at tt (datasheet), so each ohm of wire moves the taps by 7.6 uV. VIN's
  capacitance is about 30 pF (the datasheet's Digital timing section, charge over a rail-to-rail
  step), so its source and wire charge that within the precharge.
- VIN's source impedance: every figure of the specification was simulated with VIN, REFP and REFN
  each from a 1 kohm source. The VIN source range over which every row holds is not stated yet: it
  comes with the ladder's second cut (design review VR2). Until then, drive VIN through about
  1 kohm.

## What may cross the macro

A TopMetal2 line over a capacitor couples into its top plate, which is a tap (Ctap) or VIN (Cvin):
a 2.2 um stripe across a Ctap plate couples 4.56 fF, and a 1.32 V step on it moves the tap by
3.34 mV (0.107 LSB) at the fast corner, over the 0.1 LSB of the kickback row. The LEF therefore
obstructs TopMetal2 over x 55.73 to 656.27 um, y 0 to 103.86 um (the fifteen slices' capacitors
with 2 um beyond). TopMetal2 may cross the macro over the clock column, the left dummy (where the
supply straps are), the right dummy and the encoder's strip. Metal1 to TopMetal1 are obstructed
over the extent the macro uses on each. The SoC's fill must stay out of the core: the core carries
the kit's no-fill layers (datasheet, No-fill region).

## GDS cell names and the kit's version

build/gds/pyrac.gds holds the macro's own cells, each named pyrac or pyrac_* (the flow's via cells
renamed pyrac_VIA_*), and the kit's standard cells under their own names, so a merge matches only
the kit's cells, whose layout is the same in both of the machine's copies. The standard cells'
Liberty revisions: the kit's 0.1.4, the stock flow's platform 0.1.3 (datasheet, Integration); the
macro's Liberty was built with the platform's libraries, as the stock flow reads them.

## Timing against the MCU

The code is registered inside the macro at CLK's fall (the clock buffer's ckb rises then), so D0 to
D3 change about 1 ns after CLK falls and hold for the rest of the period. An MCU register on a clock
that rises with CLK samples D 900 ns after it changed (flow/integration/constraint.sdc). RST_N is
asynchronous low; its release needs the recovery and removal of the Liberty against CLK's fall.
