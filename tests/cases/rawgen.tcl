# Synthetic ngspice raw files

namespace eval rawgen {}

# Return the bytes of one plot in ngspice's layout. Options:
#   -format binary|ascii     data section (default binary)
#   -plotname TEXT           default "DC transfer characteristic"
#   -names LIST -types LIST  variables, the scale first
#   -columns LIST            one list of values per variable
#   -points N                No. Points as written (default: the real count),
#                            so a test can declare more points than it writes
proc rawgen::plot {args} {
    set options [dict merge {
        -format binary -plotname "DC transfer characteristic" -title "* synthetic case"
        -names {} -types {} -columns {} -points ""
    } $args]
    dict with options {}

    set count [llength [lindex ${-columns} 0]]
    foreach column ${-columns} {
        if {[llength $column] != $count} {
            error "rawgen::plot: columns of unequal length"
        }
    }
    if {${-types} eq ""} {
        set -types [lmap name ${-names} {string cat notype}]
    }
    set declared [expr {${-points} eq "" ? $count : ${-points}}]

    set header "Title: ${-title}\nDate: Thu Dec 24 00:00:00  2026\nPlotname: ${-plotname}\n"
    append header "Flags: real\nNo. Variables: [llength ${-names}]\nNo. Points: $declared\nVariables:\n"
    set index 0
    foreach name ${-names} type ${-types} {
        append header "\t$index\t$name\t$type\n"
        incr index
    }

    if {${-format} eq "binary"} {
        set flat {}
        for {set point 0} {$point < $count} {incr point} {
            foreach column ${-columns} {
                lappend flat [lindex $column $point]
            }
        }
        return "${header}Binary:\n[binary format q* $flat]"
    }

    set body "Values:\n"
    for {set point 0} {$point < $count} {incr point} {
        set prefix " $point"
        foreach column ${-columns} {
            append body "$prefix\t[format %.15e [lindex $column $point]]\n"
            set prefix ""
        }
        append body "\n"
    }
    return "$header$body"
}

# Write plots (as returned by rawgen::plot) into one file
proc rawgen::save {path args} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    foreach plot $args {
        puts -nonewline $channel $plot
    }
    close $channel
    return $path
}

# Write a DC temperature sweep of one signal named vf
proc rawgen::temperature_sweep {path temperatures values {format binary}} {
    return [save $path [plot -format $format -names {temp-sweep vf} \
        -types {temp-sweep notype} -columns [list $temperatures $values]]]
}

# Write a transient with one column per signal
proc rawgen::transient {path times names columns {format binary}} {
    return [save $path [plot -format $format -plotname "Transient Analysis" \
        -names [list time {*}$names] -types [list time {*}[lmap name $names {string cat voltage}]] \
        -columns [list $times {*}$columns]]]
}

# Keep the first bytes of a file and drop the rest
proc rawgen::cut {path bytes} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 $bytes-1]
    close $channel
    return [string length $data]
}

# Points from first to last in steps of step, by count to avoid drift
proc rawgen::range {first last step} {
    set count [expr {int(round(($last - $first) / $step))}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$first + $i * $step}]
    }
    return $result
}
