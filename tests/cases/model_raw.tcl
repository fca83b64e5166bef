# Synthetic block runs of tm_core with a known law

namespace eval modelgen {
    variable temperatures {0.0 10.0 20.0 30.0 40.0 50.0 60.0 70.0}
    variable slope 1.9e-3
    variable eta 1.4
    variable md2_share 2.2
    variable feeds {fvs_low 0.9 fvs_high 1.1}
    variable injections {fvs_inject1 0.2 fvs_inject2 0.6}
    variable bias_supply 0.03
    variable s_vdd -5e-4
    variable vdd 1.2

    # Wake law of every output: dead time and time constant in s at 0 and 70 C
    variable release 5e-6
    variable wake {0 {4e-6 3e-6} 70 {6e-6 4e-6}}
}

proc modelgen::thermal_voltage {t} {
    return [expr {8.617333262e-5 * ($t + 273.15)}]
}

# Laws of the blocks alone
proc modelgen::ibias {t} {
    return [expr {100e-9 * (1.0 + 1.2e-3 * ($t - 25.0))}]
}

proc modelgen::vf0 {t} {
    return [expr {13e-3 + 2e-8 * ($t - 35.0) ** 2}]
}

proc modelgen::vfn {t} {
    return [expr {0.24 - 5e-4 * ($t - 25.0)}]
}

proc modelgen::icorr {t} {
    return [expr {$t < 50.0 ? 5e-9 * (1.0 - $t / 50.0) : 1e-9 * ($t - 50.0) / 20.0}]
}

proc modelgen::iout {t index} {
    return [expr {[ibias $t] * (1.0 + 0.001 * $index)}]
}

proc modelgen::imd2 {t} {
    variable md2_share
    return [expr {$md2_share * [ibias $t]}]
}

# Floating voltage of tm_fvs alone at a feed and with an injection into MD2
proc modelgen::vf {t feed inject} {
    variable slope
    variable eta
    return [expr {[vf0 $t] + $slope * log($feed / [ibias $t])
                  - $eta * [thermal_voltage $t] * log(1.0 + $inject / [imd2 $t])}]
}

# Static law of the whole model at temperature t and supply v, corrector on
proc modelgen::model_vf {t v {corrected 1}} {
    variable bias_supply
    variable s_vdd
    variable vdd
    set feed [expr {[ibias $t] * (1.0 + $bias_supply * ($v - $vdd))}]
    set inject [expr {$corrected ? [icorr $t] : 0.0}]
    return [expr {[vf $t $feed $inject] + $s_vdd * ($v - $vdd)}]
}

proc modelgen::sweep {path names columns} {
    variable temperatures
    return [rawgen::save $path [rawgen::plot -names [list temp-sweep {*}$names] \
        -columns [list $temperatures {*}$columns]]]
}

# Wake of one output: held at start for the dead time, then first order
proc modelgen::wake_values {times start final dead tau} {
    variable release
    lmap t $times {
        set elapsed [expr {$t - $release - $dead}]
        expr {$elapsed <= 0.0 ? $start : $final + ($start - $final) * exp(-$elapsed / $tau)}
    }
}

# Write every run into folder. Returns the options of fit::parameters.
proc modelgen::runs {folder} {
    variable temperatures
    variable feeds
    variable injections
    variable vdd
    variable bias_supply
    variable s_vdd
    variable release
    variable wake
    file mkdir $folder
    set options [dict create release $release vdd $vdd run "synthetic block runs" \
        out [file join $folder params.txt] feed-raw {} inject-raw {} wake {}]

    # tm_fvs alone at the bias current, at other feeds and with injections
    set feed [lmap t $temperatures {ibias $t}]
    dict set options fvs-raw [sweep [file join $folder fvs.raw] {feed vf vfn} \
        [list $feed [lmap t $temperatures {vf $t [ibias $t] 0.0}] [lmap t $temperatures {vfn $t}]]]
    foreach {name share} $feeds {
        dict lappend options feed-raw [sweep [file join $folder $name.raw] {feed vf} \
            [list [lmap t $temperatures {expr {$share * [ibias $t]}}] \
                  [lmap t $temperatures {vf $t [expr {$share * [ibias $t]}] 0.0}]]]
    }
    foreach {name share} $injections {
        dict lappend options inject-raw [sweep [file join $folder $name.raw] {inject vf} \
            [list [lmap t $temperatures {expr {$share * [ibias $t]}}] \
                  [lmap t $temperatures {vf $t [ibias $t] [expr {$share * [ibias $t]}]}]]]
    }

    # tm_curv and tm_mirror alone
    dict set options corrector-raw [sweep [file join $folder curv_mirror.raw] {icorr iout0 iout1 iout2 iout3} \
        [list [lmap t $temperatures {icorr $t}] {*}[lmap index {0 1 2 3} {lmap t $temperatures {iout $t $index}}]]]
    dict set options mirror-raw [dict get $options corrector-raw]

    # Supply sweeps at 25 C
    set supplies {1.1 1.21 1.32}
    dict set options bias-supply-raw [rawgen::save [file join $folder bias_supply.raw] \
        [rawgen::plot -names {v-sweep feed} -columns [list $supplies \
            [lmap v $supplies {expr {[ibias 25.0] * (1.0 + $bias_supply * ($v - $vdd))}}]]]]
    dict set options fvs-supply-raw [rawgen::save [file join $folder fvs_supply.raw] \
        [rawgen::plot -names {v-sweep vf} -columns [list $supplies \
            [lmap v $supplies {expr {[vf 25.0 [ibias 25.0] 0.0] + $s_vdd * ($v - $vdd)}}]]]]

    # Wake of the whole core and its operating point at 0 and 70 C
    set times [rawgen::range 0.0 155e-6 0.1e-6]
    foreach {t law} $wake {
        lassign $law dead tau
        set finals [list [model_vf $t $vdd] [vfn $t] {*}[lmap index {0 1 2 3} {iout $t $index}]]
        set starts [list 4e-3 0.1 0.0 0.0 0.0 0.0]
        set columns [lmap start $starts final $finals {wake_values $times $start $final $dead $tau}]
        set wake_path [rawgen::transient [file join $folder wake_$t.raw] $times {vf vfn iout0 iout1 iout2 iout3} $columns]
        set final_path [rawgen::save [file join $folder final_$t.raw] [rawgen::plot -plotname "Operating Point" \
            -names {vf vfn iout0 iout1 iout2 iout3} -columns [lmap final $finals {list $final}]]]
        dict lappend options wake $t:$wake_path:$final_path
    }
    return $options
}
