# SIGN-OFF STYLE TIMING OF THE ROUTED BLOCK
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SDC)

foreach corner {slow fast} {
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
}

# CELL COUNT
# Taps and fill are physical only and left out.
set logic 0
set physical 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] isCore] && [llength [sta::find_liberty_cell [[$inst getMaster] getName]]] > 0
      && [regexp {__(fill|tapvpwrvgnd|decap)} [[$inst getMaster] getName]] == 0} {
    incr logic
  } else {
    incr physical
  }
}
puts "cells logic $logic"
puts "cells physical $physical"
