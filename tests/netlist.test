package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# The unit lines of each array section of cdac_array.spice, in order
proc section_units {path heading} {
  set channel [open $path]
  set lines [split [read $channel] \n]
  close $channel
  set start [lsearch -exact $lines $heading]
  if {$start < 0} {
    error "no section '$heading' in $path"
  }
  set units {}
  foreach line [lrange $lines [expr {$start + 1}] end] {
    if {$line eq ""} break
    if {[string match "x*cap_mim_m3_1*" $line]} { lappend units $line }
  }
  return $units
}

foreach {part heading} {upper {* UPPER ARRAY ON TOP} lower {* LOWER ARRAY ON TOP_LSB} range {* RANGE CAPACITORS}} {
  test cdac_array-$part "the $part units of cdac_array.spice are the generator's" -body {
    set generated [split [string trim [exec tclsh [file join $root analog cdac_array.tcl] $part]] \n]
    expr {$generated eq [section_units [file join $root analog cdac_array.spice] $heading]}
  } -result 1
}

test cdac_array-count {31 units a side and three range units} -body {
  list [llength [section_units [file join $root analog cdac_array.spice] {* UPPER ARRAY ON TOP}]] \
       [llength [section_units [file join $root analog cdac_array.spice] {* LOWER ARRAY ON TOP_LSB}]] \
       [llength [section_units [file join $root analog cdac_array.spice] {* RANGE CAPACITORS}]]
} -result {31 31 3}

test cdac_array-usage {an unknown section fails} -body {
  exec tclsh [file join $root analog cdac_array.tcl] middle
} -returnCodes error -match glob -result {usage:*}

cleanupTests
