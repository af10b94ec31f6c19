package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches switch_stress.tcl]

proc write_file {name text} {
  return [makeFile $text $name]
}

# NETLIST
set cell_text {* a cell
.subckt demo a b avdd vss
* comment
xn1 a g mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xc1 mid b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cg g vss 2f
.ends demo
.subckt other x y
xn9 x y x y sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
}

test read_devices-1 {devices, terminals and ratings of one subcircuit, wire loads and continuation lines read} -body {
  set cell [stress::read_devices [write_file cell1.spice $cell_text] demo]
  list [dict get $cell ports] [llength [dict get $cell devices]] \
    [lmap device [dict get $cell devices] {dict get $device name}] \
    [dict get [lindex [dict get $cell devices] 0] terminals] \
    [lmap device [dict get $cell devices] {dict get $device rating}]
} -result {{a b avdd vss} 3 {xn1 xp1 xc1} {d a g g s mid b vss} {1.95 5.5 1.95}}

test read_devices-2 {a MOS with a missing net fails} -body {
  stress::read_devices [write_file cell2.spice \
    ".subckt demo a vss\nxn1 a g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"] demo
} -returnCodes error -match glob -result {*:2: sky130_fd_pr__nfet_01v8 needs 4 nets, got 3}

test read_devices-3 {a model without a rating fails} -body {
  stress::read_devices [write_file cell3.spice \
    ".subckt demo a vss\nxn1 a a vss vss sky130_fd_pr__nfet_20v0 w=1 l=0.15\n.ends\n"] demo
} -returnCodes error -match glob -result {no rating for model 'sky130_fd_pr__nfet_20v0'}

test read_devices-4 {an element that is neither a kit device nor a wire load fails} -body {
  stress::read_devices [write_file cell4.spice ".subckt demo a vss\nr1 a vss 1k\n.ends\n"] demo
} -returnCodes error -match glob -result {*:2: 'r1' is neither a kit device nor a wire load}

test read_devices-5 {an instance without a kit model fails} -body {
  stress::read_devices [write_file cell5.spice ".subckt demo a vss\nx1 a vss inverter\n.ends\n"] demo
} -returnCodes error -match glob -result {*:2: no kit model in*}

test read_devices-6 {a missing subcircuit fails} -body {
  stress::read_devices [write_file cell6.spice $cell_text] sample_switch
} -returnCodes error -match glob -result {no subcircuit sample_switch in *}

test read_devices-7 {a missing file fails} -body {
  stress::read_devices [file join [temporaryDirectory] nothere.spice] demo
} -returnCodes error -match glob -result {netlist * is missing}

test read_devices-8 {a subcircuit without .ends fails} -body {
  stress::read_devices [write_file cell8.spice \
    ".subckt demo a vss\nxn1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"] demo
} -returnCodes error -match glob -result {subcircuit demo in * has no .ends}

test vector-1 {ground, ports and inner nets map to bench vectors} -body {
  list [stress::vector vss {a vss}] [stress::vector a {a vss}] [stress::vector mid {a vss}]
} -result {0 a xswitch.mid}

# WAVEFORM TABLE
set table_text { time            v(a)            v(xswitch.g)     v(xswitch.mid)  v(avdd)   v(b)
 0.0e+00  0.0  0.0  0.0  1.8  0.0
 1.0e-09  1.2  2.9  1.0  1.8  0.1
 2.0e-09  0.0  0.0  -0.3  1.8  1.5
}

test read_table-1 {columns come back under their vector names} -body {
  set columns [stress::read_table [write_file table1.txt $table_text]]
  list [dict keys $columns] [dict get $columns xswitch.g]
} -result {{time a xswitch.g xswitch.mid avdd b} {0.0 2.9 0.0}}

test read_table-2 {a short row fails} -body {
  stress::read_table [write_file table2.txt " time v(a)\n 0 0.1\n 1e-9\n"]
} -returnCodes error -match glob -result {*:3: 1 values for 2 columns}

test read_table-3 {a word where a number belongs fails} -body {
  stress::read_table [write_file table3.txt " time v(a)\n 0 nan\n"]
} -returnCodes error -match glob -result {*:2: 'nan' is not a number}

test read_table-4 {a table without a time column fails} -body {
  stress::read_table [write_file table4.txt " v(a) v(b)\n 0 0.1\n"]
} -returnCodes error -match glob -result {*is not a time column followed by vectors}

test read_table-5 {a table without rows fails} -body {
  stress::read_table [write_file table5.txt " time v(a)\n"]
} -returnCodes error -match glob -result {* has no rows}

test read_table-6 {a missing table fails} -body {
  stress::read_table [file join [temporaryDirectory] nothere.txt]
} -returnCodes error -match glob -result {waveform table * is missing}

# WORST PAIR
set cell [stress::read_devices [write_file cell9.spice $cell_text] demo]
set columns [stress::read_table [write_file table9.txt $table_text]]

test device_worst-1 {worst pair, value and time of every device, largest share of its rating first} -body {
  lmap result [stress::device_worst $cell $columns] {
    list [dict get $result device] [dict get $result pair] [format %.2f [dict get $result volts]] \
      [dict get $result time]
  }
} -result {{xn1 gb 2.90 1.0e-09} {xc1 c0c1 1.80 2.0e-09} {xp1 ds 2.10 2.0e-09}}

test device_worst-2 {the worst device does not depend on the order of the devices} -body {
  set swapped [dict replace $cell devices [lreverse [dict get $cell devices]]]
  lmap result [stress::device_worst $swapped $columns] {dict get $result device}
} -result {xn1 xc1 xp1}

test device_worst-3 {the worst pair does not depend on which terminal comes first} -body {
  set device [lindex [dict get $cell devices] 0]
  set terminals [dict get $device terminals]
  set reordered [dict create b [dict get $terminals b] s [dict get $terminals s] \
    g [dict get $terminals g] d [dict get $terminals d]]
  set single [dict replace $cell devices [list [dict replace $device terminals $reordered]]]
  set result [lindex [stress::device_worst $single $columns] 0]
  list [dict get $result pair] [format %.2f [dict get $result volts]]
} -result {bg 2.90}

test device_worst-4 {a later, larger difference replaces an earlier one} -body {
  set text " time v(a) v(xswitch.g) v(xswitch.mid) v(avdd) v(b)\n 0 0 0.5 0 1.8 0\n 1e-9 1.0 1.9 0.4 1.8 0\n"
  set result [lindex [stress::device_worst $cell [stress::read_table [write_file table10.txt $text]]] 0]
  list [dict get $result device] [dict get $result pair] [dict get $result time]
} -result {xn1 gb 1e-9}

test device_worst-5 {a device whose net has no waveform fails} -body {
  stress::device_worst $cell [dict remove $columns xswitch.mid]
} -returnCodes error -match glob -result {no waveform of xswitch.mid for xn1}

test device_worst-6 {a cell with an instance of its own reads its nets and names its devices through it} -body {
  set text " time v(a) v(xrange.g) v(xrange.mid) v(avdd) v(b)\n 0 0 0.5 0 1.8 0\n 1e-9 1.0 1.9 0.4 1.8 0\n"
  set other [dict replace $cell instance xrange]
  set result [lindex [stress::device_worst $other [stress::read_table [write_file table11.txt $text]]] 0]
  list [dict get $result device] [dict get $result pair] [lsort [stress::vectors $other]]
} -result {xrange.xn1 gb {a avdd b xrange.g xrange.mid}}

test worst_of-1 {the worst device of each rating} -body {
  set results [stress::device_worst $cell $columns]
  list [dict get [stress::worst_of $results 1.95] device] [dict get [stress::worst_of $results 5.5] device] \
    [stress::worst_of $results 11.0]
} -result {xn1 xp1 {}}

# SEARCH WORD
test search_word-1 {words and range thermometer for inputs at the bottom, the top and beyond} -body {
  list [stress::search_word 0.0 1.2] [stress::search_word 1.2 1.2] [stress::search_word 0.6 1.2] \
    [stress::search_word 1.5 1.2] [stress::search_word -0.1 1.2]
} -result {{38 0} {1016 3} {559 0} {1023 7} {0 0}}

test previous_input-1 {the previous input lies at the far end of the range, on both sides of mid-range} -body {
  lmap vin {0.0 0.59 0.6 1.2 1.5 -0.1} {stress::previous_input $vin}
} -result {1.2 1.2 0.0 0.0 0.0 1.2}

cleanupTests
