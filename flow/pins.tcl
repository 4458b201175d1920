# PYRAC encoder pins (IO_CONSTRAINTS, sourced by the flow at floorplan), all on Metal2.
# therm[k] on the bottom edge straight over the core's t_k (x = 41.34 + 40 k), clk over the core's
# ckb (x = 8.0); rst_n and code on the top edge. The placer snaps each to its Metal2 track (0.48 um).
# Each pin is 0.2 um wide (Metal2's minimum) and 1.0 um deep from the die's edge.
set die_top [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]]
place_pin -pin_name clk -layer Metal2 -location {8.0 0} -pin_size {0.2 1.0} -force_to_die_boundary
for {set k 1} {$k <= 15} {incr k} {
  place_pin -pin_name "therm\[$k\]" -layer Metal2 -location [list [expr {41.34 + 40 * $k}] 0] \
    -pin_size {0.2 1.0} -force_to_die_boundary
}
place_pin -pin_name rst_n -layer Metal2 -location [list 100.0 $die_top] -pin_size {0.2 1.0} \
  -force_to_die_boundary
for {set b 0} {$b <= 3} {incr b} {
  place_pin -pin_name "code\[$b\]" -layer Metal2 -location [list [expr {110.0 + 10 * $b}] $die_top] \
    -pin_size {0.2 1.0} -force_to_die_boundary
}
