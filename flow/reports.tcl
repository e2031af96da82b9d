namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# worst slack of a report_checks report; every path's slack line must agree with its verdict
proc flowreport::slack {text} {
    set worst {}
    foreach line [split $text \n] {
        if {![string match *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "unread slack line: [string trim $line]"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "slack is not a number: $value"
        }
        if {($verdict eq "MET") != ($value >= 0)} {
            error "slack $value marked $verdict"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "no slack in the report"
    }
    return $worst
}

proc flowreport::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "slack is not a number: $value"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}

# Violations listed in the detailed router's DRC report. A clean route leaves that report empty,
# so the count is checked against the router's last count in its log, which is never empty.
proc flowreport::route_violations {report_text log_text} {
    set listed [regexp -all -line {^\s*violation type:} $report_text]
    set counts [regexp -all -inline -line {Number of violations = (\S+)\.$} $log_text]
    if {[llength $counts] == 0} {
        error "no violation count in the route log"
    }
    set logged [lindex $counts end]
    if {![string is digit -strict $logged]} {
        error "violation count is not a number: $logged"
    }
    set logged [scan $logged %d]
    if {$listed != $logged} {
        error "the DRC report lists $listed violations and the route log counts $logged"
    }
    return $listed
}

# logic cells and their area from report_cell_usage, fill and tap cells left out
proc flowreport::cell_usage {text} {
    if {![regexp -line {^Cell type report:\s+Count\s+Area\s*$} $text header]} {
        error "no cell type report"
    }
    set body [string range $text [expr {[string first $header $text] + [string length $header]}] end]
    set cells 0
    set area 0.0
    set summed 0
    set total {}
    foreach line [lrange [split $body \n] 1 end] {
        if {![regexp {^\s+(\S.*?)\s+(\S+)\s+(\S+)\s*$} $line -> kind count kind_area]} {
            break
        }
        if {![string is digit -strict $count] || ![string is double -strict $kind_area]} {
            error "unread cell line: [string trim $line]"
        }
        if {$kind eq "Total"} {
            set total $count
            break
        }
        incr summed $count
        if {$kind ni {"Fill cell" "Tap cell"}} {
            incr cells $count
            set area [expr {$area + $kind_area}]
        }
    }
    if {$total eq {}} {
        error "no total in the cell type report"
    }
    if {$summed != $total} {
        error "cell types add up to $summed, the total is $total"
    }
    return [list $cells $area]
}
