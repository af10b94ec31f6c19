package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches flow.tcl]
set fixtures [file join $root tests fixtures]
set cases [file join $root tests cases]

proc read_fixture {name} {
  set channel [open [file join $::fixtures $name]]
  set text [read $channel]
  close $channel
  return $text
}

# SLACK
test read_slacks-1 {setup and hold of a routed run at the slow corner keep their signs and values} -body {
  flow::read_slacks [file join $fixtures flow_timing_slow.log]
} -result {-3.1176 0.2250}

test read_slacks-2 {the fast corner of the same run} -body {
  flow::read_slacks [file join $fixtures flow_timing_fast.log]
} -result {1.3454 0.1548}

test read_slacks-3 {a log cut before the hold line fails} -body {
  set text [read_fixture flow_timing_slow.log]
  flow::read_slacks [makeFile [string range $text 0 [string first "worst slack min" $text]-1] cut.log]
} -returnCodes error -match glob -result {*expected one 'worst slack min' line}

test read_slacks-4 {an unconstrained design reports INF, which is no number} -body {
  flow::read_slacks [file join $cases flow_timing_inf.log]
} -returnCodes error -match glob -result {*unreadable max slack 'INF'}

test read_slacks-5 {slack in ps fails} -body {
  flow::read_slacks [file join $cases flow_timing_ps.log]
} -returnCodes error -match glob -result {*no time unit of 1ns}

test read_slacks-6 {a constraint the timer could not apply fails} -body {
  flow::read_slacks [file join $cases flow_timing_warning.log]
} -returnCodes error -match glob -result {*port 'decisions' not found.}

test read_slacks-7 {a missing log fails} -body {
  flow::read_slacks [file join [temporaryDirectory] nothere.log]
} -returnCodes error -match glob -result {timing log * is missing}

test worst_slacks-1 {setup from the slow corner and hold from the fast one, in either order} -body {
  set slow [file join $fixtures flow_timing_slow.log]
  set fast [file join $fixtures flow_timing_fast.log]
  list [flow::worst_slacks [list $slow $fast]] [flow::worst_slacks [list $fast $slow]]
} -result {{-3.1176 0.1548} {-3.1176 0.1548}}

test worst_slacks-2 {no logs fail} -body {
  flow::worst_slacks {}
} -returnCodes error -result {no timing logs}

# ROUTING
test read_route_violations-1 {the last count of the last run, after an antenna repair routed again} -body {
  flow::read_route_violations [file join $fixtures flow_route.log]
} -result 0

test read_route_violations-2 {violations left at the end are counted} -body {
  flow::read_route_violations [file join $cases flow_route_left.log]
} -result 6

test read_route_violations-3 {a run that did not complete fails} -body {
  flow::read_route_violations [file join $cases flow_route_cut.log]
} -returnCodes error -match glob -result {*a routing run after the last completion did not complete}

test read_route_violations-4 {a garbled count fails} -body {
  flow::read_route_violations [file join $cases flow_route_garbled.log]
} -returnCodes error -match glob -result {*unreadable violation count 'many'}

test read_route_violations-5 {a log without completion fails} -body {
  set text [read_fixture flow_route.log]
  flow::read_route_violations [makeFile [string range $text 0 [string first "Complete detail routing" $text]-1] early.log]
} -returnCodes error -match glob -result {*the detailed router did not complete}

test read_route_violations-6 {a missing log fails} -body {
  flow::read_route_violations [file join [temporaryDirectory] nothere.log]
} -returnCodes error -match glob -result {detailed route log * is missing}

cleanupTests
