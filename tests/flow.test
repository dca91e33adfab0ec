# Flow report count tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_reports.tcl]
set cases [file join $root tests cases]
file mkdir $cases

# Write one case file
proc write_case {name text} {
    global cases
    set path [file join $cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Router report with one entry for each layer given
proc route_report {layers} {
    set text ""
    set x 10.0
    foreach layer $layers {
        append text "violation type: Metal Spacing\n\tsrcs: net:_19_\n"
        append text "\tbbox = ($x, 39.6950) - ([expr {$x + 0.01}], 39.9400) on Layer $layer\n"
        set x [expr {$x + 5.0}]
    }
    return $text
}

proc route_log {counts} {
    set text "\[INFO DRT-0195\] Start detail routing.\n"
    foreach count $counts {
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    append text "\[INFO DRT-0198\] Complete detail routing.\n"
    return $text
}

proc antenna_log {counts} {
    set text ""
    foreach count $counts {
        append text "\[INFO ANT-0002\] Found $count net violations.\n\[INFO ANT-0001\] Found $count pin violations.\n"
    }
    return $text
}

proc drc_database {items} {
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n </categories>\n <items>\n"
    for {set k 0} {$k < $items} {incr k} {
        append text "  <item>\n   <category>'M1.b'</category>\n   <values>\n    <value>box: (0,0;1,1)</value>\n   </values>\n  </item>\n"
    }
    append text " </items>\n</report-database>\n"
    return $text
}

# Routing

test route-three {three listed violations after a first pass with ten} -body {
    count_route_violations [write_case route_three.rpt [route_report {Metal2 Metal3 Metal2}]] \
        [write_case route_three.log [route_log {10 3}]]
} -result 3

test route-clean {an empty report after a clean last pass reads zero} -body {
    count_route_violations [write_case route_clean.rpt ""] [write_case route_clean.log [route_log {10 0}]]
} -result 0

test route-log-disagrees {a report that does not match the last pass fails} -body {
    count_route_violations [write_case route_three.rpt [route_report {Metal2 Metal3 Metal2}]] \
        [write_case route_disagrees.log [route_log {3 6}]]
} -returnCodes error -match glob -result {*ends with 6 violations*}

test route-garbled {a report that does not start with a violation fails} -body {
    count_route_violations [write_case route_garbled.rpt "routing summary\n[route_report Metal2]"] \
        [write_case route_one.log [route_log 1]]
} -returnCodes error -match glob -result {unexpected line*}

test route-missing {a missing report fails} -body {
    count_route_violations [file join $cases no_such_route.rpt] [write_case route_one.log [route_log 1]]
} -returnCodes error -match glob -result {missing report*}

test route-no-count {a log without a violation count fails} -body {
    count_route_violations [write_case route_clean.rpt ""] [write_case route_no_count.log "routing\n"]
} -returnCodes error -match glob -result {no violation count*}

# Antennas

test antenna-last-check {the last check counts, larger first} -body {
    count_antenna_violations [write_case antenna_clean.log ""] [write_case antenna_two_zero.log [antenna_log {2 0}]]
} -result 0

test antenna-last-check-smaller-first {the last check counts, smaller first} -body {
    count_antenna_violations [write_case antenna_two.log "Net: _19_\n  Pin: _32_/A\n"] \
        [write_case antenna_zero_two.log [antenna_log {0 2}]]
} -result 2

test antenna-report-disagrees {violations listed with a count of zero fail} -body {
    count_antenna_violations [write_case antenna_two.log "Net: _19_\n  Pin: _32_/A\n"] \
        [write_case antenna_zero.log [antenna_log 0]]
} -returnCodes error -match glob -result {*not empty*}

test antenna-missing {a missing antenna report fails} -body {
    count_antenna_violations [file join $cases no_such_antenna.log] [write_case antenna_zero.log [antenna_log 0]]
} -returnCodes error -match glob -result {missing report*}

# Rule check

test drc-three {three items} -body {
    count_drc_items [write_case drc_three.lyrdb [drc_database 3]]
} -result 3

test drc-empty {an empty items section reads zero} -body {
    count_drc_items [write_case drc_empty.lyrdb [drc_database 0]]
} -result 0

test drc-truncated {a database cut short fails} -body {
    count_drc_items [write_case drc_truncated.lyrdb [string range [drc_database 3] 0 300]]
} -returnCodes error -match glob -result {*not a whole report database}

test drc-missing {a missing database fails} -body {
    count_drc_items [file join $cases no_such.lyrdb]
} -returnCodes error -match glob -result {missing report*}

# Report and exit
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "flow: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
