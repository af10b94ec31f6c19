package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic.tcl]

testConstraint iverilog [expr {[auto_execok iverilog] ne "" && [info exists ::env(PDK_ROOT)]}]

set finished_log {
logic_case navg_0 checks=27 failures=1 conversions=6
logic_fail case=navg_0 edge=108: conversion 1 (window, set-point 512, input 519.500 LSB): code 518, expected 519
controller_tb checks=9126 cycles=38079
logic_failures=1
/work/benches/logic/controller_tb.sv:553: $finish called at 1189968750 (1ps)
}

# FINAL COUNTS
test final_count-1 {a finished log gives its count} -body {
  logic::final_count $finished_log logic_failures
} -result 1

test final_count-2 {a count with a leading zero is read in decimal} -body {
  logic::final_count "reset_tb check_points=1614 cal_done=1\nunknown_outputs=010\n" unknown_outputs
} -result 10

test final_count-3 {a log without its final line fails} -body {
  logic::final_count "logic_case navg_0 checks=27 failures=0 conversions=6\n" logic_failures
} -returnCodes error -match glob -result {the run did not finish: no final 'logic_failures=' line*}

test final_count-4 {a garbled number fails} -body {
  list [catch {logic::final_count "logic_failures=1x\n" logic_failures} one] $one \
    [catch {logic::final_count "logic_failures=\n" logic_failures} two] $two \
    [catch {logic::final_count "logic_failures=-3\n" logic_failures} three] $three
} -result {1 {garbled count 'logic_failures=1x'} 1 {garbled count 'logic_failures='} 1 {garbled count 'logic_failures=-3'}}

test final_count-5 {the log of a run that died fails} -body {
  logic::final_count "logic_case navg_0 checks=27 failures=0 conversions=6\ncontroller_tb: no end after 100 cycles\nFATAL: controller_tb.sv:68: \n" logic_failures
} -returnCodes error -match glob -result {the run failed: 'FATAL: controller_tb.sv:68:'}

test final_count-6 {a count followed by anything but the finish note fails} -body {
  logic::final_count "logic_failures=0\nlogic_case full_stream checks=8199 failures=0 conversions=2049\n" logic_failures
} -returnCodes error -match glob -result {the run did not finish*}

test final_count-7 {an empty log fails} -body {
  logic::final_count "\n\n" unknown_outputs
} -returnCodes error -result {the log is empty}

test read_log-1 {a missing log fails} -body {
  logic::read_log [file join [temporaryDirectory] nolog.txt]
} -returnCodes error -match glob -result {simulation log * is missing}

# LISTED FAILURES
test failed_checks-1 {failure lines give case, edge and text} -body {
  logic::failed_checks $finished_log 1
} -result {{navg_0 108 {conversion 1 (window, set-point 512, input 519.500 LSB): code 518, expected 519}}}

test failed_checks-2 {a count that disagrees with the listed failures fails} -body {
  logic::failed_checks $finished_log 2
} -returnCodes error -result {the log lists 1 failed checks against a count of 2}

test failed_checks-3 {a garbled failure line fails} -body {
  logic::failed_checks "logic_fail navg_0 code 518\nlogic_failures=1\n" 1
} -returnCodes error -match glob -result {garbled failure line*}

test failed_checks-4 {rounding failures are read under their own tag, and never as failures} -body {
  set text "rounding_fail case=rounding edge=39513: conversion 102 (full range, set-point 862, input 843.504 LSB): code 843, exactly 844\nrounding_failures=1\nlogic_failures=0\n"
  list [logic::failed_checks $text 1 rounding_fail] [logic::failed_checks $text 0]
} -result {{{rounding 39513 {conversion 102 (full range, set-point 862, input 843.504 LSB): code 843, exactly 844}}} {}}

test count_line-1 {a count given once before the final line is read} -body {
  logic::count_line "controller_tb checks=9 cycles=40\nrounding_failures=12\nlogic_failures=0\n" rounding_failures
} -result 12

test count_line-2 {a missing, repeated or garbled count fails} -body {
  list [catch {logic::count_line "logic_failures=0\n" rounding_failures} one] $one \
    [catch {logic::count_line "rounding_failures=1\nrounding_failures=1\n" rounding_failures} two] $two \
    [catch {logic::count_line "rounding_failures=x\n" rounding_failures} three] $three
} -result {1 {the log gives 0 'rounding_failures=' lines, expected 1} 1 {the log gives 2 'rounding_failures=' lines, expected 1} 1 {garbled count 'rounding_failures=x'}}

test unknown_bits-1 {unknown output bits are listed by name} -body {
  logic::unknown_bits "reset_unknown over is x right after rst_n fell, t_ns=148.438\nunknown_outputs=1\n" 1
} -result {{over {is x right after rst_n fell, t_ns=148.438}}}

test unknown_bits-2 {a count that disagrees with the listed bits fails} -body {
  logic::unknown_bits "unknown_outputs=3\n" 3
} -returnCodes error -result {the log lists 0 unknown output bits against a count of 3}

# ICARUS RUNS
test compile-1 {a source that does not compile fails} -constraints iverilog -body {
  set folder [file join [temporaryDirectory] logic_compile]
  file mkdir $folder
  set source [makeFile "module broken_tb;\n  initial begin\nendmodule\n" broken_tb.sv]
  logic::compile $folder broken_tb broken_tb #0 [list $source]
} -cleanup {
  removeDirectory logic_compile
  removeFile broken_tb.sv
} -returnCodes error -match glob -result {compile of broken_tb failed*}

test simulate-1 {a run that ends in \$fatal fails} -constraints iverilog -body {
  set folder [file join [temporaryDirectory] logic_fatal]
  file mkdir $folder
  set source [makeFile "module fatal_tb;\n  initial begin\n    \$display(\"logic_failures=0\");\n    \$fatal(1);\n  end\nendmodule\n" fatal_tb.sv]
  set vvp [logic::compile $folder fatal_tb fatal_tb #0 [list $source]]
  logic::simulate $vvp [file join $folder fatal_tb.log] 10
} -cleanup {
  removeDirectory logic_fatal
  removeFile fatal_tb.sv
} -returnCodes error -match glob -result {fatal_tb run failed*}

cleanupTests
