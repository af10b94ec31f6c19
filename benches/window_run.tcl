# Runs the window testbench at typical through signoff sim and prints its codes and figures. It exits 0
# when the testbench did its job, although signoff sim also reports rows of parts not built yet.
# Usage: tclsh benches/window_run.tcl OUT_FOLDER
set root [file normalize [file join [file dirname [info script]] ..]]
set figures {offset_lsb window_error_lsb offset_raw_lsb raw_spare_codes vcmp_deviation_uv}

proc window_run {root out figures} {
  set status [catch {exec signoff sim [file join $root signoff tupwin.toml] adc_window --corner tt \
    --samples 0 --out $out 2>@1} report]
  set log [file join $out spec adc_window tt command.log]
  if {![file readable $log]} {
    error "no testbench log $log; signoff sim said:\n$report"
  }
  set channel [open $log]
  set text [read $channel]
  close $channel
  foreach name $figures {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)$" $text]} {
      error "the window testbench printed no $name (see $log)"
    }
  }
  foreach line [split $text \n] {
    if {[regexp {^(setpoint|conversion|[a-z_]+ = )} $line]} {
      puts $line
    }
  }
  puts [lindex [split [string trim $report] \n] end]
}

if {$argc != 1} {
  puts stderr "usage: tclsh benches/window_run.tcl OUT_FOLDER"
  exit 2
}
if {[catch {window_run $root [file normalize [lindex $argv 0]] $figures} message]} {
  puts stderr "window_run: $message"
  exit 1
}
