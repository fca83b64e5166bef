# Model parameter fit and model tests

source [file join [file dirname [info script]] support.tcl]
source [file join $::root model run.tcl]
source [file join $::cases model_raw.tcl]

set runs [modelgen::runs [scratch_file runs]]
set release $modelgen::release

# Worst relative difference of a fitted column from its known law
proc worst_error {rows column law} {
    set worst 0.0
    foreach row $rows {
        set t [lindex $row 0]
        set expected [{*}$law $t]
        set worst [expr {max($worst, abs([lindex $row $column] - $expected) / max(abs($expected), 1e-30))}]
    }
    return $worst
}

proc constant {value t} {
    return $value
}

proc law_rows {options} {
    fit::law_rows [dict get $options fvs-raw] [dict get $options feed-raw] [dict get $options inject-raw] \
        [dict get $options corrector-raw] [dict get $options mirror-raw]
}

# Copy the runs with one option replaced
proc with {option value} {
    dict set options $option $value
    return [dict merge $::runs $options]
}

# Run the model of a parameter file in Icarus; returns {static wake}
proc model_run {parameters {vdd 1.2} {corrector 1}} {
    set work [scratch_file icarus_[incr ::model_runs]]
    return [model::run_model $parameters $vdd $work $corrector]
}
set model_runs 0

proc model_vf {static t} {
    set plot [rawfile::select [rawfile::read $static] -scale temp-sweep]
    return [drift::interpolate [rawfile::scale $plot] [rawfile::vector $plot vf] $t]
}

# Known answers of the fit

test model-1.1 {diode law of MD2 from two injections} -body {
    set vt [fit::thermal_voltage 25.0]
    set drops [lmap inject {20e-9 60e-9} {expr {1.35 * $vt * log(1.0 + $inject / 210e-9)}}]
    lassign [fit::diode_law {*}$drops 20e-9 60e-9 $vt] eta current
    list [within {1.35 1e-6} $eta] [within {210e-9 1e-6} $current]
} -result {1 1}

test model-1.2 {law rows give the bias current, slope, eta and MD2 current of the block runs} -body {
    set rows [law_rows $runs]
    list [llength $rows] \
        [expr {[worst_error $rows 1 modelgen::ibias] < 1e-12}] \
        [expr {[worst_error $rows 2 modelgen::vf0] < 1e-12}] \
        [expr {[worst_error $rows 4 [list constant $modelgen::slope]] < 1e-9}] \
        [expr {[worst_error $rows 5 [list constant $modelgen::eta]] < 1e-6}] \
        [expr {[worst_error $rows 6 modelgen::imd2] < 1e-6}] \
        [expr {[worst_error $rows 7 {modelgen::icorr}] < 1e-12}] \
        [expr {[worst_error $rows 11 {apply {{t} {modelgen::iout $t 3}}}] < 1e-12}]
} -result {8 1 1 1 1 1 1 1}

test model-1.3 {injections given in either order fit the same law} -body {
    set forward [law_rows $runs]
    set backward [law_rows [with inject-raw [lreverse [dict get $runs inject-raw]]]]
    expr {$forward eq $backward}
} -result 1

test model-1.4 {supply laws of tm_bias and tm_fvs} -body {
    lassign [fit::supply_law [dict get $runs bias-supply-raw] feed 1.2] bias_slope bias_nominal
    lassign [fit::supply_law [dict get $runs fvs-supply-raw] vf 1.2] vf_slope
    list [within [list $modelgen::bias_supply 1e-9] [expr {$bias_slope / $bias_nominal}]] \
        [within [list $modelgen::s_vdd 1e-9] $vf_slope]
} -result {1 1}

test model-1.5 {wake law of a rising first-order record} -body {
    set times [rawgen::range 0.0 155e-6 0.1e-6]
    set values [modelgen::wake_values $times 0.0 100e-9 4e-6 3e-6]
    lassign [fit::wake_law $times $values 100e-9 $release 2] dead tau start
    list [within {4e-6 1e-6} $dead] [within {3e-6 1e-6} $tau] $start
} -result {1 1 0.0}

test model-1.6 {wake law of a falling first-order record} -body {
    set times [rawgen::range 0.0 155e-6 0.1e-6]
    set values [modelgen::wake_values $times 0.03 0.013 7e-6 5e-6]
    lassign [fit::wake_law $times $values 0.013 $release 1] dead tau start
    list [within {7e-6 1e-6} $dead] [within {5e-6 1e-6} $tau] $start
} -result {1 1 0.03}

test model-1.7 {settling time of a two-pole record is predicted, not copied} -body {
    # The law fitted to 10 to 0.25 bands predicts the band crossing within a
    # few percent, but not exactly, because the record is no single exponential.
    set times [rawgen::range 0.0 155e-6 0.1e-6]
    set values [lmap t $times {
        set x [expr {max(0.0, $t - $release - 3e-6)}]
        expr {1.0 - 0.8 * exp(-$x / 2e-6) - 0.2 * exp(-$x / 4e-6)}
    }]
    lassign [fit::wake_law $times $values 1.0 $release 2] dead tau start
    set predicted [expr {$dead + $tau * log(1.0 / 0.02)}]
    set measured [settle::measure $times $values 1.0 0.02 $release 30e-6]
    set share [expr {abs($predicted / $measured - 1.0)}]
    list [expr {$share > 1e-3}] [expr {$share < 0.05}]
} -result {1 1}

# Settling time that a fitted law predicts, in s
proc law_settling {law final percent} {
    lassign $law dead tau start
    set band [expr {$percent / 100.0 * abs($final)}]
    set step [expr {abs($start - $final)}]
    return [expr {$step > $band ? $dead + $tau * log($step / $band) : 0.0}]
}

# Record that starts at start, then leaves for peak after the release and
# decays back to final with tau from excursion s on
proc excursion {times start peak final excursion tau} {
    lmap t $times {
        set elapsed [expr {$t - $::release}]
        if {$elapsed <= 0.0} {
            set start
        } elseif {$elapsed < $excursion} {
            expr {$start + ($peak - $start) * $elapsed / $excursion}
        } else {
            expr {$final + ($peak - $final) * exp(-($elapsed - $excursion) / $tau)}
        }
    }
}

test model-1.9 {record that starts within 10 percent of final and rises away settles as it does} -body {
    # From 5 bands below, out to 50 bands above at 3 us, back with 2 us:
    # settled to 1% after 3 + 2 ln 50 us, at 10 bands after 3 + 2 ln 5 us
    set times [rawgen::range 0.0 155e-6 0.05e-6]
    set values [excursion $times 0.95 1.5 1.0 3e-6 2e-6]
    set law [fit::wake_law $times $values 1.0 $release 1]
    lassign $law dead tau start
    list [within {2e-6 1e-3} $tau] [within [list [expr {3e-6 + 2e-6 * log(5.0)}] 1e-3] $dead] \
        [within {1.1 1e-9} $start] \
        [within [list [expr {3e-6 + 2e-6 * log(50.0)}] 1e-3] [law_settling $law 1.0 1]] \
        [within [list [settle::measure $times $values 1.0 0.01 $release 30e-6] 2e-3] [law_settling $law 1.0 1]]
} -result {1 1 1 1 1}

test model-1.10 {record that starts within 10 percent of final and falls away settles as it does} -body {
    # From 2 bands above, down to 40 bands below at 3 us, back with 2 us
    set times [rawgen::range 0.0 155e-6 0.05e-6]
    set values [excursion $times 1.02 0.6 1.0 3e-6 2e-6]
    set law [fit::wake_law $times $values 1.0 $release 1]
    lassign $law dead tau start
    list [within {2e-6 1e-3} $tau] [within [list [expr {3e-6 + 2e-6 * log(4.0)}] 1e-3] $dead] \
        [within {0.9 1e-9} $start] \
        [within [list [expr {3e-6 + 2e-6 * log(40.0)}] 1e-3] [law_settling $law 1.0 1]]
} -result {1 1 1 1}

test model-1.11 {record that starts at 8 bands and decays at once starts from the release} -body {
    set times [rawgen::range 0.0 155e-6 0.05e-6]
    set values [modelgen::wake_values $times 1.08 1.0 0.0 2e-6]
    set law [fit::wake_law $times $values 1.0 $release 1]
    lassign $law dead tau start
    list $dead [within {2e-6 1e-3} $tau] [within {1.08 1e-3} $start] \
        [within [list [expr {2e-6 * log(8.0)}] 1e-3] [law_settling $law 1.0 1]]
} -result {0.0 1 1 1}

test model-1.13 {record that rises fast past its final value settles as its overshoot decays} -body {
    # From 50 bands below, up to 15 bands above at 1 us, back with 2 us: the
    # line stands at 25 bands at the release, short of the start, so holding
    # the start would settle after 2 ln 50 us instead of 1 + 2 ln 15 us
    set times [rawgen::range 0.0 155e-6 0.05e-6]
    set values [excursion $times 0.5 1.15 1.0 1e-6 2e-6]
    set law [fit::wake_law $times $values 1.0 $release 1]
    lassign $law dead tau start
    list [within {2e-6 1e-3} $tau] [within {1.1 1e-9} $start] \
        [within [list [expr {1e-6 + 2e-6 * log(15.0)}] 1e-3] [law_settling $law 1.0 1]] \
        [within [list [settle::measure $times $values 1.0 0.01 $release 30e-6] 2e-3] [law_settling $law 1.0 1]]
} -result {1 1 1 1}

test model-1.12 {record that stays within its band is settled at the release} -body {
    set times [rawgen::range 0.0 155e-6 0.05e-6]
    set values [lmap t $times {expr {1.0 + 0.002 * sin($t / 1e-6)}}]
    set law [fit::wake_law $times $values 1.0 $release 1]
    list [lindex $law 0] [law_settling $law 1.0 1] [expr {[lindex $law 1] > 0.0}]
} -result {0.0 0.0 1}

test model-1.8 {parameter file names its generator and run and holds every law} -body {
    set path [fit::parameters [with out [scratch_file header.txt]]]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lrange $lines 0 2] [llength [lsearch -all $lines "law *"]] [llength [lsearch -all $lines "wake *"]] \
        [llength [lsearch -all -regexp $lines {^(vdd_ref|s_vdd|bias_supply) }]]
} -result {{{# tm_core model parameters} {# generator: tclsh model/fit.tcl} {# run: synthetic block runs}} 8 12 3}

# Known answers of the model in Icarus

set parameters [fit::parameters $runs]

test model-2.1 {model composes the block laws over temperature, corrector on} -body {
    lassign [model_run $parameters] static
    set worst 0.0
    foreach t $modelgen::temperatures {
        set worst [expr {max($worst, abs([model_vf $static $t] - [modelgen::model_vf $t 1.2]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test model-2.2 {corrector pulls the model down by the diode law of MD2} -body {
    lassign [model_run $parameters 1.2 0] off
    lassign [model_run $parameters 1.2 1] on
    set drop [expr {$modelgen::eta * [modelgen::thermal_voltage 0.0] * log(1.0 + [modelgen::icorr 0.0] / [modelgen::imd2 0.0])}]
    list [expr {abs([model_vf $off 0.0] - [modelgen::vf0 0.0]) < 1e-9}] \
        [within [list $drop 1e-6] [expr {[model_vf $off 0.0] - [model_vf $on 0.0]}]] \
        [expr {abs([model_vf $off 50.0] - [model_vf $on 50.0]) < 1e-12}]
} -result {1 1 1}

test model-2.3 {supply moves the model through tm_fvs and the bias current} -body {
    lassign [model_run $parameters 1.32] static
    set worst 0.0
    foreach t $modelgen::temperatures {
        set worst [expr {max($worst, abs([model_vf $static $t] - [modelgen::model_vf $t 1.32]))}]
    }
    list [expr {$worst < 1e-9}] \
        [expr {abs([modelgen::model_vf 25.0 1.32] - [modelgen::model_vf 25.0 1.2]) > 1e-5}]
} -result {1 1}

test model-2.4 {model wakes with its fitted dead time and time constant} -body {
    lassign [model_run $parameters] static wake
    set plot [rawfile::select [rawfile::read $wake] -scale time -index 1]
    set times [rawfile::scale $plot]
    set vf [rawfile::vector $plot vf]
    set final [lindex $vf end]
    set measured [settle::measure $times $vf $final [expr {0.01 * $final}] $release 30e-6]
    set expected [expr {4e-6 + 3e-6 * log(($final - 4e-3) / (0.01 * $final))}]
    set hot [rawfile::select [rawfile::read $wake] -scale time -index 2]
    set iout [rawfile::vector $hot iout2]
    set measured_hot [settle::measure [rawfile::scale $hot] $iout [lindex $iout end] \
        [expr {0.02 * [lindex $iout end]}] $release 30e-6]
    list [expr {abs($measured - $expected) < 0.1e-6}] \
        [expr {abs($measured_hot - (6e-6 + 4e-6 * log(50.0))) < 0.1e-6}] \
        [within [list [modelgen::model_vf 0.0 1.2] 1e-9] $final]
} -result {1 1 1}

test model-2.5 {worst settling output is found whichever output it is} -body {
    set times [rawgen::range 0.0 155e-6 0.1e-6]
    set results {}
    foreach slow {vf iout3} {
        set columns {}
        set finals {}
        foreach name {vf iout0 iout1 iout2 iout3} {
            set final [expr {$name eq "vf" ? 0.013 : 100e-9}]
            set tau [expr {$name eq $slow ? 6e-6 : 2e-6}]
            lappend columns [modelgen::wake_values $times 0.0 $final 1e-6 $tau]
            dict set finals $name $final
        }
        set path [rawgen::transient [scratch_file slow_$slow.raw] $times {vf iout0 iout1 iout2 iout3} $columns]
        lassign [model::settling $path 1 $finals] worst each
        lappend results [expr {abs($worst - [dict get $each $slow]) < 1e-9}] \
            [expr {$worst > [dict get $each [expr {$slow eq "vf" ? "iout3" : "vf"}]] * 2}]
    }
    set results
} -result {1 1 1 1}

# Inputs that cannot be used

test model-3.1 {missing raw file of a block run fails} -body {
    fit::parameters [with fvs-raw [scratch_file absent.raw]]
} -returnCodes error -match glob -result {raw file */absent.raw does not exist}

test model-3.2 {truncated raw file of an injection fails} -body {
    set path [scratch_file cut_inject.raw]
    file copy -force [lindex [dict get $runs inject-raw] 1] $path
    rawgen::cut $path [expr {[file size $path] - 20}]
    fit::parameters [with inject-raw [list [lindex [dict get $runs inject-raw] 0] $path]]
} -returnCodes error -match glob -result {*/cut_inject.raw: plot 1 (DC transfer characteristic) is truncated*}

test model-3.3 {raw file without its vector fails} -body {
    fit::parameters [with corrector-raw [dict get $runs fvs-raw]]
} -returnCodes error -match glob -result {*/fvs.raw: plot 1 (DC transfer characteristic) has no vector icorr*}

test model-3.4 {injections that do not follow a diode fail} -body {
    # vf falls in proportion to the square of the injection
    set path [modelgen::sweep [scratch_file square.raw] {inject vf} \
        [list [lmap t $modelgen::temperatures {expr {0.6 * [modelgen::ibias $t]}}] \
              [lmap t $modelgen::temperatures {expr {[modelgen::vf0 $t] - 9.0 * 1e-3}}]]]
    set first [modelgen::sweep [scratch_file square_first.raw] {inject vf} \
        [list [lmap t $modelgen::temperatures {expr {0.2 * [modelgen::ibias $t]}}] \
              [lmap t $modelgen::temperatures {expr {[modelgen::vf0 $t] - 1e-3}}]]]
    fit::parameters [with inject-raw [list $first $path]]
} -returnCodes error -match glob -result {*square_first.raw and */square.raw: at 0.0 C the drops of vf (ratio 9) fit no diode current*}

test model-3.5 {runs on other temperatures fail} -body {
    set path [rawgen::save [scratch_file coarse.raw] [rawgen::plot -names {temp-sweep icorr} \
        -columns {{0.0 35.0 70.0} {1e-9 0.0 1e-9}}]]
    fit::parameters [with corrector-raw $path]
} -returnCodes error -match glob -result {*/coarse.raw: the sweep has 3 temperatures, the other runs 8}

test model-3.6 {wake that has not settled at the end of its record fails} -body {
    set times [rawgen::range 0.0 155e-6 0.1e-6]
    fit::wake_law $times [modelgen::wake_values $times 0.0 100e-9 4e-6 60e-6] 100e-9 $release 2
} -returnCodes error -match glob -result {it is still * bands from its final value at the end of the record}

test model-3.7 {fit command without a wake run fails with its usage} -body {
    set run [run_script ../model/fit.tcl --fvs-raw [dict get $runs fvs-raw] --out [scratch_file cli.txt]]
    list [dict get $run code] [lindex [split [dict get $run stderr] \n] 0] [file exists [scratch_file cli.txt]]
} -result {1 {fit: option --feed-raw is required} 0}

test model-3.8 {model without its parameter file stops} -body {
    model_run [scratch_file absent_params.txt]
} -returnCodes error -match glob -result {the model stopped in vvp: *tm_core: cannot open the parameter file */absent_params.txt*}

test model-3.9 {model with a garbled law row stops} -body {
    set channel [open $parameters r]
    set text [read $channel]
    close $channel
    set path [scratch_file garbled_params.txt]
    set channel [open $path w]
    puts -nonewline $channel [regsub {\nlaw 30 (\S+) } $text "\nlaw 30 \\1x "]
    close $channel
    model_run $path
} -returnCodes error -match glob -result {the model stopped in vvp: *line 15: a law row needs a temperature and 11 numbers*}

test model-3.10 {model without the wake law of an output stops} -body {
    set channel [open $parameters r]
    set text [read $channel]
    close $channel
    set path [scratch_file no_wake.txt]
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^wake iout2 .*\n} $text ""]
    close $channel
    model_run $path
} -returnCodes error -match glob -result {the model stopped in vvp: *has no wake row for iout2*}

test model-4.1 {a transient operating point voids a model deck} -body {
    model::failed_line "Circuit: wake\nNote: Transient op started\nNote: Transient op finished successfully\n"
} -result {Note: Transient op started}

test model-4.2 {a transient operating point after the power-down line is accepted} -body {
    model::failed_line "Circuit: wake\n$model::powered_down_marker\nNote: Transient op started\nNote: Transient op finished successfully\n"
} -result {}

test model-4.3 {an error after the power-down line still voids the deck} -body {
    model::failed_line "$model::powered_down_marker\nNote: Transient op started\nError: timestep too small\n"
} -result {Error: timestep too small}

test model-4.4 {a transient operating point before the power-down line voids the deck} -body {
    model::failed_line "Note: Transient op started\n$model::powered_down_marker\n"
} -result {Note: Transient op started}

finish
