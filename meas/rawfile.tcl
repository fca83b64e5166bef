# ngspice raw file reader

namespace eval rawfile {
    variable required {title date plotname flags variables points names}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eEdD][-+]?[0-9]+)?$}
}

# Read every plot of a raw file, binary or ASCII. Each plot is returned as a
# dict with the keys file, index, title, date, plotname, flags, complex,
# points, names, types and columns (one list of values per variable, in the
# order of names). Complex plots are read for their size only and carry no
# columns, so rawfile::vector refuses them.
proc rawfile::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "raw file $path is not a readable file"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [::read $channel]
    close $channel

    set plots {}
    set position 0
    set line_number 1
    set length [string length $data]
    while {1} {
        # Skip blank lines between plots
        while {$position < $length} {
            set end [string first \n $data $position]
            if {$end < 0} {
                set end $length
            }
            if {[string trim [string range $data $position $end-1]] ne ""} {
                break
            }
            set position [expr {$end + 1}]
            incr line_number
        }
        if {$position >= $length} {
            break
        }
        if {[llength $plots] > 0 && ![regexp {^[A-Za-z][A-Za-z. ]*:} [string range $data $position $position+40]]} {
            error "$path: the [expr {$length - $position}] bytes after plot [llength $plots] are no plot header,\
                so plot [llength $plots] holds more data than declared or the file is garbled"
        }

        set plot [read_header $path $data position line_number [expr {[llength $plots] + 1}]]
        if {[dict get $plot format] eq "binary"} {
            read_binary $path $data position plot
        } else {
            read_ascii $path $data position line_number plot
        }
        dict unset plot format
        lappend plots $plot
    }

    if {[llength $plots] == 0} {
        error "raw file $path holds no plot (empty file)"
    }
    return $plots
}

# Parse one header up to its Binary: or Values: line
proc rawfile::read_header {path data position_name line_name index} {
    variable required
    upvar 1 $position_name position $line_name line_number

    set plot [dict create file $path index $index]
    set seen {}
    set length [string length $data]
    while {1} {
        if {$position >= $length} {
            error "$path: plot $index ends inside its header (line $line_number), the file is truncated"
        }
        set end [string first \n $data $position]
        if {$end < 0} {
            error "$path: plot $index ends inside its header (line $line_number), the file is truncated"
        }
        set text [string trimright [string range $data $position $end-1] \r]
        set position [expr {$end + 1}]
        set here $line_number
        incr line_number

        if {![regexp {^([A-Za-z][A-Za-z. ]*):[ \t]*(.*)$} $text -> key value]} {
            error "$path: line $here is not a header line of plot $index: \"[shorten $text]\""
        }
        set key [string tolower $key]
        set value [string trim $value]
        switch -- $key {
            title - date - plotname {
                set field $key
                dict set plot $field [encoding convertfrom utf-8 $value]
            }
            flags {
                set field flags
                set complex -1
                foreach flag $value {
                    switch -- [string tolower $flag] {
                        real {set complex 0}
                        complex {set complex 1}
                        padded {}
                        default {
                            error "$path: plot $index has flag \"$flag\" (line $here), only real, complex and padded are read"
                        }
                    }
                }
                if {$complex < 0} {
                    error "$path: plot $index has no real or complex flag (line $here)"
                }
                dict set plot flags $value
                dict set plot complex $complex
            }
            "no. variables" {
                set field variables
                if {![string is digit -strict $value] || $value < 1} {
                    error "$path: plot $index has a bad variable count \"$value\" (line $here)"
                }
                dict set plot variable_count [scan $value %d]
            }
            "no. points" {
                set field points
                if {![string is digit -strict $value]} {
                    error "$path: plot $index has a bad point count \"$value\" (line $here)"
                }
                dict set plot points [scan $value %d]
            }
            "dimensions" - "command" - "option" {
                continue
            }
            variables {
                set field names
                if {![dict exists $plot variable_count]} {
                    error "$path: plot $index lists its variables before No. Variables (line $here)"
                }
                if {$value ne ""} {
                    error "$path: plot $index has text after Variables: (line $here)"
                }
                set names {}
                set types {}
                for {set i 0} {$i < [dict get $plot variable_count]} {incr i} {
                    set end [string first \n $data $position]
                    if {$end < 0} {
                        error "$path: plot $index ends inside its variable list (line $line_number), the file is truncated"
                    }
                    set text [string trim [string range $data $position $end-1]]
                    set position [expr {$end + 1}]
                    if {![regexp {^([0-9]+)[ \t]+(\S+)[ \t]+(\S+)} $text -> number name type] || $number != $i} {
                        error "$path: plot $index has a bad line for variable $i (line $line_number): \"[shorten $text]\""
                    }
                    lappend names $name
                    lappend types $type
                    incr line_number
                }
                dict set plot names $names
                dict set plot types $types
            }
            binary - values {
                if {$value ne ""} {
                    error "$path: plot $index has text after [string totitle $key]: (line $here)"
                }
                foreach field $required {
                    if {$field ni $seen} {
                        error "$path: plot $index has no [field_label $field] line in its header"
                    }
                }
                if {[dict get $plot points] == 0} {
                    error "$path: plot $index ([dict get $plot plotname]) holds no points"
                }
                dict set plot format [expr {$key eq "binary" ? "binary" : "ascii"}]
                dict unset plot variable_count
                return $plot
            }
            default {
                error "$path: plot $index has an unknown header line (line $here): \"[shorten $text]\""
            }
        }
        if {$field in $seen} {
            error "$path: plot $index repeats its [field_label $field] line (line $here)"
        }
        lappend seen $field
    }
}

# Read the doubles of one binary plot
proc rawfile::read_binary {path data position_name plot_name} {
    upvar 1 $position_name position $plot_name plot

    set columns [llength [dict get $plot names]]
    set points [dict get $plot points]
    set width [expr {[dict get $plot complex] ? 2 : 1}]
    set count [expr {$columns * $points * $width}]
    set available [expr {[string length $data] - $position}]
    if {$available < 8 * $count} {
        error "$path: plot [dict get $plot index] ([dict get $plot plotname]) is truncated:\
            No. Points declares $points points ([expr {8 * $count}] bytes of data), only $available bytes are present"
    }
    binary scan $data @${position}q$count flat
    set position [expr {$position + 8 * $count}]

    if {[dict get $plot complex]} {
        dict set plot columns {}
        return
    }

    # Scan for Inf and NaN in one pass
    set bad [lsearch -nocase -glob $flat *n*]
    if {$bad >= 0} {
        error "$path: plot [dict get $plot index] holds a non-finite value ([lindex $flat $bad]) at point\
            [expr {$bad / $columns}] of [lindex [dict get $plot names] [expr {$bad % $columns}]]"
    }
    dict set plot columns [split_columns $flat $columns]
}

# Read the values of one ASCII plot
proc rawfile::read_ascii {path data position_name line_name plot_name} {
    variable number_pattern
    upvar 1 $position_name position $line_name line_number $plot_name plot

    set index [dict get $plot index]
    set names [dict get $plot names]
    set columns [llength $names]
    set points [dict get $plot points]
    set complex [dict get $plot complex]
    set length [string length $data]
    set flat {}
    set point 0
    set column -1

    while {$point < $points} {
        if {$position >= $length} {
            break
        }
        set end [string first \n $data $position]
        if {$end < 0} {
            set end $length
        }
        set text [string trim [string range $data $position $end-1]]
        if {[regexp {^[A-Za-z][A-Za-z. ]*:} $text]} {
            # Leave the next plot's header to the caller
            break
        }
        set position [expr {$end + 1}]
        set here $line_number
        incr line_number

        set tokens [regexp -all -inline {\S+} $text]
        foreach token $tokens {
            if {$point == $points} {
                error "$path: plot $index holds more data than its $points declared points (line $here)"
            }
            if {$column < 0} {
                if {![string is digit -strict $token] || [scan $token %d] != $point} {
                    error "$path: plot $index expects point index $point at line $here, found \"[shorten $token]\""
                }
                set column 0
                continue
            }
            set value $token
            if {$complex} {
                if {![regexp {^([^,]+),([^,]+)$} $token -> value imaginary]
                        || ![regexp $number_pattern $imaginary]} {
                    error "$path: plot $index has a garbled complex value \"[shorten $token]\" at line $here"
                }
            }
            if {![regexp $number_pattern $value]} {
                error "$path: plot $index has a garbled value \"[shorten $token]\" for\
                    [lindex $names $column] at line $here (point $point)"
            }
            set value [expr {double([string map {d e D e} $value])}]
            if {abs($value) > 1.7976931348623157e308} {
                error "$path: plot $index has an out-of-range value \"[shorten $token]\" at line $here"
            }
            lappend flat $value
            incr column
            if {$column == $columns} {
                set column -1
                incr point
            }
        }
    }

    if {$point < $points} {
        set partial [expr {$column > 0 ? ", point $point has only $column of $columns values" : ""}]
        error "$path: plot $index ([dict get $plot plotname]) is truncated:\
            No. Points declares $points points, only $point are present$partial"
    }

    # Reject stray values after the last declared point
    while {$position < $length} {
        set end [string first \n $data $position]
        if {$end < 0} {
            set end $length
        }
        set text [string trim [string range $data $position $end-1]]
        if {$text eq ""} {
            set position [expr {$end + 1}]
            incr line_number
            continue
        }
        if {![regexp {^[A-Za-z][A-Za-z. ]*:} $text]} {
            error "$path: plot $index holds more data than its $points declared points (line $line_number)"
        }
        break
    }

    if {$complex} {
        dict set plot columns {}
    } else {
        dict set plot columns [split_columns $flat $columns]
    }
}

# Split point-major values into one list per variable
proc rawfile::split_columns {flat columns} {
    set result {}
    set count [llength $flat]
    for {set column 0} {$column < $columns} {incr column} {
        set values {}
        for {set i $column} {$i < $count} {incr i $columns} {
            lappend values [lindex $flat $i]
        }
        lappend result $values
    }
    return $result
}

# Pick one plot by its scale name or by its index (1 for the first)
proc rawfile::select {plots args} {
    set scale ""
    set index ""
    foreach {option value} $args {
        switch -- $option {
            -scale {set scale $value}
            -index {set index $value}
            default {error "rawfile::select: unknown option $option"}
        }
    }
    set path [dict get [lindex $plots 0] file]

    if {$index ne ""} {
        if {![string is digit -strict $index] || $index < 1 || $index > [llength $plots]} {
            error "$path: has no plot $index (it holds [llength $plots])"
        }
        set plot [lindex $plots $index-1]
        if {$scale ne "" && [lindex [dict get $plot names] 0] ne $scale} {
            error "$path: plot $index ([dict get $plot plotname]) has the scale\
                [lindex [dict get $plot names] 0], not $scale"
        }
        return $plot
    }

    set found {}
    foreach plot $plots {
        if {$scale eq "" || [lindex [dict get $plot names] 0] eq $scale} {
            lappend found $plot
        }
    }
    if {[llength $found] == 0} {
        set scales [lmap plot $plots {lindex [dict get $plot names] 0}]
        error "$path: no plot has the scale $scale (scales found: [join $scales {, }])"
    }
    if {[llength $found] > 1} {
        set indices [lmap plot $found {dict get $plot index}]
        error "$path: plots [join $indices {, }] all match, so the plot must be chosen by its index"
    }
    return [lindex $found 0]
}

# Return the values of one vector of a real plot
proc rawfile::vector {plot name} {
    set path [dict get $plot file]
    set label "plot [dict get $plot index] ([dict get $plot plotname])"
    if {[dict get $plot complex]} {
        error "$path: $label is complex, only real data is supported"
    }
    set names [dict get $plot names]

    # Match exactly, then ignoring case, then as a node voltage
    set matches [lsearch -all -exact $names $name]
    if {[llength $matches] == 0} {
        set matches [lsearch -all -exact -nocase $names $name]
    }
    if {[llength $matches] == 0} {
        set matches [lsearch -all -exact -nocase $names "v($name)"]
    }

    if {[llength $matches] == 0} {
        error "$path: $label has no vector $name (vectors: [join $names {, }])"
    }
    if {[llength $matches] > 1} {
        error "$path: $label has [llength $matches] vectors named $name"
    }
    return [lindex [dict get $plot columns] [lindex $matches 0]]
}

# Return the scale of a plot
proc rawfile::scale {plot} {
    return [rawfile::vector $plot [lindex [dict get $plot names] 0]]
}

proc rawfile::field_label {field} {
    return [dict get {
        title Title date Date plotname Plotname flags Flags
        variables "No. Variables" points "No. Points" names Variables
    } $field]
}

proc rawfile::shorten {text} {
    set text [string map {\n " " \r " " \t " "} $text]
    if {[string length $text] > 60} {
        set text "[string range $text 0 56]..."
    }
    return $text
}
