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

# rectifier as a current into vstore of (vn / rout) * (1 - exp((vstore - voc) / vn)): the line
# (voc - vstore) / rout near open circuit, bent over to vn / rout towards a short. with
# voc = voc_ref + voc_slope * ln(p/pref) and rout = rout_ref * (p/pref)^rout_exp this is
# isc * r^isc_exp - is * r^is_exp * exp(vstore / vn) in r = p/pref, which is what is fitted.
# points are {delivered_w vstore_v rload_ohm}
proc fit::rectifier {points pref vn} {
    check_points $points
    if {![finite $vn] || $vn <= 0} {
        error "knee voltage $vn is not positive"
    }

    # first guess: the lower and upper half of the powers each fitted alone about their mean
    # power, with the exponents of the last pass carrying each point to that mean
    set sorted [lsort -real -index 0 $points]
    set half [expr {[llength $sorted] / 2}]
    set ka 1.0
    set kb 0.0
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
                lappend design [list [expr {exp($ka * $offset)}] [expr {-exp($kb * $offset + $voltage / $vn)}]]
                lappend targets [expr {$voltage / $load}]
            }
            if {[catch {least_squares $design $targets} currents]} {
                error "the points at one power do not separate the source from the knee"
            }
            lassign $currents isc is
            if {$isc <= 0 || $is <= 0} {
                error "short-circuit current $isc A or knee current $is A near [format %.3g [expr {$pref * exp($mean)}]] W is not positive"
            }
            lappend groups [list $mean [expr {log($isc)}] [expr {log($is)}]]
        }
        lassign $groups low high
        set span [expr {[lindex $high 0] - [lindex $low 0]}]
        set ka [expr {([lindex $high 1] - [lindex $low 1]) / $span}]
        set kb [expr {([lindex $high 2] - [lindex $low 2]) / $span}]
    }
    set q [list [expr {[lindex $low 1] - $ka * [lindex $low 0]}] $ka [expr {[lindex $low 2] - $kb * [lindex $low 0]}] $kb]

    # gauss-newton on ln(isc), isc_exp, ln(is), is_exp
    for {set step 0} {$step < 50} {incr step} {
        lassign $q a ka b kb
        set jacobian {}
        set residuals {}
        foreach point $points {
            lassign $point power voltage load
            set x [expr {log($power / $pref)}]
            set source [expr {exp($a + $ka * $x)}]
            set leak [expr {exp($b + $kb * $x + $voltage / $vn)}]
            lappend jacobian [list $source [expr {$source * $x}] [expr {-$leak}] [expr {-$leak * $x}]]
            lappend residuals [expr {$voltage / $load - $source + $leak}]
        }
        set delta [least_squares $jacobian $residuals]
        set q [lmap value $q change $delta {expr {$value + $change}}]
        set largest [tcl::mathfunc::max {*}[lmap change $delta {expr {abs($change)}}]]
        if {$largest < 1e-12} {
            break
        }
    }
    if {$largest >= 1e-9} {
        error "the rectifier fit did not converge (last step $largest)"
    }
    lassign $q a ka b kb
    return [dict create \
        voc_ref [expr {$vn * ($a - $b)}] voc_slope [expr {$vn * ($ka - $kb)}] \
        rout_ref [expr {$vn / exp($a)}] rout_exp [expr {-$ka}]]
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
