# Device sizes of the block netlists against the model's range

source [file join [file dirname [info script]] support.tcl]

# Model range of sg13_lv MOS, in um
set range_length {0.13 10.0}
set range_finger {0.15 10.0}

# Convert a SPICE number with its scale suffix to um
proc to_um {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpfk])?$} $text -> value suffix]} {
        error "unreadable size \"$text\""
    }
    set scale [dict get {"" 1e6 meg 1e12 k 1e9 m 1e3 u 1.0 n 1e-3 p 1e-6 f 1e-9} [string tolower $suffix]]
    return [expr {$value * $scale}]
}

# Join continuation lines and drop comments
proc netlist_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        regsub {\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Devices of a netlist outside the range, as {name what value}
proc out_of_range {path} {
    global range_length range_finger
    set found {}
    set count 0
    foreach line [netlist_lines $path] {
        if {![regexp -nocase {^x\S*\s.*\m(sg13_lv_[np]mos)\M(.*)$} $line -> model parameters]} {
            continue
        }
        incr count
        set name [lindex $line 0]
        set values [dict create ng 1]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $parameters] {
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                lappend found [list $name "no $key" ""]
            }
        }
        if {![dict exists $values w] || ![dict exists $values l]} {
            continue
        }
        set length [to_um [dict get $values l]]
        set finger [expr {[to_um [dict get $values w]] / [dict get $values ng]}]
        if {$length < [lindex $range_length 0] - 1e-9 || $length > [lindex $range_length 1] + 1e-9} {
            lappend found [list $name length [format %g $length]]
        }
        if {$finger < [lindex $range_finger 0] - 1e-9 || $finger > [lindex $range_finger 1] + 1e-9} {
            lappend found [list $name finger [format %g $finger]]
        }
    }
    if {$count == 0} {
        error "$path holds no sg13_lv device"
    }
    return $found
}

# Checker on a case with known faults

test netlists-1.1 {case with a long device and a wide finger is caught} -body {
    out_of_range [file join $::cases range_faults.sp]
} -result {{xlong length 13.1} {xwide finger 12} {xshort length 0.1} {xnarrow finger 0.1}}

test netlists-1.2 {netlist without devices fails} -body {
    out_of_range [file join $::cases rc.sp]
} -returnCodes error -match glob -result {*rc.sp holds no sg13_lv device}

# Every block netlist

set blocks [lsort [glob -directory [file join $::root cir] *.sp]]
foreach path $blocks {
    set block [file rootname [file tail $path]]
    if {$block eq "tm_core"} {
        continue
    }
    puts "netlists: checking $block"
    test netlists-2.$block "devices of $block lie inside the model's range" -body {
        out_of_range $path
    } -result {}
}

finish
