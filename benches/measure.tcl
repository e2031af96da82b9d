set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set largest 1.7976931348623157e308

proc fail {message} {
    puts stderr "measure.tcl: $message"
    exit 1
}

proc finite_number {text} {
    global number_pattern largest
    if {![regexp "^$number_pattern\$" $text]} {
        return 0
    }
    return [expr {abs([scan $text %g]) <= $largest}]
}

# arguments of each kind, required where the default is empty
set kinds {
    pce     {{rload {} number} {freq 900e6 number} {cycles 20 count}}
    pgtime  {{t_on {} number}}
    trip    {}
    harvest {}
    iq      {{current {} column} {from {} number} {to {} number}}
    startup {{early 0.95 number}}
}

proc parse_arguments {words} {
    global kinds
    if {[llength $words] == 0} {
        fail "usage: tclsh benches/measure.tcl KIND ?name=value ...?, KIND one of [join [dict keys $kinds] {, }]"
    }
    set words [lassign $words kind]
    if {![dict exists $kinds $kind]} {
        fail "unknown kind \"$kind\", expected one of [join [dict keys $kinds] {, }]"
    }

    set given {}
    foreach word $words {
        if {![regexp {^([a-z_]+)=(.*)$} $word -> name value]} {
            fail "$kind: argument \"$word\" is not name=value"
        }
        if {$value eq ""} {
            fail "$kind: argument $name has no value"
        }
        if {[dict exists $given $name]} {
            fail "$kind: argument $name is given twice"
        }
        dict set given $name $value
    }

    set settings [dict create kind $kind]
    if {[dict exists $given file]} {
        dict set settings file [dict get $given file]
        dict unset given file
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        dict set settings file [file join $::env(SIGNOFF_DIR) $kind.dat]
    } else {
        fail "$kind: SIGNOFF_DIR is not set and no file=PATH is given"
    }

    foreach parameter [dict get $kinds $kind] {
        lassign $parameter name default type
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
            dict unset given $name
        } elseif {$default ne ""} {
            set value $default
        } else {
            fail "$kind: argument $name=... is required"
        }
        switch -- $type {
            number {
                if {![finite_number $value]} {
                    fail "$kind: $name=$value is not a finite number"
                }
                set value [scan $value %g]
            }
            count {
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                    fail "$kind: $name=$value is not a positive whole number"
                }
                set value [scan $value %d]
            }
            column {
                set value [string tolower $value]
            }
        }
        dict set settings $name $value
    }
    if {[dict size $given] > 0} {
        fail "$kind: unknown argument [join [dict keys $given] {, }]"
    }
    return $settings
}

proc describe_line {path line_number line header} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {
        fail "$path line $line_number has [llength $fields] fields, the header has [llength $header]"
    }
    foreach field $fields name $header {
        if {![finite_number $field]} {
            fail "$path line $line_number: $name is \"$field\", not a finite number"
        }
    }
    fail "$path line $line_number does not parse"
}

# waveform file
proc read_record {path columns} {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }

    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[finite_number [lindex $header 0]]} {
        fail "$path begins with numbers, not vector names (the deck must set wr_vecnames)"
    }
    set width [llength $header]
    set indices {}
    foreach column $columns {
        set found [lsearch -all -exact $header $column]
        if {[llength $found] == 0} {
            fail "$path has no column $column (it has [join $header {, }])"
        }
        if {[llength $found] > 1} {
            fail "$path has the column $column more than once (the deck must set wr_singlescale)"
        }
        lappend indices [lindex $found 0]
    }
    set time_index [lsearch -exact $header time]
    if {$time_index != 0} {
        fail "$path does not have time as its first column"
    }

    # Each line is converted by a single scan because a regexp on every field is
    # several times slower on a long transient. The scan must reach the end of the
    # line, and only an overflow or a written inf gives Inf. A rejected line is
    # parsed again to name the fault.
    set converter "%g[string repeat "%*\[ \t\]%g" [expr {$width - 1}]] %n"
    set rows {}
    set previous {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [scan $line $converter]
        if {[lindex $fields end] != [string length $line]
                || [lsearch -real -exact $fields Inf] >= 0 || [lsearch -real -exact $fields -Inf] >= 0} {
            describe_line $path $line_number $line $header
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            fail "$path line $line_number: time $time does not increase (previous $previous)"
        }
        set previous $time
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path has fewer than two data rows"
    }

    set record {}
    foreach column $columns index $indices {
        dict set record $column [lmap row $rows {lindex $row $index}]
    }
    return $record
}

# waveform arithmetic, piecewise linear between samples
proc trapezoid_mean {times values} {
    set area 0.0
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
        set t0 $t1
        set y0 $y1
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

proc value_at {times values index time} {
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set y0 [lindex $values [expr {$index - 1}]]
    set y1 [lindex $values $index]
    return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
}

# window with interpolated ends
proc clip {times values start stop} {
    set clipped_times [list $start]
    set clipped_values {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] >= $start} {
            break
        }
    }
    lappend clipped_values [value_at $times $values $index $start]
    for {} {$index < $count && [lindex $times $index] < $stop} {incr index} {
        if {[lindex $times $index] > $start} {
            lappend clipped_times [lindex $times $index]
            lappend clipped_values [lindex $values $index]
        }
    }
    lappend clipped_times $stop
    lappend clipped_values [value_at $times $values [expr {min($index, $count - 1)}] $stop]
    return [list $clipped_times $clipped_values]
}

proc window_mean {times values start stop} {
    return [trapezoid_mean {*}[clip $times $values $start $stop]]
}

# zero crossings
# Each crossing is {time direction index fraction}, with direction 1 for a rise
# and index the first sample past it. A sample exactly at zero counts as low.
proc crossings {times signal} {
    set found {}
    set index 0
    set t0 {}
    foreach t1 $times y1 $signal {
        if {$t0 ne "" && (($y0 <= 0 && $y1 > 0) || ($y0 > 0 && $y1 <= 0))} {
            set fraction [expr {$y0 / ($y0 - $y1)}]
            set direction [expr {$y1 > 0 ? 1 : -1}]
            lappend found [list [expr {$t0 + $fraction * ($t1 - $t0)}] $direction $index $fraction]
        }
        set t0 $t1
        set y0 $y1
        incr index
    }
    return $found
}

proc at_fraction {values index fraction} {
    set y0 [lindex $values [expr {$index - 1}]]
    set y1 [lindex $values $index]
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# pg above half of vstore
proc pg_margin {record} {
    set margin {}
    foreach pg [dict get $record v(pg)] vstore [dict get $record v(vstore)] {
        lappend margin [expr {$pg - 0.5 * $vstore}]
    }
    return $margin
}

# below this vstore the detector output means nothing
set vstore_floor 0.3

proc defined_crossings {record} {
    global vstore_floor
    set vstore [dict get $record v(vstore)]
    set kept {}
    foreach crossing [crossings [dict get $record time] [pg_margin $record]] {
        lassign $crossing time direction index fraction
        if {[at_fraction $vstore $index $fraction] > $vstore_floor} {
            lappend kept $crossing
        }
    }
    return $kept
}

proc peak_index {values} {
    set peak 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $peak]} {
            set peak $index
        }
        incr index
    }
    return $peak
}

# kinds
proc measure_pce {settings} {
    set path [dict get $settings file]
    set rload [dict get $settings rload]
    if {$rload <= 0} {
        fail "pce: rload=$rload must be positive"
    }
    if {[dict get $settings freq] <= 0} {
        fail "pce: freq=[dict get $settings freq] must be positive"
    }
    set record [read_record $path {time v(rfp) i(vinp) v(rfn) i(vinn) v(vstore)}]
    set times [dict get $record time]

    set period [expr {1.0 / [dict get $settings freq]}]
    set stop [lindex $times end]
    set start [expr {$stop - [dict get $settings cycles] * $period}]
    set first [lindex $times 0]
    if {$start < $first - 1e-6 * $period} {
        fail "pce: $path spans [format %.3g [expr {($stop - $first) / $period}]] carrier periods, fewer than cycles=[dict get $settings cycles]"
    }
    set start [expr {max($start, $first)}]

    set delivered {}
    set load {}
    foreach vp [dict get $record v(rfp)] ip [dict get $record i(vinp)] \
            vn [dict get $record v(rfn)] in [dict get $record i(vinn)] vstore [dict get $record v(vstore)] {
        lappend delivered [expr {$vp * $ip + $vn * $in}]
        lappend load [expr {$vstore * $vstore / $rload}]
    }
    set pin [window_mean $times $delivered $start $stop]
    set pout [window_mean $times $load $start $stop]
    if {$pin <= 0} {
        fail "pce: delivered power $pin W is not positive (check the sign of i(vinp) and i(vinn))"
    }
    lassign [clip $times [dict get $record v(vstore)] $start $stop] -> window
    set vrect [window_mean $times [dict get $record v(vstore)] $start $stop]
    set ripple [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]

    return [list \
        pin_uw [expr {$pin * 1e6}] \
        pin_dbm [expr {10 * log10($pin / 1e-3)}] \
        pout_uw [expr {$pout * 1e6}] \
        eff_pct [expr {100 * $pout / $pin}] \
        vrect $vrect \
        ripple_mv [expr {1000 * $ripple}]]
}

proc measure_pgtime {settings} {
    set path [dict get $settings file]
    set record [read_record $path {time v(pg) v(vstore)}]
    set t_on [dict get $settings t_on]
    set rises {}
    foreach crossing [crossings [dict get $record time] [pg_margin $record]] {
        lassign $crossing time direction
        if {$direction == 1 && $time > $t_on} {
            lappend rises $time
        }
    }
    if {[llength $rises] == 0} {
        fail "pgtime: pg never rises above vstore/2 after t_on=$t_on s in $path"
    }
    return [list \
        delay_us [expr {([lindex $rises end] - $t_on) * 1e6}] \
        rises [llength $rises]]
}

proc measure_trip {settings} {
    set path [dict get $settings file]
    set record [read_record $path {time v(vstore) v(pg)}]
    set vstore [dict get $record v(vstore)]
    set peak [peak_index $vstore]

    set edges [defined_crossings $record]
    foreach crossing $edges {
        lassign $crossing time direction index fraction
        if {$direction == 1 && $index <= $peak && ![info exists vrise]} {
            set vrise [at_fraction $vstore $index $fraction]
        }
        if {$direction == -1 && $index > $peak && ![info exists vfall]} {
            set vfall [at_fraction $vstore $index $fraction]
        }
    }
    if {![info exists vrise]} {
        fail "trip: pg never rises above vstore/2 on the rising ramp in $path"
    }
    if {![info exists vfall]} {
        fail "trip: pg never falls below vstore/2 on the falling ramp in $path"
    }
    return [list \
        vrise $vrise \
        vfall $vfall \
        hyst_mv [expr {1000 * ($vrise - $vfall)}] \
        edges [llength $edges]]
}

proc measure_harvest {settings} {
    set path [dict get $settings file]
    set record [read_record $path {time v(vstore) v(pg)}]
    set vstore [dict get $record v(vstore)]

    set cycles 0
    set high 0
    foreach crossing [defined_crossings $record] {
        lassign $crossing time direction index fraction
        if {$direction == 1} {
            if {![info exists first_time]} {
                set first_time $time
                set first_index $index
                set lowest [at_fraction $vstore $index $fraction]
            }
            set high 1
        } elseif {$high} {
            incr cycles
            set high 0
        }
    }

    # A run that never reaches power good still completed, and zero cycles is
    # its measured result. Only the figures tied to the first rise are left out.
    if {![info exists first_time]} {
        return [list pg_cycles 0]
    }
    foreach value [lrange $vstore $first_index end] {
        set lowest [expr {min($lowest, $value)}]
    }
    return [list \
        pg_cycles $cycles \
        t_first_pg_us [expr {$first_time * 1e6}] \
        vstore_min_v $lowest]
}

proc measure_iq {settings} {
    set path [dict get $settings file]
    set current [dict get $settings current]
    if {$current eq "time"} {
        fail "iq: current=time names the time scale, not a current"
    }
    set from [dict get $settings from]
    set to [dict get $settings to]
    if {$from >= $to} {
        fail "iq: from=$from s is not before to=$to s"
    }
    set record [read_record $path [list time $current]]
    set times [dict get $record time]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "iq: window $from s to $to s lies outside the record of $path ([lindex $times 0] s to [lindex $times end] s)"
    }
    return [list iq_ua [expr {-1e6 * [window_mean $times [dict get $record $current] $from $to]}]]
}

proc measure_startup {settings} {
    set path [dict get $settings file]
    set record [read_record $path {time v(vstore) v(vout) v(pg) v(pgt)}]
    set vstore [dict get $record v(vstore)]
    set early [dict get $settings early]
    set peak [peak_index $vstore]
    set signals {v(vout) v(pg) v(pgt)}

    # rising part at or below early, with the points where vstore crosses early
    set early_points {}
    for {set index 0} {$index <= $peak} {incr index} {
        set level [lindex $vstore $index]
        if {$index > 0} {
            set before [lindex $vstore [expr {$index - 1}]]
            if {($before <= $early) != ($level <= $early)} {
                set fraction [expr {($early - $before) / ($level - $before)}]
                set point {}
                foreach signal $signals {
                    lappend point [at_fraction [dict get $record $signal] $index $fraction]
                }
                lappend early_points $point
            }
        }
        if {$level <= $early} {
            set point {}
            foreach signal $signals {
                lappend point [lindex [dict get $record $signal] $index]
            }
            lappend early_points $point
        }
    }
    if {[llength $early_points] == 0} {
        fail "startup: vstore is never at or below early=$early V on the rising ramp in $path"
    }

    set result {}
    foreach name {vout_early_mv pg_early_mv pgt_early_mv} position {0 1 2} {
        set values {}
        foreach point $early_points {
            lappend values [lindex $point $position]
        }
        lappend result $name [expr {1000 * [tcl::mathfunc::max {*}$values]}]
    }
    lappend result pg_top_v [lindex [dict get $record v(pg)] $peak]
    return $result
}

set settings [parse_arguments $argv]
set figures [measure_[dict get $settings kind] $settings]
foreach {name value} $figures {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts "$name = [format %.6g [expr {$value + 0.0}]]"
    }
}
