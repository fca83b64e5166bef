# Drift figure tests

source [file join [file dirname [info script]] support.tcl]

# Parabola v(T) = V0 (1 + a (T - vertex)^2) on the given temperatures
proc parabola {temperatures vertex a {v0 0.016}} {
    return [lmap t $temperatures {expr {$v0 * (1.0 + $a * ($t - $vertex) ** 2)}}]
}

# Worst drift of that parabola from its value at 25 C, in percent
proc parabola_drift {vertex a} {
    set base [expr {1.0 + $a * (25.0 - $vertex) ** 2}]
    set cold [expr {abs($a * ((0.0 - $vertex) ** 2 - (25.0 - $vertex) ** 2))}]
    set hot [expr {abs($a * ((70.0 - $vertex) ** 2 - (25.0 - $vertex) ** 2))}]
    return [expr {max($cold, $hot) / abs($base) * 100.0}]
}

set sweep [rawgen::range 0.0 70.0 2.5]

# Known answers

test drift-1.1 {parabola about 35 C has its closed-form span} -body {
    # (1225 - 100) a / (1 + 100 a) is 0.562 % for a = 5e-6
    set path [rawgen::temperature_sweep [scratch_file parabola.raw] $sweep [parabola $sweep 35.0 5e-6]]
    dict get [drift::from_file $path vf] drift_pct
} -match within -result [list [parabola_drift 35.0 5e-6] 1e-9]

test drift-1.2 {closed form used above is 0.5622 percent} -body {
    parabola_drift 35.0 5e-6
} -match within -result {0.562219 1e-5}

test drift-1.3 {downward parabola gives the same positive span} -body {
    set path [rawgen::temperature_sweep [scratch_file downward.raw] $sweep [parabola $sweep 35.0 -5e-6]]
    dict get [drift::from_file $path vf] drift_pct
} -match within -result [list [expr {1125 * 5e-6 / (1 - 100 * 5e-6) * 100}] 1e-9]

test drift-1.4 {negative signal gives the same span} -body {
    set path [rawgen::temperature_sweep [scratch_file negative.raw] $sweep [parabola $sweep 35.0 5e-6 -0.016]]
    dict get [drift::from_file $path vf] drift_pct
} -match within -result [list [parabola_drift 35.0 5e-6] 1e-9]

test drift-1.5 {reference between sweep points is interpolated} -body {
    # 24 and 26 C give V0 (1 + 101 a) at 25 C, so the cold end reads 1124 a
    set temperatures [rawgen::range 0.0 70.0 2.0]
    dict get [drift::measure $temperatures [parabola $temperatures 35.0 1e-5 1.0]] drift_pct
} -match within -result [list [expr {1124 * 1e-5 / (1 + 101 * 1e-5) * 100}] 1e-9]

test drift-1.6 {interpolated reference value} -body {
    set temperatures [rawgen::range 0.0 70.0 2.0]
    dict get [drift::measure $temperatures [parabola $temperatures 35.0 1e-5 1.0]] reference
} -match within -result [list [expr {1 + 101 * 1e-5}] 1e-12]

test drift-1.7 {range ends between sweep points are interpolated} -body {
    # Linear v = 1 + 0.001 (T - 25) swept from -5 to 75 in 10 K steps
    set temperatures [rawgen::range -5.0 75.0 10.0]
    set values [lmap t $temperatures {expr {1.0 + 0.001 * ($t - 25.0)}}]
    set result [drift::measure $temperatures $values]
    list [format %.9f [dict get $result drift_pct]] [dict get $result worst_temp]
} -result {4.500000000 70.0}

# Worst case in both orders

test drift-2.1 {worst at the cold end, ascending and descending sweeps} -body {
    # Vertex at 45 C: cold end 1625 a against hot end 225 a
    set values [parabola $sweep 45.0 4e-6]
    set up [rawgen::temperature_sweep [scratch_file cold_up.raw] $sweep $values]
    set down [rawgen::temperature_sweep [scratch_file cold_down.raw] [lreverse $sweep] [lreverse $values]]
    set first [drift::from_file $up vf]
    set second [drift::from_file $down vf]
    list [expr {[dict get $first drift_pct] == [dict get $second drift_pct]}] \
        [dict get $first worst_temp] [dict get $second worst_temp] \
        [expr {abs([dict get $first drift_pct] - [parabola_drift 45.0 4e-6]) < 1e-12}]
} -result {1 0.0 0.0 1}

test drift-2.2 {worst at the hot end, ascending and descending sweeps} -body {
    # Vertex at 20 C: hot end 2475 a against cold end 375 a
    set values [parabola $sweep 20.0 4e-6]
    set up [rawgen::temperature_sweep [scratch_file hot_up.raw] $sweep $values]
    set down [rawgen::temperature_sweep [scratch_file hot_down.raw] [lreverse $sweep] [lreverse $values]]
    set first [drift::from_file $up vf]
    set second [drift::from_file $down vf]
    list [expr {[dict get $first drift_pct] == [dict get $second drift_pct]}] \
        [dict get $first worst_temp] [dict get $second worst_temp] \
        [expr {abs([dict get $first drift_pct] - [parabola_drift 20.0 4e-6]) < 1e-12}]
} -result {1 70.0 70.0 1}

test drift-2.3 {shuffled sweep gives the same figure} -body {
    set values [parabola $sweep 20.0 4e-6]
    set pairs [lmap t $sweep v $values {list $t $v}]
    # Interleave odd and even points so that neither end comes first
    set shuffled [concat [lmap {a b} $pairs {set a}] [lmap {a b} $pairs {if {$b eq ""} continue; set b}]]
    set temperatures [lmap pair $shuffled {lindex $pair 0}]
    set shuffled_values [lmap pair $shuffled {lindex $pair 1}]
    expr {[dict get [drift::measure $temperatures $shuffled_values] drift_pct]
        == [dict get [drift::measure $sweep $values] drift_pct]}
} -result 1

# Sweeps that cannot be judged

test drift-3.1 {sweep that starts above 0 C fails} -body {
    set temperatures [rawgen::range 2.5 70.0 2.5]
    set path [rawgen::temperature_sweep [scratch_file warm.raw] $temperatures [parabola $temperatures 35.0 5e-6]]
    drift::from_file $path vf
} -returnCodes error -match glob -result "*/warm.raw: vf: the sweep covers 2.5 to 70.0 C, not the range 0.0 to 70.0 C"

test drift-3.2 {sweep that stops below 70 C fails} -body {
    set temperatures [rawgen::range 0.0 67.5 2.5]
    set path [rawgen::temperature_sweep [scratch_file cool.raw] $temperatures [parabola $temperatures 35.0 5e-6]]
    drift::from_file $path vf
} -returnCodes error -match glob -result "*/cool.raw: vf: the sweep covers 0.0 to 67.5 C, not the range 0.0 to 70.0 C"

test drift-3.3 {zero value at the reference fails} -body {
    drift::measure {0.0 25.0 70.0} {0.1 0.0 -0.1}
} -returnCodes error -result "the value at the reference temperature 25.0 C is zero"

test drift-3.4 {repeated temperature fails} -body {
    drift::measure {0.0 25.0 25.0 70.0} {1.0 1.0 1.1 1.0}
} -returnCodes error -result "temperature 25.0 C appears twice in the sweep"

test drift-3.5 {reference outside the sweep fails} -body {
    drift::measure {0.0 25.0 70.0} {1.0 1.0 1.0} 80.0
} -returnCodes error -result "the reference temperature 80.0 C is outside the sweep (0.0 to 70.0 C)"

test drift-3.6 {file without a temperature sweep fails} -body {
    set path [rawgen::transient [scratch_file notemp.raw] {0.0 1e-6} {vf} {{1.0 1.0}}]
    drift::from_file $path vf
} -returnCodes error -match glob -result "*/notemp.raw: no plot has the scale temp-sweep (scales found: time)"

# Command line

test drift-4.1 {command prints the figure and the reference in mV} -body {
    set path [rawgen::temperature_sweep [scratch_file cli.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set run [run_script drift.tcl --raw $path --signal vf --name drift_pct --ref-name vfloat25_mv]
    list [dict get $run code] [dict get $run stderr] [regexp -all -line {^\w+ = } [dict get $run stdout]] \
        [figure [dict get $run stdout] drift_pct] [figure [dict get $run stdout] vfloat25_mv]
} -result [list 0 {} 2 [format %.6g [parabola_drift 35.0 5e-6]] 16.008]

test drift-4.2 {command on a missing file fails on stderr} -body {
    set run [run_script drift.tcl --raw [scratch_file absent.raw] --signal vf]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: raw file */absent.raw does not exist}}

test drift-4.3 {command on a truncated file fails} -body {
    set path [rawgen::temperature_sweep [scratch_file cut.raw] $sweep [parabola $sweep 35.0 5e-6]]
    rawgen::cut $path [expr {[file size $path] - 100}]
    set run [run_script drift.tcl --raw $path --signal vf]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: */cut.raw: plot 1 (DC transfer characteristic) is truncated: No. Points declares 29 points (464 bytes of data), only 364 bytes are present}}

test drift-4.4 {command on an ascii file with too few points fails} -body {
    set path [rawgen::save [scratch_file short.raw] [rawgen::plot -format ascii -names {temp-sweep vf} \
        -columns [list [lrange $sweep 0 20] [lrange [parabola $sweep 35.0 5e-6] 0 20]] -points 29]]
    set run [run_script drift.tcl --raw $path --signal vf]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: */short.raw: plot 1 (DC transfer characteristic) is truncated: No. Points declares 29 points, only 21 are present}}

test drift-4.5 {command on a garbled value fails} -body {
    set values [parabola $sweep 35.0 5e-6]
    set good [format %.15e [lindex $values 3]]
    set text [rawgen::plot -format ascii -names {temp-sweep vf} -columns [list $sweep $values]]
    set path [rawgen::save [scratch_file garbled.raw] [string map [list $good [string map {e f} $good]] $text]]
    set run [run_script drift.tcl --raw $path --signal vf]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: */garbled.raw: plot 1 has a garbled value "*f-02" for vf at line 21 (point 3)}}

test drift-4.6 {command on a missing vector fails} -body {
    set path [rawgen::temperature_sweep [scratch_file vector.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set run [run_script drift.tcl --raw $path --signal v(xdut.vfp)]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: */vector.raw: plot 1 (DC transfer characteristic) has no vector v(xdut.vfp) (vectors: temp-sweep, vf)}}

test drift-4.7 {command on a sweep short of 70 C fails} -body {
    set temperatures [rawgen::range 0.0 60.0 2.5]
    set path [rawgen::temperature_sweep [scratch_file short_sweep.raw] $temperatures [parabola $temperatures 35.0 5e-6]]
    set run [run_script drift.tcl --raw $path --signal vf]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: */short_sweep.raw: vf: the sweep covers 0.0 to 60.0 C, not the range 0.0 to 70.0 C}}

test drift-4.8 {usage errors fail} -body {
    set path [rawgen::temperature_sweep [scratch_file usage.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set results {}
    foreach arguments [list [list --raw $path] [list --raw $path --signal vf --from cold] \
            [list --raw $path --signal vf --colour red] [list --raw $path --signal vf --signal vf] \
            [list --raw $path --signal vf --name "drift pct"] [list --raw $path --signal]] {
        set run [run_script drift.tcl {*}$arguments]
        lappend results [dict get $run code] [lindex [split [dict get $run stderr] \n] 0]
    }
    set results
} -result {1 {drift: option --signal is required} 1 {drift: --from must be a number, not "cold"} 1 {drift: unknown option "--colour"} 1 {drift: option --signal is given twice} 1 {drift: figure name "drift pct" must be a word of letters, digits and underscores} 1 {drift: option --signal needs a value}}

# Lone jumps and transient operating points

# Parabola with one point moved by step_pct percent of its 25 C value
proc with_jump {temperatures at step_pct} {
    set values [parabola $temperatures 35.0 5e-6]
    set base [expr {0.016 * (1.0 + 5e-6 * 100.0)}]
    set index [lsearch -real $temperatures $at]
    lset values $index [expr {[lindex $values $index] + $base * $step_pct / 100.0}]
    return $values
}

# Offset of the point at temperature t among the jumps found, or "none"
proc offset_at {found t} {
    foreach jump $found {
        if {abs([lindex $jump 0] - $t) < 1e-9} {
            return [lindex $jump 1]
        }
    }
    return none
}

test drift-5.1 {lone jump below the reference is found with its size} -body {
    set values [with_jump $sweep 10.0 0.3]
    set reference [dict get [drift::measure $sweep $values] reference]
    offset_at [drift::jumps $sweep $values $reference 0.1] 10.0
} -match within -result {0.3 0.05}

test drift-5.2 {lone negative jump above the reference is found with its size} -body {
    set values [with_jump $sweep 52.5 -0.25]
    set reference [dict get [drift::measure $sweep $values] reference]
    offset_at [drift::jumps $sweep $values $reference 0.1] 52.5
} -match within -result {-0.25 0.05}

test drift-5.3 {lone jump at the first point is found against the next two} -body {
    set values [with_jump $sweep 0.0 0.2]
    set reference [dict get [drift::measure $sweep $values] reference]
    offset_at [drift::jumps $sweep $values $reference 0.1] 0.0
} -match within -result {0.2 0.05}

test drift-5.4 {smooth parabola and a jump under the limit pass} -body {
    set smooth [parabola $sweep 35.0 5e-6]
    set small [with_jump $sweep 40.0 0.04]
    list [drift::jumps $sweep $smooth 0.016 0.1] [drift::jumps $sweep $small 0.016 0.1]
} -result {{} {}}

test drift-5.5 {order of the sweep points does not change the jump found} -body {
    set values [with_jump $sweep 10.0 0.3]
    set forward [drift::jumps $sweep $values 0.016 0.1]
    set backward [drift::jumps [lreverse $sweep] [lreverse $values] 0.016 0.1]
    expr {$forward eq $backward}
} -result 1

test drift-5.6 {command fails on a curve with a lone jump on either side} -body {
    set results {}
    foreach {at step pattern} {10.0 0.3 {0.29[0-9]*% at 10 C} 52.5 -0.25 {-0.25[0-9]*% at 52.5 C}} {
        set path [rawgen::temperature_sweep [scratch_file jump$at.raw] $sweep [with_jump $sweep $at $step]]
        set run [run_script drift.tcl --raw $path --signal vf]
        lappend results [dict get $run code] [dict get $run stdout] \
            [regexp "isolated jump beyond 0.1% of the 25 C value: .*$pattern" [dict get $run stderr]]
    }
    set results
} -result {1 {} 1 1 {} 1}

test drift-5.7 {command fails on a log with a transient operating point} -body {
    set path [rawgen::temperature_sweep [scratch_file logged.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set log [scratch_file fallback.log]
    set channel [open $log w]
    puts $channel "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
    close $channel
    set run [run_script drift.tcl --raw $path --signal vf --log $log]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {drift: */fallback.log: the operating point converged only through a transient, so the sweep may carry an unsettled node}}

test drift-5.8 {command fails on a missing log and passes a clean one} -body {
    set path [rawgen::temperature_sweep [scratch_file clean.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set log [scratch_file clean.log]
    set channel [open $log w]
    puts $channel "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
    close $channel
    set missing [run_script drift.tcl --raw $path --signal vf --log [scratch_file absent.log]]
    set clean [run_script drift.tcl --raw $path --signal vf --log $log]
    list [dict get $missing code] [string match "*absent.log does not exist" [dict get $missing stderr]] \
        [dict get $clean code] [figure [dict get $clean stdout] drift_pct]
} -result [list 1 1 0 [format %.6g [parabola_drift 35.0 5e-6]]]

proc write_log {name lines} {
    set path [scratch_file $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test drift-5.9 {transient operating point before a restart from a rail ramp passes} -body {
    set path [rawgen::temperature_sweep [scratch_file restarted.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set log [write_log restarted.log {
        "Note: Transient op started" "Note: Transient op finished successfully"
        "drift: the core is not in its running state after its operating point, starting it from a 10 us rail ramp"
        "drift: operating points from the guesses of the rail ramp"
        "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed"
    }]
    set run [run_script drift.tcl --raw $path --signal vf --log $log]
    list [dict get $run code] [dict get $run stderr] [figure [dict get $run stdout] drift_pct]
} -result [list 0 {} [format %.6g [parabola_drift 35.0 5e-6]]]

test drift-5.10 {transient operating point after a restart from a rail ramp fails} -body {
    set path [rawgen::temperature_sweep [scratch_file late.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set results {}
    foreach {name lines} {
        after.log {"drift: operating points from the guesses of the rail ramp" "Note: Transient op started"}
        both.log {"Note: Transient op started" "drift: operating points from the guesses of the rail ramp"
            "Note: Transient op started"}
        other.log {"Note: Transient op started" "drift: starting it from a 10 us rail ramp"}
    } {
        set run [run_script drift.tcl --raw $path --signal vf --log [write_log $name $lines]]
        lappend results [dict get $run code] [dict get $run stdout] \
            [string match "*$name: the operating point converged only through a transient*" [dict get $run stderr]]
    }
    set results
} -result {1 {} 1 1 {} 1 1 {} 1}

# Corrector on against off on the same die

test drift-6.1 {excess is on minus off when the corrector adds drift} -body {
    set on [rawgen::temperature_sweep [scratch_file on_worse.raw] $sweep [parabola $sweep 35.0 1e-5]]
    set off [rawgen::temperature_sweep [scratch_file off_better.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set run [run_script drift.tcl --raw $on --off-raw $off --signal vf]
    set out [dict get $run stdout]
    list [dict get $run code] [figure $out drift_pct] [figure $out drift_off_pct] [figure $out corrector_excess_pct]
} -result [list 0 [format %.6g [parabola_drift 35.0 1e-5]] [format %.6g [parabola_drift 35.0 5e-6]] \
    [format %.6g [expr {[parabola_drift 35.0 1e-5] - [parabola_drift 35.0 5e-6]}]]]

test drift-6.2 {excess is zero, not negative, when the corrector helps} -body {
    set on [rawgen::temperature_sweep [scratch_file on_better.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set off [rawgen::temperature_sweep [scratch_file off_worse.raw] $sweep [parabola $sweep 35.0 1e-5]]
    set run [run_script drift.tcl --raw $on --off-raw $off --signal vf --off-name off_pct --excess-name excess_pct]
    set out [dict get $run stdout]
    list [dict get $run code] [figure $out off_pct] [figure $out excess_pct]
} -result [list 0 [format %.6g [parabola_drift 35.0 1e-5]] 0]

test drift-6.3 {a jump in the curve with the corrector off fails too} -body {
    set on [rawgen::temperature_sweep [scratch_file on_smooth.raw] $sweep [parabola $sweep 35.0 5e-6]]
    set off [rawgen::temperature_sweep [scratch_file off_jump.raw] $sweep [with_jump $sweep 30.0 0.5]]
    set run [run_script drift.tcl --raw $on --off-raw $off --signal vf]
    list [dict get $run code] [dict get $run stdout] [string match "*off_jump.raw: vf: isolated jump*0.49*% at 30 C*" [dict get $run stderr]]
} -result {1 {} 1}

finish
