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

foreach path [glob -nocomplain -directory [temporaryDirectory] printer* seeded*] { file delete $path }
cleanupTests
