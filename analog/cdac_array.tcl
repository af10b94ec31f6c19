# Types out the unit-capacitor lines of cdac_array.spice: one cap_mim_m3_1 instance per unit, so that each
# unit takes its own mismatch draw. Usage: tclsh analog/cdac_array.tcl upper|lower|range
set unit "sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8"

proc units {bits node prefix bottom} {
  foreach bit $bits {
    set count [expr {1 << ($bit % 5)}]
    for {set index 1} {$index <= $count} {incr index} {
      puts "x$prefix${bit}_$index $node $bottom$bit $::unit"
    }
  }
}

switch -- [lindex $argv 0] {
  upper { units {9 8 7 6 5} top c bot }
  lower { units {4 3 2 1 0} top_lsb c bot }
  range {
    foreach k {2 1 0} { puts "xcr${k}_1 top rbot$k $unit" }
  }
  default {
    puts stderr "usage: tclsh analog/cdac_array.tcl upper|lower|range"
    exit 1
  }
}
