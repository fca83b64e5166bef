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
  --plot N          plot to read when the file holds several temperature sweeps}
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
    return $message
}

proc drift::main {arguments} {
    set options [cli::parse $arguments {
        --raw {single} --signal {single} --name {single drift_pct}
        --ref-temp {single 25} --from {single 0} --to {single 70}
        --ref-name {single} --plot {single}
    }]
    cli::require $options raw signal
    set name [cli::figure_name [dict get $options name] "figure name"]
    set reference [cli::number [dict get $options ref-temp] "--ref-temp"]
    set low [cli::number [dict get $options from] "--from"]
    set high [cli::number [dict get $options to] "--to"]
    set plot_index [cli::plot_index $options]
    set reference_name ""
    if {[dict exists $options ref-name]} {
        set reference_name [cli::figure_name [dict get $options ref-name] "--ref-name"]
    }

    set result [from_file [dict get $options raw] [dict get $options signal] \
        $reference $low $high $plot_index]

    puts [cli::figure $name [dict get $result drift_pct]]
    if {$reference_name ne ""} {
        puts [cli::figure $reference_name [expr {[dict get $result reference] * 1000.0}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run drift $drift::usage {drift::main $::argv}
}
