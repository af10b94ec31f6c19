proc dvdd_power {root out inputs_file} {
  file mkdir $out
  set results [file join $root build flow results sky130hd controller base]
  foreach name {6_final.odb 6_final.v 6_final.spef} {
    if {![file readable [file join $results $name]]} {
      error "routed controller [file join $results $name] is missing (make flow)"
    }
  }
  set ::env(TUPWIN_OUT) $out
  set ::env(TUPWIN_RESULTS) $results
  set ::env(TUPWIN_SDC) [file join $root flow controller.sdc]
  set ::env(TMPDIR) /tmp
  set verilog $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

  # GATE-LEVEL ACTIVITY
  # 6_final.v leaves out the taps, fill, antenna diodes and power pins, so the kit's functional
  # models serve. The power run reads the database, which holds them all.
  set inputs [file join $out inputs.txt]
  set channel [open $inputs w]
  puts $channel [join $inputs_file \n]
  close $channel
  exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity_tb -o [file join $out activity.vvp] \
    [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v] \
    [file join $results 6_final.v] [file join $root flow activity_tb.sv] > [file join $out iverilog.log] 2>@1
  exec vvp -n [file join $out activity.vvp] +inputs=$inputs +vcd=[file join $out activity.vcd] \
    > [file join $out activity.log] 2>@1
  set channel [open [file join $out activity.log]]
  set text [read $channel]
  close $channel
  if {![regexp {activity_tb conversions=([0-9]+)} $text -> conversions] || $conversions == 0} {
    error "gate-level activity run gave no conversions (see [file join $out activity.log])"
  }

  # POWER
  exec openroad -no_init -threads 1 -exit [file join $root flow report_power.tcl] > [file join $out power.rpt] 2>@1
  return [read_total_power [file join $out power.rpt]]
}

# Total power in uW from OpenSTA's report_power: the Total row, its fourth number, in watts. The
# activity must come from the simulation, and every file must have been read without a warning.
proc read_total_power {path} {
  if {![file readable $path]} {
    error "power report $path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  if {[regexp -line {^(\[WARNING \S+\]|Warning).*$} $text warning]} {
    error "$path: $warning"
  }
  if {![regexp -line {^Annotated ([0-9]+) pin activities} $text -> pins] || $pins == 0} {
    error "no pin activities from the simulation in $path"
  }
  if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage total]} {
    error "no Total row in $path"
  }
  if {![string is double -strict $total] || $total <= 0} {
    error "unreadable total power '$total' in $path"
  }
  return [expr {$total * 1e6}]
}

# Usage: tclsh flow/dvdd_power.tcl OUT_FOLDER INPUTS_FILE
if {[info exists argv0] && [file tail $argv0] eq "dvdd_power.tcl"} {
  lassign $argv out inputs_file
  set root [file normalize [file join [file dirname [info script]] ..]]
  source [file join $root benches lib converter.tcl]
  set inputs {}
  foreach row [converter::read_cases $inputs_file 1] { lappend inputs [lindex $row 0] }
  if {[catch {dvdd_power $root [file normalize $out] $inputs} power]} {
    puts stderr "dvdd_power: $power"
    exit 1
  }
  puts [format "dvdd_uw = %.2f" $power]
}
