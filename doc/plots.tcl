# Makes the PNG plots of doc/ from fresh runs at the typical corner (and ss_cold for the sample switch).
# Usage: tclsh doc/plots.tcl, from the project root, with signoff and gnuplot on the PATH.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join $root build plots]
file mkdir $build

# signoff sim exits non-zero while any row of the bench is open (model_agreement), so the run folder's
# own log decides whether the bench ran
proc run_bench {bench corner} {
  set folder [file join build signoff tupwin.sim.$bench spec $bench $corner]
  file delete -force $folder
  catch {exec signoff sim signoff/tupwin.toml $bench --corner $corner --samples 0 >@ stdout 2>@ stderr}
  if {![file exists [file join $folder command.log]] && ![file exists [file join $folder run.log]]} {
    error "$bench did not run at $corner"
  }
  return $folder
}

proc write_data {path rows} {
  set channel [open $path w]
  puts $channel [join $rows \n]
  close $channel
}

# CODE ERRORS
# Each converter testbench prints one line per code with its input and error
set rows {}
foreach {bench pattern} {adc_window {^setpoint\s+\d+\s+input\s+(\S+) LSB code\s+\d+ error\s+(\S+) LSB}
                         adc_full {^input\s+(\S+) LSB code\s+\d+ error\s+(\S+) LSB}} {
  set channel [open [file join [run_bench $bench tt] command.log]]
  set points {}
  foreach line [split [read $channel] \n] {
    if {[regexp $pattern $line -> input error]} { lappend points "$input $error" }
  }
  close $channel
  if {[llength $points] == 0} { error "no codes in the $bench log" }
  write_data [file join $build $bench.dat] $points
}

# SAMPLE SWITCH
# Figures named ron_ohm_0p3 (on-resistance at VIN = 0.3 V) and qinj_fc_0p3 (injected charge)
foreach corner {tt ss_cold} {
  set channel [open [file join [run_bench sample_switch $corner] run.log]]
  set text [read $channel]
  close $channel
  set points {}
  foreach {-> whole fraction ron} [regexp -all -inline -line {^ron_ohm_(\d)p(\d+) = (\S+)} $text] {
    set vin "$whole.$fraction"
    if {[regexp -line "^qinj_fc_${whole}p$fraction = (\\S+)" $text -> charge]} {
      lappend points "$vin $ron $charge"
    }
  }
  if {[llength $points] == 0} { error "no sample-switch curve at $corner" }
  write_data [file join $build switch_$corner.dat] [lsort -real -index 0 $points]
}

set script [file join $build plots.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 720,420 font ',10'
set grid
set output '$root/doc/code_error.png'
set title 'Code error after calibration at N = 1, extracted DAC, tt'
set xlabel 'input (LSB)'
set ylabel 'code - VIN*1024/VREF (LSB)'
set yrange \[-3:3\]
plot '$build/adc_window.dat' using 1:2 with points pt 7 title 'window codes', \\
     '$build/adc_full.dat' using 1:2 with points pt 5 title 'full-range codes', \\
     2 with lines dt 2 lc rgb 'red' title 'limit', -2 with lines dt 2 lc rgb 'red' notitle
set output '$root/doc/sample_switch.png'
set title 'Sample switch against VIN, schematic switch with the extracted DAC'
set xlabel 'VIN (V)'
set ylabel 'on-resistance (ohm)'
set y2label 'charge injected onto top (fC)'
set yrange \[*:*\]
set y2tics
plot '$build/switch_tt.dat' using 1:2 with linespoints title 'R on, tt', \\
     '$build/switch_ss_cold.dat' using 1:2 with linespoints title 'R on, ss\\_cold', \\
     '$build/switch_tt.dat' using 1:3 axes x1y2 with linespoints dt 2 title 'charge, tt', \\
     '$build/switch_ss_cold.dat' using 1:3 axes x1y2 with linespoints dt 2 title 'charge, ss\\_cold'
"
close $channel
exec gnuplot $script
puts "wrote doc/code_error.png and doc/sample_switch.png"
