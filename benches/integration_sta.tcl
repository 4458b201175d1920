# The integration bench's look at the final database (run by the stock flow's `make run`, with the
# flow's variables: its corners' libraries, RESULTS_DIR). It loads the final database as the flow's
# final report does, with the SDC that the final report read and the parasitics that it extracted,
# and prints, one line each, for benches/integration_bench.py:
#   macro NAME             the one instance of pyrac
#   supply PIN NET         each of its supply pins (PYRAC_SUPPLY_PINS) and its net, or -
#   path CHECK CORNER BIT START END KIND SLACK   the worst path through D<BIT> at each corner, setup
#                          (max) and hold (min); KIND is register when END is a register's data
#                          pin; slack in ns
#   integration_sta done
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set block [ord::get_db_block]
set macros {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "pyrac"} { lappend macros $inst }
}
if {[llength $macros] != 1} { error "integration_sta: [llength $macros] instances of pyrac, not one" }
set macro [lindex $macros 0]
set name [$macro getName]
puts "macro $name"

foreach pin $::env(PYRAC_SUPPLY_PINS) {
  set iterm [$macro findITerm $pin]
  if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
    puts "supply $pin -"
  } else {
    puts "supply $pin [[$iterm getNet] getName]"
  }
}

set data_pins {}
foreach pin [all_registers -data_pins] { lappend data_pins [get_full_name $pin] }

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    for {set bit 0} {$bit < 4} {incr bit} {
      set paths [find_timing_paths -through [get_pins "$name/D$bit"] -path_delay $delay \
                   -corner $corner -group_path_count 1]
      if {[llength $paths] != 1} {
        error "integration_sta: [llength $paths] $check paths through $name/D$bit at $corner"
      }
      set path [lindex $paths 0]
      set end [get_full_name [get_property $path endpoint]]
      set kind [expr {[lsearch -exact $data_pins $end] >= 0 ? "register" : "other"}]
      puts [format "path %s %s %d %s %s %s %.4f" $check $corner $bit \
              [get_full_name [get_property $path startpoint]] $end $kind [get_property $path slack]]
    }
  }
}
puts "integration_sta done"
