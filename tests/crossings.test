package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow crossings.tcl]
source [file join $root benches adc_far_input.tcl]

# SIGNOFF VERDICT LINES
set run_text {preamp_noise ss_cold: noise_uv=187.94, gain=43.888
row preamp_noise, met on the schematic: 187.938 uV (at most 350) at ss_cold
row decision_time, missed on the schematic: 7.2 ns (at most 6) at ss_cold
Not a sign-off. Schematic of preamp}

test read_rows-1 {rows come back in printed order with their status} -body {
  crossings::read_rows $run_text
} -result {{preamp_noise {met on the schematic} {187.938 uV (at most 350) at ss_cold}} {decision_time {missed on the schematic} {7.2 ns (at most 6) at ss_cold}}}

test read_rows-2 {text without verdict lines gives no rows} -body {
  crossings::read_rows "SIGNOFF ERROR: there is no bench nothere\n"
} -result {}

# FIGURES IN RUN LOGS
set log_one [makeFile "noise_uv = 241.513\ngain = 29.4961\ncrossover            =  8.79e+06 at= 1e6\n" one.log]
set log_two [makeFile "gain = 18.7\nnoise_uv = garbled\n" two.log]

test read_figures-1 {values of every log, in log order} -body {
  crossings::read_figures [list $log_one $log_two] {gain noise_uv}
} -result {gain {29.4961 18.7} noise_uv 241.513}

test read_figures-2 {a name printed nowhere is left out, and a meas line is not a figure} -body {
  crossings::read_figures [list $log_one] {crossover decision_ns}
} -result {}

test read_figures-3 {a missing log fails} -body {
  crossings::read_figures [list [file join [temporaryDirectory] nothere.log]] {gain}
} -returnCodes error -match glob -result {couldn't open*}

test span-1 {least and greatest in either order} -body {
  list [crossings::span {3.5 -1.25 2}] [crossings::span {-1.25 3.5}]
} -result {{-1.25 to 3.5} {-1.25 to 3.5}}

test span-2 {one value stands alone} -body {
  crossings::span {0.571673}
} -result 0.5717

test span-3 {no values fail} -body {
  crossings::span {}
} -returnCodes error -result {no values}

# FAR-INPUT FIGURES
set far_cases {{64 44 1} {64 1024 1} {512 1000 0} {64 1024 1} {512 512 0}}

test far_input-1 {over bits and errors are taken from the far cases and the conversions after them} -body {
  far_input_figures $far_cases {45 90 1003 90 511} {0 1 0 1 0} {1 -934 3 -934 -1} 1.2
} -result {far_over 1 next_full_error_lsb 3 near_over 0 near_error_lsb 1}

test far_input-2 {one far code without over gives far_over 0, in either position} -body {
  list [lindex [far_input_figures $far_cases {45 90 1000 90 512} {0 0 0 1 0} {1 -934 0 -934 0} 1.2] 1] \
    [lindex [far_input_figures $far_cases {45 90 1000 90 512} {0 1 0 0 0} {1 -934 0 -934 0} 1.2] 1]
} -result {0 0}

test far_input-3 {a window case just within 0.8 V of its set-point is near, just beyond is far} -body {
  far_input_figures {{64 746 1} {64 748 1} {512 512 0}} {747 748 510} {0 1 0} {-1 0 -2} 1.2
} -result {far_over 1 next_full_error_lsb 2 near_over 0 near_error_lsb 1}

test far_input-4 {a far case without a full-range conversion after it fails} -body {
  far_input_figures {{64 1024 1} {64 1024 1} {512 512 0}} {90 90 512} {1 1 0} {-934 -934 0} 1.2
} -returnCodes error -match glob -result {far case * is not followed by a full-range conversion}

test far_input-5 {cases without a far one fail} -body {
  far_input_figures {{64 44 1} {512 512 0}} {45 512} {0 0} {1 0} 1.2
} -returnCodes error -result {no far case among the cases}

test far_input-6 {codes missing for a case fail} -body {
  far_input_figures $far_cases {45 90 1003 90} {0 1 0 1 0} {1 -934 3 -934 -1} 1.2
} -returnCodes error -match glob -result {5 cases, 4 codes*}

cleanupTests
