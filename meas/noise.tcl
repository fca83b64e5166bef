# Noise split of the floating voltage

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] cli.tcl]

namespace eval noise {
    variable usage {usage: tclsh meas/noise.tcl --raw FILE [--devices N]
  --raw FILE     raw file of ngspice's noise2 plot, written after a .noise with a
                 per-device summary
  --devices N    largest devices to list one by one (default 10)}

    # Device groups, first match wins
    variable groups {
        xdut.xfvs.xmd1*  {tm_fvs MD1}
        xdut.xfvs.xmd2*  {tm_fvs MD2}
        xdut.xfvs.xm1*   {tm_fvs M1}
        xdut.xfvs.xm2*   {tm_fvs M2}
        xdut.xfvs.xm3*   {tm_fvs M3}
        xdut.xfvs.xm4*   {tm_fvs M4}
        xdut.xfvs.xc*    {tm_fvs copies}
        xdut.xfvs.xt*    {tm_fvs tail}
        xdut.xfvs.xd*    {tm_fvs dummies}
        xdut.xfvs.*      {tm_fvs, the rest}
        xdut.xbias.*     {tm_bias}
        xdut.xcurv.*     {tm_curv}
        xdut.xmirror.*   {tm_mirror}
        xpair.*          {load pair}
        xload*           {output loads}
        *                {pins and sources}
    }

    # Largest mismatch allowed between the devices' sum and the total
    variable tolerance 0.05
}

# Strip ngspice's decorations from a device name
proc noise::device_path {name} {
    regsub {^n\.} $name {} name
    regsub {\.nsg13_[a-z]+_[np]mos$} $name {} name
    return $name
}

proc noise::group_of {path} {
    variable groups
    foreach {pattern label} $groups {
        if {[string match -nocase $pattern $path]} {
            return $label
        }
    }
}

# Integrated output noise of every device, in quadrature over its sources,
# from the names and values of a noise2 plot. Returns a dict with total,
# devices (path to rms volts) and flicker (path to the rms of its 1/f sources).
# ngspice 45 fills the total vector of an OSDI device with another device's
# figure, so a device is summed from its sources (the vectors that extend its
# name by _SOURCE), and its own total vector is never read.
proc noise::devices {names values} {
    set totals {}
    set entries {}
    foreach name $names value $values {
        regsub {^v\((.*)\)$} $name {\1} name
        if {[string match onoise_total* $name]} {
            if {![string is double -strict $value] || $value < 0 || $value != $value} {
                error "$name has the noise \"$value\""
            }
            dict set totals $name $value
            lappend entries $name $value
        }
    }
    if {![dict exists $totals onoise_total]} {
        error "the plot has no onoise_total"
    }
    set total [dict get $totals onoise_total]
    dict unset totals onoise_total

    # Find the device of each source by its longest prefix
    set owners {}
    dict for {name value} $totals {
        set start 0
        while {[set at [string first _ $name $start]] > 0} {
            set start [expr {$at + 1}]
            set prefix [string range $name 0 $at-1]
            if {[dict exists $totals $prefix] && [string first . [string range $name $at end]] < 0} {
                dict set owners $name $prefix
            }
        }
    }
    set extended {}
    dict for {name owner} $owners {
        dict set extended $owner 1
    }

    # Add up the power of each device
    set power {}
    set flicker {}
    foreach {name value} $entries {
        if {$name eq "onoise_total" || [dict exists $extended $name]} {
            continue
        }
        set device [expr {[dict exists $owners $name] ? [dict get $owners $name] : $name}]
        set path [device_path [string range $device 13 end]]
        if {![dict exists $power $path]} {
            dict set power $path 0.0
            dict set flicker $path 0.0
        }
        dict set power $path [expr {[dict get $power $path] + $value * $value}]
        set source [string range $name [string length $device] end]
        if {$source in {_flicker _1overf}} {
            dict set flicker $path [expr {[dict get $flicker $path] + $value * $value}]
        }
    }
    if {[dict size $power] == 0} {
        error "the plot has no noise of single devices, so the noise analysis had no summary"
    }
    set devices [dict map {path sum} $power {expr {sqrt($sum)}}]
    set flicker [dict map {path sum} $flicker {expr {sqrt($sum)}}]
    return [dict create total $total devices $devices flicker $flicker]
}

# Sum devices into groups, in quadrature. Returns a list of {label rms
# flicker_rms}, largest first.
proc noise::by_group {devices flicker} {
    set power {}
    dict for {path value} $devices {
        set label [group_of $path]
        if {![dict exists $power $label]} {
            dict set power $label {0.0 0.0}
        }
        lassign [dict get $power $label] sum flicker_sum
        set part [dict get $flicker $path]
        dict set power $label [list [expr {$sum + $value * $value}] [expr {$flicker_sum + $part * $part}]]
    }
    set result {}
    dict for {label sums} $power {
        lassign $sums sum flicker_sum
        lappend result [list $label [expr {sqrt($sum)}] [expr {sqrt($flicker_sum)}]]
    }
    return [lsort -real -decreasing -index 1 $result]
}

proc noise::line {label value flicker sum} {
    set share [expr {100.0 * $value * $value / ($sum * $sum)}]
    set flicker_share [expr {$value > 0 ? 100.0 * $flicker * $flicker / ($value * $value) : 0.0}]
    return [format "noise split: %-18s %7.3f uV, %5.1f%% of the power, %3.0f%% of it flicker" \
        $label [expr {$value * 1e6}] $share $flicker_share]
}

proc noise::report {path count} {
    variable tolerance

    set plot [lindex [rawfile::read $path] end]
    if {[dict get $plot plotname] ne "Integrated Noise"} {
        error "$path: the last plot is \"[dict get $plot plotname]\", not ngspice's integrated noise"
    }
    set values [lmap column [dict get $plot columns] {lindex $column 0}]
    set found [devices [dict get $plot names] $values]
    set total [dict get $found total]
    set devices [dict get $found devices]
    set flicker [dict get $found flicker]

    # Check that the devices account for the total
    set sum 0.0
    dict for {device value} $devices {
        set sum [expr {$sum + $value * $value}]
    }
    set sum [expr {sqrt($sum)}]
    if {!($total > 0) || abs($sum - $total) > $tolerance * $total} {
        error "the [dict size $devices] devices sum to [format %.4g $sum] V against a total of [format %.4g $total] V"
    }
    puts [format "noise split: total %.3f uV, %d devices summing to %.3f uV" [expr {$total * 1e6}] [dict size $devices] [expr {$sum * 1e6}]]

    # Print the groups, then the largest devices
    foreach entry [by_group $devices $flicker] {
        puts [line {*}$entry $sum]
    }
    set largest [lsort -real -decreasing -stride 2 -index 1 $devices]
    foreach {device value} [lrange $largest 0 [expr {2 * $count - 1}]] {
        puts [line $device $value [dict get $flicker $device] $sum]
    }
}

proc noise::main {arguments} {
    variable usage
    set options [cli::parse $arguments {--raw {single} --devices {single 10}}]
    cli::require $options raw
    set count [dict get $options devices]
    if {![string is digit -strict $count] || $count < 1} {
        cli::usage_error "--devices must be a count from 1, not \"$count\""
    }
    report [dict get $options raw] $count
}

# Print a failure as an ngspice error, so that it voids the run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} message options]} {
        puts "Error: noise split: $message"
        if {[dict get $options -errorcode] eq {MEAS USAGE}} {
            puts stderr $noise::usage
        }
        exit 1
    }
    exit 0
}
