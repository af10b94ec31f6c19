namespace eval logic {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable bench_cycles 120000        ;# the controller bench ends near 46300
  variable reset_cycles 5000          ;# the reset test ends near 1510
  variable usage "usage: tclsh benches/logic.tcl ?-netlist GATE_NETLIST?"
}

# ICARUS

proc logic::kit_models {} {
  if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
  }
  set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
  set models [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
  foreach path $models {
    if {![file readable $path]} {
      error "kit model $path is missing"
    }
  }
  return $models
}

# Compiles $sources with top module $top into $folder/$name.vvp. $delay is the kit models' unit delay.
proc logic::compile {folder name top delay sources} {
  foreach path $sources {
    if {![file readable $path]} {
      error "source $path is missing"
    }
  }
  set output [file join $folder $name.vvp]
  set log [file join $folder $name.iverilog.log]
  file delete -force $output
  if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=$delay -s $top -o $output {*}$sources \
                > $log 2>@1} message]} {
    error "compile of $name failed: $message (see $log)"
  }
  return $output
}

# Runs a compiled testbench for at most $cycles clock cycles and returns its log.
proc logic::simulate {vvp log cycles} {
  file delete -force $log
  if {[catch {exec vvp -n $vvp +max_cycles=$cycles > $log 2>@1} message]} {
    error "[file rootname [file tail $vvp]] run failed: $message (see $log)"
  }
  return [read_log $log]
}

proc logic::read_log {path} {
  if {![file readable $path]} {
    error "simulation log $path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# LOG PARSING

# The count that a testbench prints as its last line, "$name=N". Only Icarus's note on $finish may
# follow it, and an error line anywhere voids the run.
proc logic::final_count {text name} {
  set lines {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [regexp {^\S+:\d+: \$finish called at } $line]} continue
    if {[regexp {^(FATAL|ERROR|VVP error|Segmentation fault)} $line]} {
      error "the run failed: '$line'"
    }
    lappend lines $line
  }
  if {[llength $lines] == 0} {
    error "the log is empty"
  }
  set last [lindex $lines end]
  if {![string match "$name=*" $last]} {
    error "the run did not finish: no final '$name=' line, the last line is '[string range $last 0 99]'"
  }
  set value [string range $last [string length "$name="] end]
  if {![regexp {^[0-9]{1,9}$} $value]} {
    error "garbled count '$last'"
  }
  return [scan $value %d]
}

# A count that the log prints once on a line of its own, "$name=N", anywhere before the final count
proc logic::count_line {text name} {
  set values {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {![string match "$name=*" $line]} continue
    set value [string range $line [string length "$name="] end]
    if {![regexp {^[0-9]{1,9}$} $value]} {
      error "garbled count '$line'"
    }
    lappend values [scan $value %d]
  }
  if {[llength $values] != 1} {
    error "the log gives [llength $values] '$name=' lines, expected 1"
  }
  return [lindex $values 0]
}

# Failed checks of the controller bench, each a list of case, edge and text, from the lines that start
# with $tag. Their number must match the count.
proc logic::failed_checks {text count {tag logic_fail}} {
  set checks {}
  foreach line [split $text \n] {
    if {![string match "$tag *" $line]} continue
    if {![regexp "^$tag case=(\\S+) edge=(\[0-9\]+): (.+)\$" [string trim $line] -> name edge what]} {
      error "garbled failure line '$line'"
    }
    lappend checks [list $name $edge $what]
  }
  if {[llength $checks] != $count} {
    error "the log lists [llength $checks] failed checks against a count of $count"
  }
  return $checks
}

# Output bits that the reset test found unknown, each a list of bit and text. Their number must match
# the final count.
proc logic::unknown_bits {text count} {
  set bits {}
  foreach line [split $text \n] {
    if {![string match "reset_unknown *" $line]} continue
    if {![regexp {^reset_unknown (\S+) (.+)$} [string trim $line] -> name what]} {
      error "garbled unknown-output line '$line'"
    }
    lappend bits [list $name $what]
  }
  if {[llength $bits] != $count} {
    error "the log lists [llength $bits] unknown output bits against a count of $count"
  }
  return $bits
}

# BENCH

proc logic::controller_bench {folder models} {
  variable root
  variable bench_cycles
  set sources [concat $models [list [file join $root rtl controller.sv] [file join $root model adc_model.sv] \
    [file join $root benches logic linear_core.sv] [file join $root benches logic controller_tb.sv]]]
  set vvp [compile $folder controller_tb controller_tb #0 $sources]
  set log [file join $folder controller_tb.log]
  set text [simulate $vvp $log $bench_cycles]
  set count [final_count $text logic_failures]
  set checks [failed_checks $text $count]
  set rounding [count_line $text rounding_failures]
  set rounding_checks [failed_checks $text $rounding rounding_fail]
  foreach line [split $text \n] {
    if {[regexp {^logic_case (\S+) checks=([0-9]+) failures=([0-9]+)} $line -> name made failed]} {
      puts [format "case %-22s %5d checks, %d failed" $name $made $failed]
    }
  }
  set shown 0
  foreach check $checks {
    lassign $check name edge what
    if {[incr shown] > 40} {
      puts "and [expr {[llength $checks] - 40}] more failed checks in $log"
      break
    }
    puts "failed check in $name at edge $edge: $what"
  }
  foreach check [lrange $rounding_checks 0 39] {
    lassign $check name edge what
    puts "failed rounding check in $name at edge $edge: $what"
  }
  if {[llength $rounding_checks] > 40} {
    puts "and [expr {[llength $rounding_checks] - 40}] more failed rounding checks in $log"
  }
  return [list $count $rounding]
}

# The reset test on the RTL, or on a gate-level netlist with the kit's unit delays.
proc logic::reset_test {folder models name design delay} {
  variable root
  variable reset_cycles
  set vvp [compile $folder reset_tb_$name reset_tb $delay [concat $models [list $design \
    [file join $root benches logic reset_tb.sv]]]]
  set text [simulate $vvp [file join $folder reset_tb_$name.log] $reset_cycles]
  set count [final_count $text unknown_outputs]
  set bits [unknown_bits $text $count]
  puts "reset test on the $name ([file tail $design]): $count output bits found unknown"
  foreach bit $bits {
    puts "  [join $bit]"
  }
  return $count
}

proc logic::main {arguments} {
  variable usage
  variable root
  set netlist ""
  if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-netlist"} {
    set netlist [file normalize [lindex $arguments 1]]
  } elseif {[llength $arguments] != 0} {
    error $usage
  }
  if {![info exists ::env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
  }
  set folder [file normalize $::env(SIGNOFF_DIR)]
  file mkdir $folder
  set models [kit_models]

  lassign [controller_bench $folder $models] failures rounding
  set unknown [reset_test $folder $models rtl [file join $root rtl controller.sv] #0]
  if {$netlist ne ""} {
    incr unknown [reset_test $folder $models netlist $netlist #1]
  }
  puts "failures = $failures"
  puts "rounding_failures = $rounding"
  puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file tail $argv0] eq "logic.tcl"} {
  if {[catch {logic::main $argv} message]} {
    puts stderr "logic: $message"
    exit 1
  }
}
