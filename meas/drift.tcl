# Drift of a signal over a temperature sweep

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] cli.tcl]

namespace eval drift {
    # Temperatures closer than this are taken as equal, in K
    variable tolerance 1e-6

    variable usage {usage: tclsh meas/drift.tcl --raw FILE --signal VECTOR [options]
  --raw FILE        raw file of a DC temperature sweep (scale temp-sweep)
  --signal VECTOR   vector to judge, e.g. vf or v(xdut.vfp)
  --name NAME       figure name of the worst drift in percent (default drift_pct)
  --ref-temp T      reference temperature in C (default 25, interpolated if not swept)
  --from T          low end of the range in C (default 0)
  --to T            high end of the range in C (default 70)
  --ref-name NAME   also print the value at the reference temperature in mV
  --plot N          plot to read when the file holds several temperature sweeps
  --off-raw FILE    the same die swept with the corrector off; also prints its drift
                    and the excess max(0, on - off) in percentage points
  --off-name NAME   figure name of the drift with the corrector off (default drift_off_pct)
  --excess-name NAME  figure name of the excess (default corrector_excess_pct)
  --jump-pct P      a point further than P percent of the reference value from the
                    line through its neighbours fails the run (default 0.1)
  --log FILE        ngspice log of the run; a transient operating point in it fails,
                    unless it comes before a restart from a rail ramp}

    # Line that ngspice prints when the operating point falls back on a transient
    variable fallback_marker "Transient op started"

    # Line that bench/drift.sp prints before its sweeps once a rail ramp has
    # started a core that its first operating point left stopped
    variable restart_marker "drift: operating points from the guesses of the rail ramp"
}

# Value at temperature t, linear between the two sweep points around it.
# The temperatures must be sorted in increasing order.
proc drift::interpolate {temperatures values t} {
    variable tolerance
    set last [expr {[llength $temperatures] - 1}]
    if {$t < [lindex $temperatures 0] - $tolerance || $t > [lindex $temperatures end] + $tolerance} {
        error "temperature $t C is outside the sweep"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$t <= [lindex $temperatures $i+1] + $tolerance} {
            break
        }
    }
    set t0 [lindex $temperatures $i]
    set t1 [lindex $temperatures $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {abs($t - $t0) <= $tolerance} {
        return $v0
    }
    if {abs($t - $t1) <= $tolerance} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Worst |v(T) - v(Tref)| / |v(Tref)| in percent over the range low to high.
# Returns a dict with drift_pct, worst_temp and reference (the value at Tref).
proc drift::measure {temperatures values {reference 25.0} {low 0.0} {high 70.0}} {
    variable tolerance

    if {[llength $temperatures] != [llength $values]} {
        error "the sweep has [llength $temperatures] temperatures but [llength $values] values"
    }
    if {[llength $temperatures] < 2} {
        error "the sweep has fewer than two points"
    }
    if {!($low < $high)} {
        error "the range $low to $high C is empty"
    }

    # Sort by temperature so the input order cannot matter
    set pairs [lsort -real -index 0 [lmap t $temperatures v $values {list $t $v}]]
    set temperatures [lmap pair $pairs {lindex $pair 0}]
    set values [lmap pair $pairs {lindex $pair 1}]
    for {set i 1} {$i < [llength $temperatures]} {incr i} {
        if {[lindex $temperatures $i] - [lindex $temperatures $i-1] <= $tolerance} {
            error "temperature [lindex $temperatures $i] C appears twice in the sweep"
        }
    }

    # Check that the sweep covers the range and the reference
    set coldest [lindex $temperatures 0]
    set hottest [lindex $temperatures end]
    if {$coldest > $low + $tolerance || $hottest < $high - $tolerance} {
        error "the sweep covers $coldest to $hottest C, not the range $low to $high C"
    }
    if {$reference < $coldest - $tolerance || $reference > $hottest + $tolerance} {
        error "the reference temperature $reference C is outside the sweep ($coldest to $hottest C)"
    }

    set base [interpolate $temperatures $values $reference]
    if {$base == 0.0} {
        error "the value at the reference temperature $reference C is zero"
    }

    # Take the ends of the range and every sweep point inside it
    set candidates [list $low $high]
    foreach t $temperatures {
        if {$t > $low + $tolerance && $t < $high - $tolerance} {
            lappend candidates $t
        }
    }
    set worst -1.0
    set worst_temp ""
    foreach t [lsort -real $candidates] {
        set deviation [expr {abs([interpolate $temperatures $values $t] - $base) / abs($base) * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
            set worst_temp $t
        }
    }
    return [dict create drift_pct $worst worst_temp $worst_temp reference $base]
}

# Points that stand off the line through their neighbours by more than
# limit_pct percent of the reference value. An end point is judged against the
# line through the next two. Returns a list of {temperature offset_pct}.
proc drift::jumps {temperatures values reference limit_pct} {
    if {[llength $temperatures] != [llength $values]} {
        error "the sweep has [llength $temperatures] temperatures but [llength $values] values"
    }
    if {$reference == 0.0} {
        error "the reference value is zero"
    }
    set count [llength $temperatures]
    if {$count < 3} {
        return {}
    }
    set pairs [lsort -real -index 0 [lmap t $temperatures v $values {list $t $v}]]
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i == 0} {
            set neighbours {1 2}
        } elseif {$i == $count - 1} {
            set neighbours [list [expr {$count - 3}] [expr {$count - 2}]]
        } else {
            set neighbours [list [expr {$i - 1}] [expr {$i + 1}]]
        }
        lassign [lindex $pairs $i] t v
        lassign [lindex $pairs [lindex $neighbours 0]] t0 v0
        lassign [lindex $pairs [lindex $neighbours 1]] t1 v1
        set line [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        set offset [expr {($v - $line) / abs($reference) * 100.0}]
        if {abs($offset) > $limit_pct} {
            lappend found [list $t $offset]
        }
    }
    return $found
}

# Fail on a lone jump in a sweep, which an unsettled node leaves behind
proc drift::check_jumps {path signal temperatures values reference limit_pct} {
    set found [jumps $temperatures $values $reference $limit_pct]
    if {[llength $found] > 0} {
        set where [join [lmap jump $found {format "%.4g%% at %g C" [lindex $jump 1] [lindex $jump 0]}] ", "]
        error "$path: $signal: isolated jump beyond $limit_pct% of the 25 C value: $where"
    }
}

# Fail when ngspice fell back on a transient operating point.
# An operating point before a restart from a rail ramp is left out, because
# the sweeps that are judged start from the end of that ramp.
proc drift::check_log {path} {
    variable fallback_marker
    variable restart_marker
    if {![file isfile $path]} {
        error "ngspice log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set restart [string last $restart_marker $text]
    if {$restart >= 0} {
        set text [string range $text $restart end]
    }
    if {[string first $fallback_marker $text] >= 0} {
        error "$path: the operating point converged only through a transient, so the sweep may carry an unsettled node"
    }
}

# Read a signal from the temperature sweep of a raw file and measure it
proc drift::from_file {path signal {reference 25.0} {low 0.0} {high 70.0} {plot_index ""}} {
    set plots [rawfile::read $path]
    if {$plot_index eq ""} {
        set plot [rawfile::select $plots -scale temp-sweep]
    } else {
        set plot [rawfile::select $plots -scale temp-sweep -index $plot_index]
    }
    set temperatures [rawfile::scale $plot]
    set values [rawfile::vector $plot $signal]
    if {[catch {measure $temperatures $values $reference $low $high} message]} {
        error "$path: $signal: $message"
    }
    dict set message temperatures $temperatures
    dict set message values $values
    return $message
}

proc drift::main {arguments} {
    set options [cli::parse $arguments {
        --raw {single} --signal {single} --name {single drift_pct}
        --ref-temp {single 25} --from {single 0} --to {single 70}
        --ref-name {single} --plot {single} --off-raw {single}
        --off-name {single drift_off_pct} --excess-name {single corrector_excess_pct}
        --jump-pct {single 0.1} --log {single}
    }]
    cli::require $options raw signal
    set name [cli::figure_name [dict get $options name] "figure name"]
    set off_name [cli::figure_name [dict get $options off-name] "--off-name"]
    set excess_name [cli::figure_name [dict get $options excess-name] "--excess-name"]
    set reference [cli::number [dict get $options ref-temp] "--ref-temp"]
    set low [cli::number [dict get $options from] "--from"]
    set high [cli::number [dict get $options to] "--to"]
    set jump_limit [cli::number [dict get $options jump-pct] "--jump-pct"]
    if {!($jump_limit > 0)} {
        cli::usage_error "--jump-pct must be above zero, not $jump_limit"
    }
    set plot_index [cli::plot_index $options]
    set reference_name ""
    if {[dict exists $options ref-name]} {
        set reference_name [cli::figure_name [dict get $options ref-name] "--ref-name"]
    }
    set signal [dict get $options signal]

    # Check the run before its curves
    if {[dict exists $options log]} {
        check_log [dict get $options log]
    }

    # Measure each curve and reject lone jumps
    set files [list [dict get $options raw]]
    if {[dict exists $options off-raw]} {
        lappend files [dict get $options off-raw]
    }
    set results {}
    foreach path $files {
        set result [from_file $path $signal $reference $low $high $plot_index]
        check_jumps $path $signal [dict get $result temperatures] [dict get $result values] \
            [dict get $result reference] $jump_limit
        lappend results $result
    }

    # Print the figures
    set on [lindex $results 0]
    puts [cli::figure $name [dict get $on drift_pct]]
    if {$reference_name ne ""} {
        puts [cli::figure $reference_name [expr {[dict get $on reference] * 1000.0}]]
    }
    if {[llength $results] > 1} {
        set off [lindex $results 1]
        puts [cli::figure $off_name [dict get $off drift_pct]]
        puts [cli::figure $excess_name [expr {max(0.0, [dict get $on drift_pct] - [dict get $off drift_pct])}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run drift $drift::usage {drift::main $::argv}
}
