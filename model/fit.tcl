# Parameters of the tm_core model from block runs

source [file join [file dirname [file normalize [info script]]] .. meas rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas cli.tcl]

namespace eval fit {
    variable thermal_voltage_per_k 8.617333262e-5
    variable kelvin 273.15

    # The wake law is fitted where the error lies between these multiples of
    # the settling band. The span ends just inside the band, because the slow
    # tail of the corrector's comparators below it (ff_hot at 0 C) would
    # otherwise set the time constant, and the model would settle far later
    # than the transistors.
    variable span_high 10.0
    variable span_low 0.7

    # Bands of the wake row, in percent of the final value
    variable bands {vf 1 vfn 1 iout0 2 iout1 2 iout2 2 iout3 2}

    variable usage {usage: tclsh model/fit.tcl --fvs-raw FILE --feed-raw FILE... --inject-raw FILE --inject-raw FILE
       --corrector-raw FILE --mirror-raw FILE --bias-supply-raw FILE --fvs-supply-raw FILE
       --wake TEMP:WAKE_RAW:FINAL_RAW... --release T0 --vdd VOLTS --run TEXT --out FILE
Every temperature sweep must have the same points.
  --fvs-raw FILE          tm_fvs alone at the bias current: feed, vf, vfn
  --feed-raw FILE         tm_fvs alone at another feed: feed, vf (one or more)
  --inject-raw FILE       tm_fvs alone with a current into MD2: inject, vf (exactly two)
  --corrector-raw FILE    tm_curv alone: icorr
  --mirror-raw FILE       tm_mirror alone: iout0 to iout3
  --bias-supply-raw FILE  supply sweep of tm_bias alone: feed
  --fvs-supply-raw FILE   supply sweep of tm_fvs alone at a fixed feed: vf
  --wake T:WAKE:FINAL     transient of the whole core after a pd release at T C, and
                          its operating point with pd released (vf, vfn, iout0 to iout3)
  --release T0            time of the pd release in the transients, in s
  --vdd VOLTS             supply of the block runs, the model's vdd_ref
  --run TEXT              what was run, for the header
  --out FILE              parameter file to write}
}

# Read a named plot's vectors, checking that every one is there
proc fit::vectors {path scale names} {
    set plot [rawfile::select [rawfile::read $path] -scale $scale]
    set result [dict create scale [rawfile::scale $plot]]
    foreach name $names {
        dict set result $name [vector $plot $name]
    }
    return $result
}

# One vector by its name, which ngspice writes as i(NAME) when it holds a current
proc fit::vector {plot name} {
    if {"i($name)" in [dict get $plot names]} {
        return [rawfile::vector $plot "i($name)"]
    }
    return [rawfile::vector $plot $name]
}

proc fit::thermal_voltage {celsius} {
    variable thermal_voltage_per_k
    variable kelvin
    return [expr {$thermal_voltage_per_k * ($celsius + $kelvin)}]
}

proc fit::check_rising {path values} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {!([lindex $values $i] > [lindex $values $i-1])} {
            error "$path: the sweep does not rise at point $i ([lindex $values $i-1] then [lindex $values $i])"
        }
    }
}

# Temperature sweep of one block run, on the temperatures of the first one read
proc fit::sweep {path names {temperatures ""}} {
    set data [vectors $path temp-sweep $names]
    set scale [dict get $data scale]
    if {[llength $scale] < 2} {
        error "$path: the temperature sweep has fewer than two points"
    }
    check_rising $path $scale
    if {$temperatures ne ""} {
        if {[llength $scale] != [llength $temperatures]} {
            error "$path: the sweep has [llength $scale] temperatures, the other runs [llength $temperatures]"
        }
        foreach t $scale other $temperatures {
            if {abs($t - $other) > 1e-6} {
                error "$path: the sweep runs at $t C where the other runs are at $other C"
            }
        }
    }
    return $data
}

# Diode law of MD2: two injections d1 < d2 lower vf by drop = eta VT ln(1 + d/I).
# The ratio of the drops fixes I, then either drop fixes eta. Returns {eta I}.
proc fit::diode_law {drop1 drop2 inject1 inject2 vt} {
    if {!($inject1 > 0.0 && $inject2 > $inject1)} {
        error "the injections must be positive and rising, not $inject1 and $inject2 A"
    }
    if {!($drop1 > 0.0 && $drop2 > $drop1)} {
        error "the injections lower vf by $drop1 and $drop2 V, which is not the falling law of a diode"
    }
    set ratio [expr {$drop2 / $drop1}]

    # The ratio of the drops rises with I towards inject2/inject1, so bisect in log I
    set low [expr {log($inject1 * 1e-3)}]
    set high [expr {log($inject2 * 1e4)}]
    set at_low [drop_ratio $inject1 $inject2 [expr {exp($low)}]]
    set at_high [drop_ratio $inject1 $inject2 [expr {exp($high)}]]
    if {$ratio < $at_low || $ratio > $at_high} {
        error "the drops of vf (ratio [format %.5g $ratio]) fit no diode current between\
            [format %.3g [expr {exp($low)}]] and [format %.3g [expr {exp($high)}]] A"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[drop_ratio $inject1 $inject2 [expr {exp($middle)}]] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set current [expr {exp(0.5 * ($low + $high))}]
    set eta [expr {$drop1 / ($vt * log(1.0 + $inject1 / $current))}]
    return [list $eta $current]
}

proc fit::drop_ratio {inject1 inject2 current} {
    return [expr {log(1.0 + $inject2 / $current) / log(1.0 + $inject1 / $current)}]
}

# Law rows {T ibias vf0 vfn slope eta imd2 icorr iout0 iout1 iout2 iout3} of
# the blocks alone. The slope is that of vf against the log of the feed, from
# every run of tm_fvs at the same temperature.
proc fit::law_rows {fvs_path feed_paths inject_paths corrector_path mirror_path} {
    if {[llength $inject_paths] != 2} {
        error "the diode law of MD2 needs exactly two runs with injections, not [llength $inject_paths]"
    }
    if {[llength $feed_paths] < 1} {
        error "the feed sensitivity needs at least one run of tm_fvs at another feed"
    }
    set fvs [sweep $fvs_path {feed vf vfn}]
    set temperatures [dict get $fvs scale]
    set feeds [lmap path $feed_paths {sweep $path {feed vf} $temperatures}]
    set injections [lmap path $inject_paths {sweep $path {inject vf} $temperatures}]
    set corrector [sweep $corrector_path {icorr} $temperatures]
    set mirror [sweep $mirror_path {iout0 iout1 iout2 iout3} $temperatures]

    set rows {}
    for {set i 0} {$i < [llength $temperatures]} {incr i} {
        set t [lindex $temperatures $i]
        set ibias [lindex [dict get $fvs feed] $i]
        set vf [lindex [dict get $fvs vf] $i]
        if {!($ibias > 0.0)} {
            error "$fvs_path: the bias current into tm_fvs is $ibias A at $t C"
        }

        # Fit the sensitivity to the feed
        set logs [list [expr {log($ibias)}]]
        set values [list $vf]
        foreach run $feeds path $feed_paths {
            set feed [lindex [dict get $run feed] $i]
            if {!($feed > 0.0) || abs($feed / $ibias - 1.0) < 1e-3} {
                error "$path: its feed of $feed A at $t C is no other feed than the bias current of $ibias A"
            }
            lappend logs [expr {log($feed)}]
            lappend values [lindex [dict get $run vf] $i]
        }
        set slope [lindex [line $logs $values] 1]

        # Fit the diode law of MD2
        lassign $injections first second
        set inject1 [lindex [dict get $first inject] $i]
        set inject2 [lindex [dict get $second inject] $i]
        set drop1 [expr {$vf - [lindex [dict get $first vf] $i]}]
        set drop2 [expr {$vf - [lindex [dict get $second vf] $i]}]
        if {$inject1 > $inject2} {
            lassign [list $inject2 $inject1 $drop2 $drop1] inject1 inject2 drop1 drop2
        }
        if {[catch {diode_law $drop1 $drop2 $inject1 $inject2 [thermal_voltage $t]} law]} {
            error "[join $inject_paths { and }]: at $t C $law"
        }

        set row [list $t $ibias $vf [lindex [dict get $fvs vfn] $i] $slope {*}$law [lindex [dict get $corrector icorr] $i]]
        foreach name {iout0 iout1 iout2 iout3} {
            lappend row [lindex [dict get $mirror $name] $i]
        }
        lappend rows $row
    }
    return $rows
}

# Least-squares line through points, each weighted. Returns {intercept slope}.
proc fit::line {xs ys {weights ""}} {
    if {$weights eq ""} {
        set weights [lmap x $xs {string cat 1.0}]
    }
    set total 0.0
    set x_sum 0.0
    set y_sum 0.0
    foreach x $xs y $ys w $weights {
        set total [expr {$total + $w}]
        set x_sum [expr {$x_sum + $w * $x}]
        set y_sum [expr {$y_sum + $w * $y}]
    }
    set x_mean [expr {$x_sum / $total}]
    set y_mean [expr {$y_sum / $total}]
    set variance 0.0
    set covariance 0.0
    foreach x $xs y $ys w $weights {
        set variance [expr {$variance + $w * ($x - $x_mean) ** 2}]
        set covariance [expr {$covariance + $w * ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {!($variance > 0.0)} {
        error "the points of the fit share one abscissa"
    }
    set slope [expr {$covariance / $variance}]
    return [list [expr {$y_mean - $slope * $x_mean}] $slope]
}

# Slope of a vector over a supply sweep, and its value at the supply vdd
proc fit::supply_law {path name vdd} {
    set plot [rawfile::select [rawfile::read $path] -index 1]
    set data [dict create scale [rawfile::scale $plot] $name [vector $plot $name]]
    set supplies [dict get $data scale]
    set values [dict get $data $name]
    if {[llength $supplies] < 2} {
        error "$path: the supply sweep has fewer than two points"
    }
    check_rising $path $supplies
    if {$vdd < [lindex $supplies 0] - 1e-9 || $vdd > [lindex $supplies end] + 1e-9} {
        error "$path: the supply sweep from [lindex $supplies 0] to [lindex $supplies end] V misses $vdd V"
    }
    lassign [line $supplies $values] intercept slope
    return [list $slope [expr {$intercept + $slope * $vdd}]]
}

# Value of a record at time t, linear between its points
proc fit::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $times $i] >= $t} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        }
    }
    return [lindex $values end]
}

# Wake law of one output: it holds its power-down value for a dead time, then
# approaches its final value with one time constant. The line is fitted to
# ln|v - final| over the span where the error lies between span_low and
# span_high times the band, weighted by the time each point stands for.
# Returns {dead tau start} in s and in the unit of the values.
# A record that starts within span_high bands of its final value, or whose
# fitted line stands nearer to the final value at the release than its start
# (a fast first rise, an overshoot), settles as its line does, not as its
# start does. Its start is then moved onto the line at span_high bands, on the
# side of the fitted span, so that the law leaves and re-enters the band as the
# record does.
proc fit::wake_law {times values final release percent} {
    variable span_high
    variable span_low
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "the record has [llength $times] times and [llength $values] values"
    }
    set band [expr {$percent / 100.0 * abs($final)}]
    if {!($band > 0.0)} {
        error "the band is zero (final value $final)"
    }
    if {$release < [lindex $times 0] || $release >= [lindex $times end]} {
        error "the release at $release s is outside the record"
    }
    set start [value_at $times $values $release]
    set step [expr {abs($start - $final)}]

    # Find the span after the last excursion beyond span_high bands
    set last [expr {[llength $times] - 1}]
    set first_after [lsearch -bisect -real $times $release]
    incr first_after
    set high_index ""
    set low_index ""
    for {set i $first_after} {$i <= $last} {incr i} {
        set distance [expr {abs([lindex $values $i] - $final)}]
        if {$distance > $span_high * $band} {
            set high_index $i
        }
        if {$distance > $span_low * $band} {
            set low_index $i
        }
    }
    if {$high_index eq ""} {
        set high_index [expr {$first_after - 1}]
    }

    # Give a record that stays within span_low bands the law of a settled output
    if {$low_index eq ""} {
        set tau [expr {[lindex $times $first_after] - $release}]
        return [list 0.0 $tau $start]
    }
    if {$low_index == $last} {
        error "it is still [format %.3g [expr {abs([lindex $values end] - $final) / $band}]] bands\
            from its final value at the end of the record"
    }

    # Collect the points of the span with the time each stands for
    set xs {}
    set ys {}
    set weights {}
    for {set i [expr {$high_index + 1}]} {$i <= $low_index} {incr i} {
        set distance [expr {abs([lindex $values $i] - $final)}]
        if {$distance < $span_low * $band || $distance > $span_high * $band} {
            continue
        }
        if {[llength $xs] == 0} {
            set first_value [lindex $values $i]
        }
        set before [lindex $times [expr {max($i - 1, 0)}]]
        set after [lindex $times [expr {min($i + 1, $last)}]]
        lappend xs [expr {[lindex $times $i] - $release}]
        lappend ys [expr {log($distance)}]
        lappend weights [expr {0.5 * ($after - $before)}]
    }
    if {[llength $xs] < 3} {
        error "only [llength $xs] points lie between $span_low and $span_high bands of the final value"
    }
    lassign [line $xs $ys $weights] intercept slope
    if {!($slope < 0.0)} {
        error "its error does not decay over the fitted span"
    }
    set tau [expr {-1.0 / $slope}]

    # Hold the start until the fitted line reaches it
    if {$step > $span_high * $band} {
        set dead [expr {$tau * ($intercept - log($step))}]
        if {$dead >= 0.0} {
            return [list $dead $tau $start]
        }
    }

    # Start on the fitted line where it crosses span_high bands, or where it
    # stands at the release
    set amplitude [expr {$span_high * $band}]
    set dead [expr {$tau * ($intercept - log($amplitude))}]
    if {$dead < 0.0} {
        set dead 0.0
        set amplitude [expr {exp($intercept)}]
    }
    set side [expr {$first_value >= $final ? 1.0 : -1.0}]
    return [list $dead $tau [expr {$final + $side * $amplitude}]]
}

# Wake rows {name T dead tau start} of one transient and its operating point
proc fit::wake_rows {temperature wake_path final_path release} {
    variable bands
    set names [dict keys $bands]
    set wake [vectors $wake_path time $names]
    set finals [lindex [rawfile::read $final_path] 0]
    set rows {}
    foreach name $names {
        set final [lindex [vector $finals $name] 0]
        if {[catch {wake_law [dict get $wake scale] [dict get $wake $name] $final $release [dict get $bands $name]} law]} {
            error "$wake_path: $name at $temperature C: $law"
        }
        lappend rows [list $name $temperature {*}$law]
    }
    return $rows
}

proc fit::number {value} {
    return [format %.10g $value]
}

# Write the parameter file
proc fit::write_parameters {path run vdd s_vdd bias_supply law wake} {
    variable bands
    set lines [list "# tm_core model parameters" "# generator: tclsh model/fit.tcl" "# run: $run"]
    lappend lines "" "# supply of the block runs (V), vf against supply at a fixed feed (V/V),"
    lappend lines "# relative change of the bias current with supply (1/V)"
    lappend lines "vdd_ref [number $vdd]" "s_vdd [number $s_vdd]" "bias_supply [number $bias_supply]"
    lappend lines "" "# law: temp_c ibias_a vf0_v vfn_v slope_v eta imd2_a icorr_a iout0_a iout1_a iout2_a iout3_a"
    foreach row $law {
        lappend lines "law [join [lmap value $row {number $value}] { }]"
    }
    lappend lines "" "# wake: output temp_c dead_s tau_s start"
    foreach name [dict keys $bands] {
        foreach row [lsort -real -index 1 [lsearch -all -inline -exact -index 0 $wake $name]] {
            lappend lines "wake $name [join [lmap value [lrange $row 1 end] {number $value}] { }]"
        }
    }
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return $path
}

# Read every run and write the parameter file
proc fit::parameters {options} {
    set vdd [cli::number [dict get $options vdd] "--vdd"]
    set release [cli::number [dict get $options release] "--release"]
    set law [law_rows [dict get $options fvs-raw] [dict get $options feed-raw] [dict get $options inject-raw] \
        [dict get $options corrector-raw] [dict get $options mirror-raw]]
    lassign [supply_law [dict get $options bias-supply-raw] feed $vdd] bias_slope bias_nominal
    if {!($bias_nominal > 0.0)} {
        error "[dict get $options bias-supply-raw]: the bias current is $bias_nominal A at $vdd V"
    }
    set bias_supply [expr {$bias_slope / $bias_nominal}]
    set s_vdd [lindex [supply_law [dict get $options fvs-supply-raw] vf $vdd] 0]

    set wake {}
    set temperatures {}
    foreach text [dict get $options wake] {
        if {![regexp {^([^:]+):([^:]+):([^:]+)$} $text -> temperature wake_path final_path]} {
            cli::usage_error "--wake \"$text\" is not TEMP:WAKE_RAW:FINAL_RAW"
        }
        set temperature [cli::number $temperature "the temperature of --wake"]
        if {$temperature in $temperatures} {
            cli::usage_error "--wake gives $temperature C twice"
        }
        lappend temperatures $temperature
        lappend wake {*}[wake_rows $temperature $wake_path $final_path $release]
    }
    return [write_parameters [dict get $options out] [dict get $options run] $vdd $s_vdd $bias_supply $law $wake]
}

proc fit::main {arguments} {
    set options [cli::parse $arguments {
        --fvs-raw {single} --feed-raw {list} --inject-raw {list} --corrector-raw {single}
        --mirror-raw {single} --bias-supply-raw {single} --fvs-supply-raw {single}
        --wake {list} --release {single} --vdd {single} --run {single} --out {single}
    }]
    cli::require $options fvs-raw feed-raw inject-raw corrector-raw mirror-raw bias-supply-raw \
        fvs-supply-raw wake release vdd run out
    puts "fit: wrote [parameters $options]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run fit $fit::usage {fit::main $::argv}
}
