# Model bench of tm_core

set model_folder [file dirname [file normalize [info script]]]
source [file join $model_folder fit.tcl]
source [file join $model_folder .. meas settle.tcl]
source [file join $model_folder .. meas drift.tcl]

namespace eval model {
    variable root [pwd]
    variable folder $::model_folder

    # The transients release pd and the enables at this time, in s
    variable release 5e-6

    # Temperatures of the wake runs, in C
    variable wake_temperatures {0 70}

    # Feeds of tm_fvs against the bias current, and the injections into MD2
    variable feeds {low 0.9 high 1.1}
    variable injections {inject1 0.2 inject2 0.6}

    # Running state, as the drift bench checks it
    variable running {vf_low 5e-3 vf_high 30e-3 output_low 50e-9 ptat_low 5e-9}

    # Lines of an ngspice log that void its run
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {(?i)^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {(?i)timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {^Too (few|many) parameters for subcircuit}
        {Transient op started}
    }

    # Line that the wake deck prints before the operating point of the core in
    # power-down. There every supply path is off and the inner nodes of the
    # series strings sit at voltages set by leakage, so ngspice may find that
    # point only through its transient operating point. That point starts the
    # wake transient and is not a point of a sweep, so the transient fallback
    # is accepted after this line and nowhere else.
    variable powered_down_marker "model: operating point of the core in power-down"

    variable environment {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
}

proc model::say {text} {
    puts stderr "model: $text"
}

# Deck lines shared by every run
proc model::deck_head {title args} {
    variable root
    set lines [list "* $title" ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach path $args {
        lappend lines ".include \"[file join $root $path]\""
    }
    return [join $lines \n]
}

# Turn the running-state guesses of the core into guesses for other instances.
# Each key of renames is a prefix of a node of xdut; nodes under no key are left out.
proc model::nodesets {renames} {
    variable root
    set channel [open [file join $root bench started.inc] r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set entries {}
    foreach {-> node value} [regexp -all -inline {v\(([^)]+)\)=(\{[^\}]*\}|\S+)} $text] {
        foreach {prefix replacement} $renames {
            if {[string equal -length [string length $prefix] $prefix $node]} {
                lappend entries "v($replacement[string range $node [string length $prefix] end])=$value"
            }
        }
    }
    if {[llength $entries] == 0} {
        error "bench/started.inc gives no guesses for these instances"
    }
    return ".nodeset [join $entries " "]"
}

# Piecewise-linear function of the temperature through a sweep's points
proc model::temperature_table {temperatures values} {
    set pairs {}
    foreach t $temperatures value $values {
        lappend pairs [format %.6g $t] [format %.10g $value]
    }
    return "pwl(temper, [join $pairs {, }])"
}

# tm_bias alone with the diodes that its neighbours put on its outputs
proc model::bias_deck {} {
    set deck [deck_head "model: tm_bias alone"]
    append deck {

* tm_bias with the copy line of tm_fvs, the reference diode of tm_curv and
* the diode of tm_mirror on its outputs
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 0 ib_fvs ib_curv ib_mir tm_bias
vsense_fvs copy_line ib_fvs 0
xcopy1 copy1 copy_line vdd_bias vdd_bias sg13_lv_pmos w=1.25u l=8u
xcopy2 copy2 copy_line copy1 vdd_bias sg13_lv_pmos w=1.25u l=8u
xcopy3 copy3 copy_line copy2 vdd_bias sg13_lv_pmos w=1.25u l=8u
xcopy4 copy_line copy_line copy3 vdd_bias sg13_lv_pmos w=1.25u l=8u
vsense_curv reference_diode ib_curv 0
xreference reference_diode reference_diode vdd_bias vdd_bias sg13_lv_pmos w=20u l=4u ng=20
vsense_mir mirror_diode ib_mir 0
xdiode1 diode1 mirror_diode vdd_bias vdd_bias sg13_lv_pmos w=1.5u l=7.5u
xdiode2 mirror_diode mirror_diode diode1 vdd_bias sg13_lv_pmos w=1.5u l=7.5u

}
    append deck [nodesets {xdut.xbias. xbias. xdut.ib_curv reference_diode xdut.ib_fvs copy_line xdut.ib_mir mirror_diode}]
    append deck {

.control
set num_threads=1
set filetype=binary
save i(vsense_fvs) i(vsense_curv) i(vsense_mir)

* Sweep the temperature, then the supply
dc temp 0 70 2.5
let feed = i(vsense_fvs)
let curv = i(vsense_curv)
let mirror = i(vsense_mir)
write bias.raw feed curv mirror
dc vbias 1.1 1.32 0.11
let feed = i(vsense_fvs)
write bias_supply.raw feed
.endc

.end
}
    return $deck
}

# tm_fvs alone, fed with a share of the bias current of tm_bias and loaded by
# the input pair, with an optional injection into MD2 of a share of it
proc model::fvs_deck {name feed {share 1} {inject 0} {supply 0}} {
    set deck [deck_head "model: tm_fvs alone, $name" bench/load.inc]
    append deck "

vfvs vdd_fvs 0 {vdd}
vddl vddl 0 {vdd}
bfeed feed 0 i = $share * $feed
vin ib feed 0
xfvs vdd_fvs 0 0 ib icorr vfp vfn tm_fvs
xpair vddl 0 vfp vfn tm_load_pair
"
    set saves {i(vin) v(vfp) v(vfn) v(icorr)}
    set lets {"let feed = i(vin)" "let vf = v(vfp) - v(vfn)" "let vfn = v(vfn)" "let vmd2 = v(icorr)"}
    set vectors {feed vf vfn vmd2}
    if {$inject > 0} {
        append deck "binject 0 inject i = $inject * $feed
vinject inject icorr 0
"
        lappend saves i(vinject)
        lappend lets "let inject = i(vinject)"
        lappend vectors inject
    }
    append deck "
.control
set num_threads=1
set filetype=binary
save [join $saves { }]
dc temp 0 70 2.5
[join $lets \n]
write $name.raw [join $vectors { }]
"
    if {$supply} {
        append deck "dc vfvs 1.1 1.32 0.11\nlet vf = v(vfp) - v(vfn)\nwrite fvs_supply.raw vf\n"
    }
    append deck ".endc\n\n.end\n"
    return $deck
}

# tm_curv alone with corr_en high, its icorr port held at the drain voltage of
# MD2, and tm_mirror alone with the next stages on its outputs
proc model::curv_mirror_deck {curv mirror drain} {
    set deck [deck_head "model: tm_curv and tm_mirror alone" bench/load.inc]
    append deck "

vblocks vdd_blocks 0 {vdd}
bcurv curv_feed 0 i = $curv
xcurv vdd_blocks 0 0 vdd_blocks curv_feed icorr_curv tm_curv
vcorrector icorr_curv drain 0
bdrain drain 0 v = $drain

bmirror mirror_feed 0 i = $mirror
xbank vdd_blocks 0 0 mirror_feed vdd_blocks vdd_blocks vdd_blocks vdd_blocks out0 out1 out2 out3 tm_mirror
vm0 out0 load0 0
vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
xload0 load0 0 tm_load_diode
xload1 load1 0 tm_load_diode
xload2 load2 0 tm_load_diode
xload3 load3 0 tm_load_diode

"
    append deck [nodesets {xdut.xcurv. xcurv. xdut.ib_curv curv_feed}]
    append deck {

.control
set num_threads=1
set filetype=binary
save i(vcorrector) i(vm0) i(vm1) i(vm2) i(vm3) @n.xcurv.xptat_diode.nsg13_lv_pmos[ids]
dc temp 0 70 2.5
let icorr = i(vcorrector)
let iout0 = i(vm0)
let iout1 = i(vm1)
let iout2 = i(vm2)
let iout3 = i(vm3)
let ptat = abs(@n.xcurv.xptat_diode.nsg13_lv_pmos[ids])
write curv_mirror.raw icorr iout0 iout1 iout2 iout3 ptat
.endc

.end
}
    return $deck
}

# The whole core as the drift and wake benches drive it
proc model::core_block {pd_drive en_drive} {
    return "
* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* pins through the driver's resistance and the wire to the core
vpd pd_drive 0 $pd_drive
rpd pd_drive pd 10k
cpd pd 0 50f
vcorr corr_drive 0 {vdd}
rcorr corr_drive corr_en 10k
ccorr corr_en 0 50f
ven en_drive 0 $en_drive
ren en_drive en 10k
cen en 0 50f

xdut vdd 0 pd corr_en en en en en vfp vfn iout0 iout1 iout2 iout3 tm_core

* next stages
xpair vddl 0 vfp vfn tm_load_pair
vm0 iout0 load0 0
vm1 iout1 load1 0
vm2 iout2 load2 0
vm3 iout3 load3 0
xload0 load0 0 tm_load_diode
xload1 load1 0 tm_load_diode
xload2 load2 0 tm_load_diode
xload3 load3 0 tm_load_diode
"
}

# The whole core swept in temperature with the corrector on, as the drift bench does
proc model::drift_deck {} {
    set deck [deck_head "model: reference drift of the whole core" cir/tm_core.sp bench/load.inc]
    append deck [core_block 0 {{vdd}}]
    append deck {
.include "} [file join $model::root bench started.inc] {"

.control
set num_threads=1
set filetype=binary
save v(vfp) v(vfn) i(vm0) @n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids]
dc temp 0 70 2.5
let vf = v(vfp) - v(vfn)
let iout0 = i(vm0)
let ptat = abs(@n.xdut.xcurv.xptat_diode.nsg13_lv_pmos[ids])
write drift.raw vf iout0 ptat

* Sweep the rail at the corner's temperature
dc vdd 1.1 1.32 0.02
let vf = v(vfp) - v(vfn)
let iout0 = i(vm0)
write rail.raw vf iout0
.endc

.end
}
    return $deck
}

# The whole core at one temperature: its operating point with pd released for
# the finals, then a pd release on a steady rail as the wake bench drives it
proc model::wake_deck {temperature} {
    variable release
    set edge [expr {$release + 0.1e-6}]
    set deck [deck_head "model: wake of the whole core at $temperature C" cir/tm_core.sp bench/load.inc]
    append deck "\n.temp $temperature\n.param pd_hold=0 en_hold={vdd}\n"
    append deck [core_block "pwl(0 {pd_hold} $release {pd_hold} $edge 0)" "pwl(0 {en_hold} $release {en_hold} $edge {vdd})"]
    append deck {
.include "} [file join $model::root bench started.inc] {"

.control
set num_threads=1
set filetype=binary
save v(vfp) v(vfn) i(vm0) i(vm1) i(vm2) i(vm3)

* Operating point of the started core
op
let vf = v(vfp) - v(vfn)
let vfn = v(vfn)
let iout0 = i(vm0)
let iout1 = i(vm1)
let iout2 = i(vm2)
let iout3 = i(vm3)
write final.raw vf vfn iout0 iout1 iout2 iout3

* Release pd and the enables
alterparam pd_hold=} $::env(SIGNOFF_VDD) {
alterparam en_hold=0
reset
echo "} $model::powered_down_marker {"
tran 0.1u 155u 0 0.5u
let vf = v(vfp) - v(vfn)
let vfn = v(vfn)
let iout0 = i(vm0)
let iout1 = i(vm1)
let iout2 = i(vm2)
let iout3 = i(vm3)
write wake.raw vf vfn iout0 iout1 iout2 iout3
.endc

.end
}
    return $deck
}

# First line of an ngspice log that marks a failed run, trimmed, or "" for a
# clean log. A transient operating point is a failure except after the line
# that opens the power-down point of the wake deck.
proc model::failed_line {text} {
    variable failures
    variable powered_down_marker
    set powered_down 0
    foreach line [split $text \n] {
        if {[string first $powered_down_marker $line] >= 0} {
            set powered_down 1
        }
        foreach pattern $failures {
            if {$powered_down && $pattern eq "Transient op started"} {
                continue
            }
            if {[regexp -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Run one deck in its own folder and check its log and raw files
proc model::simulate {name deck raws} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    foreach raw $raws {
        file delete -force [file join $folder $raw]
    }
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    say "running $name"
    set start [clock milliseconds]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    # Line-buffered stdout keeps the deck's echo lines in order with the
    # notes that ngspice writes to stderr, which the powered-down marker needs
    set failed [catch {exec stdbuf -oL ngspice -b $path >& $log} message options]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice stopped with exit status [lindex $code 2] on $name.sp; see $log"
        }
        error "ngspice did not run $name.sp: $message"
    }
    set line [failed_line $text]
    if {$line ne ""} {
        error "$name.sp failed: \"$line\"; see $log"
    }
    set paths {}
    foreach raw $raws {
        set raw_path [file join $folder $raw]
        if {![file isfile $raw_path]} {
            error "$name.sp wrote no $raw; see $log"
        }
        lappend paths $raw_path
    }
    say [format "%s took %.1f s" $name $seconds]
    return $paths
}

# Fail when a sweep or point left the running state
proc model::check_values {path checks data} {
    variable running
    foreach {name kind} $checks {
        set values [dict get $data $name]
        set lowest [tcl::mathfunc::min {*}$values]
        set highest [tcl::mathfunc::max {*}$values]
        switch -- $kind {
            vf {set bad [expr {$lowest < [dict get $running vf_low] || $highest > [dict get $running vf_high]}]}
            output {set bad [expr {$lowest < [dict get $running output_low]}]}
            ptat {set bad [expr {$lowest < [dict get $running ptat_low]}]}
        }
        if {$bad} {
            error "$path: $name runs from $lowest to $highest, so the circuit is not in its running state"
        }
    }
}

# Compile the model and run its sweeps in Icarus, in the folder work
proc model::run_model {parameters vdd work {corrector 1} {rail_temperature {}}} {
    variable folder
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed, so the model cannot run"
        }
    }
    file mkdir $work
    set image [file join $work sweep.vvp]
    set static [file join $work static.raw]
    set wake [file join $work wake.raw]
    file delete -force $image $static $wake
    set log [file join $work icarus.log]
    say "running the model in Icarus"
    if {[catch {exec iverilog -g2012 -DMODEL_PARAMS=\"$parameters\" -o $image \
            [file join $folder tm_core.sv] [file join $folder sweep.sv] >& $log}]} {
        error "iverilog failed on the model: [first_complaint $log]; see $log"
    }
    set arguments [list +vdd=$vdd +corr_en=$corrector +static=$static +wake=$wake]
    set outputs [list $static $wake]
    if {$rail_temperature ne {}} {
        set rail [file join $work rail.raw]
        file delete -force $rail
        lappend arguments +rail=$rail +temp=$rail_temperature
        lappend outputs $rail
    }
    if {[catch {exec vvp -n $image {*}$arguments >>& $log}]} {
        error "the model stopped in vvp: [first_complaint $log]; see $log"
    }
    foreach path $outputs {
        if {![file isfile $path]} {
            error "the model wrote no [file tail $path]; see $log"
        }
    }
    return $outputs
}

# First line of a log that says what went wrong
proc model::first_complaint {log} {
    set channel [open $log r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        if {[regexp {tm_core\S*: |error|FATAL} $line]} {
            return [string trim $line]
        }
    }
    return [expr {[llength $lines] > 0 ? [string trim [lindex $lines end]] : "no output"}]
}

# Settling time of each output in us and the worst of them, as the wake row reads it
# With no finals, each output's last point is its final value, as for the model.
proc model::settling {wake_path plot_index {finals {}}} {
    variable release
    set plot [rawfile::select [rawfile::read $wake_path] -scale time -index $plot_index]
    set times [rawfile::scale $plot]
    set hold [expr {$settle::hold_share * ([lindex $times end] - $release)}]
    set worst 0.0
    set each {}
    foreach name {vf iout0 iout1 iout2 iout3} {
        set values [fit::vector $plot $name]
        set final [expr {[dict exists $finals $name] ? [dict get $finals $name] : [lindex $values end]}]
        set band [expr {[dict get $fit::bands $name] / 100.0 * abs($final)}]
        if {[catch {settle::measure $times $values $final $band $release $hold} seconds]} {
            error "$wake_path: $name: $seconds"
        }
        dict set each $name [expr {$seconds * 1e6}]
        set worst [expr {max($worst, $seconds * 1e6)}]
    }
    return [list $worst $each]
}

# Name the run and the source of each block for the parameter header
proc model::run_text {} {
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    set blocks {}
    foreach cell {tm_bias tm_fvs tm_curv tm_mirror} {
        set kind schematic
        if {[regexp -line "^\\* $cell, extracted" $text]} {
            set kind extracted
        }
        lappend blocks "$cell $kind"
    }
    set corner $::env(SIGNOFF_CORNER)
    return "signoff bench model at corner $corner ($::env(SIGNOFF_VDD) V), [join $blocks {, }]"
}

# Simulate the blocks alone and the whole core. Returns the options of the fit
# and the raw files of the reference runs.
proc model::run_circuits {vdd directory} {
    variable wake_temperatures
    variable release
    variable feeds
    variable injections

    # Run tm_bias alone and take its output currents as feeds of the others
    lassign [simulate bias [bias_deck] {bias.raw bias_supply.raw}] bias_raw bias_supply_raw
    set bias [fit::sweep $bias_raw {feed curv mirror}]
    set temperatures [dict get $bias scale]
    check_values $bias_raw {feed output curv output mirror output} $bias
    set feed [temperature_table $temperatures [dict get $bias feed]]

    # Run tm_fvs alone at the bias current, at feeds around it and with injections into MD2
    lassign [simulate fvs [fvs_deck fvs $feed 1 0 1] {fvs.raw fvs_supply.raw}] fvs_raw fvs_supply_raw
    set fvs [fit::sweep $fvs_raw {vf vmd2} $temperatures]
    check_values $fvs_raw {vf vf} $fvs
    set feed_raws {}
    foreach {name share} $feeds {
        lappend feed_raws {*}[simulate fvs_$name [fvs_deck fvs_$name $feed $share] [list fvs_$name.raw]]
    }
    set inject_raws {}
    foreach {name share} $injections {
        lappend inject_raws {*}[simulate fvs_$name [fvs_deck fvs_$name $feed 1 $share] [list fvs_$name.raw]]
    }

    # Run tm_curv and tm_mirror alone at their feeds
    set drain [temperature_table $temperatures [dict get $fvs vmd2]]
    lassign [simulate curv_mirror [curv_mirror_deck [temperature_table $temperatures [dict get $bias curv]] \
        [temperature_table $temperatures [dict get $bias mirror]] $drain] {curv_mirror.raw}] curv_mirror_raw
    check_values $curv_mirror_raw {iout0 output iout1 output iout2 output iout3 output ptat ptat} \
        [fit::sweep $curv_mirror_raw {iout0 iout1 iout2 iout3 ptat} $temperatures]

    # Run the whole core for the reference and the wake law
    lassign [simulate drift [drift_deck] {drift.raw rail.raw}] drift_raw rail_raw
    check_values $drift_raw {vf vf iout0 output ptat ptat} [fit::sweep $drift_raw {vf iout0 ptat}]
    set rail [rawfile::select [rawfile::read $rail_raw] -index 1]
    check_values $rail_raw {vf vf iout0 output} \
        [dict create vf [fit::vector $rail vf] iout0 [fit::vector $rail iout0]]
    set wakes {}
    set options [dict create fvs-raw $fvs_raw feed-raw $feed_raws inject-raw $inject_raws \
        corrector-raw $curv_mirror_raw mirror-raw $curv_mirror_raw bias-supply-raw $bias_supply_raw \
        fvs-supply-raw $fvs_supply_raw release $release vdd $vdd run [run_text] \
        out [file join $directory params.txt] wake {}]
    foreach temperature $wake_temperatures {
        lassign [simulate wake_$temperature [wake_deck $temperature] {final.raw wake.raw}] final_raw wake_raw
        set point [lindex [rawfile::read $final_raw] 0]
        set finals {}
        foreach name {vf iout0 iout1 iout2 iout3} {
            dict set finals $name [fit::vector $point $name]
        }
        check_values $final_raw {vf vf iout0 output iout1 output iout2 output iout3 output} $finals
        dict lappend options wake $temperature:$wake_raw:$final_raw
        dict set wakes $temperature [list $wake_raw $final_raw]
    }

    return [dict create options $options drift $drift_raw rail $rail_raw wakes $wakes]
}

# Compare the model with the transistors. Returns the figures.
proc model::compare {runs static_raw model_wake_raw log} {
    variable wake_temperatures
    set drift_raw [dict get $runs drift]
    set wakes [dict get $runs wakes]

    # Compare the floating voltage over temperature
    set reference [rawfile::select [rawfile::read $drift_raw] -scale temp-sweep]
    set model [rawfile::select [rawfile::read $static_raw] -scale temp-sweep]
    set temperatures [rawfile::scale $reference]
    set transistors [rawfile::vector $reference vf]
    set model_temperatures [rawfile::scale $model]
    set model_vf [rawfile::vector $model vf]
    set nominal [drift::interpolate $temperatures $transistors 25.0]
    set worst 0.0
    foreach t $temperatures value $transistors {
        set difference [expr {abs([drift::interpolate $model_temperatures $model_vf $t] - $value)}]
        puts $log [format "vf at %4.1f C: transistors %.6f mV, model %.6f mV" $t [expr {$value * 1e3}] \
            [expr {[drift::interpolate $model_temperatures $model_vf $t] * 1e3}]]
        set worst [expr {max($worst, $difference)}]
    }
    set error_pct [expr {$worst / abs($nominal) * 100.0}]
    set model_drift [drift::measure $model_temperatures $model_vf]
    set transistor_drift [drift::measure $temperatures $transistors]
    puts $log [format "drift: transistors %.4f%%, model %.4f%%" [dict get $transistor_drift drift_pct] [dict get $model_drift drift_pct]]

    # Compare the settling times at each end of the range
    set model_worst 0.0
    set transistor_worst 0.0
    set wake_error 0.0
    set index 0
    foreach temperature $wake_temperatures {
        incr index
        lassign [dict get $wakes $temperature] wake_raw final_raw
        set operating_point [lindex [rawfile::read $final_raw] 0]
        set finals {}
        foreach name {vf iout0 iout1 iout2 iout3} {
            dict set finals $name [lindex [fit::vector $operating_point $name] 0]
        }
        lassign [settling $wake_raw 1 $finals] transistor_settle transistor_each
        lassign [settling $model_wake_raw $index] model_settle model_each
        puts $log "settling at $temperature C in us: transistors $transistor_each, model $model_each"
        set model_worst [expr {max($model_worst, $model_settle)}]
        set transistor_worst [expr {max($transistor_worst, $transistor_settle)}]
        set wake_error [expr {max($wake_error, abs($model_settle - $transistor_settle) / $transistor_settle * 100.0)}]
    }

    return [dict create error_pct $error_pct \
        vf25_mv [expr {[drift::interpolate $model_temperatures $model_vf 25.0] * 1e3}] \
        drift_pct [dict get $model_drift drift_pct] settle_us $model_worst \
        transistor_settle_us $transistor_worst wake_error_pct $wake_error]
}

# Worst difference of the model from the transistors across the rail at the
# corner's temperature, as a share of the transistors' vf there, in %
proc model::compare_rail {drift_raw rail_raw model_rail_raw temperature vdd log} {
    set reference [rawfile::select [rawfile::read $rail_raw] -index 1]
    set model [rawfile::select [rawfile::read $model_rail_raw] -index 1]
    set supplies [rawfile::scale $reference]
    set transistors [rawfile::vector $reference vf]
    set model_supplies [rawfile::scale $model]
    set model_vf [rawfile::vector $model vf]
    set nominal [drift::interpolate $supplies $transistors $vdd]

    # Check that the rail sweep ran at the corner's temperature
    set drift [rawfile::select [rawfile::read $drift_raw] -scale temp-sweep]
    set at_corner [drift::interpolate [rawfile::scale $drift] [rawfile::vector $drift vf] $temperature]
    if {abs($at_corner - $nominal) > 1e-6} {
        error [format "the rail sweep gives %.6f mV at %g V, the temperature sweep %.6f mV at %g C" \
            [expr {$nominal * 1e3}] $vdd [expr {$at_corner * 1e3}] $temperature]
    }

    set worst 0.0
    foreach supply $supplies value $transistors {
        set predicted [drift::interpolate $model_supplies $model_vf $supply]
        puts $log [format "vf at %.2f V: transistors %.6f mV, model %.6f mV" $supply \
            [expr {$value * 1e3}] [expr {$predicted * 1e3}]]
        set worst [expr {max($worst, abs($predicted - $value))}]
    }
    return [expr {$worst / abs($nominal) * 100.0}]
}

# Largest change between the model run from the fresh fit and from the committed
# file, in vf over temperature and in the settling time, as a share in %
proc model::committed_change {fresh_static fresh_wake committed_static committed_wake log} {
    variable wake_temperatures
    set fresh [rawfile::select [rawfile::read $fresh_static] -scale temp-sweep]
    set committed [rawfile::select [rawfile::read $committed_static] -scale temp-sweep]
    set temperatures [rawfile::scale $fresh]
    set fresh_vf [rawfile::vector $fresh vf]
    set committed_vf [rawfile::vector $committed vf]
    if {[rawfile::scale $committed] ne $temperatures} {
        error "the committed parameters gave another temperature sweep"
    }
    set nominal [drift::interpolate $temperatures $fresh_vf 25.0]
    set worst 0.0
    foreach a $fresh_vf b $committed_vf {
        set worst [expr {max($worst, abs($a - $b) / abs($nominal) * 100.0)}]
    }

    set index 0
    foreach temperature $wake_temperatures {
        incr index
        set a [lindex [settling $fresh_wake $index] 0]
        set b [lindex [settling $committed_wake $index] 0]
        set worst [expr {max($worst, abs($a - $b) / $a * 100.0)}]
    }
    puts $log [format "committed parameters: largest change %.4f%%" $worst]
    return $worst
}

proc model::main {} {
    variable environment
    variable root

    # Check the inputs of the run
    foreach name $environment {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set vdd [cli::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    set directory $::env(SIGNOFF_DIR)

    # Simulate, fit and run the model
    set runs [run_circuits $vdd $directory]
    set parameters [fit::parameters [dict get $runs options]]
    say "wrote $parameters"
    set temperature [cli::number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    lassign [run_model $parameters $vdd [file join $directory icarus] 1 $temperature] \
        static_raw model_wake_raw model_rail_raw

    # Compare and print the figures
    set log [open [file join $directory model.log] w]
    set figures [compare $runs $static_raw $model_wake_raw $log]
    dict set figures supply_error_pct [compare_rail [dict get $runs drift] [dict get $runs rail] \
        $model_rail_raw $temperature $vdd $log]

    # Run the committed parameters of this corner, which the sequencer's bench reads
    # Without them committed_change_pct is left out, so that its row fails as
    # not measured while the rows of the fresh fit are still judged.
    set committed [file join $root model params $::env(SIGNOFF_CORNER).txt]
    if {[file isfile $committed]} {
        lassign [run_model $committed $vdd [file join $directory committed]] committed_static committed_wake
        dict set figures committed_change_pct [committed_change $static_raw $model_wake_raw \
            $committed_static $committed_wake $log]
    } else {
        say "$committed is missing, so committed_change_pct is not printed; run make model-params"
        puts $log "committed parameters: $committed is missing"
    }
    close $log
    dict for {name value} $figures {
        puts [cli::figure $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
    exit 0
}
