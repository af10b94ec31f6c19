set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set results [file join $work results sky130hd controller base]
set log [file join $work flow.log]

# ORFS tracks only some of its inputs, so every run starts from an empty work folder
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}
file mkdir $work

set start [clock seconds]
set status [catch {
  exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow controller.mk] WORK_HOME=$work finish >& $log
} message]
set elapsed [expr {[clock seconds] - $start}]
set channel [open $log a]
puts $channel "flow: $elapsed s"
close $channel
if {$status} {
  puts stderr "flow: ORFS failed after $elapsed s, see $log"
  exit 1
}

foreach name {6_final.odb 6_final.v 6_final.spef} {
  if {![file exists [file join $results $name]]} {
    puts stderr "flow: no $name in $results"
    exit 1
  }
}

# NO LATCHES
# The kit's clock gates are the only latches the controller may hold. Any other is a coding error
# in the state machine.
set channel [open [file join $results 1_2_yosys.v]]
set netlist [read $channel]
close $channel
foreach {match cell} [regexp -all -inline {sky130_fd_sc_hd__(s?dl(?:x|r|clkp)\w*)\s+\S+} $netlist] {
  if {![string match dlclkp_* $cell]} {
    puts stderr "flow: synthesis made a latch: $match"
    exit 1
  }
}

puts "flow: $results in $elapsed s"
