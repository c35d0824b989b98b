# T pins on the bottom edge, each above the comparator that drives it

# The comparator array is 199.6 um wide, and comparator k's T leaves it 7.0 + 11.6 k um from its
# left edge. The die has the array's width, so the same offsets hold here.
for {set k 1} {$k <= 15} {incr k} {
  place_pin -pin_name "thermometer\[$k\]" -layer met2 -location [list [expr {7.0 + 11.6 * $k}] 0]
}
