package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root model fit.tcl]

# points of a known rectifier: the vstore at which its current equals vstore / rload
set known {isc_ref 70e-6 isc_exp 0.9 voc_ref 1.45 voc_slope 0.12}
proc known_points {parameters runs} {
    set points {}
    foreach {power load} $runs {
        set ratio [expr {$power / 1e-4}]
        set voc [expr {[dict get $parameters voc_ref] + [dict get $parameters voc_slope] * log($ratio)}]
        set isc [expr {[dict get $parameters isc_ref] * pow($ratio, [dict get $parameters isc_exp])}]
        set low 0.0
        set high 5.0
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {$isc / (1 + exp(($middle - $voc) / 0.2)) > $middle / $load} {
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

test rectifier-1 {known isc and voc come back} -body {
    expr {[worst_error [fit::rectifier [known_points $known $runs] 1e-4 0.2] $known] < 1e-6}
} -result 1

test rectifier-2 {points in the other order give the same fit} -body {
    set points [lreverse [known_points $known $runs]]
    expr {[worst_error [fit::rectifier $points 1e-4 0.2] $known] < 1e-6}
} -result 1

test rectifier-3 {voc and isc both falling with power} -body {
    set other {isc_ref 50e-6 isc_exp -0.3 voc_ref 1.3 voc_slope -0.05}
    expr {[worst_error [fit::rectifier [known_points $other $runs] 1e-4 0.2] $other] < 1e-6}
} -result 1

test rectifier-4 {a doubled short-circuit current is seen} -body {
    set double [dict replace $known isc_ref 140e-6]
    set fitted [fit::rectifier [known_points $double $runs] 1e-4 0.2]
    expr {abs([dict get $fitted isc_ref] - 140e-6) < 1e-12 && abs([dict get $fitted voc_ref] - 1.45) < 1e-6}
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

# a rectifier with reverse conduction: loaded runs, and no-load levels where it gives current_a
set reverse_known {isc_ref 70e-6 isc_exp 0.9 voc_ref 1.45 voc_slope 0.12 vrev_ref 1.3 vrev_slope 0.4}
proc reverse_current {parameters power voltage} {
    set x [expr {log($power / 1e-4)}]
    set voc [expr {[dict get $parameters voc_ref] + [dict get $parameters voc_slope] * $x}]
    set isc [expr {[dict get $parameters isc_ref] * exp([dict get $parameters isc_exp] * $x)}]
    set vrev [expr {[dict get $parameters vrev_ref] + [dict get $parameters vrev_slope] * $x}]
    return [expr {$isc / (1 + exp(($voltage - $voc) / 0.2)) - 1e-6 * exp(($voltage - $vrev) / 0.05)}]
}
proc reverse_solve {parameters power load current} {
    set low 0.0
    set high 5.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[reverse_current $parameters $power $middle] - $middle / $load > $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}
proc reverse_points {parameters runs} {
    lmap {power load} $runs {list $power [reverse_solve $parameters $power $load 0.0] $load}
}
proc reverse_levels {parameters powers} {
    lmap power $powers {list $power [reverse_solve $parameters $power 1e30 65e-9] 65e-9}
}
set low_powers {25e-6 64e-6}

test reverse-1 {known forward and reverse laws come back} -body {
    set fitted [fit::reverse_conduction [reverse_points $reverse_known $runs] \
        [reverse_levels $reverse_known $low_powers] 1e-4 0.2 0.05 1e-6]
    expr {[worst_error $fitted $reverse_known] < 1e-6}
} -result 1

test reverse-2 {points and levels in the other order} -body {
    set fitted [fit::reverse_conduction [lreverse [reverse_points $reverse_known $runs]] \
        [lreverse [reverse_levels $reverse_known $low_powers]] 1e-4 0.2 0.05 1e-6]
    expr {[worst_error $fitted $reverse_known] < 1e-6}
} -result 1

test reverse-3 {a level 50 mV higher moves vrev, not the loaded laws} -body {
    set higher [dict replace $reverse_known vrev_ref 1.35]
    set fitted [fit::reverse_conduction [reverse_points $higher $runs] \
        [reverse_levels $higher $low_powers] 1e-4 0.2 0.05 1e-6]
    expr {abs([dict get $fitted vrev_ref] - 1.35) < 1e-6 && abs([dict get $fitted isc_ref] - 70e-6) < 1e-12}
} -result 1

test reverse-4 {the flattened levels are lower than the loaded laws alone give} -body {
    set alone [fit::rectifier [reverse_points $reverse_known $runs] 1e-4 0.2]
    set flattened [fit::reverse_conduction [reverse_points $reverse_known $runs] \
        [reverse_levels $reverse_known $low_powers] 1e-4 0.2 0.05 1e-6]
    set model [dict merge {pref 1e-4 vn 0.2 vr 0.05 irev 1e-6 vknee 10.0 vsoft 0.02 rclamp 100.0 iq 65e-9 net_factor 1.0} $flattened]
    set level [fit::noload_level $model 25e-6]
    list [expr {abs($level - [lindex [reverse_levels $reverse_known 25e-6] 0 1]) < 1e-4}] \
        [expr {[dict get $alone voc_ref] + [dict get $alone voc_slope] * log(0.25) > $level + 0.05}]
} -result {1 1}

test reverse-5 {a level where the forward current is all the chip's own} -body {
    set levels [list {25e-6 2.5 1e-6} [lindex [reverse_levels $reverse_known $low_powers] 1]]
    refused {fit::reverse_conduction [reverse_points $reverse_known $runs] $levels 1e-4 0.2 0.05 1e-6} {*no reverse conduction gives that level*}
} -result {}

test reverse-6 {levels at one power} -body {
    refused {fit::reverse_conduction [reverse_points $reverse_known $runs] \
        [reverse_levels $reverse_known {25e-6 26e-6}] 1e-4 0.2 0.05 1e-6} {*no-load powers span*}
} -result {}

test reverse-7 {one level} -body {
    refused {fit::reverse_conduction [reverse_points $reverse_known $runs] \
        [reverse_levels $reverse_known {25e-6}] 1e-4 0.2 0.05 1e-6} {*at least 2*}
} -result {}

test reverse-8 {a garbled level} -body {
    set levels [list {25e-6 nan 0.0} [lindex [reverse_levels $reverse_known $low_powers] 1]]
    refused {fit::reverse_conduction [reverse_points $reverse_known $runs] $levels 1e-4 0.2 0.05 1e-6} {*not a finite number*}
} -result {}

test reverse-9 {no reverse slope} -body {
    refused {fit::reverse_conduction [reverse_points $reverse_known $runs] \
        [reverse_levels $reverse_known $low_powers] 1e-4 0.2 0 1e-6} {*not positive*}
} -result {}

# a model whose level has a closed form: no knee, clamp or own current, so the source isc meets
# the reverse conduction at vrev + vr ln(isc / irev)
set plain {pref 1e-4 vn 0.2 vr 0.05 irev 1e-6 vknee 10.0 vsoft 0.02 rclamp 100.0 iq 0.0 net_factor 0.5
    isc_ref 100e-6 isc_exp 1.0 voc_ref 100.0 voc_slope 0.0 vrev_ref 1.0 vrev_slope 0.2}

test level-1 {no-load level in closed form} -body {
    format %.5f [fit::noload_level $plain 2e-4]
} -result [format %.5f [expr {1.0 + 0.05 * log(100.0)}]]

test level-2 {the level follows the power} -body {
    set rising [expr {[fit::noload_level $plain 4e-4] - [fit::noload_level $plain 2e-4]}]
    format %.5f $rising
} -result [format %.5f [expr {(0.2 + 0.05) * log(2.0)}]]

test level-3 {a model that never settles below 2.5 V} -body {
    refused {fit::noload_level [dict replace $plain vrev_ref 3.0] 2e-4} {*above 2.5 V*}
} -result {}

test sensitivity-1 {power at which the level meets the trip, in closed form} -body {
    format %.4g [fit::sensitivity $plain 1.2 1e-6 1e-3]
} -result [format %.4g [expr {2e-4 * exp((1.2 - 1.0 - 0.05 * log(100.0)) / 0.25)}]]

test sensitivity-2 {a trip that the level never reaches in the range} -body {
    refused {fit::sensitivity $plain 2.4 1e-6 1e-3} {*still below the trip*}
} -result {}

test sensitivity-3 {a trip already passed at the lowest power} -body {
    refused {fit::sensitivity $plain 0.2 1e-6 1e-3} {*already above the trip*}
} -result {}

test sensitivity-4 {a power range given backwards} -body {
    refused {fit::sensitivity $plain 1.2 1e-3 1e-6} {*not usable*}
} -result {}

test crossing-1 {straight line between two held runs} -body {
    format %.5f [fit::zero_crossing {{1.1 4.67e-6} {1.3 -14.04e-6}}]
} -result [format %.5f [expr {1.1 + 0.2 * 4.67 / 18.71}]]

test crossing-2 {runs in the other order} -body {
    format %.5f [fit::zero_crossing {{1.3 -14.04e-6} {1.1 4.67e-6}}]
} -result [format %.5f [expr {1.1 + 0.2 * 4.67 / 18.71}]]

test crossing-3 {the bracketing pair of three} -body {
    format %.5f [fit::zero_crossing {{1.3 -14.04e-6} {0.9 10.0e-6} {1.1 4.67e-6}}]
} -result [format %.5f [expr {1.1 + 0.2 * 4.67 / 18.71}]]

test crossing-4 {every current into the storage} -body {
    refused {fit::zero_crossing {{0.9 10.0e-6} {1.1 4.67e-6}}} {*level is above 1.1 V*}
} -result {}

test crossing-5 {every current out of the storage} -body {
    refused {fit::zero_crossing {{1.3 -14.04e-6} {1.5 -66.0e-6}}} {*level is below 1.3 V*}
} -result {}

test crossing-6 {a current that rises with the voltage, as from a swapped sign} -body {
    refused {fit::zero_crossing {{1.1 -4.67e-6} {1.3 14.04e-6}}} {*would not settle*}
} -result {}

test crossing-7 {a garbled run} -body {
    refused {fit::zero_crossing {{1.1 4.67e-6} {1.3}}} {*is not {vstore_v current_a}*}
} -result {}

test crossing-8 {one run} -body {
    refused {fit::zero_crossing {{1.1 4.67e-6}}} {*at least 2*}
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
