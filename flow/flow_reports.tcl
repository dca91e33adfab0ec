# Violation counts from the flow's reports

proc read_text {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Count the detailed router's violations and match them with its log
proc count_route_violations {report log} {
    set entries 0
    set boxes 0
    foreach line [split [read_text $report] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: } $line]} {
            incr entries
        } elseif {$entries == 0} {
            error "unexpected line in $report: $line"
        } elseif {[regexp {^\s+bbox = } $line]} {
            incr boxes
        }
    }
    if {$boxes != $entries} {
        error "$report holds $entries violations but $boxes boxes"
    }
    set counts [regexp -all -inline {Number of violations = (\d+)\.} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    set logged [lindex $counts end]
    if {$logged != $entries} {
        error "$log ends with $logged violations, $report lists $entries"
    }
    return $entries
}

# Count the antenna checker's net violations from the routing log
proc count_antenna_violations {report log} {
    set text [read_text $report]
    set counts [regexp -all -inline {Found (\d+) net violations\.} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no antenna check in $log"
    }
    set logged [lindex $counts end]
    if {($logged > 0) != ([string trim $text] ne "")} {
        error "$log ends with $logged antenna violations, but $report is [expr {$text eq {} ? {empty} : {not empty}}]"
    }
    return $logged
}

# Count the items of a KLayout report database
proc count_drc_items {database} {
    set text [read_text $database]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "$database is not a whole report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "$database has no items section"
    }
    set opened [regexp -all {<item>} $items]
    set closed [regexp -all {</item>} $items]
    if {$opened != $closed} {
        error "$database has $opened items opened and $closed closed"
    }
    return $opened
}
