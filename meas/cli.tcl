# Command line helpers for measurement scripts

namespace eval cli {}

# Parse --option value pairs. The spec maps each option to "single" or
# "list" and an optional default, e.g. {--raw {single} --signal {list}}.
# An unknown option, a missing value or a repeated single option is a usage
# error. Returns a dict keyed by option name without the dashes.
proc cli::parse {arguments spec} {
    set result {}
    dict for {option kind} $spec {
        if {[lindex $kind 0] eq "list"} {
            dict set result [string range $option 2 end] {}
        } elseif {[llength $kind] > 1} {
            dict set result [string range $option 2 end] [lindex $kind 1]
        }
    }

    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $spec $option]} {
            usage_error "unknown option \"$option\""
        }
        if {[llength $arguments] == 0} {
            usage_error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        set key [string range $option 2 end]
        if {[lindex [dict get $spec $option] 0] eq "list"} {
            dict lappend result $key $value
        } else {
            if {$option in $given} {
                usage_error "option $option is given twice"
            }
            lappend given $option
            dict set result $key $value
        }
    }
    return $result
}

proc cli::usage_error {message} {
    return -code error -errorcode {MEAS USAGE} $message
}

# Check that an option was given
proc cli::require {options args} {
    foreach key $args {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            usage_error "option --$key is required"
        }
    }
}

# Convert an option value to a finite double
proc cli::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        usage_error "$what must be a number, not \"$value\""
    }
    set value [expr {double($value)}]
    if {!(abs($value) <= 1.7976931348623157e308)} {
        usage_error "$what must be finite, not \"$value\""
    }
    return $value
}

# Read the optional --plot as a plot number from 1, or "" when it is absent
proc cli::plot_index {options} {
    if {![dict exists $options plot]} {
        return ""
    }
    set index [dict get $options plot]
    if {![string is digit -strict $index] || $index < 1} {
        usage_error "--plot must be a plot number from 1, not \"$index\""
    }
    return $index
}

# Check a figure name as the sign-off tool reads it
proc cli::figure_name {name what} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        usage_error "$what \"$name\" must be a word of letters, digits and underscores"
    }
    return $name
}

# Format a figure as "name = number" in plain decimal notation
proc cli::figure {name value} {
    set text [format %.6g $value]
    if {[string match -nocase *e* $text]} {
        set magnitude [expr {$value == 0 ? 0 : int(floor(log10(abs($value))))}]
        set digits [expr {max(0, 5 - $magnitude)}]
        set text [format %.${digits}f $value]
    }
    return "$name = $text"
}

# Run a script's main procedure, report a failure on stderr and exit 1
proc cli::run {program usage body} {
    if {[catch {uplevel 1 $body} message options]} {
        puts stderr "$program: $message"
        if {[dict get $options -errorcode] eq {MEAS USAGE}} {
            puts stderr $usage
        }
        exit 1
    }
    exit 0
}
