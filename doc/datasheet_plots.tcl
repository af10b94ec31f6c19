set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib linearity.tcl]
source [file join $root benches lib model.tcl]
set model::root $root

namespace eval plots {
  variable out build/work/datasheet/plots
  variable corners {tt ss_cold ff_hot}
  variable setpoint 512
  variable reach 30                    ;# LSB either side of the set-point in the model sweep
  variable step 0.25
}

proc plots::read_text {path} {
  if {![file readable $path]} {
    error "$path is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc plots::write_data {path rows} {
  set channel [open $path w]
  puts $channel [join $rows \n]
  close $channel
  return $path
}

# The folder of a bench at a corner, in exactly one of the runs, or "" where $optional and none has it.
proc plots::bench_folder {runs bench corner {optional 0}} {
  set found {}
  foreach run $runs {
    set folder [file join $run spec $bench $corner]
    if {[file exists [file join $folder command.log]]} {
      lappend found $folder
    }
  }
  if {[llength $found] > 1} {
    error "$bench at $corner is in more than one run: [join $found {, }]"
  }
  if {[llength $found] == 0 && !$optional} {
    error "no run holds $bench at $corner (looked for spec/$bench/$corner/command.log in [join $runs {, }])"
  }
  return [lindex $found 0]
}

# The run folder that holds a bench folder, as named on the command line.
proc plots::run_of {folder} {
  return [file dirname [file dirname [file dirname $folder]]]
}

# READING THE RUNS

# Window codes of a converter run: {setpoint input code} from its 'setpoint ... error' lines.
proc plots::window_points {path} {
  set points {}
  foreach line [split [read_text $path] \n] {
    if {![string match "setpoint *" $line]} continue
    if {![regexp {^setpoint\s+(\d+)\s+input\s+(\S+) LSB code\s+(\d+) error\s+(\S+) LSB$} $line -> setpoint input code]} {
      error "unreadable code line '$line' in $path"
    }
    lappend points [list $setpoint [linearity::number $input "input"] $code]
  }
  if {[llength $points] == 0} {
    error "no window codes in $path"
  }
  return $points
}

# Transitions of a model log as a dictionary raw code -> volts.
proc plots::transitions {path} {
  set result {}
  foreach line [split [read_text $path] \n] {
    if {![string match "model_transition *" $line]} continue
    if {![regexp {^model_transition code=(\d+) volts=(\S+)$} $line -> code volts]} {
      error "unreadable transition line '$line' in $path"
    }
    dict set result $code [linearity::number $volts "transition of code $code"]
  }
  if {[dict size $result] == 0} {
    error "no transitions in $path"
  }
  return $result
}

# Offsets after calibration of the model bench's seeds, as a dictionary seed -> LSB.
proc plots::seed_offsets {path} {
  set result {}
  foreach line [split [read_text $path] \n] {
    if {![string match "seed *" $line]} continue
    if {![regexp {^seed (mc\d+) \(\d+\): .*\moffset ([-+]?[0-9.]+) LSB} $line -> seed offset]} {
      error "unreadable seed line '$line' in $path"
    }
    dict set result $seed [linearity::number $offset "offset of $seed"]
  }
  if {[dict size $result] == 0} {
    error "no seed lines in $path"
  }
  return $result
}

# Least and greatest of each code over several dictionaries code -> value, as rows 'code low high'.
proc plots::envelope {curves} {
  set low {}
  set high {}
  foreach curve $curves {
    dict for {code value} $curve {
      if {![dict exists $low $code] || $value < [dict get $low $code]} { dict set low $code $value }
      if {![dict exists $high $code] || $value > [dict get $high $code]} { dict set high $code $value }
    }
  }
  set rows {}
  foreach code [lsort -integer [dict keys $low]] {
    lappend rows "$code [dict get $low $code] [dict get $high $code]"
  }
  return $rows
}

# PLOTS

proc plots::window_transfer {runs label} {
  variable out
  variable setpoint
  variable reach
  variable step

  # Model sweep with the nominal parameters of the model run at tt, noise off
  set model [bench_folder $runs model tt]
  set parameters [file join $model nominal model.params]
  set vref ""
  foreach line [split [read_text $parameters] \n] {
    if {[regexp {^vref (\S+)$} $line -> value]} { set vref $value }
  }
  if {$vref eq ""} {
    error "no vref line in $parameters"
  }
  set cases {}
  for {set input [expr {$setpoint - $reach}]} {$input <= $setpoint + $reach} {set input [expr {$input + $step}]} {
    lappend cases "$setpoint $input"
  }
  set folder [file join $out window]
  file mkdir $folder
  set case_file [write_data [file join $folder cases.txt] $cases]
  set vvp [model::compile $folder]
  set records [model::simulate $vvp [file join $folder window.log] \
    [list +run=window +model_params=$parameters +vref=$vref +navg=0 +cases=$case_file] model_code]
  if {[llength $records] != [llength $cases]} {
    error "[llength $records] model codes for [llength $cases] inputs"
  }
  set model_rows {}
  foreach record $records {
    set input [expr {[dict get $record input] - [dict get $record setpoint]}]
    set code [expr {[dict get $record code] - [dict get $record setpoint]}]
    lappend model_rows "$input $code [dict get $record over]"
  }
  write_data [file join $out window_model.dat] $model_rows

  # Transistor codes of adc_window at tt, each against its own set-point
  set window [bench_folder $runs adc_window tt]
  set transistor_rows {}
  foreach point [window_points [file join $window command.log]] {
    lassign $point point_setpoint input code
    lappend transistor_rows "[expr {$input - $point_setpoint}] [expr {$code - $point_setpoint}] $point_setpoint"
  }
  write_data [file join $out window_transistor.dat] $transistor_rows

  return [format {set output '%s'
set title "Window transfer about the set-point at tt, calibration at N = 1, noise off\nmodel at set-point %d, and adc_window on the extracted DAC with schematic blocks\n%s, %s"
set xlabel 'input - set-point (LSB)'
set ylabel 'code - set-point (LSB)'
set key top left
set xrange [%d:%d]
set yrange [*:*]
plot x with lines dt 2 lc rgb 'gray' title 'ideal', \
     '%s' using 1:($3 == 0 ? $2 : 1/0) with points pt 7 ps 0.4 lc rgb '#1f77b4' title 'model', \
     '%s' using 1:($3 == 1 ? $2 : 1/0) with points pt 7 ps 0.4 lc rgb '#ff7f0e' title 'model, over set', \
     '%s' using 1:2 with points pt 9 ps 1.6 lc rgb '#d62728' title 'transistors, eight set-points'
} [file join [pwd] doc datasheet_window.png] $setpoint [join [lsort -unique [list [run_of $model] [run_of $window]]] {, }] $label \
    [expr {-$reach - 1}] [expr {$reach + 1}] [file join $out window_model.dat] [file join $out window_model.dat] \
    [file join $out window_transistor.dat]]
}

proc plots::linearity_curves {runs label} {
  variable out
  set model [bench_folder $runs model tt]
  set seeds [lsort [glob -nocomplain -directory $model -type d mc*]]
  if {[llength $seeds] == 0} {
    error "no seed folders mc* in $model"
  }
  set dnl {}
  set inl {}
  foreach seed $seeds {
    set record [transitions [file join $seed transitions.log]]
    lappend dnl [linearity::dnl $record]
    lappend inl [linearity::inl $record]
  }
  write_data [file join $out dnl.dat] [envelope $dnl]
  write_data [file join $out inl.dat] [envelope $inl]
  set script {}
  set styles {
    dnl {'%s' using 1:3 with impulses lc rgb '#1f77b4' title 'greatest of the seeds', '%s' using 1:2 with impulses lc rgb '#ff7f0e' title 'least of the seeds'}
    inl {'%s' using 1:2:3 with filledcurves fc rgb '#9ecae1' title 'least to greatest of the seeds', '%s' using 1:(($2 + $3) / 2) with lines lc rgb '#1f77b4' title 'middle'}
  }
  foreach {name title limit} {dnl DNL 0.6 inl INL ""} {
    append script [format {set output '%s'
set title "%s of the raw codes over %d mismatch seeds at tt, noise off\nmodel (%s), %s"
set xlabel 'raw code'
set ylabel '%s (LSB)'
set key %s
set xrange [*:*]
set yrange [%s]
plot %s%s
} [file join [pwd] doc datasheet_$name.png] $title [llength $seeds] [run_of $model] $label $title \
      [expr {$limit eq "" ? "top center" : "bottom right"}] \
      [expr {$limit eq "" ? "*:*" : "-[expr {$limit + 0.1}]:[expr {$limit + 0.1}]"}] \
      [format [dict get $styles $name] [file join $out $name.dat] [file join $out $name.dat]] \
      [expr {$limit eq "" ? "" : ", $limit with lines dt 2 lc rgb 'red' title 'limit', -$limit with lines dt 2 lc rgb 'red' notitle"}]]
  }
  return $script
}

proc plots::offsets {runs label} {
  variable out
  variable corners
  set series {}
  set names {}
  set shift -0.2
  foreach corner $corners {
    set folder [bench_folder $runs model $corner [expr {$corner ne "tt"}]]
    if {$folder eq ""} {
      puts "no model run at $corner, so the offset plot leaves it out"
      set shift [expr {$shift + 0.2}]
      continue
    }
    set rows {}
    set index 0
    dict for {seed offset} [seed_offsets [file join $folder command.log]] {
      incr index
      lappend rows "[expr {$index + $shift}] $offset"
    }
    write_data [file join $out offset_$corner.dat] $rows
    lappend series [format {'%s' using 1:2 with points pt 7 ps 1 title '%s'} [file join $out offset_$corner.dat] $corner]
    lappend names [run_of $folder]
    set shift [expr {$shift + 0.2}]
  }
  return [format {set output '%s'
set title "Offset after calibration at N = 16 of each mismatch seed, model with noise\n%s\n%s"
set xlabel 'seed'
set ylabel 'mean code error (LSB)'
set key bottom left horizontal
set xrange [0:21]
set yrange [-2.5:2.5]
plot %s, \
     2 with lines dt 2 lc rgb 'red' title 'limit', -2 with lines dt 2 lc rgb 'red' notitle
} [file join [pwd] doc datasheet_offset.png] [join $names {, }] $label [join $series ", \\\n     "]]
}

proc plots::main {arguments} {
  variable out
  if {[llength $arguments] < 2} {
    error "usage: tclsh doc/datasheet_plots.tcl COMMIT RUN \[RUN ...\]"
  }
  set runs [lassign $arguments commit]
  set label "commit $commit"
  file mkdir $out
  set script "set terminal pngcairo size 720,420 font ',10' noenhanced\nset grid\n"
  append script [window_transfer $runs $label]
  append script [linearity_curves $runs $label]
  append script [offsets $runs $label]
  set path [write_data [file join $out datasheet.gp] [list $script]]
  exec gnuplot $path
  puts "wrote doc/datasheet_window.png, doc/datasheet_dnl.png, doc/datasheet_inl.png and doc/datasheet_offset.png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  cd $root
  if {[catch {plots::main $::argv} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
  }
}
