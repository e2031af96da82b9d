# fit of the envelope model from transistor runs, and the reading of those runs' logs

namespace eval fit {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc fit::finite {text} {
    variable number
    return [expr {[regexp "^$number\$" $text] && abs([scan $text %g]) <= 1.7976931348623157e308}]
}

# figures that a deck echoes as "result NAME VALUE"; every name asked for must be there once
proc fit::results {path names} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^result\s+(\S+)\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$path gives $name twice"
        }
        if {![finite $value]} {
            error "$path: $name is \"$value\", not a finite number"
        }
        dict set found $name [scan $value %g]
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path has no result $name"
        }
        lappend values [dict get $found $name]
    }
    return $values
}

# gaussian elimination with partial pivoting; rows is a list of rows, rhs a list
proc fit::solve {rows rhs} {
    set size [llength $rhs]
    set scale 0.0
    foreach row $rows {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0.0} {
        error "singular system"
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $k]) < 1e-12 * $scale} {
            error "singular system"
        }
        if {$pivot != $k} {
            set row [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $rows $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $k $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $rows $k $j] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $rows $k $k]}]
    }
    return $solution
}

# least squares through the normal equations, on columns scaled to unit length because the
# knee term spans three decades between the loads
proc fit::least_squares {design targets} {
    set width [llength [lindex $design 0]]
    set norms {}
    for {set j 0} {$j < $width} {incr j} {
        set sum 0.0
        foreach line $design {
            set sum [expr {$sum + [lindex $line $j] ** 2}]
        }
        if {$sum == 0.0} {
            error "singular system"
        }
        lappend norms [expr {sqrt($sum)}]
    }
    set scaled [lmap line $design {lmap value $line norm $norms {expr {$value / $norm}}}]
    set normal {}
    set rhs {}
    for {set i 0} {$i < $width} {incr i} {
        set row {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach line $scaled {
                set sum [expr {$sum + [lindex $line $i] * [lindex $line $j]}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach line $scaled target $targets {
            set sum [expr {$sum + [lindex $line $i] * $target}]
        }
        lappend rhs $sum
    }
    return [lmap value [solve $normal $rhs] norm $norms {expr {$value / $norm}}]
}

proc fit::check_points {points} {
    if {[llength $points] < 4} {
        error "[llength $points] points, at least 4 are needed"
    }
    set powers {}
    set loads {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "point \"$point\" is not {delivered_w vstore_v rload_ohm}"
        }
        foreach value $point {
            if {![finite $value]} {
                error "point \"$point\" holds \"$value\", not a finite number"
            }
        }
        lassign $point power voltage load
        if {$power <= 0 || $voltage <= 0 || $load <= 0} {
            error "point \"$point\" is not positive"
        }
        lappend powers $power
        lappend loads $load
    }
    if {[tcl::mathfunc::max {*}$loads] < 1.5 * [tcl::mathfunc::min {*}$loads]} {
        error "the loads span less than a factor of 1.5"
    }
    if {[tcl::mathfunc::max {*}$powers] < 1.5 * [tcl::mathfunc::min {*}$powers]} {
        error "the delivered powers span less than a factor of 1.5"
    }
}

# rectifier current into vstore, with x = ln(p/pref) and q = {alpha, alpha_exp, beta, beta_exp,
# gamma, gamma_exp}: 1 / (exp(alpha + alpha_exp x) + exp(beta + beta_exp x + v/vn)) less
# exp(gamma + gamma_exp x + v/vr). the first is isc / (1 + exp((v - voc) / vn)), the second is
# irev exp((v - vrev) / vr). returns the current and its derivatives in q
proc fit::rectifier_terms {q power voltage pref vn vr} {
    lassign $q a ka b kb c kc
    set x [expr {log($power / $pref)}]
    set source [expr {exp($a + $ka * $x)}]
    set knee [expr {exp($b + $kb * $x + $voltage / $vn)}]
    set sum [expr {$source + $knee}]
    set reverse [expr {exp($c + $kc * $x + $voltage / $vr)}]
    set forward [expr {1.0 / $sum}]
    return [list [expr {$forward - $reverse}] [list \
        [expr {-$source * $forward ** 2}] [expr {-$source * $x * $forward ** 2}] \
        [expr {-$knee * $forward ** 2}] [expr {-$knee * $x * $forward ** 2}] \
        [expr {-$reverse}] [expr {-$reverse * $x}]]]
}

# gauss-newton on the current of rows {power voltage current}, each step halved until the residual
# falls; free is how many of the six parameters move, the first four or all
proc fit::newton {rows q free pref vn vr} {
    set largest 1.0
    for {set step 0} {$step < 200 && $largest >= 1e-12} {incr step} {
        set jacobian {}
        set residuals {}
        set sum 0.0
        foreach row $rows {
            lassign $row power voltage current
            lassign [rectifier_terms $q $power $voltage $pref $vn $vr] net slopes
            lappend jacobian [lrange $slopes 0 $free-1]
            lappend residuals [expr {$current - $net}]
            set sum [expr {$sum + ($current - $net) ** 2}]
        }
        set delta [concat [least_squares $jacobian $residuals] [lrepeat [expr {6 - $free}] 0.0]]
        for {set weight 1.0} {$weight > 1e-6} {set weight [expr {$weight / 2}]} {
            set trial [lmap value $q change $delta {expr {$value + $weight * $change}}]
            set trial_sum 0.0
            foreach row $rows {
                lassign $row power voltage current
                if {[catch {rectifier_terms $trial $power $voltage $pref $vn $vr} terms]} {
                    set trial_sum Inf
                    break
                }
                set trial_sum [expr {$trial_sum + ($current - [lindex $terms 0]) ** 2}]
            }
            if {$trial_sum <= $sum} {
                break
            }
        }
        set q $trial
        set largest [expr {$weight * [tcl::mathfunc::max {*}[lmap change $delta {expr {abs($change)}}]]}]
    }
    if {$largest >= 1e-9} {
        error "did not converge (last step $largest)"
    }
    return $q
}

proc fit::parameters {q vn vr irev} {
    lassign $q a ka b kb c kc
    return [dict create isc_ref [expr {exp(-$a)}] isc_exp [expr {-$ka}] \
        voc_ref [expr {$vn * ($a - $b)}] voc_slope [expr {$vn * ($ka - $kb)}] \
        vrev_ref [expr {$vr * (log($irev) - $c)}] vrev_slope [expr {-$vr * $kc}]]
}

# forward current of the rectifier alone, isc / (1 + exp((vstore - voc) / vn)): a source of isc that
# gives way above voc over vn, with isc = isc_ref (p/pref)^isc_exp and voc = voc_ref + voc_slope
# ln(p/pref). its inverse, 1/isc + exp(v/vn) exp(-voc/vn) / isc, is a sum of two powers of p, which
# the first guess fits in each half of the powers. points are {delivered_w vstore_v rload_ohm}
proc fit::rectifier {points pref vn} {
    check_points $points
    if {![finite $vn] || $vn <= 0} {
        error "knee voltage $vn is not positive"
    }

    # first guess: the lower and upper half of the powers each fitted alone about their mean
    # power, with the exponents of the last pass carrying each point to that mean
    set sorted [lsort -real -index 0 $points]
    set half [expr {[llength $sorted] / 2}]
    set ka -1.0
    set kb -1.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set groups {}
        foreach group [list [lrange $sorted 0 $half-1] [lrange $sorted $half end]] {
            set mean 0.0
            foreach point $group {
                set mean [expr {$mean + log([lindex $point 0] / $pref) / [llength $group]}]
            }
            set design {}
            set targets {}
            foreach point $group {
                lassign $point power voltage load
                set offset [expr {log($power / $pref) - $mean}]
                lappend design [list [expr {exp($ka * $offset)}] [expr {exp($kb * $offset + $voltage / $vn)}]]
                lappend targets [expr {$load / $voltage}]
            }
            if {[catch {least_squares $design $targets} inverse]} {
                error "the points at one power do not separate the source from the knee"
            }
            lassign $inverse source knee
            if {$source <= 0 || $knee <= 0} {
                error "short-circuit current or knee near [format %.3g [expr {$pref * exp($mean)}]] W is not positive"
            }
            lappend groups [list $mean [expr {log($source)}] [expr {log($knee)}]]
        }
        lassign $groups low high
        set span [expr {[lindex $high 0] - [lindex $low 0]}]
        set ka [expr {([lindex $high 1] - [lindex $low 1]) / $span}]
        set kb [expr {([lindex $high 2] - [lindex $low 2]) / $span}]
    }
    set q [list [expr {[lindex $low 1] - $ka * [lindex $low 0]}] $ka \
        [expr {[lindex $low 2] - $kb * [lindex $low 0]}] $kb -1e3 0.0]

    set rows [lmap point $points {
        lassign $point power voltage load
        list $power $voltage [expr {$voltage / $load}]
    }]
    if {[catch {newton $rows $q 4 $pref $vn 1.0} q]} {
        error "the rectifier fit $q"
    }
    return [dict remove [parameters $q $vn 1.0 1.0] vrev_ref vrev_slope]
}

proc fit::check_levels {levels} {
    if {[llength $levels] < 2} {
        error "[llength $levels] no-load levels, at least 2 are needed"
    }
    set powers {}
    foreach level $levels {
        if {[llength $level] != 3} {
            error "level \"$level\" is not {delivered_w vstore_v current_a}"
        }
        foreach value $level {
            if {![finite $value]} {
                error "level \"$level\" holds \"$value\", not a finite number"
            }
        }
        lassign $level power voltage
        if {$power <= 0 || $voltage <= 0} {
            error "level \"$level\" is not positive"
        }
        lappend powers $power
    }
    if {[tcl::mathfunc::max {*}$powers] < 1.5 * [tcl::mathfunc::min {*}$powers]} {
        error "the no-load powers span less than a factor of 1.5"
    }
}

# the forward current of fit::rectifier less a reverse conduction irev exp((vstore - vrev) / vr),
# where vrev = vrev_ref + vrev_slope ln(p/pref) is the storage voltage at which it reaches irev.
# points are the loaded runs as in fit::rectifier; levels are {delivered_w vstore_v current_a}, the
# current that the rectifier gives at a held storage voltage, so a no-load level comes with the
# chip's own current. the loaded fit is the first guess, the reverse term is then set to meet the
# levels, and all six are fitted together
proc fit::reverse_conduction {points levels pref vn vr irev} {
    check_levels $levels
    foreach value [list $vr $irev] {
        if {![finite $value] || $value <= 0} {
            error "reverse conduction slope $vr V or current $irev A is not positive"
        }
    }
    set forward [rectifier $points $pref $vn]
    set a [expr {-log([dict get $forward isc_ref])}]
    set ka [expr {-[dict get $forward isc_exp]}]
    set b [expr {$a - [dict get $forward voc_ref] / $vn}]
    set kb [expr {$ka - [dict get $forward voc_slope] / $vn}]

    # reverse current that each level needs from the forward fit
    set design {}
    set targets {}
    foreach level $levels {
        lassign $level power voltage current
        lassign [rectifier_terms [list $a $ka $b $kb -1e3 0.0] $power $voltage $pref $vn $vr] net
        set needed [expr {$net - $current}]
        if {$needed <= 0} {
            error "at [format %.3g $power] W the forward current at [format %.4g $voltage] V is no more than $current A, so no reverse conduction gives that level"
        }
        lappend design [list 1.0 [expr {log($power / $pref)}]]
        lappend targets [expr {log($needed) - $voltage / $vr}]
    }
    lassign [least_squares $design $targets] c kc

    set rows [concat [lmap point $points {
        lassign $point power voltage load
        list $power $voltage [expr {$voltage / $load}]
    }] $levels]
    if {[catch {newton $rows [list $a $ka $b $kb $c $kc] 6 $pref $vn $vr} q]} {
        error "the reverse conduction fit $q"
    }
    return [parameters $q $vn $vr $irev]
}

# current into the storage of the model in model/harvester.va with no load and pg low, at an
# available power; model holds every parameter of its .model line
proc fit::model_current {model available voltage} {
    dict with model {}
    set delivered [expr {$net_factor * $available}]
    set ratio [expr {max($delivered / $pref, 0.1)}]
    set on [expr {min($delivered / $pref / 0.1, 1)}]
    set isc [expr {$isc_ref * pow($ratio, $isc_exp)}]
    set voc [expr {$voc_ref + $voc_slope * log($ratio)}]
    set vrev [expr {$vrev_ref + $vrev_slope * log($ratio)}]
    set rectifier [expr {$on * ($isc / (1 + exp(($voltage - $voc) / $vn)) - $irev * exp(($voltage - $vrev) / $vr))}]
    set x [expr {($voltage - $vknee) / $vsoft}]
    set clamp [expr {$vsoft * ($x > 40 ? $x : log(1 + exp($x))) / $rclamp}]
    return [expr {$rectifier - $clamp - $iq * tanh($voltage / 0.1)}]
}

# storage voltage at which that current is zero, by bisection up to 2.5 v
proc fit::noload_level {model available} {
    if {[model_current $model $available 2.5] >= 0} {
        error "the model's no-load level at [format %.3g $available] W is above 2.5 V"
    }
    set low 0.0
    set high 2.5
    while {$high - $low > 1e-7} {
        set middle [expr {($low + $high) / 2}]
        if {[model_current $model $available $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# lowest available power at which the model's no-load level reaches vtrip, by bisection in ln p
# between low_w and high_w
proc fit::sensitivity {model vtrip low high} {
    if {![finite $vtrip] || $vtrip <= 0 || $low <= 0 || $high <= $low} {
        error "trip $vtrip V or power range $low to $high W is not usable"
    }
    if {[noload_level $model $low] >= $vtrip} {
        error "the model's no-load level at [format %.3g $low] W is already above the trip"
    }
    if {[noload_level $model $high] <= $vtrip} {
        error "the model's no-load level at [format %.3g $high] W is still below the trip"
    }
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    while {$high - $low > 1e-6} {
        set middle [expr {($low + $high) / 2}]
        if {[noload_level $model [expr {exp($middle)}]] < $vtrip} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

# held storage voltage at which the net current into the storage crosses zero, by a straight line
# between the two held runs that bracket it; runs are {vstore_v current_a}, current into the storage
proc fit::zero_crossing {runs} {
    if {[llength $runs] < 2} {
        error "[llength $runs] held runs, at least 2 are needed"
    }
    foreach run $runs {
        if {[llength $run] != 2 || ![finite [lindex $run 0]] || ![finite [lindex $run 1]]} {
            error "held run \"$run\" is not {vstore_v current_a}"
        }
    }
    set sorted [lsort -real -index 0 $runs]
    set crossings {}
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        lassign $low v1 i1
        lassign $high v2 i2
        if {$v1 == $v2} {
            error "two held runs at $v1 V"
        }
        if {$i1 > 0 && $i2 <= 0} {
            lappend crossings [expr {$v1 + ($v2 - $v1) * $i1 / ($i1 - $i2)}]
        } elseif {$i1 <= 0 && $i2 > 0} {
            error "the current rises from $v1 V to $v2 V, so the storage would not settle there"
        }
    }
    if {[llength $crossings] == 0} {
        lassign [lindex $sorted 0] v1 i1
        lassign [lindex $sorted end] v2
        if {$i1 > 0} {
            error "the current is positive at every held voltage, so the level is above $v2 V"
        }
        error "the current is negative at every held voltage, so the level is below $v1 V"
    }
    return [lindex $crossings 0]
}

# delivered over available power, the geometric mean over the runs; pairs are {delivered_w available_w}
proc fit::network {pairs} {
    if {[llength $pairs] == 0} {
        error "no runs for the network factor"
    }
    set sum 0.0
    foreach pair $pairs {
        lassign $pair delivered available
        if {![finite $delivered] || ![finite $available] || $delivered <= 0 || $available <= 0} {
            error "delivered $delivered W or available $available W is not a positive number"
        }
        if {$delivered > $available} {
            error "delivered $delivered W is more than the available $available W"
        }
        set sum [expr {$sum + log($delivered / $available)}]
    }
    return [expr {exp($sum / [llength $pairs])}]
}

# trips and quiescent current from the ramp run; currents are those of the forcing source at
# 0.9 V on the way up and down, where the ramp's capacitive current cancels
proc fit::detector {vrise vfall current_up current_down} {
    foreach value [list $vrise $vfall $current_up $current_down] {
        if {![finite $value]} {
            error "\"$value\" is not a finite number"
        }
    }
    if {$vfall >= $vrise} {
        error "falling trip $vfall V is not below the rising trip $vrise V"
    }
    set iq [expr {-($current_up + $current_down) / 2.0}]
    if {$iq < 0} {
        error "quiescent current $iq A is negative"
    }
    return [dict create vrise $vrise vfall $vfall iq $iq]
}
