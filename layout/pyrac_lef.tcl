# Magic's abstract of the drawn macro (PYRAC architecture, Macro, Views): build/lef/pyrac.lef from
# build/gds/pyrac.gds, pins on their metal, all other metal as obstruction, the outline as size.
# Run from the project's root by `make macro`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pyrac_lef.tcl
# The top cell's labels are exactly the macro's pins (layout/pyrac.py labels nothing else there).
gds readonly true
gds read build/gds/pyrac.gds
load pyrac
select top cell
port makeall
foreach pin {VDD VDDD} { port $pin use power; port $pin class inout }
port VSS use ground
port VSS class inout
foreach pin {VIN REFP REFN} { port $pin use analog; port $pin class input }
foreach pin {CLK RST_N} { port $pin use signal; port $pin class input }
foreach pin {D0 D1 D2 D3} { port $pin use signal; port $pin class output }
file mkdir build/lef
lef write build/lef/pyrac.lef -hide
quit -noprompt
