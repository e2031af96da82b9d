# tclsh doc/plots.tcl CURVES COLDSTART
# CURVES is the folder that `make curves` fills, COLDSTART the run folder of the coldstart testbench.
# writes the datasheet's curves as doc/*.png through gnuplot, then the layouts through layout/plot.py

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

proc figures {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set result {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $channel
    return $result
}

proc figure {values name path} {
    if {![dict exists $values $name]} {
        fail "no $name in $path"
    }
    return [dict get $values $name]
}

# one folder a run, named CORNER_PARAM_VALUE_PARAM_VALUE
proc runs {folder bench log} {
    set found [glob -nocomplain -type d -directory [file join $folder spec $bench] *]
    if {$found eq ""} {
        fail "no runs of $bench under $folder"
    }
    set result {}
    foreach run [lsort $found] {
        set name [file tail $run]
        if {![regexp {^(tt|ss_cold|ff_hot)_(.*)$} $name -> corner rest]} {
            fail "run folder $name names no corner"
        }
        set at [dict create corner $corner]
        foreach {key value} [split [regsub -all {_(-?[0-9.]+)(_|$)} $rest { \1 }] " "] {
            if {$key ne ""} {
                dict set at $key $value
            }
        }
        lappend result [list $at [figures [file join $run $log]] [file join $run $log]]
    }
    return $result
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row [lsort -real -index 0 $rows] {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

lassign $argv curves coldstart
if {$curves eq "" || $coldstart eq ""} {
    fail "usage: tclsh doc/plots.tcl CURVES COLDSTART"
}
set work [file join $curves plots]
file mkdir $work
set style {set terminal pngcairo size 560,380 font "sans,10" noenhanced; set grid; set key bottom right}
set corners {tt ss_cold ff_hot}

# efficiency against delivered power, 11 kohm
foreach corner $corners {
    set rows($corner) {}
}
foreach run [runs [file join $curves power] pce post.log] {
    lassign $run at values path
    lappend rows([dict get $at corner]) [list [dict get $at pin_dbm] [figure $values eff_pct $path]]
}
set plot {}
foreach corner $corners {
    if {[llength $rows($corner)] < 2} {
        fail "fewer than two power points at $corner"
    }
    write_data [file join $work power_$corner.dat] $rows($corner)
    lappend plot "'[file join $work power_$corner.dat]' with linespoints title '$corner'"
}
gnuplot "$style
set output 'doc/efficiency_power.png'
set xlabel 'delivered power (dBm)'
set ylabel 'efficiency (%)'
set yrange \[0:80\]
plot [join $plot ,]
"

# efficiency against load, -10 dbm delivered
set rows(load) {}
foreach run [runs [file join $curves load] pce post.log] {
    lassign $run at values path
    lappend rows(load) [list [dict get $at rload] [figure $values eff_pct $path] [figure $values vrect $path]]
}
if {[llength $rows(load)] < 2} {
    fail "fewer than two load points"
}
write_data [file join $work load.dat] $rows(load)
gnuplot "$style
set output 'doc/efficiency_load.png'
set logscale x
set xlabel 'load (ohm)'
set ylabel 'efficiency (%)'
set y2label 'VRECT (V)'
set ytics nomirror
set y2tics
set yrange \[0:80\]
set y2range \[0:2\]
plot '[file join $work load.dat]' using 1:2 with linespoints title 'efficiency', \
     '' using 1:3 axes x1y2 with linespoints title 'VRECT'
"

# trips against temperature
foreach corner $corners {
    set rows($corner) {}
}
foreach run [runs [file join $curves trip] trip post.log] {
    lassign $run at values path
    lappend rows([dict get $at corner]) [list [dict get $at temp] [figure $values vrise $path] [figure $values vfall $path]]
}
# the temperature is swept, so each curve is named by its process alone
set plot {}
set colour 0
foreach corner $corners {
    if {[llength $rows($corner)] < 2} {
        fail "fewer than two temperatures at $corner"
    }
    incr colour
    set process [lindex [split $corner _] 0]
    write_data [file join $work trip_$corner.dat] $rows($corner)
    lappend plot "'[file join $work trip_$corner.dat]' using 1:2 with linespoints linecolor $colour title 'rising, $process'"
    lappend plot "'[file join $work trip_$corner.dat]' using 1:3 with linespoints linecolor $colour dashtype 2 title 'falling, $process'"
}
gnuplot "$style
set output 'doc/trips.png'
set key outside right
set xrange \[-40:85\]
set xlabel 'temperature (C)'
set ylabel 'VSTORE at the trip (V)'
set yrange \[0.9:1.6\]
plot [join $plot ,]
"

# cold start on the model
set record [file join $coldstart coldstart.dat]
if {![file readable $record]} {
    fail "no $record"
}
gnuplot "$style
set output 'doc/coldstart.png'
set key top left
set xlabel 'time (ms)'
set ylabel 'voltage (V)'
set xrange \[0:60\]
set yrange \[0:2\]
plot '$record' using (\$1*1e3):2 every ::1 with lines title 'VSTORE', \
     '' using (\$1*1e3):3 every ::1 with lines title 'PG'
"

# layouts
foreach cell {rectifier detector} {
    if {[catch {exec klayout -zz -rd cell=$cell -r layout/plot.py} message]} {
        fail "klayout on $cell: $message"
    }
}
puts "plots.tcl: doc/efficiency_power.png doc/efficiency_load.png doc/trips.png doc/coldstart.png and the layouts"
