package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib converter.tcl]
source [file join $root benches lib linearity.tcl]
source [file join $root benches lib model.tcl]
set model::root $root

testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

# HEADERS
set corner_header "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 num_threads=1\n.temp 27\n"

test seed_header-1 {mismatch goes on and the seed is replaced, the rest stays} -body {
  set path [model::seed_header [makeFile $corner_header header1.spice] 1013 [file join [temporaryDirectory] seeded1.spice]]
  set channel [open $path]
  set text [read $channel]
  close $channel
  list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.param MC_PR_SWITCH=0$} $text] \
    [regexp -line {^\.option seed=1013 num_threads=1$} $text]
} -result {1 1 1}

test seed_header-2 {a header without the mismatch switch or the seed fails} -body {
  list [catch {model::seed_header [makeFile "* tt\n.option seed=1\n" header2.spice] 5 \
      [file join [temporaryDirectory] seeded2.spice]} message] $message \
    [catch {model::seed_header [makeFile "* tt\n.param MC_MM_SWITCH=0\n" header3.spice] 5 \
      [file join [temporaryDirectory] seeded3.spice]} message] [string match {no '.option seed=' line*} $message]
} -match glob -result {1 {no '.param MC_MM_SWITCH=0' line in *} 1 1}

test temperature_header-1 {the temperature line is replaced, the rest stays} -body {
  set path [model::temperature_header [makeFile $corner_header header4.spice] -20 [file join [temporaryDirectory] hot1.spice]]
  set channel [open $path]
  set text [read $channel]
  close $channel
  list [regexp -line {^\.temp -20$} $text] [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param MC_MM_SWITCH=0$} $text] \
    [regexp -line {^\.option seed=1 num_threads=1$} $text]
} -result {1 0 1 1}

test temperature_header-2 {a header without a temperature line or with two fails, and so does a word} -body {
  list [catch {model::temperature_header [makeFile "* tt\n.option seed=1\n" header5.spice] 85 \
      [file join [temporaryDirectory] hot2.spice]} message] [string match {no single '.temp' line in *} $message] \
    [catch {model::temperature_header [makeFile "* tt\n.temp 27\n.temp 30\n" header6.spice] 85 \
      [file join [temporaryDirectory] hot3.spice]} message] [string match {no single '.temp' line in *} $message] \
    [catch {model::temperature_header [makeFile $corner_header header7.spice] hot [file join [temporaryDirectory] hot4.spice]} message] \
    $message
} -result {1 1 1 1 1 {temperature 'hot' is not a number}}

# SEEDS
test read_seeds-1 {twenty seeds come back in order, and nineteen or a word fail} -body {
  set lines "# name seed\n"
  for {set index 1} {$index <= 20} {incr index} { append lines [format "mc%02d %d\n" $index [expr {1000 + $index}]] }
  set seeds [model::read_seeds [makeFile $lines seeds1.txt]]
  set short [join [lrange [split $lines \n] 0 end-2] \n]
  list [dict size $seeds] [lindex $seeds 0] [lindex $seeds 1] [lindex $seeds end] \
    [catch {model::read_seeds [makeFile $short seeds2.txt]} message] [string match {*holds 19 seeds, 20 expected} $message] \
    [catch {model::read_seeds [makeFile "mc01 10x1\n" seeds3.txt]} message] [string match {unreadable seed line 'mc01 10x1'*} $message] \
    [catch {model::read_seeds [file join [temporaryDirectory] absent.txt]}]
} -result {20 mc01 1001 1020 1 1 1 1 1}

# WORDS
test word_levels-1 {the tracking word sets bits 5, 8 and 9 and no range unit} -body {
  model::word_levels 800
} -result {0 0 0 0 0 1 0 0 1 1 0 0 0}

test word_levels-2 {range units fill as a thermometer above 1023, as the controller maps them} -body {
  list [model::word_levels 1023] [model::word_levels 1055] [model::word_levels 1056] [model::word_levels 1119]
} -result {{1 1 1 1 1 1 1 1 1 1 0 0 0} {1 1 1 1 1 1 1 1 1 1 1 0 0} {0 0 0 0 0 1 1 1 1 1 1 1 0} {1 1 1 1 1 1 1 1 1 1 1 1 1}}

# CAPACITANCES
proc couplings_values {} {
  set values [dict create c_vtop_top 3e-12 c_vlsb_top -8e-14 c_vtop_lsb -8e-14 c_vlsb_lsb 2.5e-12 \
    c_vtop_alone 2.9e-12 c_vlsb_alone -8e-14]
  foreach name [model::bottom_names] index [model::indices 13] {
    dict set values c_vtop_$name [expr {$index >= 5 ? ($index + 1) * 1e-14 : 0.0}]
    dict set values c_vlsb_$name [expr {$index < 5 ? ($index + 1) * 2e-14 : 0.0}]
  }
  return $values
}

test capacitances-1 {self capacitances, bridge and cmp_in from the AC figures, with their signs} -body {
  set result [model::capacitances [couplings_values]]
  lmap name {c_top c_lsb c_bridge c_cmp c_bottom_top_9 c_bottom_lsb_0 c_bottom_top_12} {
    format %.3g [dict get $result $name]
  }
} -result {3e-12 2.5e-12 8e-14 1e-13 1e-13 2e-14 1.3e-13}

test capacitances-2 {a negative self capacitance or a missing figure fails} -body {
  set values [couplings_values]
  dict set values c_vlsb_lsb -1e-12
  set missing [couplings_values]
  dict unset missing c_vtop_b3
  list [catch {model::capacitances $values} message] $message [catch {model::capacitances $missing}]
} -result {1 {capacitance c_lsb = -1e-12 is not positive} 1}

# SWITCH CHARGES
# Held voltages of an ideal sampling with a known extra charge on top and top_lsb, solved from the same
# charge equations, must give that charge back.
proc held_voltages {capacitances levels inputs words extra_top extra_lsb} {
  foreach name {vref_level vrst_level c_top c_lsb c_bridge c_cmp} { set $name [dict get $levels $name] }
  set held [dict create]
  foreach input $inputs word $words cycle [model::indices [llength $inputs]] {
    set top [expr {($c_top - $c_cmp) * $input - $c_bridge * $vref_level + $c_cmp * $vrst_level + $extra_top}]
    set lsb [expr {$c_lsb * $vref_level - $c_bridge * $input + $extra_lsb}]
    set final [model::word_levels $word]
    for {set index 0} {$index < 13} {incr index} {
      set tracked [model::bottom_voltage $index [model::word_levels 800] $vref_level $input]
      set driven [model::bottom_voltage $index $final $vref_level]
      set top [expr {$top + [dict get $capacitances c_bottom_top_$index] * ($driven - $tracked)}]
      set lsb [expr {$lsb + [dict get $capacitances c_bottom_lsb_$index] * ($driven - $tracked)}]
    }
    set determinant [expr {$c_top * $c_lsb - $c_bridge ** 2}]
    dict set held t_held_$cycle [expr {($top * $c_lsb + $lsb * $c_bridge) / $determinant}]
    dict set held l_held_$cycle [expr {($lsb * $c_top + $top * $c_bridge) / $determinant}]
  }
  return $held
}

test switch_charges-1 {a known charge on each node comes back with its sign, at every input} -body {
  set capacitances [model::capacitances [couplings_values]]
  set levels [dict merge $capacitances [dict create vref_level 1.2 vrst_level 0.9]]
  set inputs {0.0 0.6 1.2}
  set words {40 650 1090}
  set held [held_voltages $capacitances $levels $inputs $words -2e-14 5e-15]
  set charges [model::switch_charges $held $capacitances $levels $inputs $words]
  list [lmap value [dict get $charges top] { format %.4g $value }] [lmap value [dict get $charges lsb] { format %.4g $value }]
} -result {{-2e-14 -2e-14 -2e-14} {5e-15 5e-15 5e-15}}

test switch_charges-2 {a missing held voltage fails} -body {
  set capacitances [model::capacitances [couplings_values]]
  set levels [dict merge $capacitances [dict create vref_level 1.2 vrst_level 0.9]]
  catch {model::switch_charges [dict create t_held_0 0.9] $capacitances $levels {0.0} {40}}
} -result 1

# MODEL RUNS
proc printer {name lines {finish 1}} {
  set body ""
  foreach line $lines { append body "    \$display(\"$line\");\n" }
  if {$finish} { append body "    \$display(\"model_tb end cycles=10\");\n" }
  set source [makeFile "module $name;\n  initial begin\n$body  end\nendmodule\n" $name.sv]
  set vvp [file join [temporaryDirectory] $name.vvp]
  exec iverilog -g2012 -o $vvp $source
  return $vvp
}

test simulate-1 {lines with the prefix come back as dictionaries, others are skipped} -constraints iverilog -body {
  set vvp [printer printer1 {"model_code index=0 code=44 over=0" "chatter" "model_code index=1 code=-3 over=1"}]
  model::simulate $vvp [file join [temporaryDirectory] printer1.log] {} model_code
} -result {{index 0 code 44 over 0} {index 1 code -3 over 1}}

test simulate-2 {a run without its end line fails} -constraints iverilog -body {
  set vvp [printer printer2 {"model_code index=0 code=44"} 0]
  model::simulate $vvp [file join [temporaryDirectory] printer2.log] {} model_code
} -returnCodes error -match glob -result {model run did not finish*}

test simulate-3 {a garbled field and a run with no such lines fail} -constraints iverilog -body {
  set vvp [printer printer3 {"model_code index=0 code=4x4"}]
  list [catch {model::simulate $vvp [file join [temporaryDirectory] printer3.log] {} model_code} message] \
    [string match {unreadable model line*} $message] \
    [catch {model::simulate $vvp [file join [temporaryDirectory] printer3.log] {} model_transition} message] $message
} -match glob -result {1 1 1 {no 'model_transition' lines in *}}

test records-1 {an existing log is read again for another prefix} -constraints iverilog -body {
  set vvp [printer printer4 {"model_calibration gain=67413 gain_inverse=63710 mean_lo=2528" "model_scan volts=0.1 raw=57"}]
  set log [file join [temporaryDirectory] printer4.log]
  model::simulate $vvp $log {} model_scan
  model::records $log model_calibration
} -result {{gain 67413 gain_inverse 63710 mean_lo 2528}}

test dict_file-1 {a dictionary comes back from its file, and an unpaired one fails} -body {
  set path [model::write_dict [file join [temporaryDirectory] jobs.dict] {c_top 2.748e-12 offset -1e-3}]
  list [model::read_dict $path] [catch {model::read_dict [makeFile "c_top 2.748e-12 offset" jobs_bad.dict]} message] \
    [string match {*holds no dictionary} $message]
} -result {{c_top 2.748e-12 offset -1e-3} 1 1}

# CORRECTED OUTPUTS
# A run at G = 1 and m_lo = 128, where code is the raw code and code_fine sixteen times it
proc unit_run {} {
  set scan {}
  foreach raw {0 1 2 3 1023 1024} {
    set expected [linearity::correction $raw [expr {1 << 30}] 2048]
    lappend scan [dict create raw $raw fine [dict get $expected fine] code [dict get $expected code]]
  }
  return [dict create calibration [list gain 65536 gain_inverse [expr {1 << 30}] mean_lo 2048] scan $scan \
    transitions {1 0.001 2 0.002 3 0.003 1023 1.2 1024 1.201}]
}

test corrected_outputs-1 {codes and fine values of every raw code from the one below the first transition} -body {
  set outputs [model::corrected_outputs [unit_run]]
  list [dict size [dict get $outputs codes]] [dict get $outputs codes 0] [dict get $outputs codes 1024] \
    [dict get $outputs fines 3] [dict exists $outputs fines 1024] [dict get $outputs fines 1023]
} -result {1025 0 1023 48 0 16368}

test corrected_outputs-2 {a code the controller gave otherwise, or a 1/G that G does not give, fails} -body {
  set wrong [unit_run]
  dict set wrong scan [list {raw 3 fine 48 code 4}]
  set inverse [unit_run]
  dict set inverse calibration gain_inverse [expr {(1 << 30) - 1}]
  list [catch {model::corrected_outputs $wrong} message] [string match {the controller gave code 4 and code_fine 48 for raw 3*} $message] \
    [catch {model::corrected_outputs $inverse} message] $message
} -result {1 1 1 {1/G of the run does not follow from its G}}

# PARALLEL JOBS
set tclsh [info nameofexecutable]

test run_jobs-1 {every job's output comes back under its name, with three workers or one} -body {
  set jobs [dict create]
  foreach name {a b c d e} {
    dict set jobs $name [list $tclsh << "puts {job_result name $name}"]
  }
  set three [model::run_jobs $jobs 3]
  set one [model::run_jobs $jobs 1]
  list [dict keys $three] [lmap name {a b c d e} { dict get [model::job_result [dict get $three $name]] name }] \
    [string equal $three $one]
} -result {{a b c d e} {a b c d e} 1}

test run_jobs-2 {at most the given number of jobs run at once} -body {
  set log [file join [temporaryDirectory] jobs.log]
  file delete $log
  set jobs [dict create]
  foreach name {a b c d e f} {
    dict set jobs $name [list $tclsh << "set channel \[open $log a\]; puts \$channel start; close \$channel
      after 300
      set channel \[open $log a\]; puts \$channel end; close \$channel"]
  }
  model::run_jobs $jobs 2
  set channel [open $log]
  set running 0
  set most 0
  foreach line [split [string trim [read $channel]] \n] {
    incr running [expr {$line eq "start" ? 1 : -1}]
    set most [expr {max($most, $running)}]
  }
  close $channel
  list $most $running
} -result {2 0}

test run_jobs-3 {a failing job fails the set with its last line, and no result is a failure} -body {
  set jobs [dict create good [list $tclsh << {puts {job_result x 1}}] \
    bad [list $tclsh << {puts "model: no seed"; exit 1}]]
  list [catch {model::run_jobs $jobs 2} message] $message \
    [catch {model::job_result "chatter\njob_result"} message] $message [catch {model::run_jobs $jobs 0} message] $message
} -result {1 {job bad failed: model: no seed} 1 {job printed no result} 1 {at least one worker is needed, got 0}}

# THE MODEL TESTBENCH
# The whole testbench on the built-in typical parameters, which an empty file leaves alone. A second file
# replaces only the values that it names.
testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog]}]
set bench_folder [file join [temporaryDirectory] model_tb]
file mkdir $bench_folder

proc bench_window {name first {second ""}} {
  set arguments [list +run=window +model_params=$first +vref=1.2 +navg=0 \
    +cases=[file join $::root tests cases window_inputs.txt]]
  if {$second ne ""} { lappend arguments +second_params=$second }
  set codes {}
  foreach record [model::simulate [file join $::bench_folder model_tb.vvp] [file join $::bench_folder $name.log] \
      $arguments model_code] {
    lappend codes [dict get $record code]
  }
  return $codes
}

test model_tb-1 {a second parameter file with the same values changes no code} -constraints {iverilog kit} -body {
  model::compile $bench_folder
  set typical [makeFile "" typical.params $bench_folder]
  set same [makeFile "" same.params $bench_folder]
  set codes [bench_window plain $typical]
  list [llength $codes] [string equal $codes [bench_window same $typical $same]]
} -result {10 1}

test model_tb-2 {a comparator offset of +3 mV after calibration moves the codes down by about 2.6 LSB} -constraints {iverilog kit} -body {
  set typical [makeFile "" typical.params $bench_folder]
  set offset [makeFile "offset 0.003\n" offset.params $bench_folder]
  set shifts {}
  foreach plain [bench_window plain $typical] moved [bench_window offset $typical $offset] {
    lappend shifts [expr {$moved - $plain}]
  }
  set mean [converter::mean $shifts]
  list [expr {$mean < -1.8 && $mean > -3.4}] [expr {[tcl::mathfunc::max {*}$shifts] <= 0}]
} -result {1 1}

test model_tb-3 {the reverse change moves them up, and a missing second file fails} -constraints {iverilog kit} -body {
  set offset [makeFile "offset 0.003\n" offset.params $bench_folder]
  set typical [makeFile "" typical.params $bench_folder]
  set zero [makeFile "offset 0\n" zero.params $bench_folder]
  set shifts {}
  foreach plain [bench_window calibrated $offset] moved [bench_window reverse $offset $zero] {
    lappend shifts [expr {$moved - $plain}]
  }
  set mean [converter::mean $shifts]
  list [expr {$mean > 1.8 && $mean < 3.4}] \
    [catch {bench_window missing $typical [file join $bench_folder absent.params]} message] \
    [string match {model run failed*} $message]
} -result {1 1 1}

test model_tb-5 {a background recalibration after the change brings the codes back} -constraints {iverilog kit} -body {
  set typical [makeFile "" typical.params $bench_folder]
  set offset [makeFile "offset 0.003\n" offset.params $bench_folder]
  set records [model::simulate [file join $bench_folder model_tb.vvp] [file join $bench_folder recal.log] \
    [list +run=window +model_params=$typical +second_params=$offset +recalibrate +vref=1.2 +navg=0 \
      +cases=[file join $root tests cases window_inputs.txt]] model_code]
  set plain [bench_window plain $typical]
  set shifts [dict create 0 {} 1 {}]
  foreach record $records {
    set pass [dict get $record pass]
    if {$pass < 0} continue
    dict lappend shifts $pass [expr {[dict get $record code] - [lindex $plain [dict get $record index]]}]
  }
  set before [converter::mean [dict get $shifts 0]]
  set after [converter::mean [dict get $shifts 1]]
  list [llength [dict get $shifts 1]] [expr {$before < -1.8}] [expr {abs($after) < 0.5}] \
    [dict get [lindex [model::records [file join $bench_folder recal.log] model_recalibration] 0] loaded]
} -result {10 1 1 1}

test model_tb-4 {zero-error bins hold their set-point and are one or two raw codes wide} -constraints {iverilog kit} -body {
  set typical [makeFile "" typical.params $bench_folder]
  set records [model::simulate [file join $bench_folder model_tb.vvp] [file join $bench_folder bins.log] \
    [list +run=bins +model_params=$typical +vref=1.2 +cases=[file join $root tests cases window_inputs.txt]] model_bin]
  set checks {}
  foreach record $records {
    set setpoint [dict get $record setpoint]
    set low [expr {[dict get $record code_low] * 1024 / 1.2}]
    lappend checks [expr {abs($low - $setpoint) < 1.5}]
  }
  set widths [linearity::bin_widths $records 1.2]
  set code_widths [lmap {setpoint values} $widths { lindex $values 0 }]
  set error_widths [lmap {setpoint values} $widths { lindex $values 2 }]
  list [llength $records] [lsort -unique $checks] [expr {[tcl::mathfunc::min {*}$code_widths] > 0.9 && [tcl::mathfunc::max {*}$code_widths] < 2.1}] \
    [expr {[tcl::mathfunc::min {*}$error_widths] > 0.9 && [tcl::mathfunc::max {*}$error_widths] < 1.05}]
} -result {10 1 1 1}

file delete -force $bench_folder
foreach path [glob -nocomplain -directory [temporaryDirectory] printer* seeded* hot* header* seeds* jobs*] { file delete $path }
cleanupTests
