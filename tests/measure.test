package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib converter.tcl]
source [file join $root flow dvdd_power.tcl]
set converter::root $root

proc write_file {name text} {
  return [makeFile $text $name]
}

proc read_text {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

# CASE FILES
test read_cases-1 {rows come back as numbers, comments skipped} -body {
  converter::read_cases [write_file cases1.txt "# header\n64 44\n\n960 978.5\n"] 2
} -result {{64 44} {960 978.5}}

test read_cases-2 {a row with a missing column fails} -body {
  converter::read_cases [write_file cases2.txt "64 44\n960\n"] 2
} -returnCodes error -match glob -result {*:2: expected 2 numbers*}

test read_cases-3 {a word where a number belongs fails} -body {
  converter::read_cases [write_file cases3.txt "64 forty\n"] 2
} -returnCodes error -match glob -result {*'forty' is not a number}

test read_cases-4 {a missing file fails} -body {
  converter::read_cases [file join [temporaryDirectory] nothere.txt] 2
} -returnCodes error -match glob -result {case file * is missing}

test read_cases-5 {a file of comments alone fails} -body {
  converter::read_cases [write_file cases5.txt "# nothing\n"] 1
} -returnCodes error -match glob -result {*has no rows}

# EVENT LOG
set good_log {
ngspice chatter
tupwin_event sample t_ns=2797.013 select=1 window=0 setpoint=0
tupwin_event cal_done t_ns=2718.850 gain=68096 mean_lo=2608
tupwin_event sample t_ns=2797.000 select=0 window=1 setpoint=64
tupwin_event sample t_ns=3078.250 select=0 window=1 setpoint=960
tupwin_event code t_ns=3093.850 code=43 over=0
tupwin_event sample t_ns=3359.500 select=0 window=1 setpoint=128
tupwin_event code t_ns=3375.100 code=979 over=1
}

test read_events-1 {event lines parse into dictionaries} -body {
  set events [converter::read_events [write_file log1.txt $good_log]]
  list [llength $events] [dict get [lindex $events 1] gain] [dict get [lindex $events 4] code]
} -result {7 68096 43}

test read_events-5 {an event after ngspice's progress report on the same line is read} -body {
  set events [converter::read_events [write_file log8.txt \
    " Reference value :  3.1e-06\r Reference value :  3.2e-06tupwin_event cal_done t_ns=3.5 gain=1 mean_lo=2\n"]]
  dict get [lindex $events 0] mean_lo
} -result 2

test read_events-6 {the deck's title line is no event} -body {
  llength [converter::read_events [write_file log9.txt \
    "Circuit: * tupwin converter testbench\ntupwin_event cal_done t_ns=3.5 gain=1 mean_lo=2\n"]]
} -result 1

test read_events-2 {a garbled event line fails} -body {
  converter::read_events [write_file log2.txt "tupwin_event cal_done t_ns=1 gain=x\n"]
} -returnCodes error -match glob -result {unreadable event line*}

test read_events-3 {a log without cal_done fails} -body {
  converter::read_events [write_file log3.txt "tupwin_event code t_ns=3 code=4 over=0\n"]
} -returnCodes error -match glob -result {no cal_done event*}

test read_events-4 {a missing log fails} -body {
  converter::read_events [file join [temporaryDirectory] nolog.txt]
} -returnCodes error -match glob -result {simulation log * is missing}

test pair_codes-1 {each code takes the last sampling instant before it} -body {
  set results [converter::pair_codes [converter::read_events [write_file log4.txt $good_log]]]
  lmap result $results { list [dict get $result sample_ns] [dict get $result code] [dict get $result setpoint] }
} -result {{3078.250 43 960} {3359.500 979 128}}

test pair_codes-2 {a code with no sampling instant fails} -body {
  converter::pair_codes [list [dict create kind code t_ns 5 code 1 over 0]]
} -returnCodes error -match glob -result {code at 5 ns has no sampling instant*}

test check_schedule-1 {a sampling instant a cycle late fails} -body {
  set results [converter::pair_codes [converter::read_events [write_file log5.txt $good_log]]]
  converter::check_schedule $results {3078.25 3300.0} {960 128}
} -returnCodes error -match glob -result {conversion sampled at 3359.500 ns, expected near 3300.0 ns}

test check_schedule-2 {a wrong set-point fails} -body {
  set results [converter::pair_codes [converter::read_events [write_file log6.txt $good_log]]]
  converter::check_schedule $results {3078.25 3359.5} {960 129}
} -returnCodes error -match glob -result {*used set-point 128, expected 129}

test check_schedule-3 {too few codes fail} -body {
  set results [converter::pair_codes [converter::read_events [write_file log7.txt $good_log]]]
  converter::check_schedule $results {3078.25 3359.5 3640.75} {960 128 896}
} -returnCodes error -match glob -result {2 codes came out, 3 expected}

test check_schedule-4 {a calibration conversion in place of an input fails} -body {
  set events [list [dict create kind sample t_ns 100 select 1 window 0 setpoint 0] \
    [dict create kind code t_ns 120 code 5 over 0]]
  converter::check_schedule [converter::pair_codes $events] {100} {{}}
} -returnCodes error -match glob -result {*converted a calibration level}

# FIGURES
test code_errors-1 {a code equal to VIN * 1024 / VREF has no error} -body {
  converter::code_errors {512 100} {0.6 0.1171875} 1.2
} -result {0.0 0.0}

test code_errors-2 {a code above its input is a positive error, and VREF scales it} -body {
  list [converter::code_errors {101} {0.1171875} 1.2] [converter::code_errors {101} {0.1171875} 2.4]
} -result {1.0 51.0}

test code_errors-3 {codes and inputs must pair up} -body {
  converter::code_errors {1 2} {0.1} 1.2
} -returnCodes error -result {2 codes for 1 inputs}

test worst_abs-1 {the worst is the largest magnitude, in either order} -body {
  list [converter::worst_abs {1.5 -3.25 2}] [converter::worst_abs {-3.25 1.5}] [converter::worst_abs {1.5 -3.25}]
} -result {3.25 3.25 3.25}

test worst_abs-2 {a positive worst beats a smaller negative, in either order} -body {
  list [converter::worst_abs {2.5 -1}] [converter::worst_abs {-1 2.5}]
} -result {2.5 2.5}

test mean-1 {mean keeps its sign} -body {
  list [converter::mean {1 -3 -4}] [converter::mean {2 4}]
} -result {-2.0 3.0}

test mean-2 {mean of nothing fails} -body {
  converter::mean {}
} -returnCodes error -result {mean of no values}

test raw_offset-1 {an ideal converter has no raw offset} -body {
  converter::raw_offset [dict create gain 65536 mean_lo [expr {128 * 16}]]
} -result 0.0

test raw_offset-2 {raw offset is cOS divided by G, with its sign} -body {
  list [converter::raw_offset [dict create gain 131072 mean_lo [expr {(256 + 60) * 16}]]] \
       [converter::raw_offset [dict create gain 65536 mean_lo [expr {(128 - 7) * 16}]]]
} -result {30.0 -7.0}

test raw_spare-1 {the spare is the smaller of the two ends, in either order} -body {
  # G = 1, m_lo = 158: 30 codes below 0 V, 1119 - 1054 = 65 above VREF
  # G = 1.0625, m_lo = 214: 78 codes below, 1119 - 1166 = -47 above
  list [converter::raw_spare [dict create gain 65536 mean_lo [expr {158 * 16}]] 1119] \
       [converter::raw_spare [dict create gain 69632 mean_lo [expr {214 * 16}]] 1119]
} -result {30.0 -47.0}

test read_measures-1 {measures echoed by ngspice are read} -body {
  converter::read_measures [write_file meas1.txt "x\navdd_current = -9.5e-05\nvref_current = -1.2e-06\n"] \
    {avdd_current vref_current}
} -result {avdd_current -9.5e-05 vref_current -1.2e-06}

test read_measures-2 {a measure that did not run fails} -body {
  converter::read_measures [write_file meas2.txt "avdd_current = -9.5e-05\n"] {avdd_current vref_current}
} -returnCodes error -match glob -result {measure vref_current did not run*}

test read_measures-3 {a measure that is not a number fails} -body {
  converter::read_measures [write_file meas3.txt "avdd_current = nan\n"] {avdd_current}
} -returnCodes error -match glob -result {measure avdd_current did not run*}

test supply_power-1 {a delivering supply gives positive power, scaled by its voltage} -body {
  list [converter::supply_power_uw -1e-4 1.8] [converter::supply_power_uw -1e-4 0.9]
} -result {180.0 90.0}

test supply_power-2 {current flowing into a supply fails} -body {
  converter::supply_power_uw 2e-5 1.8
} -returnCodes error -match glob -result {supply current * flows into the source}

test read_total_power-1 {the Total row gives the power in uW} -body {
  read_total_power [file join $root tests fixtures opensta_power.rpt]
} -result 231.0

test read_total_power-2 {a report without a Total row fails} -body {
  read_total_power [write_file power2.rpt "Annotated 14041 pin activities.\nGroup Internal\nSequential 1 2 3 4\n"]
} -returnCodes error -match glob -result {no Total row*}

test read_total_power-3 {a missing report fails} -body {
  read_total_power [file join [temporaryDirectory] nopower.rpt]
} -returnCodes error -match glob -result {power report * is missing}

test read_total_power-4 {a report whose activity was not read from the simulation fails} -body {
  set text [string map {"Annotated 14041 pin activities." ""} [read_text [file join $root tests fixtures opensta_power.rpt]]]
  read_total_power [write_file power4.rpt $text]
} -returnCodes error -match glob -result {no pin activities from the simulation*}

test read_total_power-5 {a parasitics file that does not fit the netlist fails} -body {
  set text [read_text [file join $root tests fixtures opensta_power.rpt]]
  read_total_power [write_file power5.rpt "\[WARNING STA-1650\] 6_final.spef line 62885, net ANTENNA_2 not found.\n$text"]
} -returnCodes error -match glob -result {*net ANTENNA_2 not found.}

test decision_strobes-1 {decision k is strobed k + 2.5 cycles after the start of each conversion} -body {
  converter::decision_strobes {1000 2000} {1 6}
} -result {1109.375 1265.625 2109.375 2265.625}

test decision_strobes-2 {there is no decision 0} -body {
  converter::decision_strobes {1000} {0 1}
} -returnCodes error -result {decision 0 does not exist; the first is 1}

test vcmp_measures-1 {VCMP is read at the operating point and at each instant, in order} -body {
  set lines [converter::vcmp_measures {1140.625 1265.625}]
  list [lindex $lines 0] [lindex $lines 2] [lindex $lines 5]
} -result {{meas tran vcmp_settled find v(xcore.vcmp) at=0} {meas tran vcmp_0 find v(xcore.vcmp) at=1140.6250n} {echo vcmp_1 = $&vcmp_1}}

test run_sequence-1 {a case with a mode other than 0 or 1 fails before any simulation} -body {
  set ::env(SIGNOFF_DIR) [temporaryDirectory]
  set ::env(SIGNOFF_VREF) 1.2
  converter::run_sequence modes 1 {{64 44} {512 500 2}}
} -returnCodes error -result {case '512 500 2' has mode '2', not 0 or 1}

# CONTROLLER LOADING
test deck_text-1 {d_cosim gets the controller's file name alone, which survives lowercasing} -body {
  set ::env(SIGNOFF_HEADER) header.spice
  set ::env(SIGNOFF_NETLIST) cells.spice
  set pins [converter::bus_pins sp 10 {0} {64}]
  dict set pins mode 1.8
  foreach bit {2 1 0} { dict set pins navg$bit 0 }
  set text [converter::deck_text /Work/Run/controller_cosim.vvp 0 $pins 100 {}]
  regexp -line {^\.model controller_model .*$} $text line
  set line
} -result {.model controller_model d_cosim simulation="ivlng" sim_args=["controller_cosim.vvp"]}

test run_ngspice-2 {a controller whose name does not survive lowercasing fails before ngspice starts} -body {
  set folder [file join [temporaryDirectory] Cosim_Case]
  file mkdir $folder
  close [open [file join $folder Controller.vvp] w]
  set channel [open [file join $folder case.sp] w]
  puts $channel "* controller name test\n.model controller_model d_cosim simulation=\"ivlng\" sim_args=\[\"Controller.vvp\"\]\n.end"
  close $channel
  converter::run_ngspice [file join $folder case.sp] [file join $folder case.log]
} -cleanup {
  file delete -force [file join [temporaryDirectory] Cosim_Case]
} -returnCodes error -match glob -result {the controller did not load: 'controller.vvp' is not readable*}

test run_ngspice-1 {a controller that does not load fails the run} -body {
  set folder [file join [temporaryDirectory] Cosim_Load]
  file mkdir $folder
  set channel [open [file join $folder load.sp] w]
  puts $channel "* controller load test
vclk clk 0 pulse(0 1.8 0 0.2n 0.2n 15n 31.25n)
abridge \[clk\] \[d_clk\] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9
acontroller \[d_clk\] \[d_out\] controller_model
.model controller_model d_cosim simulation=\"ivlng\" sim_args=\[\"missing_controller.vvp\"\]
.control
tran 1n 20n
quit
.endc
.end"
  close $channel
  converter::run_ngspice [file join $folder load.sp] [file join $folder load.log]
} -cleanup {
  file delete -force [file join [temporaryDirectory] Cosim_Load]
} -returnCodes error -match glob -result {the controller did not load: *}

# SCHEDULE
test pwl-1 {a stepped waveform holds each level from its start} -body {
  converter::pwl {0 10 20} {0 1.2 0.6} 1.0
} -result {pwl(0 0 10.0000n 0 11.0000n 1.2 20.0000n 1.2 21.0000n 0.6)}

test bus_pins-1 {bus bits are taken MSB first with their own levels} -body {
  set pins [converter::bus_pins sp 3 {0 10} {5 2}]
  list [dict get $pins sp2] [dict get $pins sp0]
} -result {{pwl(0 1.8 10.0000n 1.8 10.2000n 0.0)} {pwl(0 1.8 10.0000n 1.8 10.2000n 0.0)}}

test first_conversion-1 {the schedule's first conversion is where the controller starts it} -constraints iverilog -body {
  set folder [file join [temporaryDirectory] schedule]
  file mkdir $folder
  set verilog $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  exec iverilog -g2012 -DFUNCTIONAL -s schedule_tb -o [file join $folder schedule.vvp] \
    [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v] \
    [file join $root rtl controller.sv] [file join $root tests cases schedule_tb.sv] > [file join $folder log] 2>@1
  set output [exec vvp -n [file join $folder schedule.vvp]]
  regexp {cal_done_cycle=([0-9]+)} $output -> cycle
  list $cycle [converter::first_conversion_cycle 0]
} -cleanup {
  removeDirectory schedule
} -result {87 87}

cleanupTests
