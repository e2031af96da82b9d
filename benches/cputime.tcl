# minutes of simulation per configuration and testbench, from the time that each run logs
# (ngspice's rusage); usage: tclsh benches/cputime.tcl FOLDER

proc fail {message} {
    puts stderr "cputime.tcl: $message"
    exit 1
}

proc run_logs {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $path]} {
            lappend found {*}[run_logs $path]
        } elseif {[file tail $path] eq "run.log"} {
            lappend found $path
        }
    }
    return $found
}

# the last total that a run printed, or an empty string where it printed none
proc logged_seconds {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set seconds ""
    foreach line $lines {
        if {![string match "Total elapsed time*" $line]} {
            continue
        }
        if {![regexp {^Total elapsed time \(seconds\) = ([0-9]+\.?[0-9]*)\s*$} $line -> seconds]} {
            fail "$path: cannot read \"$line\""
        }
    }
    return $seconds
}

# .../CONFIG/spec/BENCH/RUN/run.log, where a single run of signoff sim has CONFIG.sim.BENCH;
# a planted fault reruns its bench in CONFIG/faults/FAULT/run/spec/BENCH/RUN
proc bench_key {path} {
    set parts [file split $path]
    set at [lsearch -exact $parts spec]
    if {$at < 1 || $at + 3 != [llength $parts] - 1} {
        return ""
    }
    set config [lindex $parts $at-1]
    set bench [lindex $parts $at+1]
    if {$config eq "run" && $at >= 4 && [lindex $parts $at-3] eq "faults"} {
        return [list [lindex $parts $at-4] $bench/[lindex $parts $at-2]]
    }
    return [list $config $bench]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/cputime.tcl FOLDER"
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail "no folder $folder"
}

set totals [dict create]
set unlogged [dict create]
foreach path [run_logs $folder] {
    set key [bench_key $path]
    if {$key eq ""} {
        continue
    }
    set seconds [logged_seconds $path]
    if {$seconds eq ""} {
        dict incr unlogged $key
        continue
    }
    dict update totals $key entry {
        if {![info exists entry]} {
            set entry {0 0.0}
        }
        lassign $entry runs sum
        set entry [list [incr runs] [expr {$sum + $seconds}]]
    }
}
if {[dict size $totals] == 0 && [dict size $unlogged] == 0} {
    fail "no run logs under $folder"
}

set all 0.0
foreach key [lsort [dict keys $totals]] {
    lassign [dict get $totals $key] runs sum
    puts [format "%-12s %-10s %4d runs %7.1f min" {*}$key $runs [expr {$sum / 60.0}]]
    set all [expr {$all + $sum}]
}
foreach key [lsort [dict keys $unlogged]] {
    puts [format "%-12s %-10s %4d runs with no logged time" {*}$key [dict get $unlogged $key]]
}
puts [format "logged simulation time %.1f min" [expr {$all / 60.0}]]
