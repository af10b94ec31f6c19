# Runs each block's shortest bench at the corner crossings, and the open converter cases, then writes
# doc/crossings.md. Usage: tclsh flow/crossings.tcl, from the project root.
set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval crossings {
  variable config benches/crossings.toml
  variable out build/work/crossings
  variable document doc/crossings.md
  variable parallel 4
  variable crossings {ss_cold_high_supply ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives}
  variable ci_corners {tt ss_cold ff_hot}

  # figures shown in the table, by bench
  variable shown {
    sample_switch {path_max_ohm track_error_lsb track_error_cross_lsb static_inl_pp_lsb qinj_span_fc
                   hold_droop_lsb}
    preamp_noise {gain noise_uv}
    bias_loop {phase_margin_deg crossover_mhz}
    bias_startup {settle_us settle_fine_us vcmp_settle_us}
    comparator_decision {decision_ns overdrive_mv}
    comparator_offset {offset_mv preamp_offset_mv preamp_gain}
    preamp_kickback {kick_up_uv kick_down_uv kickback_lsb}
    adc_far_input {far_over next_full_error_lsb near_over near_error_lsb vcmp_shift_uv next_vcmp_shift_uv}
    range_tracking {range_residue_lsb bottom_settle_ns bottom_lag_mv top_residue_lsb}
  }
}

# LINES

# Every line as a dictionary of section, block, bench, corner and samples (0 for a nominal run).
proc crossings::lines {} {
  variable crossings
  variable ci_corners
  set lines {}
  foreach corner $crossings {
    foreach {block bench samples} {
      sample_switch sample_switch 0
      preamp preamp_noise 0
      replica_bias bias_loop 0
      replica_bias bias_startup 0
      comparator comparator_decision 0
      comparator comparator_offset 30
    } {
      lappend lines [dict create section blocks block $block bench $bench corner $corner samples $samples]
    }
  }
  foreach corner $crossings {
    lappend lines [dict create section converter block converter bench adc_far_input corner $corner samples 0]
  }
  foreach corner [concat ss_cold $crossings] {
    lappend lines [dict create section converter block cdac_switches bench range_tracking corner $corner \
      samples 0]
  }
  foreach corner [concat $ci_corners $crossings] {
    lappend lines [dict create section gain block preamp bench preamp_kickback corner $corner samples 0]
  }
  foreach corner $ci_corners {
    foreach {block bench} {preamp preamp_noise comparator comparator_decision} {
      lappend lines [dict create section gain block $block bench $bench corner $corner samples 0]
    }
  }
  return $lines
}

proc crossings::folder {line} {
  variable out
  return [file join $out [dict get $line bench].[dict get $line corner]]
}

proc crossings::command {line} {
  variable config
  set command [list signoff sim $config [dict get $line bench] --corner [dict get $line corner] \
    --schematic -j 1 --out [folder $line]]
  if {[dict get $line bench] eq "comparator_offset" || [dict get $line samples] > 0} {
    lappend command --samples [dict get $line samples]
  }
  return $command
}

# READING A RUN

# signoff's verdict lines: a list of {row status text}, in the order printed.
proc crossings::read_rows {text} {
  set rows {}
  foreach {whole row status rest} [regexp -all -line -inline {^row (\S+), ([^:]+): (.*)$} $text] {
    lappend rows [list $row [string trim $status] [string trim $rest]]
  }
  return $rows
}

# Values printed as 'name = number' in the run logs of a bench, one list per name, in log order.
# A name that no log printed is left out.
proc crossings::read_figures {paths names} {
  set figures {}
  foreach path $paths {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach name $names {
      foreach {whole value} [regexp -all -line -inline "^$name = (\[-+0-9.eE\]+)\\s*$" $text] {
        if {[string is double -strict $value]} {
          dict lappend figures $name $value
        }
      }
    }
  }
  return $figures
}

# One value as printed, or the least and greatest of several.
proc crossings::span {values} {
  if {[llength $values] == 0} {
    error "no values"
  }
  set low [format %.4g [tcl::mathfunc::min {*}$values]]
  set high [format %.4g [tcl::mathfunc::max {*}$values]]
  if {[llength $values] == 1 || $low eq $high} {
    return $low
  }
  return "$low to $high"
}

proc crossings::run_logs {line} {
  set base [file join [folder $line] spec [dict get $line bench]]
  return [lsort [concat [glob -nocomplain -directory $base */run.log] \
    [glob -nocomplain -directory $base */command.log]]]
}

# RUNNING

proc crossings::start {index} {
  variable lines
  variable running
  set line [lindex $lines $index]
  set log [open [folder $line].log w]
  puts "start: [join [command $line] { }]"
  set channel [open |[concat [command $line] [list 2>@1]] r]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list crossings::finish $index $channel $log]
  incr running
}

proc crossings::finish {index channel log} {
  variable lines
  variable running
  variable status
  variable next
  puts -nonewline $log [read $channel]
  if {![eof $channel]} return
  close $log
  fconfigure $channel -blocking 1
  set code 0
  if {[catch {close $channel} message options]} {
    set code 1
    set error [dict get $options -errorcode]
    if {[lindex $error 0] eq "CHILDSTATUS"} {
      set code [lindex $error 2]
    }
  }
  set line [lindex $lines $index]
  dict set status $index $code
  puts "done (exit $code): [dict get $line bench] at [dict get $line corner]"
  incr running -1
  if {$next < [llength $lines]} {
    start $next
    incr next
  }
  if {$running == 0} {
    set ::crossings::finished 1
  }
}

proc crossings::run_all {} {
  variable lines
  variable parallel
  variable running 0
  variable status {}
  variable next 0
  variable out
  file mkdir $out
  while {$next < [llength $lines] && $running < $parallel} {
    start $next
    incr next
  }
  vwait ::crossings::finished
}

# DOCUMENT

# Table cells of one line: figures, verdict and command.
proc crossings::cells {index} {
  variable lines
  variable status
  variable shown
  set line [lindex $lines $index]
  set bench [dict get $line bench]
  set log [folder $line].log
  set text ""
  if {[file readable $log]} {
    set channel [open $log]
    set text [read $channel]
    close $channel
  }

  set names [expr {[dict exists $shown $bench] ? [dict get $shown $bench] : {}}]
  set figures [read_figures [run_logs $line] $names]
  set parts {}
  foreach name $names {
    if {[dict exists $figures $name]} {
      lappend parts "$name [span [dict get $figures $name]]"
    }
  }
  set figure_text [expr {[llength $parts] ? [join $parts {, }] : "none printed"}]

  set verdicts {}
  foreach row [read_rows $text] {
    lassign $row name state rest
    if {[string match "not measured*" $state]} {
      lappend verdicts "$name $state (no value, see the run log)"
    } else {
      lappend verdicts "$name $state ([string trim [lindex [split $rest (] 0]])"
    }
  }
  set code [dict get $status $index]
  if {[llength $verdicts] == 0} {
    set verdict [expr {$code == 0 ? "no row (reported only)" : "run failed, exit $code"}]
  } else {
    set verdict [join $verdicts {; }]
    if {$code != 0} {
      append verdict "; exit $code"
    }
  }
  return [list $figure_text $verdict "`[join [command $line] { }]`"]
}

proc crossings::escape {text} {
  return [string map {| \\|} $text]
}

proc crossings::table {sections} {
  variable lines
  set rows [list "| Block | Bench | Corner | Figures | Verdict | Command |" "|---|---|---|---|---|---|"]
  set index 0
  foreach line $lines {
    if {[dict get $line section] in $sections} {
      lassign [cells $index] figures verdict command
      lappend rows "| [dict get $line block] | [dict get $line bench] | [dict get $line corner] |\
        [escape $figures] | [escape $verdict] | $command |"
    }
    incr index
  }
  return [join $rows \n]
}

# One figure of a bench at a corner, or "not run" where no line ran that bench there.
proc crossings::figure {bench corner name} {
  variable lines
  foreach line $lines {
    if {[dict get $line bench] eq $bench && [dict get $line corner] eq $corner} {
      set figures [read_figures [run_logs $line] [list $name]]
      return [expr {[dict exists $figures $name] ? [span [dict get $figures $name]] : "none printed"}]
    }
  }
  return "not run"
}

# Preamplifier gain against what it sets, one row per corner.
proc crossings::gain_table {} {
  variable crossings
  variable ci_corners
  set rows [list "| Corner | Gain | Noise (uV) | Decision at 0.6 mV (ns) | VCMP kick, step up (uV) |\
    VCMP kick, step down (uV) |" "|---|---|---|---|---|---|"]
  foreach corner [concat $ci_corners $crossings] {
    set cells [list $corner]
    foreach {bench name} {preamp_noise gain preamp_noise noise_uv comparator_decision decision_ns
                          preamp_kickback kick_up_uv preamp_kickback kick_down_uv} {
      lappend cells [figure $bench $corner $name]
    }
    lappend rows "| [join $cells { | }] |"
  }
  return [join $rows \n]
}

proc crossings::summary {} {
  variable lines
  variable status
  set failed {}
  set index 0
  foreach line $lines {
    if {[dict get $status $index] != 0} {
      lappend failed "[dict get $line bench] at [dict get $line corner]"
    }
    incr index
  }
  set text "[llength $lines] lines ran on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
  if {[llength $failed] == 0} {
    return "$text Every row was met."
  }
  return "$text These missed a row or failed to run: [join $failed {, }]."
}

proc crossings::write_document {} {
  variable document
  variable config
  set text [string trim [subst {
# Corner crossings

This file is generated by flow/crossings.tcl (`make crossings`). Every figure is from the schematic,
the DAC array included (`--schematic`): the crossings look at each block on its own, and CI judges the
converter with the extracted array at its three corners.

The CI corners pair slow transistors with the low supply and the high passives (ss_cold), and fast
transistors with the high supply and the low passives (ff_hot). The specification's ranges also allow
the crossings below. Each block's shortest bench runs once at each of them, outside CI, from
$config. It includes signoff/tupwin.toml and adds the crossing corners, the benches of the
open converter cases and their rows. Verdicts are printed by signoff for the rows of the specification
and the project's own rows, judged at the crossing. DVDD stays at 1.8 V and VREF at 1.2 V.

| Corner | Transistors | Temperature | AVDD | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | -20 C | 1.89 V | high |
| ff_hot_low_supply | ff | 85 C | 1.71 V | low |
| ss_cold_low_passives | ss | -20 C | 1.71 V | low |
| ff_hot_high_passives | ff | 85 C | 1.89 V | high |

[summary]

## Blocks

sample_switch also exercises cdac_array and cdac_switches. comparator_offset runs 30 fixed mismatch
seeds at each crossing, so its sigma rows are judged as in CI.

[table blocks]

## Converter cases

adc_far_input converts set-point 64 with VIN at VREF in window mode, three times, each followed by a
full-range conversion. `over` must be set on each far code, and the full-range code after it must be
within 2 LSB (design review R6 names ff, 85 C, 1.71 V). VCMP is read at decisions 1 and 2 of every
conversion against the first decision of the near window conversion: vcmp_shift_uv is the largest shift
of all, next_vcmp_shift_uv that of the full-range conversions after a far one. range_tracking starts
the three range bottoms at ground or VREF and reads them against vs after 78 ns of tracking, with VIN
held at 0.5 to 0.7 V or stepping to 0.6 V.

[table converter]

## Preamplifier gain

The replica holds the stage 1 load drop at a third of AVDD - VCMP, so the gain follows AVDD as well as
the process. The table sets it against the figures that it moves. The kick is the VCMP shift at the
next strobe after an 11 LSB step on cmp_in, against a run without a step.

[gain_table]

[table gain]
}]]
  set channel [open $document w]
  puts $channel $text
  close $channel
}

proc crossings::main {} {
  variable lines [lines]
  run_all
  write_document
  variable status
  set failed 0
  dict for {index code} $status {
    if {$code != 0} { incr failed }
  }
  puts "[llength $lines] lines run, $failed with a missed row or a failed run; see $crossings::document"
  return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  cd $root
  if {[catch crossings::main failed]} {
    puts stderr "crossings: $failed"
    exit 1
  }
  exit [expr {$failed > 0}]
}
