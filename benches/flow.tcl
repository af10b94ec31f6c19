namespace eval flow {
  variable results {build flow results sky130hd controller base}
  variable route_log {build flow logs sky130hd controller base 5_2_route.log}
  # Liberty corner and wire RC of each timing run
  variable corners {
    slow {ss_100C_1v60 max}
    fast {ff_n40C_1v95 min}
  }
}

proc flow::read_text {path what} {
  if {![file readable $path]} {
    error "$what $path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# READING TOOL OUTPUT

# Worst setup and hold slack in ns of one OpenROAD session: the lines of report_worst_slack -max
# and -min, each exactly once, in a session whose report_units gives the time in ns. A timer warning
# means that some constraint was not applied as written, so it fails too.
proc flow::read_slacks {path} {
  set text [read_text $path "timing log"]
  if {[regexp -line {^(\[WARNING STA-[0-9]+\]|Warning:).*$} $text warning]} {
    error "$path: $warning"
  }
  if {![regexp -line {^\s*time 1ns\s*$} $text]} {
    error "$path: no time unit of 1ns"
  }
  set slacks {}
  foreach side {max min} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
      error "$path: expected one 'worst slack $side' line"
    }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
      error "$path: unreadable $side slack '$value'"
    }
    lappend slacks $value
  }
  return $slacks
}

# Worst setup and worst hold slack over the logs of several corners.
proc flow::worst_slacks {paths} {
  if {[llength $paths] == 0} {
    error "no timing logs"
  }
  set setups {}
  set holds {}
  foreach path $paths {
    lassign [read_slacks $path] setup hold
    lappend setups $setup
    lappend holds $hold
  }
  return [list [tcl::mathfunc::min {*}$setups] [tcl::mathfunc::min {*}$holds]]
}

# Violations left by the detailed router: the count of its last iteration. An antenna repair routes
# again, so the log can hold several runs, and the last one must have completed.
proc flow::read_route_violations {path} {
  set text [read_text $path "detailed route log"]
  set complete [string last {[INFO DRT-0198] Complete detail routing.} $text]
  if {$complete < 0} {
    error "$path: the detailed router did not complete"
  }
  set pattern {\[INFO DRT-0199\]\s+Number of violations = (\S+)}
  if {[regexp $pattern [string range $text $complete end]]} {
    error "$path: a routing run after the last completion did not complete"
  }
  set counts [regexp -all -inline $pattern [string range $text 0 $complete]]
  if {[llength $counts] == 0} {
    error "$path: no violation count"
  }
  set count [string trimright [lindex $counts end] .]
  if {![string is digit -strict $count]} {
    error "$path: unreadable violation count '$count'"
  }
  return $count
}

# TIMING RUNS

# One OpenROAD session at one corner: the routed database, the committed SDC with the tree built,
# and parasitics extracted afresh with the kit's rules. Returns the session's log.
proc flow::time_corner {root work corner} {
  variable results
  variable corners
  lassign [dict get $corners $corner] library rc
  set kit [file join $::env(PDK_ROOT) sky130A]
  set liberty [file join $kit libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$library.lib]
  set rules [file join $kit libs.tech openlane rules.openrcx.sky130A.$rc.calibre]
  set odb [file join $root {*}$results 6_final.odb]
  set sdc [file join $root flow controller.sdc]
  foreach path [list $odb $sdc $liberty $rules] {
    if {![file readable $path]} {
      error "$path is missing"
    }
  }

  set script [file join $work timing_$corner.tcl]
  set log [file join $work timing_$corner.log]
  set channel [open $script w]
  puts $channel [join [list \
    [list read_liberty $liberty] \
    [list read_db $odb] \
    {set ::clock_tree_built 1} \
    [list read_sdc $sdc] \
    {define_process_corner -ext_model_index 0 X} \
    [list extract_parasitics -ext_model_file $rules] \
    [list write_spef [file join $work $corner.spef]] \
    [list read_spef [file join $work $corner.spef]] \
    report_units \
    {report_worst_slack -max -digits 4} \
    {report_worst_slack -min -digits 4}] \n]
  close $channel

  if {[catch {exec openroad -no_init -threads 1 -exit $script >& $log} message]} {
    error "openroad failed at the $corner corner: $message (see $log)"
  }
  return $log
}

proc flow::main {root work} {
  variable corners
  variable route_log
  file mkdir $work
  set logs {}
  foreach corner [dict keys $corners] {
    lappend logs [time_corner $root $work $corner]
  }
  lassign [worst_slacks $logs] setup hold
  # The detailed router's own count at the end of its last run
  set violations [read_route_violations [file join $root {*}$route_log]]

  puts "setup_slack_ns = $setup"
  puts "hold_slack_ns = $hold"
  puts "route_violations = $violations"
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
  set root [file normalize [file join [file dirname [info script]] ..]]
  if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
  } else {
    set work [file join $root build work flow bench]
  }
  if {[catch {flow::main $root $work} message]} {
    puts stderr "flow: $message"
    exit 1
  }
}
