# Settling time after power-down release

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] cli.tcl]

namespace eval settle {
    # Default hold, as a share of the record after the release
    variable hold_share 0.2

    variable usage {usage: tclsh meas/settle.tcl --raw FILE --release T0 --signal SPEC... [options]
  --raw FILE          raw file of the transient (scale time)
  --release T0        time at which pd is released, in s
  --signal SPEC       [LABEL=]VECTOR:PERCENT[:FLOOR], repeatable. The band is
                      PERCENT of the final value, or FLOOR in the vector's own
                      unit if that is wider (for a final value near zero).
                      LABEL defaults to the vector name with each run of
                      characters other than letters and digits replaced by
                      one "_" (v(xdut.vfp) gives v_xdut_vfp).
  --final-raw FILE    raw file of a transient of the started circuit. The final
                      value of each signal is the last point of its vector there.
  --final LABEL=VALUE final value of one signal as a number. It takes the place
                      of --final-raw for that signal. Repeatable.
  --hold SECONDS      time a signal must stay inside its band before the end of
                      the record (default 20% of the record after the release)
  --name NAME         figure name of the worst settling time (default settle_us)
  --plot N            plot to read when a file holds several transients
Prints settle_LABEL_us for each signal and NAME for the worst, in us.}
}

# Time from the release until the signal stays inside final +- band up to the
# end of the record. The crossing of the band edge is interpolated linearly.
# Returns the settling time in s or fails when the signal has not settled.
proc settle::measure {times values final band release hold} {
    if {[llength $times] != [llength $values]} {
        error "the record has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "the record has fewer than two points"
    }
    if {!($band > 0.0)} {
        error "the band is zero (final value $final and no absolute floor)"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$release < $start || $release >= $end} {
        error "the release at [us $release] us is outside the record ([us $start] to [us $end] us)"
    }
    if {!($hold > 0.0) || $hold > $end - $release} {
        error "the hold of [us $hold] us does not fit between the release and the end of the record"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "time runs backwards at point $i"
        }
    }

    set last [expr {[llength $times] - 1}]
    set value [lindex $values $last]
    if {abs($value - $final) > $band} {
        error "not settled, it ends at [format %.6g $value] against a final value of\
            [format %.6g $final], outside the band of +-[format %.3g $band]"
    }

    # Walk back from the end to the last point outside the band
    set i $last
    while {$i > 0 && abs([lindex $values $i-1] - $final) <= $band && [lindex $times $i-1] > $release} {
        incr i -1
    }
    set inside [lindex $times $i]
    if {$i > 0 && abs([lindex $values $i-1] - $final) > $band} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
        if {$t1 > $t0} {
            set inside [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    } else {
        set inside $release
    }
    set inside [expr {max($inside, $release)}]

    if {$end - $inside < $hold} {
        error "not settled, it is inside its band for only [us [expr {$end - $inside}]] us\
            before the end of the record, less than the hold of [us $hold] us"
    }
    return [expr {$inside - $release}]
}

proc settle::us {seconds} {
    return [format %.4g [expr {$seconds * 1e6}]]
}

# Parse [LABEL=]VECTOR:PERCENT[:FLOOR]
proc settle::parse_signal {text} {
    if {![regexp {^(?:([A-Za-z][A-Za-z0-9_]*)=)?([^:=]+):([^:]+)(?::([^:]+))?$} $text -> label vector percent floor]} {
        cli::usage_error "--signal \"$text\" is not \[LABEL=\]VECTOR:PERCENT\[:FLOOR\]"
    }
    if {$label eq ""} {
        set label [string trim [regsub -all {[^A-Za-z0-9]+} $vector _] _]
        if {![regexp {^[A-Za-z]} $label]} {
            cli::usage_error "--signal \"$text\" needs a label (LABEL=VECTOR:PERCENT)"
        }
    }
    set percent [cli::number $percent "the band of $vector"]
    if {!($percent > 0.0)} {
        cli::usage_error "the band of $vector must be above zero percent"
    }
    if {$floor eq ""} {
        set floor 0.0
    } else {
        set floor [cli::number $floor "the absolute floor of $vector"]
        if {$floor < 0.0} {
            cli::usage_error "the absolute floor of $vector must not be negative"
        }
    }
    return [dict create label $label vector $vector percent $percent floor $floor]
}

# Pick the transient of a raw file
proc settle::transient {path plot_index} {
    set plots [rawfile::read $path]
    if {$plot_index eq ""} {
        return [rawfile::select $plots -scale time]
    }
    return [rawfile::select $plots -scale time -index $plot_index]
}

proc settle::main {arguments} {
    variable hold_share

    set options [cli::parse $arguments {
        --raw {single} --release {single} --signal {list} --final-raw {single}
        --final {list} --hold {single} --name {single settle_us} --plot {single}
    }]
    cli::require $options raw release signal
    set name [cli::figure_name [dict get $options name] "figure name"]
    set release [cli::number [dict get $options release] "--release"]
    set plot_index [cli::plot_index $options]

    # Collect the signals
    set signals {}
    set labels {}
    foreach text [dict get $options signal] {
        set signal [parse_signal $text]
        set label [dict get $signal label]
        if {$label in $labels} {
            cli::usage_error "signal label $label is given twice"
        }
        cli::figure_name "settle_${label}_us" "signal label"
        lappend labels $label
        lappend signals $signal
    }

    # Collect the final values given as numbers
    set finals {}
    foreach text [dict get $options final] {
        if {![regexp {^([^=]+)=(.+)$} $text -> label value]} {
            cli::usage_error "--final \"$text\" is not LABEL=VALUE"
        }
        if {$label ni $labels} {
            cli::usage_error "--final names $label, which is not a signal label ([join $labels {, }])"
        }
        if {[dict exists $finals $label]} {
            cli::usage_error "--final gives $label twice"
        }
        dict set finals $label [cli::number $value "the final value of $label"]
    }

    # Take the other final values from the end of the reference transient
    foreach signal $signals {
        set label [dict get $signal label]
        if {![dict exists $finals $label] && ![dict exists $options final-raw]} {
            cli::usage_error "signal $label has no final value (give --final-raw or --final $label=VALUE)"
        }
    }
    if {[dict exists $options final-raw]} {
        set reference [transient [dict get $options final-raw] ""]
        foreach signal $signals {
            set label [dict get $signal label]
            if {![dict exists $finals $label]} {
                dict set finals $label [lindex [rawfile::vector $reference [dict get $signal vector]] end]
            }
        }
    }

    # Measure every signal, then report all that failed
    set path [dict get $options raw]
    set plot [transient $path $plot_index]
    set times [rawfile::scale $plot]
    if {[dict exists $options hold]} {
        set hold [cli::number [dict get $options hold] "--hold"]
    } else {
        set hold [expr {$hold_share * ([lindex $times end] - $release)}]
    }
    set figures {}
    set failures {}
    foreach signal $signals {
        set label [dict get $signal label]
        set final [dict get $finals $label]
        set band [expr {max([dict get $signal percent] / 100.0 * abs($final), [dict get $signal floor])}]
        set values [rawfile::vector $plot [dict get $signal vector]]
        if {[catch {measure $times $values $final $band $release $hold} result]} {
            lappend failures "signal $label ([dict get $signal vector]): $result"
        } else {
            lappend figures "settle_${label}_us" [expr {$result * 1e6}]
        }
    }
    if {[llength $failures] > 0} {
        error "$path: [join $failures "\n$path: "]"
    }

    # Print each signal, then the worst
    set worst ""
    foreach {figure value} $figures {
        puts [cli::figure $figure $value]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    puts [cli::figure $name $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run settle $settle::usage {settle::main $::argv}
}
