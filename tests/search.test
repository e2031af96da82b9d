package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases search]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary search-test-[pid]]

# the cases include the testbenches' own search files from the project root
proc run_case {name} {
    global root cases work
    set folder [file join $work $name]
    file mkdir $folder
    foreach file [glob -directory $cases *] {
        file copy -force $file $folder
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "setcs sourcepath = ( $root )"
    close $channel

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set figures {}
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp {^result (\w+) (\S+)$} $line -> name value]} {
            dict lappend results $name $value
        }
    }
    return [dict create code $code output $output figures $figures results $results \
        pce [file exists [file join $folder pce.dat]] folder $folder]
}

# name, value and absolute tolerance of each figure
proc check {result expected {key figures}} {
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "ngspice failed: [dict get $result output]"
    }
    set figures [dict get $result $key]
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } elseif {[llength [dict get $figures $name]] != 1} {
            lappend problems "$name printed [llength [dict get $figures $name]] times"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $value"
        }
    }
    return $problems
}

# a search that fails prints none of the figures and leaves no pce.dat
proc refused {result} {
    set problems {}
    foreach name {bias_v bias_drift_mv_per_us vstore_drift_mv_per_us v1_drift_mv_per_us kick_drift_mv_per_us search_steps} {
        if {[dict exists [dict get $result figures] $name]} {
            lappend problems "printed $name"
        }
    }
    if {[dict size [dict get $result results]] > 0} {
        lappend problems "printed result lines"
    }
    if {[dict get $result pce]} {
        lappend problems "wrote pce.dat"
    }
    return $problems
}

# the toy's gate relaxes at 0.1 /us, so 0.1 mv/us of drift is 1 mv from its equilibrium;
# vstore rises at 2 mv/us, v1 falls at 1 mv/us and the kick plates rise at 3 mv/us
test search-1.1 {equilibrium at -0.5 v, below the first start} -body {
    set result [run_case deep]
    concat [check $result {
        bias_v -0.5 0.0011
        bias_drift_mv_per_us 0 0.11
        vstore_drift_mv_per_us 2 0.02
        v1_drift_mv_per_us -1 0.02
        kick_drift_mv_per_us 3 0.02
    }] [expr {[dict get $result pce] ? {} : {no pce.dat}}]
} -result {}

test search-1.2 {equilibrium at -0.12 v, above the first start} -body {
    check [run_case shallow] {
        bias_v -0.12 0.0011
        bias_drift_mv_per_us 0 0.11
        vstore_drift_mv_per_us 2 0.02
        v1_drift_mv_per_us -1 0.02
        kick_drift_mv_per_us 3 0.02
    }
} -result {}

# the first start is vgate, -0.41 v at -10 dbm, moved by 0.8 of the replica's shift from 0.651 v
proc first_start {result} {
    if {![regexp -line {^search step 0 amp \S+ gate start (\S+) } [dict get $result output] -> start]} {
        return "no first step"
    }
    return [format %.4f $start]
}

test search-1.4 {first start at tt and with the replica 0.21 v higher} -body {
    set cold [run_case cold]
    list [first_start [run_case deep]] [first_start $cold] [check $cold {
        bias_v -0.6 0.0011
        bias_drift_mv_per_us 0 0.11
    }]
} -result {-0.4100 -0.5780 {}}

# drift e^(30 (veq - g)) times steeper below the equilibrium, so that false position keeps
# landing on the flat side
test search-1.5 {equilibrium at -0.36 v with a drift far steeper below it} -body {
    check [run_case convex] {
        bias_v -0.36 0.0011
        bias_drift_mv_per_us 0 0.11
    }
} -result {}

# on this toy the third run drifts by -0.197 mv/us, which the coarse tolerance takes and the
# fine one would not
test search-1.6 {coarse tolerance: drift within 0.2 mv/us, bias within 2 mv} -body {
    set result [run_case coarse]
    set drift [dict get $result figures bias_drift_mv_per_us]
    list [check $result {bias_v -0.5 0.0021}] [expr {abs($drift) > 0.1 && abs($drift) < 0.2}]
} -result {{} 1}

# 100 uw delivered into the 180 ohm pins, read from pce.dat by the efficiency measurement
test search-1.3 {delivered power within 0.05 db of -10 dbm} -body {
    set result [run_case deep]
    set measure [list [info nameofexecutable] [file join $root benches measure.tcl] pce rload=11000 \
        file=[file join [dict get $result folder] pce.dat]]
    set output [exec {*}$measure]
    regexp -line {^pin_dbm = (\S+)$} $output -> pin_dbm
    expr {abs($pin_dbm + 10) < 0.05}
} -result 1

# 0.4 v of emf into 50 ohm and 180 ohm gives 272.2 uw
test search-2.1 {fixed amplitude: bias search alone, results once} -body {
    check [run_case fixed] {
        pdel 272.2e-6 0.2e-6
        bias -0.25 0.0011
        bias_drift 0 0.11
        vstore_drift 2 0.02
        v1_drift -1 0.02
    } results
} -result {}

test search-2.2 {fixed amplitude writes no pce.dat} -body {
    dict get [run_case fixed] pce
} -result 0

test search-3.1 {no level where the drift changes sign} -body {
    set result [run_case no_equilibrium]
    concat [refused $result] [expr {[string match "*search did not reach*" [dict get $result output]] ? {} : {no message}}]
} -result {}

test search-3.2 {record too short to read the drift} -body {
    set result [run_case short_record]
    concat [refused $result] [expr {[dict get $result code] != 0 ? {} : {ngspice exited 0}}] \
        [expr {[string match "*leaves less than 100 ns*" [dict get $result output]] ? {} : {no message}}]
} -result {}

# from 0.3708 v towards -0.3 v at 2 /us, within 10 mv of the equilibrium that the search found
# (within 1 mv of -0.3 v) after ln(0.6708/(0.31 + equilibrium))/2e6 s plus the 5 ns filter:
# 2.108 us where it found -0.3 v exactly
test settle-1.1 {time from rest to within 10 mv of the equilibrium} -body {
    set result [run_case settle]
    set found [expr {[dict exists $result figures bias_equilibrium_v]
        ? [dict get $result figures bias_equilibrium_v] : -0.3}]
    set expected [expr {log(0.67081 / (0.31 + $found)) / 2.0 + 0.005}]
    check $result [list settle_us $expected 0.01 bias_equilibrium_v -0.3 0.001 bias_rest_v 0.37081 0.0001]
} -result {}

test settle-1.2 {not within 10 mv after 11 us: 11 us and a line that says so} -body {
    set result [run_case settle_capped]
    concat [check $result {settle_us 11 0}] \
        [expr {[string match "*not within 10 mv*" [dict get $result output]] ? {} : {no message}}]
} -result {}

file delete -force $work
cleanupTests
