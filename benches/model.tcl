# The real-number model at one corner: its parameters from block runs, then DNL, INL, offset and ENOB over
# the mismatch seeds.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib converter.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib linearity.tcl]
set converter::root $root
set model::root $root

# Calibration at N = 16 for the offset row, and a coherent sine near 100 kHz of 4096 conversions
set offset_navg 4
set sine_count 4096
set sine_frequency 100e3
set conversion_rate [expr {1e9 / (15 * 31.25)}]

proc read_seeds {path} {
  if {![file readable $path]} {
    error "seed file $path is missing"
  }
  set channel [open $path]
  set seeds {}
  while {[gets $channel line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
      close $channel
      error "unreadable seed line '$line' in $path"
    }
    lappend seeds {*}$line
  }
  close $channel
  if {[dict size $seeds] != 20} {
    error "$path holds [dict size $seeds] seeds, 20 expected"
  }
  return $seeds
}

# Raw transitions over 0 to VREF, noise off.
proc transitions {vvp folder parameters} {
  set vref $::env(SIGNOFF_VREF)
  set records [model::simulate $vvp [file join $folder transitions.log] \
    [list +run=transitions +model_params=[file join $folder model.params] +vref=$vref +low=0 +high=$vref \
      +max_cycles=400000] model_transition]
  set result {}
  foreach record $records {
    dict set result [dict get $record code] [dict get $record volts]
  }
  return $result
}

# Mean error of the window cases after calibration at N = 2^navg, noise on.
proc window_offset {vvp folder parameters navg noise_seed} {
  set errors {}
  foreach record [model::window_codes $vvp $folder $parameters $navg $noise_seed] {
    lappend errors [expr {[dict get $record code] - [dict get $record input]}]
  }
  return [converter::mean $errors]
}

proc sine_enob {vvp folder parameters noise_seed} {
  set vref $::env(SIGNOFF_VREF)
  set periods [linearity::coherent_cycles $::sine_count $::sine_frequency $::conversion_rate]
  set records [model::simulate $vvp [file join $folder sine.log] \
    [list +run=sine +model_params=[file join $folder model.params] +vref=$vref +count=$::sine_count \
      +periods=$periods +noise_seed=$noise_seed] model_sample]
  set codes {}
  foreach record $records { lappend codes [dict get $record code] }
  set frequency [linearity::coherent_frequency $::sine_count $periods $::conversion_rate]
  return [dict get [linearity::enob $codes $frequency $::conversion_rate 1024] enob]
}

proc main {root} {
  set folder $::env(SIGNOFF_DIR)
  set header $::env(SIGNOFF_HEADER)
  set netlist $::env(SIGNOFF_NETLIST)
  set seeds [read_seeds [file join $root tests cases model_seeds.txt]]

  # NOMINAL PARAMETERS
  set nominal [model::parameters [file join $folder nominal] $header $netlist]
  model::write_parameters [file join $folder nominal model.params] $nominal
  set unit [expr {[dict get $nominal c_bottom_top_5]}]
  puts [format "nominal: c_top %.4g F (%.3f units), c_lsb %.3f units, c_bridge %.4f units, c_cmp %.3f units" \
    [dict get $nominal c_top] [expr {[dict get $nominal c_top] / $unit}] \
    [expr {[dict get $nominal c_lsb] / $unit}] [expr {[dict get $nominal c_bridge] / $unit}] \
    [expr {[dict get $nominal c_cmp] / $unit}]]
  set lsb_charge [expr {[dict get $nominal c_top] * [dict get $nominal vref] / 1024.0}]
  puts [format "nominal: switch charge %.3f %+.3f VIN %+.3f VIN^2 fC, fit residual %.3f LSB" \
    [expr {[dict get $nominal q_top_0] * 1e15}] [expr {[dict get $nominal q_top_1] * 1e15}] \
    [expr {[dict get $nominal q_top_2] * 1e15}] [expr {[dict get $nominal sample_fit_residual] / $lsb_charge}]]
  puts [format "nominal: noise %.1f uV a decision, %.1f uV a sample (estimates), VCMP %.5f V" \
    [expr {[dict get $nominal noise_decision] * 1e6}] [expr {[dict get $nominal noise_sample] * 1e6}] \
    [dict get $nominal vcmp]]
  set vvp [model::compile $folder]

  # SEEDS
  set dnl_worst 0.0
  set inl_worst 0.0
  set offset_worst 0.0
  dict for {name seed} $seeds {
    set seed_folder [file join $folder $name]
    file mkdir $seed_folder
    set seed_header [model::seed_header $header $seed [file join $seed_folder header.spice]]
    set parameters [model::parameters $seed_folder $seed_header $netlist $nominal]
    model::write_parameters [file join $seed_folder model.params] $parameters

    set record [transitions $vvp $seed_folder $parameters]
    lassign [linearity::worst_abs [linearity::dnl $record]] dnl_code dnl
    lassign [linearity::worst_abs [linearity::inl $record]] inl_code inl
    set offset [window_offset $vvp $seed_folder $parameters $::offset_navg $seed]
    puts [format "seed %s (%d): DNL %+.3f LSB at raw %d, INL %+.3f LSB at raw %d, offset %+.3f LSB,\
 comparator offset %+.2f mV" $name $seed $dnl $dnl_code $inl $inl_code $offset \
      [expr {[dict get $parameters offset] * 1e3}]]
    set dnl_worst [expr {max($dnl_worst, abs($dnl))}]
    set inl_worst [expr {max($inl_worst, abs($inl))}]
    set offset_worst [expr {max($offset_worst, abs($offset))}]
  }

  # ENOB of the nominal converter, with noise
  set enob [sine_enob $vvp [file join $folder nominal] $nominal 1]
  puts [format "dnl_max_lsb = %.4f" $dnl_worst]
  puts [format "inl_max_lsb = %.4f" $inl_worst]
  puts [format "offset_max_lsb = %.4f" $offset_worst]
  puts [format "enob_bits = %.3f" $enob]
}

if {[catch {main $root} message]} {
  puts stderr "model: $message"
  exit 1
}
