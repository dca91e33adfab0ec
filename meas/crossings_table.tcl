# Corner crossings table

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh meas/crossings_table.tcl RUN_DIR RUN ..."
}
set folder [lindex $argv 0]
set runs [lrange $argv 1 end]
set benches {function switch_leg stability offset startup linearity}

# Split a run name into bench and crossing
proc split_run {run benches} {
    foreach bench $benches {
        if {[string first "${bench}_" $run] == 0} {
            return [list $bench [string range $run [string length "${bench}_"] end]]
        }
    }
    fail "run $run names no known bench"
}

set row_lines {}
set figure_lines {}
set broken {}

foreach run $runs {
    lassign [split_run $run $benches] bench crossing
    set log [file join $folder $run.log]
    puts stderr "reading $log"
    if {![file exists $log]} {
        lappend broken "$run (no log)"
        lappend row_lines "| $bench | $crossing | | | | not run (no log) |"
        continue
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    # Collect the printed figures and the rows' verdicts
    set figures {}
    set rows 0
    set status ""
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]*: (.*=.*)\$" $line -> list]} {
            lappend figures $list
        } elseif {[regexp {^row (\S+), (.+?): (\S+) (\S*) \(([^)]*)\) at (.+)$} $line -> row verdict value unit limit where]} {
            lappend row_lines "| $bench | $crossing | $row | $value $unit | $limit | $verdict |"
            incr rows
        } elseif {[regexp {^row (\S+), not measured: (.*)$} $line -> row reason]} {
            lappend row_lines "| $bench | $crossing | $row | | | not measured: [string map {| /} $reason] |"
            incr rows
        } elseif {[regexp {^exit (\d+)$} $line -> code]} {
            set status $code
        }
    }

    # Keep a run without figures as a failure, with its last words
    if {[llength $figures] == 0 && $rows == 0} {
        set tail [lindex [lsearch -all -inline -not [split [string trim $text] \n] {exit *}] end]
        lappend broken "$run ($tail)"
        lappend row_lines "| $bench | $crossing | | | | did not run: [string map {| /} $tail] |"
        continue
    }
    foreach list $figures {
        lappend figure_lines "| $bench | $crossing | $list |"
    }
    if {$rows == 0} {
        lappend row_lines "| $bench | $crossing | | | | no row at this crossing |"
    }
    puts stderr "  $run: [llength $figures] figure lines, $rows rows, exit $status"
}

# Write the two tables
puts "| Bench | Crossing | Row | Figure | Limit | Verdict |"
puts "|---|---|---|---|---|---|"
puts [join $row_lines \n]
puts ""
puts "| Bench | Crossing | Printed figures |"
puts "|---|---|---|"
puts [join $figure_lines \n]

if {[llength $broken] > 0} {
    fail "[llength $broken] runs gave no figures: [join $broken {; }]"
}
puts stderr "crossings: [llength $runs] runs gathered"
