# records in the layout of ngspice wrdata with wr_singlescale and wr_vecnames

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh make_cases.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder

set pi [expr {acos(-1)}]
set frequency 900e6
set period [expr {1.0 / $frequency}]
set steps 64
set input_resistance 1000.0

# Every odd step is moved by 0.3 of a step, so the grid is not uniform but still
# holds the peaks and troughs of VSTORE (steps 16 and 48).
proc write_pce {path periods settled sign} {
    global pi period steps input_resistance
    set channel [open $path w]
    foreach name {time v(rfp) i(vinp) v(rfn) i(vinn) v(vstore)} {
        puts -nonewline $channel [format " %-15s" $name]
    }
    puts $channel ""

    for {set cycle 0} {$cycle <= $periods} {incr cycle} {
        if {$cycle < $periods - $settled} {
            set rfp_amplitude 1.0
            set rfn_amplitude 0.6
            set vstore_mean 1.0
        } else {
            set rfp_amplitude 0.5
            set rfn_amplitude 0.3
            set vstore_mean 1.5
        }
        set last [expr {$cycle == $periods ? 1 : $steps}]
        for {set step 0} {$step < $last} {incr step} {
            set offset [expr {$step % 2 ? 0.3 : 0.0}]
            set time [expr {($cycle + ($step + $offset) / $steps) * $period}]
            set phase [expr {2 * $pi * ($step + $offset) / $steps}]

            # rfn current leads its voltage by 60 degrees
            set rfp [expr {$rfp_amplitude * sin($phase)}]
            set rfp_current [expr {$sign * $rfp / $input_resistance}]
            set rfn [expr {-$rfn_amplitude * sin($phase)}]
            set rfn_current [expr {-$sign * $rfn_amplitude * sin($phase + $pi / 3) / $input_resistance}]
            set vstore [expr {$vstore_mean + 0.01 * sin($phase)}]
            foreach value [list $time $rfp $rfp_current $rfn $rfn_current $vstore] {
                puts -nonewline $channel [format "% .8e " $value]
            }
            puts $channel ""
        }
    }
    close $channel
}

write_pce [file join $folder pce.dat] 30 20 1
write_pce [file join $folder pce_reversed.dat] 30 20 -1
