# Window conversions far from their set-point, each followed by a full-range conversion, on transistors.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib converter.tcl]
set converter::root $root

# CASES
# Set-point 64 with VIN at VREF puts the top plate about 0.8 V above VCMP, beyond AVDD at 1.71 V. Each
# far conversion is followed by a full-range one, first with VIN nearly unchanged, then held at VREF
# (the regulator's case), then moved to mid-scale.
set cases {
  {64 44 1}
  {64 1024 1}
  {512 1000 0}
  {64 1024 1}
  {512 1024 0}
  {64 1024 1}
  {512 512 0}
}

# VCMP at the first two decisions of each conversion
proc vcmp_lines {starts first last} {
  converter::vcmp_measures [converter::decision_strobes $starts {1 2}]
}

# Indices of the far cases: window conversions more than 0.8 V away from their set-point, each of which
# must be followed by a full-range conversion.
proc far_cases {cases vref} {
  set far {}
  for {set index 0} {$index < [llength $cases]} {incr index} {
    lassign [lindex $cases $index] setpoint input mode
    if {$mode != 1 || abs($input - $setpoint) * $vref / 1024.0 <= 0.8} continue
    set next [expr {$index + 1}]
    if {$next >= [llength $cases] || [lindex $cases $next 2] != 0} {
      error "far case '[lindex $cases $index]' is not followed by a full-range conversion"
    }
    lappend far $index
  }
  if {[llength $far] == 0} {
    error "no far case among the cases"
  }
  return $far
}

# Figures of a run, from its cases, codes, over bits and code errors.
proc far_input_figures {cases codes overs errors vref} {
  set count [llength $cases]
  if {[llength $codes] != $count || [llength $overs] != $count || [llength $errors] != $count} {
    error "$count cases, [llength $codes] codes, [llength $overs] over bits, [llength $errors] errors"
  }
  set far [far_cases $cases $vref]
  set far_overs {}
  set next_errors {}
  set near_overs {}
  set near_errors {}
  for {set index 0} {$index < $count} {incr index} {
    if {$index in $far} {
      lappend far_overs [lindex $overs $index]
      lappend next_errors [lindex $errors [expr {$index + 1}]]
    } elseif {[lindex $cases $index 2] == 1} {
      lappend near_overs [lindex $overs $index]
      lappend near_errors [lindex $errors $index]
    }
  }
  set figures [dict create far_over [tcl::mathfunc::min {*}$far_overs] \
    next_full_error_lsb [converter::worst_abs $next_errors]]
  if {[llength $near_overs]} {
    dict set figures near_over [tcl::mathfunc::max {*}$near_overs]
    dict set figures near_error_lsb [converter::worst_abs $near_errors]
  }
  return $figures
}

proc main {} {
  set vref $::env(SIGNOFF_VREF)
  set run [converter::run_sequence adc_far_input 1 $::cases vcmp_lines]
  set codes [dict get $run codes]
  set overs [dict get $run overs]
  set errors [converter::code_errors $codes [dict get $run inputs_v] $vref]
  foreach row $::cases code $codes over $overs error $errors {
    lassign $row setpoint input mode
    puts [format "%-10s setpoint %4d input %7.2f LSB code %4d over %d error %+6.2f LSB" \
      [expr {$mode ? "window" : "full range"}] [expr {int($setpoint)}] $input $code $over $error]
  }

  set figures [far_input_figures $::cases $codes $overs $errors $vref]
  dict for {name value} $figures {
    puts [format "%s = %s" $name [expr {[string match *_lsb $name] ? [format %.4f $value] : $value}]]
  }

  # VCMP at the first two decisions, against the first decision of the near window conversion
  set strobes [converter::decision_strobes [dict get $run starts] {1 2}]
  set names {}
  for {set index 0} {$index < [llength $strobes]} {incr index} { lappend names vcmp_$index }
  set values [converter::read_measures [dict get $run log] $names]
  set deviations {}
  foreach name $names {
    lappend deviations [expr {([dict get $values $name] - [dict get $values vcmp_0]) * 1e6}]
  }
  set after {}
  foreach index [far_cases $::cases $vref] {
    lappend after {*}[lrange $deviations [expr {2 * $index + 2}] [expr {2 * $index + 3}]]
  }
  foreach row $::cases {first second} $deviations {
    puts [format "setpoint %4d input %7.2f LSB: VCMP at decisions 1 and 2 %+.1f %+.1f uV" \
      [expr {int([lindex $row 0])}] [lindex $row 1] $first $second]
  }
  puts [format "vcmp_shift_uv = %.2f" [converter::worst_abs $deviations]]
  puts [format "next_vcmp_shift_uv = %.2f" [converter::worst_abs $after]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[catch main message]} {
    puts stderr "adc_far_input: $message"
    exit 1
  }
}
