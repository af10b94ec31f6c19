# Window conversions after a calibration at N = 1, on transistors.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib converter.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib linearity.tcl]
set converter::root $root
set model::root $root

# Window decisions 2 to 6 have no redundancy, so VCMP is read at their strobes
set unredundant {2 3 4 5 6}

proc vcmp_lines {starts first last} {
  converter::vcmp_measures [converter::decision_strobes $starts $::unredundant]
}

proc main {} {
  set result [converter::window_codes adc_window vcmp_lines]
  set errors [dict get $result errors]
  set calibration [dict get $result calibration]
  puts [format "offset_lsb = %.4f" [converter::mean $errors]]
  puts [format "window_error_lsb = %.4f" [converter::worst_abs $errors]]
  puts [format "offset_raw_lsb = %.4f" [converter::raw_offset $calibration]]
  puts [format "raw_spare_codes = %.2f" [converter::raw_spare $calibration 1119]]

  set strobes [converter::decision_strobes [dict get $result starts] $::unredundant]
  set names [list vcmp_settled]
  for {set index 0} {$index < [llength $strobes]} {incr index} { lappend names vcmp_$index }
  set values [converter::read_measures [dict get $result log] $names]
  set settled [dict get $values vcmp_settled]
  set deviations {}
  for {set index 0} {$index < [llength $strobes]} {incr index} {
    lappend deviations [expr {([dict get $values vcmp_$index] - $settled) * 1e6}]
  }
  set count [llength $::unredundant]
  foreach start [dict get $result starts] {
    set row [lrange $deviations 0 [expr {$count - 1}]]
    set deviations [lrange $deviations $count end]
    lappend worst [converter::worst_abs $row]
    puts [format "conversion at %9.2f ns: VCMP at decisions 2 to 6 %s uV" $start \
      [join [lmap value $row { format %+.1f $value }] " "]]
  }
  puts [format "vcmp_deviation_uv = %.2f" [converter::worst_abs $worst]]

  # The model at this corner, from its own block runs, on the same inputs without noise
  set folder [file join $::env(SIGNOFF_DIR) model]
  set parameters [model::parameters $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
  model::write_parameters [file join $folder model.params] $parameters
  set model_codes {}
  foreach record [model::window_codes [model::compile $folder] $folder $parameters 0] {
    lappend model_codes [dict get $record code]
  }
  set agreement [linearity::agreement $model_codes [dict get $result codes]]
  puts "model codes: $model_codes"
  puts [format "model_agree_lsb = %d" [dict get $agreement worst]]
}

if {[catch main message]} {
  puts stderr "adc_window: $message"
  exit 1
}
