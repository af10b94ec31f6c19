package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib linearity.tcl]

proc within {value expected tolerance} {
  if {abs($value - $expected) <= $tolerance} {
    return ok
  }
  return $value
}

proc within_all {values expected tolerance} {
  lmap value [dict values $values] { within $value $expected $tolerance }
}

# Ideal transitions T(k) = offset + k * lsb of codes first to last
proc ramp {first last lsb {offset 0.0}} {
  set transitions [dict create]
  for {set code $first} {$code <= $last} {incr code} {
    dict set transitions $code [expr {$offset + $code * $lsb}]
  }
  return $transitions
}

# offset + amplitude * sin(2 pi cycles n / count + phase), plus an optional error per sample
proc sine {count cycles amplitude offset phase {errors {}}} {
  set samples {}
  for {set n 0} {$n < $count} {incr n} {
    set error [expr {$errors eq "" ? 0.0 : [lindex $errors $n]}]
    lappend samples [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $cycles * $n / $count + $phase) + $error}]
  }
  return $samples
}

# Uniform in -0.5 to 0.5 from a fixed-seed linear congruential generator
proc uniform_errors {count seed} {
  set errors {}
  for {set n 0} {$n < $count} {incr n} {
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    lappend errors [expr {$seed / 2147483648.0 - 0.5}]
  }
  return $errors
}

set rate 2.13e6
set frequency [linearity::coherent_frequency 4096 191 $rate]
set lsb [expr {1.2 / 1024}]

# CODE WIDTHS, DNL AND INL
test code_widths-1 {widths follow the codes, whatever the order of the record} -body {
  list [linearity::code_widths {10 1.0 11 1.25 12 1.75 13 2.0}] [linearity::code_widths {13 2.0 11 1.25 10 1.0 12 1.75}]
} -result {{10 0.25 11 0.5 12 0.25} {10 0.25 11 0.5 12 0.25}}

test dnl-1 {a code 1.5 LSB wide and its neighbour 0.5 LSB wide read +0.5 and -0.5} -body {
  set transitions [ramp 1 64 $lsb]
  dict set transitions 21 [expr {21.5 * $lsb}]
  set dnl [linearity::dnl $transitions]
  list [within [dict get $dnl 20] 0.5 1e-9] [within [dict get $dnl 21] -0.5 1e-9] \
    [within [lindex [linearity::worst_abs [dict remove $dnl 20 21]] 1] 0.0 1e-9] [dict size $dnl]
} -result {ok ok ok 63}

test dnl-2 {a gain error with an offset gives no DNL, because the LSB is taken from the endpoints} -body {
  lsort -unique [within_all [linearity::dnl [ramp 0 1023 [expr {1.02 * $lsb}] 0.013]] 0.0 1e-9]
} -result ok

test dnl-3 {equal transitions are a missing code of DNL -1} -body {
  linearity::dnl {0 0.0 1 1.0 2 1.0 3 3.0}
} -result {0 0.0 1 -1.0 2 1.0}

test inl-1 {the INL of a shifted transition peaks at that code, and is zero at both ends} -body {
  set transitions [ramp 1 64 $lsb]
  dict set transitions 21 [expr {21.5 * $lsb}]
  set inl [linearity::inl $transitions]
  lassign [linearity::worst_abs $inl] code peak
  list $code [within $peak 0.5 1e-9] [dict get $inl 1] [dict get $inl 64]
} -result {21 ok 0.0 0.0}

test inl-2 {transitions late give positive INL, early ones negative} -body {
  list [linearity::inl {0 0.0 1 1.0 2 2.5 3 3.5 4 4.0}] [linearity::inl {0 0.0 1 1.0 2 1.5 3 3.0 4 4.0}]
} -result {{0 0.0 1 0.0 2 0.5 3 0.5 4 0.0} {0 0.0 1 0.0 2 -0.5 3 0.0 4 0.0}}

test inl-3 {a gain error with an offset gives no INL} -body {
  lsort -unique [within_all [linearity::inl [ramp 0 1023 [expr {0.98 * $lsb}] -0.02]] 0.0 1e-9]
} -result ok

test worst_abs-1 {the largest magnitude wins first or last, positive or negative} -body {
  list [linearity::worst_abs {1 2.0 2 -0.5 3 1.0}] [linearity::worst_abs {1 0.5 2 -1.0 3 -3.0}] \
    [linearity::worst_abs {1 -3.0 2 1.0}] [linearity::worst_abs {1 1.0 2 -0.5 3 3.0}]
} -result {{1 2.0} {3 -3.0} {1 -3.0} {3 3.0}}

test worst_abs-2 {of equal magnitudes the lowest code wins} -body {
  list [linearity::worst_abs {7 -0.5 3 0.5}] [linearity::worst_abs {3 0.5 7 -0.5}]
} -result {{3 0.5} {3 0.5}}

test worst_abs-3 {an empty dict fails} -body {
  linearity::worst_abs {}
} -returnCodes error -result {worst of no values}

test transitions-1 {a gap in the codes fails} -body {
  linearity::dnl {1 0.1 2 0.2 4 0.4}
} -returnCodes error -result {transition record jumps from code 2 to code 4}

test transitions-2 {a voltage that is not a number fails} -body {
  linearity::inl {1 0.1 2 x 3 0.3}
} -returnCodes error -result {transition of code 2 'x' is not a number}

test transitions-3 {a code that is not an integer fails} -body {
  linearity::dnl {1 0.1 2.5 0.2 3 0.3}
} -returnCodes error -result {code '2.5' is not an integer}

test transitions-4 {an empty record or one of two transitions fails} -body {
  list [catch {linearity::dnl {}} message] $message [catch {linearity::inl {1 0.1 2 0.2}} message] $message
} -result {1 {transition record holds 0 transitions, at least 3 are needed} 1 {transition record holds 2 transitions, at least 3 are needed}}

test transitions-5 {a falling transition fails} -body {
  linearity::code_widths {1 0.1 2 0.3 3 0.25 4 0.4}
} -returnCodes error -result {transition of code 3 (0.25) lies below that of code 2 (0.3)}

test transitions-6 {a code given twice or an unpaired element fails} -body {
  list [catch {linearity::dnl {1 0.1 1 0.2 2 0.3 3 0.4}} message] $message \
    [catch {linearity::dnl {1 0.1 2 0.2 3}} message] $message
} -result {1 {transition record holds a code twice} 1 {transition record has an odd number of elements, so a code or a voltage is missing}}

test transitions-7 {a record with all transitions equal has no LSB} -body {
  linearity::dnl {1 0.5 2 0.5 3 0.5}
} -returnCodes error -match glob -result {*so there is no LSB}

# SINE FIT
test sine_fit-1 {a coherent sine gives back its amplitude, offset and phase} -body {
  set fit [linearity::sine_fit [sine 4096 191 300.25 511.5 0.7] $frequency $rate]
  list [within [dict get $fit amplitude] 300.25 1e-9] [within [dict get $fit offset] 511.5 1e-9] \
    [within [dict get $fit phase] 0.7 1e-9] [within [dict get $fit residual_rms] 0.0 1e-9]
} -result {ok ok ok ok}

test sine_fit-2 {a phase in the third quadrant is kept} -body {
  within [dict get [linearity::sine_fit [sine 4096 191 100.0 0.0 -2.5] $frequency $rate] phase] -2.5 1e-9
} -result ok

test sine_fit-3 {the fit itself needs no coherence} -body {
  set fit [linearity::sine_fit [sine 1000 37.3 200.0 400.0 1.1] [expr {37.3 * $rate / 1000}] $rate]
  list [within [dict get $fit amplitude] 200.0 1e-9] [within [dict get $fit offset] 400.0 1e-9] \
    [within [dict get $fit phase] 1.1 1e-9]
} -result {ok ok ok}

test sine_fit-4 {an alternating error of 0.5 leaves the sine and is the whole residual} -body {
  set errors [lmap n [lsearch -all [lrepeat 4096 x] x] { expr {$n % 2 ? -0.5 : 0.5} }]
  set fit [linearity::sine_fit [sine 4096 191 400.0 512.0 0.3 $errors] $frequency $rate]
  list [within [dict get $fit amplitude] 400.0 1e-9] [within [dict get $fit offset] 512.0 1e-9] \
    [within [dict get $fit residual_rms] 0.5 1e-9]
} -result {ok ok ok}

test sine_fit-5 {fewer than 8 samples fail} -body {
  linearity::sine_fit {1 2 3 4 5 6 7} 1e3 1e4
} -returnCodes error -result {sine fit of 7 samples, at least 8 are needed}

test sine_fit-6 {a sample that is not a number fails} -body {
  linearity::sine_fit {1 2 3 4 x 6 7 8} 1e3 1e4
} -returnCodes error -result {sample 4 'x' is not a number}

test sine_fit-7 {a zero frequency and a negative rate fail} -body {
  list [catch {linearity::sine_fit [sine 64 3 1.0 0.0 0.0] 0 1e4} message] $message \
    [catch {linearity::sine_fit [sine 64 3 1.0 0.0 0.0] 1e3 -1e4} message] $message
} -result {1 {frequency must be positive, got 0} 1 {sample rate must be positive, got -1e4}}

test sine_fit-8 {a tone at half the rate or at the rate is singular} -body {
  list [catch {linearity::sine_fit [sine 64 3 1.0 0.0 0.0] 5e3 1e4} message] $message \
    [catch {linearity::sine_fit [sine 64 3 1.0 0.0 0.0] 1e4 1e4} message]
} -result {1 {sine fit at 5000.0 Hz and 10000.0 S/s is singular, so the tone cannot be told from the offset} 1}

# ENOB
test enob-1 {a full-scale sine with uniform error of 1 LSB span gives 10 bits in both forms} -body {
  set result [linearity::enob [sine 4096 191 511.5 511.5 0.4 [uniform_errors 4096 12345]] $frequency $rate]
  list [within [dict get $result enob] 10.0 0.05] [within [dict get $result enob_full_scale] 10.0 0.05]
} -result {ok ok}

test enob-2 {an ideal 10-bit quantiser gives 10 bits, and half the amplitude one bit less in the fitted form} -body {
  set full [linearity::enob [lmap value [sine 4096 191 511.5 511.5 0.4] { expr {round($value)} }] $frequency $rate]
  set half [linearity::enob [lmap value [sine 4096 191 255.75 511.5 0.4] { expr {round($value)} }] $frequency $rate]
  list [within [dict get $full enob] 10.0 0.1] [within [dict get $half enob] 9.0 0.1] \
    [within [expr {[dict get $full enob] - [dict get $half enob]}] 1.0 0.05] \
    [within [dict get $half enob_full_scale] 10.0 0.1]
} -result {ok ok ok ok}

test enob-3 {SINAD and both ENOB forms from a known residual} -body {
  set errors [lmap n [lsearch -all [lrepeat 4096 x] x] { expr {$n % 2 ? -0.5 : 0.5} }]
  set result [linearity::enob [sine 4096 191 400.0 512.0 0.3 $errors] $frequency $rate]
  set sinad [expr {20.0 * log10(400.0 / sqrt(2.0) / 0.5)}]
  list [dict keys $result] [within [dict get $result sinad_db] $sinad 1e-9] \
    [within [dict get $result enob] [expr {($sinad - 1.76) / 6.02}] 1e-9] \
    [within [dict get $result enob_full_scale] [expr {log(1024 / (0.5 * sqrt(12.0))) / log(2.0)}] 1e-9]
} -result {{sinad_db enob enob_full_scale amplitude offset residual_rms} ok ok ok}

test enob-4 {a record that is not coherent fails} -body {
  linearity::enob [sine 4096 191.5 500.0 512.0 0.0] [expr {191.5 * $rate / 4096}] $rate
} -returnCodes error -result {record of 4096 samples holds 191.5 cycles, not a whole number}

test enob-5 {cycles that share a factor with the count fail} -body {
  linearity::enob [sine 4096 192 500.0 512.0 0.0] [linearity::coherent_frequency 4096 192 $rate] $rate
} -returnCodes error -result {record of 4096 samples holds 192 cycles, which share a factor with the count}

test enob-6 {codes that never change fail} -body {
  linearity::enob [lrepeat 64 512] [linearity::coherent_frequency 64 5 $rate] $rate
} -returnCodes error -result {codes never change, so there is no sine to measure}

test coherent_cycles-1 {the nearest odd count wins, the lower of two equally near} -body {
  list [linearity::coherent_cycles 4096 [expr {191.3 * $rate / 4096}] $rate] \
    [linearity::coherent_cycles 4096 [expr {192.0 * $rate / 4096}] $rate] \
    [linearity::coherent_cycles 4096 [expr {192.4 * $rate / 4096}] $rate] \
    [linearity::coherent_cycles 4096 [expr {0.2 * $rate / 4096}] $rate]
} -result {191 191 193 1}

test coherent_cycles-2 {with a count of 1000 the cycles avoid the factors 2 and 5} -body {
  list [linearity::coherent_cycles 1000 [expr {105.0 * $rate / 1000}] $rate] \
    [linearity::coherent_cycles 1000 [expr {125.2 * $rate / 1000}] $rate]
} -result {103 127}

test coherent_cycles-3 {a tone at half the rate or a fractional count fails} -body {
  list [catch {linearity::coherent_cycles 4096 5e3 1e4} message] $message \
    [catch {linearity::coherent_cycles 4096.5 1e3 1e4} message] $message
} -result {1 {frequency 5000.0 Hz is not below half the sample rate of 10000.0 S/s} 1 {sample count '4096.5' is not an integer}}

test coherent_frequency-1 {the frequency of 191 cycles gives back 191 cycles} -body {
  list [within $frequency [expr {191 * 2.13e6 / 4096}] 1e-6] [linearity::coherent_cycles 4096 $frequency $rate]
} -result {ok 191}

test coherent_frequency-2 {zero cycles fail} -body {
  linearity::coherent_frequency 4096 0 $rate
} -returnCodes error -result {sample and cycle counts must be positive, got 4096 and 0}

# MODEL AGAINST TRANSISTORS
test agreement-1 {the worst difference is a magnitude, whichever side is higher} -body {
  list [linearity::agreement {10 20 30} {10 23 29}] [linearity::agreement {10 23 29} {10 20 30}]
} -result {{worst 3 index 1} {worst 3 index 1}}

test agreement-2 {the worst is found first or last, and of equal ones the first} -body {
  list [linearity::agreement {5 6 7} {9 6 8}] [linearity::agreement {5 6 7} {4 6 3}] [linearity::agreement {5 6 7} {7 6 5}] \
    [linearity::agreement {512} {512}]
} -result {{worst 4 index 0} {worst 4 index 2} {worst 2 index 0} {worst 0 index 0}}

test agreement-3 {different lengths, no codes or a fractional code fail} -body {
  list [catch {linearity::agreement {1 2 3} {1 2}} message] $message [catch {linearity::agreement {} {}} message] $message \
    [catch {linearity::agreement {1 2.5} {1 2}} message] $message
} -result {1 {3 model codes for 2 transistor codes} 1 {no codes to compare} 1 {model code 1 '2.5' is not an integer}}

test worst_entry-1 {the largest magnitude wins with its sign and name, first or last} -body {
  list [linearity::worst_entry {{mc01 cold_to_hot} 0.5 {mc01 hot_to_cold} -1.25 {mc02 cold_to_hot} 0.75}] \
    [linearity::worst_entry {{mc02 cold_to_hot} 0.75 {mc01 hot_to_cold} -1.25 {mc01 cold_to_hot} 0.5}] \
    [linearity::worst_entry {a 0.1 b 0.2 c 1.5}] [linearity::worst_entry {c 1.5 b 0.2 a 0.1}]
} -result {{{mc01 hot_to_cold} -1.25} {{mc01 hot_to_cold} -1.25} {c 1.5} {c 1.5}}

test worst_entry-2 {of equal magnitudes the first entry wins} -body {
  list [linearity::worst_entry {a -0.5 b 0.5}] [linearity::worst_entry {b 0.5 a -0.5}]
} -result {{a -0.5} {b 0.5}}

test worst_entry-3 {no values, an unpaired name or a word fails} -body {
  list [catch {linearity::worst_entry {}} message] $message [catch {linearity::worst_entry {a 1 b}} message] $message \
    [catch {linearity::worst_entry {a 1 b x}} message] $message
} -result {1 {worst of no values} 1 {worst of no values} 1 {value of b 'x' is not a number}}

# CONTROLLER ARITHMETIC
set one [expr {1 << 30}]
test correction-1 {with G = 1 and m_lo = 128 the code is the raw code and code_fine sixteen times it} -body {
  list [linearity::correction 500 $one 2048] [linearity::correction 128 $one 2048]
} -result {{fine 8000 code 500 clamped 0} {fine 2048 code 128 clamped 0}}

test correction-2 {with G = 2 a raw step of two is one code, and the half between rounds up} -body {
  set half [expr {1 << 29}]
  list [linearity::correction 328 $half 2048] [linearity::correction 330 $half 2048] [linearity::correction 329 $half 2048]
} -result {{fine 3648 code 228 clamped 0} {fine 3664 code 229 clamped 0} {fine 3656 code 229 clamped 0}}

test correction-3 {code rounds half a code up from code_fine, and the bias lifts a product that 1/G leaves just short} -body {
  list [linearity::correction 0 $one 2040] [linearity::correction 0 $one 2041] [linearity::correction 300 [expr {$one - 1}] 2048]
} -result {{fine 8 code 1 clamped 0} {fine 7 code 0 clamped 0} {fine 4800 code 300 clamped 0}}

test correction-4 {codes beyond either end are clamped, and so is a fine value just below zero} -body {
  list [linearity::correction -1 $one 2048] [linearity::correction 1024 $one 2048] \
    [linearity::correction 1023 $one 2048] [linearity::correction 0 $one 2049]
} -result {{fine 0 code 0 clamped 1} {fine 16368 code 1023 clamped 1} {fine 16368 code 1023 clamped 0} {fine 0 code 0 clamped 1}}

test correction-5 {a fractional raw code, a zero 1/G or a word fails} -body {
  list [catch {linearity::correction 1.5 $one 2048} message] $message \
    [catch {linearity::correction 10 0 2048} message] $message [catch {linearity::correction 10 $one m} message] $message
} -result {1 {raw code '1.5' is not an integer} 1 {1/G must be positive, got 0} 1 {m_lo 'm' is not an integer}}

test correction-6 {at S_lo = 640 and S_hi = 3800 with N = 4, codes just above a half and a fine value on its step are exact} -body {
  set inverse [linearity::inverse_gain 67413 2]
  list [linearity::correction 896 $inverse 2560] [linearity::correction 537 $inverse 2560] \
    [linearity::correction 950 $inverse 2560]
} -result {{fine 13496 code 844 clamped 0} {fine 7912 code 495 clamped 0} {fine 14336 code 896 clamped 0}}

test inverse_gain-1 {1/G follows from G at N = 1, 4 and 16} -body {
  list [linearity::inverse_gain 65536 0] [linearity::inverse_gain 66645 0] [linearity::inverse_gain 67413 4] \
    [linearity::inverse_gain 67413 2]
} -result {1073741824 1055869040 1043840152 1043840152}

test inverse_gain-2 {a G that no sum difference gives, a navg above 4 or a word fails} -body {
  list [catch {linearity::inverse_gain 65537 0} message] $message [catch {linearity::inverse_gain 65536 5} message] $message \
    [catch {linearity::inverse_gain 0 0} message] [catch {linearity::inverse_gain 6.5e4 0} message] $message
} -result {1 {no calibration sum difference gives G = 65537 at navg 0} 1 {navg must lie within 0 to 4, got 5} 1 1 {G '6.5e4' is not an integer}}

# FINE OUTPUTS
# Raw code k from k LSB, and code_fine sixteen times k: the ideal converter at G = 1
proc fine_ramp {first last} {
  set fines [dict create]
  for {set raw $first} {$raw <= $last} {incr raw} {
    dict set fines $raw [expr {16 * $raw}]
  }
  return $fines
}

test fine_dnl-1 {an ideal converter has no fine DNL, whatever the order of the records} -body {
  set dnl [linearity::fine_dnl [ramp 0 64 $lsb] [fine_ramp 0 64]]
  set backwards {}
  for {set raw 64} {$raw >= 0} {incr raw -1} { lappend backwards $raw [expr {16 * $raw}] }
  set reversed [linearity::fine_dnl [ramp 0 64 $lsb] $backwards]
  list [lsort -unique [within_all $dnl 0.0 1e-9]] [dict size $dnl] [lsort -unique [within_all $reversed 0.0 1e-9]]
} -result {ok 64 ok}

test fine_dnl-2 {a raw code 1.5 LSB wide reads +0.5 and its neighbour 0.5 LSB wide -0.5} -body {
  set transitions [ramp 0 64 $lsb]
  dict set transitions 22 [expr {22.5 * $lsb}]
  set dnl [linearity::fine_dnl $transitions [fine_ramp 0 64]]
  list [within [dict get $dnl 21] 0.5 1e-9] [within [dict get $dnl 22] -0.5 1e-9] \
    [within [lindex [linearity::worst_abs [dict remove $dnl 21 22]] 1] 0.0 1e-9]
} -result {ok ok ok}

test fine_dnl-3 {a step of code_fine 1.5 LSB across a raw code 1 LSB wide reads about -0.5, in the endpoint LSB} -body {
  set fines [fine_ramp 0 64]
  for {set raw 11} {$raw <= 64} {incr raw} { dict incr fines $raw 8 }
  set dnl [linearity::fine_dnl [ramp 0 64 $lsb] $fines]
  set scale [expr {1032.0 / 1024.0}]
  list [within [dict get $dnl 10] [expr {$scale - 1.5}] 1e-9] [within [dict get $dnl 11] [expr {$scale - 1.0}] 1e-9]
} -result {ok ok}

test fine_dnl-4 {only raw codes held in both records count, and a gain of the input scale gives no DNL} -body {
  set dnl [linearity::fine_dnl [ramp 0 64 [expr {1.02 * $lsb}] 0.01] [dict remove [fine_ramp 0 64] 0 1 64]]
  list [dict size $dnl] [lsort -unique [within_all $dnl 0.0 1e-9]] [lindex [dict keys $dnl] 0]
} -result {61 ok 2}

test fine_dnl-5 {a gap or a fall in code_fine, too few common codes or a word fails} -body {
  set gap [dict remove [fine_ramp 0 64] 30]
  set fall [fine_ramp 0 64]
  dict set fall 30 100
  list [catch {linearity::fine_dnl [ramp 0 64 $lsb] $gap} message] $message \
    [catch {linearity::fine_dnl [ramp 0 64 $lsb] $fall} message] $message \
    [catch {linearity::fine_dnl [ramp 0 64 $lsb] {63 1008 64 1024}} message] $message \
    [catch {linearity::fine_dnl [ramp 0 64 $lsb] {1 16 2 x 3 48}} message] $message \
    [catch {linearity::fine_dnl [ramp 0 64 $lsb] {1 16 2}} message] $message
} -result {1 {fine record jumps from raw code 29 to raw code 31} 1 {code_fine falls from 464 at raw 29 to 100} 1 {2 raw codes hold both a transition and a fine value, at least 3 are needed} 1 {code_fine of raw 2 'x' is not an integer} 1 {fine record has an odd number of elements, so a code or a value is missing}}

test fine_dnl-6 {code_fine that never moves fails} -body {
  linearity::fine_dnl [ramp 0 4 $lsb] {0 16 1 16 2 16 3 16 4 16}
} -returnCodes error -result {code_fine or the input does not move from raw 0 to raw 4}

test code_transitions-1 {a code first appears at the lowest raw code that reaches it} -body {
  linearity::code_transitions {10 1.0 11 2.0 12 3.0 13 4.0 14 5.0} {9 5 10 5 11 6 12 6 13 7 14 8}
} -result {6 2.0 7 4.0 8 5.0}

test code_transitions-2 {a code that no raw code gives shares the next transition, so its DNL is -1} -body {
  set codes [linearity::code_transitions {10 1.0 11 2.0 12 3.0 13 4.0} {9 5 10 6 11 8 12 9 13 10}]
  list $codes [dict map {code value} [linearity::dnl $codes] { format %.4f $value }]
} -result {{6 1.0 7 2.0 8 2.0 9 3.0 10 4.0} {6 0.3333 7 -1.0000 8 0.3333 9 0.3333}}

test code_transitions-3 {a code two raw codes wide among codes one raw code wide reads +0.75 in the endpoint LSB} -body {
  set transitions [ramp 0 8 $lsb]
  set codes {-1 0 0 1 1 2 2 3 3 4 4 4 5 5 6 6 7 7 8 8}
  set dnl [linearity::dnl [linearity::code_transitions $transitions $codes]]
  list [dict keys $dnl] [lmap value [dict values $dnl] { format %.4f $value }]
} -result {{1 2 3 4 5 6 7} {-0.1250 -0.1250 -0.1250 0.7500 -0.1250 -0.1250 -0.1250}}

test code_transitions-4 {no code below the first transition, a missing raw code or a falling code fails} -body {
  list [catch {linearity::code_transitions {10 1.0 11 2.0 12 3.0} {10 5 11 6 12 7}} message] $message \
    [catch {linearity::code_transitions {10 1.0 11 2.0 12 3.0} {9 4 10 5 12 7}} message] $message \
    [catch {linearity::code_transitions {10 1.0 11 2.0 12 3.0} {9 4 10 5 11 3 12 7}} message] $message
} -result {1 {no code for raw code 9, below the first transition} 1 {no code for raw code 11} 1 {code falls from 5 to 3 at raw code 11}}

# ZERO-ERROR BINS
test bin_widths-1 {widths in LSB and mV of both bins} -body {
  set widths [linearity::bin_widths {{setpoint 320 code_low 0.3 code_high 0.3024 error_low 0.3 error_high 0.3012}
    {setpoint 64 code_low 0.075 code_high 0.0762 error_low 0.0745 error_high 0.0762}} 1.2]
  dict map {setpoint values} $widths { lmap value $values { format %.3f $value } }
} -result {320 {2.048 2.400 1.024 1.200} 64 {1.024 1.200 1.451 1.700}}

test bin_widths-2 {swapped edges, a missing edge, a word or no records fail} -body {
  list [catch {linearity::bin_widths {{setpoint 320 code_low 0.3024 code_high 0.3 error_low 0.3 error_high 0.3012}} 1.2} message] $message \
    [catch {linearity::bin_widths {{setpoint 320 code_low 0.3 code_high 0.3024 error_low 0.3}} 1.2} message] $message \
    [catch {linearity::bin_widths {{setpoint 320 code_low 0.3 code_high x error_low 0.3 error_high 0.31}} 1.2} message] $message \
    [catch {linearity::bin_widths {} 1.2} message] $message
} -result {1 {the code bin of set-point 320 has no width (0.3024 to 0.3 V)} 1 {zero-error bin record 'setpoint 320 code_low 0.3 code_high 0.3024 error_low 0.3' has no error_high} 1 {upper edge 'x' is not a number} 1 {no zero-error bins}}

# POLYNOMIAL FIT
test polyfit-1 {a quadratic through its own points comes back exactly, constant first} -body {
  set xs {0 0.3 0.6 0.9 1.2}
  set ys [lmap x $xs { expr {-2.0 + 0.5 * $x - 3.0 * $x * $x} }]
  lmap value [linearity::polyfit $xs $ys 2] { format %.9f $value }
} -result {-2.000000000 0.500000000 -3.000000000}

test polyfit-2 {a line fitted through points off it splits the residual} -body {
  lmap value [linearity::polyfit {0 1 2 3} {0 1 1 2} 1] { format %.6f $value }
} -result {0.100000 0.600000}

test polyfit-3 {too few points, unequal lists and a word fail} -body {
  list [catch {linearity::polyfit {0 1} {1 2} 2} message] $message \
    [catch {linearity::polyfit {0 1 2} {1 2} 1} message] $message \
    [catch {linearity::polyfit {0 1 x} {1 2 3} 1} message] $message
} -result {1 {2 points cannot fix a polynomial of degree 2} 1 {3 abscissas for 2 values} 1 {abscissa 'x' is not a number}}

cleanupTests
