package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tclsh [info nameofexecutable]
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# carrier-rate records are generated, not committed
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set generated [file join $temporary measure-test-[pid]]
exec $tclsh [file join $cases make_cases.tcl] $generated
unset -nocomplain env(SIGNOFF_DIR)

proc measure {args} {
    global tclsh script generated
    set error_file [file join $generated stderr.txt]
    set channel [open |[list $tclsh $script {*}$args 2> $error_file] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : $message}]
    }
    set channel [open $error_file]
    set errors [read $channel]
    close $channel
    return [dict create code $code output $output errors $errors]
}

proc case {name} {
    return file=[file join $::cases $name]
}

# expected is name, value and absolute tolerance for every figure the run must print
proc check {result expected} {
    if {[dict get $result code] != 0} {
        return "exit [dict get $result code]: [dict get $result errors]"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures {}
    foreach line [split [string trimright [dict get $result output]] \n] {
        if {![regexp "^(\\w+) = ($number)\$" $line -> name value]} {
            return "unparsed line \"$line\""
        }
        dict set figures $name $value
    }
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $value"
        }
        dict unset figures $name
    }
    foreach name [dict keys $figures] {
        lappend problems "$name printed but not expected"
    }
    return $problems
}

# a refused run exits non-zero, prints no figure and names the fault on stderr
proc refused {result pattern} {
    set problems {}
    if {[dict get $result code] == 0} {
        lappend problems "exit code 0"
    }
    if {[dict get $result output] ne ""} {
        lappend problems "printed [list [dict get $result output]]"
    }
    if {![string match -nocase $pattern [dict get $result errors]]} {
        lappend problems "stderr [list [dict get $result errors]] does not match $pattern"
    }
    return $problems
}

# arguments
test arguments-1.1 {no kind} -body {
    refused [measure] *usage*
} -result {}

test arguments-1.2 {unknown kind} -body {
    refused [measure efficiency [case pgtime.dat]] {*unknown kind*}
} -result {}

test arguments-1.3 {unknown argument} -body {
    refused [measure pgtime [case pgtime.dat] t_on=2e-6 ton=2e-6] {*unknown argument ton*}
} -result {}

test arguments-1.4 {argument without a value, as from an unset variable} -body {
    refused [measure pgtime [case pgtime.dat] t_on=] {*t_on has no value*}
} -result {}

test arguments-1.5 {argument that is not name=value} -body {
    refused [measure pgtime [case pgtime.dat] 2e-6] {*not name=value*}
} -result {}

test arguments-1.6 {argument that is not a number} -body {
    refused [measure pgtime [case pgtime.dat] t_on=2us] {*not a finite number*}
} -result {}

test arguments-1.7 {required argument missing} -body {
    refused [measure pgtime [case pgtime.dat]] {*t_on*required*}
} -result {}

test arguments-1.8 {argument given twice} -body {
    refused [measure pgtime [case pgtime.dat] t_on=2e-6 t_on=3e-6] {*twice*}
} -result {}

test arguments-1.9 {no SIGNOFF_DIR and no file} -body {
    refused [measure pgtime t_on=2e-6] {*SIGNOFF_DIR*}
} -result {}

test arguments-1.10 {record read from SIGNOFF_DIR by kind} -setup {
    set env(SIGNOFF_DIR) $cases
} -body {
    check [measure pgtime t_on=2e-6] {delay_us 2.3 1e-6 rises 1 0}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {}

test arguments-1.11 {file overrides SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $cases
} -body {
    check [measure pgtime [case pgtime_two_rises.dat] t_on=2e-6] {delay_us 3.2 1e-6 rises 2 0}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {}

# records that must be refused
test record-1.1 {missing file} -body {
    refused [measure pgtime [case absent.dat] t_on=2e-6] {*absent.dat does not exist*}
} -result {}

test record-1.2 {missing file in SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [file join $cases absent]
} -body {
    refused [measure pgtime t_on=2e-6] {*pgtime.dat does not exist*}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {}

test record-1.3 {empty file} -body {
    refused [measure pgtime [case empty.dat] t_on=2e-6] {*empty*}
} -result {}

test record-1.4 {header without data} -body {
    refused [measure pgtime [case header_only.dat] t_on=2e-6] {*fewer than two data rows*}
} -result {}

test record-1.5 {single data row} -body {
    refused [measure pgtime [case one_row.dat] t_on=2e-6] {*fewer than two data rows*}
} -result {}

test record-1.6 {no header line} -body {
    refused [measure pgtime [case no_header.dat] t_on=2e-6] {*wr_vecnames*}
} -result {}

test record-1.7 {missing column} -body {
    refused [measure pgtime [case no_pg.dat] t_on=2e-6] {*no column v(pg)*}
} -result {}

test record-1.8 {scale repeated for every vector} -body {
    refused [measure pgtime [case two_scales.dat] t_on=2e-6] {*time more than once*}
} -result {}

test record-1.9 {time not the first column} -body {
    refused [measure pgtime [case scale_not_first.dat] t_on=2e-6] {*time as its first column*}
} -result {}

test record-1.10 {text in a number column} -body {
    refused [measure pgtime [case text_field.dat] t_on=2e-6] {*line 7*v(pg)*"low"*}
} -result {}

test record-1.11 {short line} -body {
    refused [measure pgtime [case short_line.dat] t_on=2e-6] {*line 7 has 2 fields*}
} -result {}

test record-1.12 {long line} -body {
    refused [measure pgtime [case long_line.dat] t_on=2e-6] {*line 7 has 4 fields*}
} -result {}

test record-1.13 {two numbers without a space between} -body {
    refused [measure pgtime [case glued.dat] t_on=2e-6] {*line 7*}
} -result {}

test record-1.14 {blank line inside the data} -body {
    refused [measure pgtime [case blank_line.dat] t_on=2e-6] {*line 7 has 0 fields*}
} -result {}

test record-1.15 {NaN} -body {
    refused [measure pgtime [case nan.dat] t_on=2e-6] {*line 7*"nan"*not a finite number*}
} -result {}

test record-1.16 {written inf} -body {
    refused [measure pgtime [case inf.dat] t_on=2e-6] {*line 7*"inf"*not a finite number*}
} -result {}

test record-1.17 {number that overflows} -body {
    refused [measure pgtime [case overflow.dat] t_on=2e-6] {*line 7*not a finite number*}
} -result {}

test record-1.18 {decreasing time} -body {
    refused [measure pgtime [case decreasing_time.dat] t_on=2e-6] {*line 7*does not increase*}
} -result {}

test record-1.19 {repeated time} -body {
    refused [measure pgtime [case repeated_time.dat] t_on=2e-6] {*line 7*does not increase*}
} -result {}

test record-1.20 {garbled line refused by the other kinds on the same columns} -body {
    concat \
        [refused [measure trip [case nan.dat]] {*line 7*"nan"*}] \
        [refused [measure harvest [case nan.dat]] {*line 7*"nan"*}]
} -result {}

# pce
# The last 20 periods carry 0.5 V into 1 kOhm at rfp (125 uW) and 0.3 V at rfn
# with the current 60 degrees ahead (22.5 uW), and VSTORE 1.5 V with 10 mV of
# sine into 50 kOhm (45.001 uW). The first 10 periods have twice the amplitudes
# and VSTORE at 1.0 V.
test pce-1.1 {known efficiency over the last 20 periods} -body {
    check [measure pce file=$generated/pce.dat rload=50000] {
        pin_uw 147.5 0.15
        pin_dbm -8.31208 0.005
        pout_uw 45.001 0.045
        eff_pct 30.5092 0.03
        vrect 1.5 0.001
        ripple_mv 20 0.1
    }
} -result {}

test pce-1.2 {shorter window inside the settled part} -body {
    check [measure pce file=$generated/pce.dat rload=50000 cycles=5] {
        pin_uw 147.5 0.15
        pin_dbm -8.31208 0.005
        pout_uw 45.001 0.045
        eff_pct 30.5092 0.03
        vrect 1.5 0.001
        ripple_mv 20 0.1
    }
} -result {}

test pce-1.3 {window reaching 5 periods back into the first part} -body {
    check [measure pce file=$generated/pce.dat rload=50000 cycles=25] {
        pin_uw 236 0.24
        pin_dbm -6.27088 0.005
        pout_uw 40.001 0.04
        eff_pct 16.9496 0.02
        vrect 1.4 0.001
        ripple_mv 520 0.1
    }
} -result {}

test pce-1.4 {freq sets the period of the window} -body {
    check [measure pce file=$generated/pce.dat rload=50000 freq=450e6 cycles=12] {
        pin_uw 221.25 0.22
        pin_dbm -6.55117 0.005
        pout_uw 40.8343 0.04
        eff_pct 18.4562 0.02
        vrect 1.41667 0.001
        ripple_mv 520 0.1
    }
} -result {}

test pce-1.5 {rload scales the load power} -body {
    check [measure pce file=$generated/pce.dat rload=25000] {
        pin_uw 147.5 0.15
        pin_dbm -8.31208 0.005
        pout_uw 90.002 0.09
        eff_pct 61.0183 0.06
        vrect 1.5 0.001
        ripple_mv 20 0.1
    }
} -result {}

test pce-2.1 {record shorter than the window} -body {
    refused [measure pce file=$generated/pce.dat rload=50000 cycles=31] {*fewer than cycles=31*}
} -result {}

test pce-2.2 {record shorter than the window at a lower carrier} -body {
    refused [measure pce file=$generated/pce.dat rload=50000 freq=450e6] {*fewer than cycles=20*}
} -result {}

test pce-2.3 {currents read out of the pins} -body {
    refused [measure pce file=$generated/pce_reversed.dat rload=50000] {*not positive*}
} -result {}

test pce-2.4 {rload missing} -body {
    refused [measure pce file=$generated/pce.dat] {*rload*required*}
} -result {}

test pce-2.5 {rload not positive} -body {
    refused [measure pce file=$generated/pce.dat rload=0] {*rload*positive*}
} -result {}

test pce-2.6 {cycles not a whole number} -body {
    refused [measure pce file=$generated/pce.dat rload=50000 cycles=2.5] {*cycles*whole number*}
} -result {}

test pce-2.7 {missing current column} -body {
    refused [measure pce [case pgtime.dat] rload=50000] {*no column v(rfp)*}
} -result {}

# pgtime
test pgtime-1.1 {rise before t_on ignored, crossing interpolated at vstore/2} -body {
    check [measure pgtime [case pgtime.dat] t_on=2e-6] {delay_us 2.3 1e-6 rises 1 0}
} -result {}

test pgtime-1.2 {two rises after t_on, the last one counts} -body {
    check [measure pgtime [case pgtime_two_rises.dat] t_on=2e-6] {delay_us 3.2 1e-6 rises 2 0}
} -result {}

test pgtime-1.3 {t_on between the two rises} -body {
    check [measure pgtime [case pgtime_two_rises.dat] t_on=4e-6] {delay_us 1.2 1e-6 rises 1 0}
} -result {}

test pgtime-2.1 {pg already high at t_on and never rising after it} -body {
    refused [measure pgtime [case pgtime_high_early.dat] t_on=2e-6] {*never rises*}
} -result {}

test pgtime-2.2 {pg reaching vstore/2 without passing it} -body {
    refused [measure pgtime [case pgtime_never.dat] t_on=2e-6] {*never rises*}
} -result {}

test pgtime-2.3 {t_on after the last rise} -body {
    refused [measure pgtime [case pgtime_two_rises.dat] t_on=6e-6] {*never rises*}
} -result {}

# trip
test trip-1.1 {clean ramp, crossings below 0.3 V ignored} -body {
    check [measure trip [case trip.dat]] {vrise 1.15 1e-6 vfall 0.95 1e-6 hyst_mv 200 1e-3 edges 2 0}
} -result {}

test trip-1.2 {chatter with the first rise lowest and the first fall highest} -body {
    check [measure trip [case trip_chatter_low_first.dat]] {vrise 1.15 1e-6 vfall 0.95 1e-6 hyst_mv 200 1e-3 edges 6 0}
} -result {}

test trip-1.3 {chatter with the first rise highest and the first fall lowest} -body {
    check [measure trip [case trip_chatter_high_first.dat]] {vrise 1.35 1e-6 vfall 0.85 1e-6 hyst_mv 500 1e-3 edges 6 0}
} -result {}

test trip-2.1 {pg never falls above 0.3 V} -body {
    refused [measure trip [case trip_stuck_high.dat]] {*never falls*}
} -result {}

test trip-2.2 {pg toggles only below 0.3 V} -body {
    refused [measure trip [case trip_low_only.dat]] {*never rises*}
} -result {}

test trip-2.3 {missing column} -body {
    refused [measure trip [case no_pg.dat]] {*no column v(pg)*}
} -result {}

# harvest
test harvest-1.1 {two cycles and a third rise, lowest VSTORE early} -body {
    check [measure harvest [case harvest.dat]] {pg_cycles 2 0 t_first_pg_us 7.5 1e-6 vstore_min_v 0.78 1e-9}
} -result {}

test harvest-1.2 {three cycles, lowest VSTORE at the end} -body {
    check [measure harvest [case harvest_low_late.dat]] {pg_cycles 3 0 t_first_pg_us 7.5 1e-6 vstore_min_v 0.72 1e-9}
} -result {}

test harvest-1.3 {a rise without a fall is no cycle} -body {
    check [measure harvest [case harvest_no_fall.dat]] {pg_cycles 0 0 t_first_pg_us 7.5 1e-6 vstore_min_v 1.05 1e-9}
} -result {}

test harvest-1.4 {no rise prints zero cycles only} -body {
    check [measure harvest [case harvest_never.dat]] {pg_cycles 0 0}
} -result {}

test harvest-2.1 {missing column} -body {
    refused [measure harvest [case no_pg.dat]] {*no column v(pg)*}
} -result {}

# iq
# i(vhold) ramps from 0 to -2 uA over the first 1 ms in two steps, then holds
# -3 uA with dense steps to 2 ms, so a plain average of samples reads high.
test iq-1.1 {trapezoid mean over an uneven grid} -body {
    check [measure iq [case iq.dat] current=i(vhold) from=0 to=2e-3] {iq_ua 2 1e-5}
} -result {}

test iq-1.2 {window ends between samples} -body {
    check [measure iq [case iq.dat] current=i(vhold) from=0.25e-3 to=1.5e-3] {iq_ua 1.95 1e-5}
} -result {}

test iq-1.3 {current sunk by the source reads negative} -body {
    check [measure iq [case iq.dat] current=i(vother) from=0 to=2e-3] {iq_ua -5 1e-9}
} -result {}

test iq-2.1 {window beyond the record} -body {
    refused [measure iq [case iq.dat] current=i(vhold) from=1e-3 to=3e-3] {*outside the record*}
} -result {}

test iq-2.2 {window reversed} -body {
    refused [measure iq [case iq.dat] current=i(vhold) from=1e-3 to=0.5e-3] {*not before*}
} -result {}

test iq-2.3 {current column missing} -body {
    refused [measure iq [case iq.dat] current=i(vload) from=0 to=1e-3] {*no column i(vload)*}
} -result {}

test iq-2.4 {current argument missing} -body {
    refused [measure iq [case iq.dat] from=0 to=1e-3] {*current*required*}
} -result {}

# startup
test startup-1.1 {rising part only, pgt interpolated where vstore crosses early} -body {
    check [measure startup [case startup.dat]] {
        vout_early_mv 30 1e-6
        pg_early_mv 120 1e-6
        pgt_early_mv 550 1e-6
        pg_top_v 1.75 1e-9
    }
} -result {}

test startup-1.2 {lower early} -body {
    check [measure startup [case startup.dat] early=0.5] {
        vout_early_mv 30 1e-6
        pg_early_mv 120 1e-6
        pgt_early_mv 60 1e-6
        pg_top_v 1.75 1e-9
    }
} -result {}

test startup-2.1 {vstore starts above early} -body {
    refused [measure startup [case startup_high_start.dat]] {*never at or below early*}
} -result {}

test startup-2.2 {missing column} -body {
    refused [measure startup [case trip.dat]] {*no column v(vout)*}
} -result {}

file delete -force $generated
cleanupTests
