namespace eval linearity {}

# INPUT CHECKS

# Numbers are read as decimal with scan, because expr takes a leading zero as octal.
proc linearity::number {value what} {
  if {[regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
    scan $value %g number
    if {$number > -Inf && $number < Inf} {
      return $number
    }
  }
  error "$what '$value' is not a number"
}

proc linearity::code {value what} {
  if {[regexp {^\s*[-+]?[0-9]+\s*$} $value]} {
    scan $value %d number
    return $number
  }
  error "$what '$value' is not an integer"
}

proc linearity::positive {value what} {
  set number [number $value $what]
  if {$number <= 0} {
    error "$what must be positive, got $value"
  }
  return $number
}

# STATIC LINEARITY

# Checks a transition record and returns its {code voltage} pairs in ascending code order.
proc linearity::sorted_transitions {transitions} {
  if {[llength $transitions] % 2 != 0} {
    error "transition record has an odd number of elements, so a code or a voltage is missing"
  }
  if {[dict size $transitions] * 2 != [llength $transitions]} {
    error "transition record holds a code twice"
  }
  if {[dict size $transitions] < 3} {
    error "transition record holds [dict size $transitions] transitions, at least 3 are needed"
  }
  set pairs {}
  dict for {code voltage} $transitions {
    lappend pairs [list [code $code "code"] [number $voltage "transition of code $code"]]
  }
  set pairs [lsort -integer -index 0 $pairs]

  # Equal transitions are a missing code of width 0, a falling one an unordered record
  lassign [lindex $pairs 0] previous_code previous_voltage
  foreach pair [lrange $pairs 1 end] {
    lassign $pair code voltage
    if {$code != $previous_code + 1} {
      error "transition record jumps from code $previous_code to code $code"
    }
    if {$voltage < $previous_voltage} {
      error "transition of code $code ($voltage) lies below that of code $previous_code ($previous_voltage)"
    }
    lassign $pair previous_code previous_voltage
  }

  lassign [lindex $pairs 0] first first_voltage
  lassign [lindex $pairs end] last last_voltage
  if {$last_voltage == $first_voltage} {
    error "transitions of codes $first to $last are all at $first_voltage, so there is no LSB"
  }
  return $pairs
}

# Endpoint LSB, so that the DNL sums to zero
proc linearity::mean_width {pairs} {
  lassign [lindex $pairs 0] first first_voltage
  lassign [lindex $pairs end] last last_voltage
  return [expr {($last_voltage - $first_voltage) / ($last - $first)}]
}

proc linearity::pair_widths {pairs} {
  set widths [dict create]
  foreach pair [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
    dict set widths [lindex $pair 0] [expr {[lindex $next 1] - [lindex $pair 1]}]
  }
  return $widths
}

# Transitions are a dict of raw code k -> input voltage T(k) at which the output first reaches k.
# Returns the width T(k+1) - T(k) of codes first to last-1 as a dict code -> width.
proc linearity::code_widths {transitions} {
  return [pair_widths [sorted_transitions $transitions]]
}

proc linearity::dnl {transitions} {
  set pairs [sorted_transitions $transitions]
  set lsb [mean_width $pairs]
  set result [dict create]
  dict for {code width} [pair_widths $pairs] {
    dict set result $code [expr {$width / $lsb - 1.0}]
  }
  return $result
}

# Endpoint INL of codes first to last, zero at both ends.
proc linearity::inl {transitions} {
  set pairs [sorted_transitions $transitions]
  set lsb [mean_width $pairs]
  lassign [lindex $pairs 0] first first_voltage
  set result [dict create]
  foreach pair $pairs {
    lassign $pair code voltage
    dict set result $code [expr {($voltage - $first_voltage) / $lsb - ($code - $first)}]
  }
  return $result
}

# Returns {code value} of the largest magnitude in a dict code -> value. Ties go to the lowest code.
proc linearity::worst_abs {values} {
  if {[dict size $values] == 0} {
    error "worst of no values"
  }
  set pairs {}
  dict for {code value} $values {
    lappend pairs [list [code $code "code"] [number $value "value of code $code"]]
  }
  set worst {}
  foreach pair [lsort -integer -index 0 $pairs] {
    if {$worst eq "" || abs([lindex $pair 1]) > abs([lindex $worst 1])} {
      set worst $pair
    }
  }
  return $worst
}

# SINE TEST

# Solves the square system matrix * x = vector by Gaussian elimination with partial pivoting.
proc linearity::solve {matrix vector} {
  set size [llength $vector]
  set scale 0.0
  for {set row 0} {$row < $size} {incr row} {
    set scale [expr {max($scale, abs([lindex $matrix $row $row]))}]
  }

  for {set column 0} {$column < $size} {incr column} {
    set pivot $column
    for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
      if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
        set pivot $row
      }
    }
    if {abs([lindex $matrix $pivot $column]) <= 1e-9 * $scale} {
      error "singular system"
    }
    if {$pivot != $column} {
      set swap [lindex $matrix $pivot]
      lset matrix $pivot [lindex $matrix $column]
      lset matrix $column $swap
      set swap [lindex $vector $pivot]
      lset vector $pivot [lindex $vector $column]
      lset vector $column $swap
    }
    for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
      set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
      for {set index $column} {$index < $size} {incr index} {
        lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
      }
      lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
    }
  }

  set solution [lrepeat $size 0.0]
  for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
    set sum [lindex $vector $row]
    for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
      set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
    }
    lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
  }
  return $solution
}

# Least-squares polynomial of degree $degree through the points; returns the coefficients from the
# constant up.
proc linearity::polyfit {xs ys degree} {
  if {[llength $xs] != [llength $ys]} {
    error "[llength $xs] abscissas for [llength $ys] values"
  }
  set size [expr {$degree + 1}]
  if {[llength $xs] < $size} {
    error "[llength $xs] points cannot fix a polynomial of degree $degree"
  }
  set matrix [lrepeat $size [lrepeat $size 0.0]]
  set vector [lrepeat $size 0.0]
  foreach x $xs y $ys {
    set x [number $x abscissa]
    set y [number $y value]
    for {set row 0} {$row < $size} {incr row} {
      for {set column 0} {$column < $size} {incr column} {
        lset matrix $row $column [expr {[lindex $matrix $row $column] + $x ** ($row + $column)}]
      }
      lset vector $row [expr {[lindex $vector $row] + $y * $x ** $row}]
    }
  }
  return [solve $matrix $vector]
}

# Three-parameter least-squares fit at a known frequency (IEEE Std 1241). The fitted sine is
# offset + amplitude * sin(2 pi frequency n / rate + phase), with the phase in radians.
proc linearity::sine_fit {samples frequency rate} {
  set frequency [positive $frequency "frequency"]
  set rate [positive $rate "sample rate"]
  if {[llength $samples] < 8} {
    error "sine fit of [llength $samples] samples, at least 8 are needed"
  }
  set values {}
  set index 0
  foreach sample $samples {
    lappend values [number $sample "sample $index"]
    incr index
  }

  # Normal equations
  set step [expr {2.0 * acos(-1) * $frequency / $rate}]
  lassign {0.0 0.0 0.0 0.0 0.0} cc cs c ss s
  lassign {0.0 0.0 0.0} cy sy y
  set n 0
  foreach value $values {
    set cosine [expr {cos($step * $n)}]
    set sine [expr {sin($step * $n)}]
    set cc [expr {$cc + $cosine * $cosine}]
    set cs [expr {$cs + $cosine * $sine}]
    set c [expr {$c + $cosine}]
    set ss [expr {$ss + $sine * $sine}]
    set s [expr {$s + $sine}]
    set cy [expr {$cy + $cosine * $value}]
    set sy [expr {$sy + $sine * $value}]
    set y [expr {$y + $value}]
    incr n
  }
  if {[catch {solve [list [list $cc $cs $c] [list $cs $ss $s] [list $c $s $n]] [list $cy $sy $y]} solution]} {
    error "sine fit at $frequency Hz and $rate S/s is singular, so the tone cannot be told from the offset"
  }
  lassign $solution a b offset

  # Residual
  set sum 0.0
  set n 0
  foreach value $values {
    set residual [expr {$value - $a * cos($step * $n) - $b * sin($step * $n) - $offset}]
    set sum [expr {$sum + $residual * $residual}]
    incr n
  }

  return [dict create amplitude [expr {hypot($a, $b)}] offset $offset phase [expr {atan2($a, $b)}] \
    residual_rms [expr {sqrt($sum / $n)}]]
}

# enob takes the fitted amplitude as the signal, enob_full_scale the full-scale range (the IEEE 1241 form).
proc linearity::enob {codes frequency rate {full_scale 1024}} {
  set full_scale [positive $full_scale "full scale"]
  set fit [sine_fit $codes $frequency $rate]

  # The fit itself needs no coherence. It is required here because a whole number of cycles coprime
  # with the count gives every sample its own phase, so the quantisation error is sampled evenly.
  set count [llength $codes]
  set cycles [expr {$count * [number $frequency "frequency"] / [number $rate "sample rate"]}]
  if {abs($cycles - round($cycles)) > 1e-6} {
    error "record of $count samples holds [format %.6g $cycles] cycles, not a whole number"
  }
  set cycles [expr {round($cycles)}]
  if {[gcd $cycles $count] != 1} {
    error "record of $count samples holds $cycles cycles, which share a factor with the count"
  }

  set values [lmap code $codes {number $code "code"}]
  if {[tcl::mathfunc::max {*}$values] == [tcl::mathfunc::min {*}$values]} {
    error "codes never change, so there is no sine to measure"
  }
  set amplitude [dict get $fit amplitude]
  set residual [dict get $fit residual_rms]
  if {$residual == 0} {
    error "sine fit leaves no residual, so the SINAD is unbounded"
  }
  set sinad [expr {20.0 * log10($amplitude / sqrt(2.0) / $residual)}]
  return [dict create sinad_db $sinad enob [expr {($sinad - 1.76) / 6.02}] \
    enob_full_scale [expr {log($full_scale / ($residual * sqrt(12.0))) / log(2.0)}] \
    amplitude $amplitude offset [dict get $fit offset] residual_rms $residual]
}

proc linearity::gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return [expr {abs($a)}]
}

# Number of cycles J nearest to count * frequency / rate that is odd, coprime with the count and below
# half the count. Of two equally near, the lower is taken, and distances within 1e-9 count as equal
# because the target carries the rounding of the frequency.
proc linearity::coherent_cycles {count frequency rate} {
  set count [code $count "sample count"]
  if {$count < 8} {
    error "sample count must be at least 8, got $count"
  }
  set frequency [positive $frequency "frequency"]
  set rate [positive $rate "sample rate"]
  if {2.0 * $frequency >= $rate} {
    error "frequency $frequency Hz is not below half the sample rate of $rate S/s"
  }
  set target [expr {$count * $frequency / $rate}]
  set best {}
  for {set cycles 1} {2 * $cycles < $count} {incr cycles 2} {
    if {$best ne "" && $cycles - $target > abs($best - $target) + 1e-9} break
    if {[gcd $cycles $count] != 1} continue
    if {$best eq "" || abs($cycles - $target) < abs($best - $target) - 1e-9} {
      set best $cycles
    }
  }
  return $best
}

proc linearity::coherent_frequency {count cycles rate} {
  set count [code $count "sample count"]
  set cycles [code $cycles "cycle count"]
  if {$count < 1 || $cycles < 1} {
    error "sample and cycle counts must be positive, got $count and $cycles"
  }
  return [expr {$cycles * [positive $rate "sample rate"] / double($count)}]
}

# MODEL AGAINST TRANSISTORS

# Largest |model - transistor| over paired codes, as a dict {worst index}. Ties go to the lowest index.
proc linearity::agreement {model_codes transistor_codes} {
  if {[llength $model_codes] != [llength $transistor_codes]} {
    error "[llength $model_codes] model codes for [llength $transistor_codes] transistor codes"
  }
  if {[llength $model_codes] == 0} {
    error "no codes to compare"
  }
  set worst -1
  set worst_index -1
  set index 0
  foreach model $model_codes transistor $transistor_codes {
    set difference [expr {abs([code $model "model code $index"] - [code $transistor "transistor code $index"])}]
    if {$difference > $worst} {
      set worst $difference
      set worst_index $index
    }
    incr index
  }
  return [dict create worst $worst index $worst_index]
}

# Largest magnitude of a dict name -> value, as {name value}. Ties go to the first entry.
proc linearity::worst_entry {values} {
  if {[llength $values] % 2 != 0 || [dict size $values] == 0} {
    error "worst of no values"
  }
  set worst {}
  dict for {name value} $values {
    set value [number $value "value of $name"]
    if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
      set worst [list $name $value]
    }
  }
  return $worst
}

# CONTROLLER ARITHMETIC
# The correction as the controller computes it, from 1/G with 30 fractional bits, m_lo with 4 and the
# bias of 2^-15 fine steps that makes code_fine the floor of the exact value. 'clamped' marks a code
# held at 0 or 1023, or a code_fine held at 0 below zero while code reads 0.
proc linearity::correction {raw gain_inverse mean_lo} {
  set raw [code $raw "raw code"]
  set gain_inverse [code $gain_inverse "1/G"]
  set mean_lo [code $mean_lo "m_lo"]
  if {$gain_inverse <= 0} {
    error "1/G must be positive, got $gain_inverse"
  }
  set fine [expr {((16 * $raw - $mean_lo) * $gain_inverse + (2048 << 30) + (1 << 15)) >> 30}]
  set rounded [expr {($fine + 8) >> 4}]
  if {$rounded < 0} {
    return [dict create fine 0 code 0 clamped 1]
  }
  if {$rounded > 1023} {
    return [dict create fine 16368 code 1023 clamped 1]
  }
  if {$fine < 0} {
    return [dict create fine 0 code 0 clamped 1]
  }
  return [dict create fine $fine code $rounded clamped 0]
}

# 1/G as the controller's divider leaves it, from G and N = 2^navg. G = floor(2^16 D / (768 N)) fixes the
# sum difference D, because one step of D moves G by more than one.
proc linearity::inverse_gain {gain navg} {
  set gain [code $gain "G"]
  set navg [code $navg "navg"]
  if {$navg < 0 || $navg > 4} {
    error "navg must lie within 0 to 4, got $navg"
  }
  set scale [expr {768 << $navg}]
  set difference [expr {($gain * $scale + 65535) >> 16}]
  if {$gain <= 0 || $difference <= 0 || ($difference << 16) / $scale != $gain} {
    error "no calibration sum difference gives G = $gain at navg $navg"
  }
  set inverse [expr {($scale << 30) / $difference}]
  if {$inverse >= 1 << 31} {
    error "1/G of G = $gain at navg $navg does not fit the controller's 31 bits"
  }
  return $inverse
}

# FINE OUTPUTS
# DNL of code_fine against the input. Raw code k occupies the input from T(k) to T(k + 1), and code_fine
# steps from f(k) to f(k + 1) across it, in sixteenths of an LSB. The endpoint LSB is the input span over
# the span of code_fine between the first and last raw codes held in both records, and the DNL of raw
# code k is its width in that LSB less the step of code_fine, (f(k + 1) - f(k)) / 16.
proc linearity::fine_dnl {transitions fines} {
  set pairs [sorted_transitions $transitions]
  if {[llength $fines] % 2 != 0} {
    error "fine record has an odd number of elements, so a code or a value is missing"
  }
  set fine_of [dict create]
  dict for {raw fine} $fines {
    dict set fine_of [code $raw "raw code"] [code $fine "code_fine of raw $raw"]
  }
  set common {}
  foreach pair $pairs {
    lassign $pair raw voltage
    if {[dict exists $fine_of $raw]} {
      lappend common [list $raw $voltage [dict get $fine_of $raw]]
    }
  }
  if {[llength $common] < 3} {
    error "[llength $common] raw codes hold both a transition and a fine value, at least 3 are needed"
  }
  foreach entry [lrange $common 0 end-1] next [lrange $common 1 end] {
    if {[lindex $next 0] != [lindex $entry 0] + 1} {
      error "fine record jumps from raw code [lindex $entry 0] to raw code [lindex $next 0]"
    }
    if {[lindex $next 2] < [lindex $entry 2]} {
      error "code_fine falls from [lindex $entry 2] at raw [lindex $entry 0] to [lindex $next 2]"
    }
  }
  lassign [lindex $common 0] - first_voltage first_fine
  lassign [lindex $common end] - last_voltage last_fine
  if {$last_fine == $first_fine || $last_voltage == $first_voltage} {
    error "code_fine or the input does not move from raw [lindex $common 0 0] to raw [lindex $common end 0]"
  }
  set lsb [expr {($last_voltage - $first_voltage) * 16.0 / ($last_fine - $first_fine)}]
  set result [dict create]
  foreach entry [lrange $common 0 end-1] next [lrange $common 1 end] {
    lassign $entry raw voltage fine
    dict set result $raw [expr {([lindex $next 1] - $voltage) / $lsb - ([lindex $next 2] - $fine) / 16.0}]
  }
  return $result
}

# Transitions of the output code from the raw transitions and the code of each raw code, which must
# include the raw code below the first transition. Code c first appears at the transition of the lowest
# raw code that reaches it, so a code that no raw code gives shares its transition with the next one.
proc linearity::code_transitions {transitions codes} {
  set pairs [sorted_transitions $transitions]
  set code_of [dict create]
  dict for {raw value} $codes {
    dict set code_of [code $raw "raw code"] [code $value "code of raw $raw"]
  }
  set below [expr {[lindex $pairs 0 0] - 1}]
  if {![dict exists $code_of $below]} {
    error "no code for raw code $below, below the first transition"
  }
  set previous [dict get $code_of $below]
  set result [dict create]
  foreach pair $pairs {
    lassign $pair raw voltage
    if {![dict exists $code_of $raw]} {
      error "no code for raw code $raw"
    }
    set value [dict get $code_of $raw]
    if {$value < $previous} {
      error "code falls from $previous to $value at raw code $raw"
    }
    for {set step [expr {$previous + 1}]} {$step <= $value} {incr step} {
      dict set result $step $voltage
    }
    set previous $value
  }
  return $result
}

# ZERO-ERROR BINS
# Widths of the input ranges over which code equals the set-point and window_error reads zero, from
# records {setpoint code_low code_high error_low error_high} in volts, as setpoint -> {code_lsb code_mv
# error_lsb error_mv}.
proc linearity::bin_widths {records vref} {
  set vref [positive $vref "VREF"]
  if {[llength $records] == 0} {
    error "no zero-error bins"
  }
  set result [dict create]
  foreach record $records {
    foreach key {setpoint code_low code_high error_low error_high} {
      if {![dict exists $record $key]} {
        error "zero-error bin record '$record' has no $key"
      }
    }
    set setpoint [code [dict get $record setpoint] "set-point"]
    set widths {}
    foreach kind {code error} {
      set low [number [dict get $record ${kind}_low] "lower edge"]
      set high [number [dict get $record ${kind}_high] "upper edge"]
      if {$high <= $low} {
        error "the $kind bin of set-point $setpoint has no width ($low to $high V)"
      }
      lappend widths [expr {($high - $low) * 1024.0 / $vref}] [expr {($high - $low) * 1e3}]
    }
    dict set result $setpoint $widths
  }
  return $result
}
