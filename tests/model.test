package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root model fit.tcl]

# points of a known rectifier: the vstore at which its current equals vstore / rload
set known {voc_ref 1.45 voc_slope 0.12 rout_ref 2700.0 rout_exp -0.9}
proc known_points {parameters runs} {
    set points {}
    foreach {power load} $runs {
        set ratio [expr {$power / 1e-4}]
        set voc [expr {[dict get $parameters voc_ref] + [dict get $parameters voc_slope] * log($ratio)}]
        set rout [expr {[dict get $parameters rout_ref] * pow($ratio, [dict get $parameters rout_exp])}]
        set low 0.0
        set high 5.0
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {0.2 / $rout * (1 - exp(($middle - $voc) / 0.2)) > $middle / $load} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend points [list $power $low $load]
    }
    return $points
}
set runs {53e-6 5600 55e-6 22000 147e-6 5600 163e-6 22000}

# relative error of every fitted parameter, the largest of them
proc worst_error {fitted expected} {
    set worst 0.0
    foreach name [dict keys $expected] {
        set error [expr {abs([dict get $fitted $name] / [dict get $expected $name] - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {![string match $pattern $message]} {
        return "refused with \"$message\", not $pattern"
    }
    return {}
}

test rectifier-1 {known voc and rout come back} -body {
    expr {[worst_error [fit::rectifier [known_points $known $runs] 1e-4 0.2] $known] < 1e-6}
} -result 1

test rectifier-2 {points in the other order give the same fit} -body {
    set points [lreverse [known_points $known $runs]]
    expr {[worst_error [fit::rectifier $points 1e-4 0.2] $known] < 1e-6}
} -result 1

test rectifier-3 {voc falling with power and rout rising} -body {
    set other {voc_ref 1.3 voc_slope -0.05 rout_ref 4000.0 rout_exp 0.3}
    expr {[worst_error [fit::rectifier [known_points $other $runs] 1e-4 0.2] $other] < 1e-6}
} -result 1

test rectifier-4 {a doubled output resistance is seen} -body {
    set double [dict replace $known rout_ref 5400.0]
    set fitted [fit::rectifier [known_points $double $runs] 1e-4 0.2]
    expr {abs([dict get $fitted rout_ref] - 5400.0) < 0.01 && abs([dict get $fitted voc_ref] - 1.45) < 1e-6}
} -result 1

test rectifier-5 {the knee voltage is used, not assumed} -body {
    set fitted [fit::rectifier [known_points $known $runs] 1e-4 0.1]
    expr {[worst_error $fitted $known] > 0.01}
} -result 1

test rectifier-6 {more points than unknowns, in least squares} -body {
    set points [known_points $known {53e-6 5600 55e-6 22000 100e-6 11000 147e-6 5600 163e-6 22000}]
    expr {[worst_error [fit::rectifier $points 1e-4 0.2] $known] < 1e-6}
} -result 1

test rectifier-7 {three points are too few} -body {
    refused {fit::rectifier [lrange [known_points $known $runs] 0 2] 1e-4 0.2} {*at least 4*}
} -result {}

test rectifier-8 {one load only} -body {
    refused {fit::rectifier [known_points $known {53e-6 5600 55e-6 5600 147e-6 5600 163e-6 5600}] 1e-4 0.2} {*loads span*}
} -result {}

test rectifier-9 {one power only} -body {
    refused {fit::rectifier [known_points $known {53e-6 5600 55e-6 22000 54e-6 5600 56e-6 22000}] 1e-4 0.2} {*powers span*}
} -result {}

test rectifier-10 {a garbled point} -body {
    set points [lreplace [known_points $known $runs] 1 1 {55e-6 nan 22000}]
    refused {fit::rectifier $points 1e-4 0.2} {*not a finite number*}
} -result {}

test rectifier-11 {a point with no voltage} -body {
    set points [lreplace [known_points $known $runs] 1 1 {55e-6 22000}]
    refused {fit::rectifier $points 1e-4 0.2} {*is not {delivered_w vstore_v rload_ohm}*}
} -result {}

test rectifier-12 {a negative delivered power, as from a swapped probe} -body {
    set points [lreplace [known_points $known $runs] 0 0 {-53e-6 0.3 5600}]
    refused {fit::rectifier $points 1e-4 0.2} {*not positive*}
} -result {}

test rectifier-13 {no knee voltage} -body {
    refused {fit::rectifier [known_points $known $runs] 1e-4 0} {*knee voltage*}
} -result {}

test network-1 {geometric mean of delivered over available} -body {
    format %.6f [fit::network {{50e-6 100e-6} {72e-6 100e-6}}]
} -result [format %.6f 0.6]

test network-2 {delivered above available} -body {
    refused {fit::network {{120e-6 100e-6}}} {*more than the available*}
} -result {}

test network-3 {no runs} -body {
    refused {fit::network {}} {*no runs*}
} -result {}

test detector-1 {trips and the current that the ramp's capacitance leaves} -body {
    format %.6g [dict get [fit::detector 1.23 1.06 -230e-9 30e-9] iq]
} -result 1e-07

test detector-2 {currents in the other order give the same current} -body {
    format %.6g [dict get [fit::detector 1.23 1.06 30e-9 -230e-9] iq]
} -result 1e-07

test detector-3 {trips exchanged} -body {
    refused {fit::detector 1.06 1.23 -230e-9 30e-9} {*not below the rising trip*}
} -result {}

test detector-4 {a current of the wrong sign} -body {
    refused {fit::detector 1.23 1.06 230e-9 -30e-9} {*negative*}
} -result {}

test results-1 {figures echoed by a deck} -body {
    lmap value [fit::results [file join $cases complete.log] {vrect pdel}] {format %.6g $value}
} -result {0.83336 5.2904e-05}

test results-2 {a measure that failed} -body {
    refused {fit::results [file join $cases failed_measure.log] {pdel vrect}} {*vrect is "$&vrect", not a finite number*}
} -result {}

test results-3 {a run that stopped} -body {
    refused {fit::results [file join $cases stopped.log] {pdel vrect}} {*pdel is "", not a finite number*}
} -result {}

test results-4 {a figure given twice} -body {
    refused {fit::results [file join $cases repeated.log] {pdel vrect}} {*vrect twice*}
} -result {}

test results-5 {a figure that the deck never gave} -body {
    refused {fit::results [file join $cases complete.log] {pdel vrect vrise}} {*no result vrise*}
} -result {}

test results-6 {a missing log} -body {
    refused {fit::results [file join $cases absent.log] {pdel}} {*cannot be read*}
} -result {}

cleanupTests
