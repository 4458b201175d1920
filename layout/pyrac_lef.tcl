# Magic's abstract of the drawn macro (PYRAC architecture, Views and integration): build/lef/pyrac.lef
# from build/gds/pyrac.gds, the pins as their shapes, all other metal as obstruction, the outline as
# size. Run from the project's root by `make macro`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pyrac_lef.tcl
# The top cell's labels are exactly the macro's pins (layout/pyrac.py labels nothing else there),
# each on its pin shape; directions and uses come from the pin list.
source flow/pinlist.tcl
gds readonly true
gds read build/gds/pyrac.gds
load pyrac
# the abstract from a flat copy, whose own paint the cuts below can take (the GDS is untouched)
flatten -dotoplabels pyrac_abstract
load pyrac_abstract
select top cell
port makeall
foreach pin [pyrac_pins] {
  set name [dict get $pin name]
  port $name use [dict get $pin use]
  port $name class [dict get $pin direction]
}

# in the abstract only: each signal pin cut from the wire beyond its inner end, and TopMetal2 painted
# over the capacitors' top plates, so that it is obstructed there (both written by layout/pyrac.py)
source build/layout/pyrac_abstract.tcl

file mkdir build/lef
lef write build/lef/pyrac.lef.magic -hide

# Magic writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and readers warn of: dropped.
# The flat copy's name is the macro's again.
set in [open build/lef/pyrac.lef.magic]
set out [open build/lef/pyrac.lef w]
foreach line [split [string trimright [read $in] "\n"] "\n"] {
  if {[string match "*NOWIREEXTENSIONATPIN*" $line]} { continue }
  regsub {^(MACRO|  FOREIGN|END) pyrac_abstract( ;)?$} $line {\1 pyrac\2} line
  puts $out $line
}
close $in
close $out
file delete build/lef/pyrac.lef.magic
quit -noprompt
