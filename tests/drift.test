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

finish
