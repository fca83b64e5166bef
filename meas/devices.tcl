# sg13_lv device tables

source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] cli.tcl]

namespace eval devices {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners {tt ss ff sf fs}
    variable types {nmos pmos}
    variable lengths {0.13 0.5 1 2 5 10}
    variable widths {0.3 1 2 5 10}
    variable temperatures {0 25 70}

    # Drain bias, and the two drains around it that give the output conductance
    variable drain 0.4
    variable drain_step 0.05

    # Gate sweep in V: first, last, step
    variable sweep {-0.4 1.2 0.002}

    # Currents per square (A times W/L)
    variable threshold_density 100e-9
    variable weak_density 10e-9
    variable slope_density 1e-9

    # Least ratio of the slope current to the smallest current of its sweep
    variable leakage_margin 20

    # Reference geometries of the threshold differences, W and L in um
    variable length_reference {10 10}
    variable width_reference_length 5

    variable boltzmann_over_charge 8.617333262e-5

    variable usage {usage: tclsh meas/devices.tcl [options]
  --output FILE     Markdown tables to write (default doc/devices.md)
  --work DIR        folder for the decks, logs and raw files (default build/devices)
  --corners LIST    process corners, e.g. "tt ss" (default "tt ss ff sf fs")
  --jobs N          ngspice runs at a time, 1 or 2 (default 1)}
}

# List every device of a deck: type, W, L, drain voltage and source name
proc devices::device_list {} {
    variable types
    variable lengths
    variable widths
    variable drain
    variable drain_step

    set devices {}
    set index 0
    foreach type $types {
        foreach length $lengths {
            foreach width $widths {
                foreach offset {0 -1 1} {
                    incr index
                    set vds [expr {$drain + $offset * $drain_step}]
                    lappend devices [dict create type $type width $width length $length \
                        vds $vds offset $offset source vd$index node d$index]
                }
            }
        }
    }
    return $devices
}

# List the diode-connected copies, one for each type and geometry
proc devices::diode_list {} {
    variable types
    variable lengths
    variable widths

    set diodes {}
    set index 0
    foreach type $types {
        foreach length $lengths {
            foreach width $widths {
                incr index
                lappend diodes [dict create type $type width $width length $length node g$index]
            }
        }
    }
    return $diodes
}

# Write the deck of one corner
proc devices::write_deck {corner folder devices diodes} {
    variable temperatures
    variable sweep
    variable threshold_density
    variable weak_density

    set lines [list "* sg13_lv transfer curves, corner $corner" ""]
    lappend lines ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$corner"
    # Tighter tolerances than reltol=1e-4 change no figure; abstol below 1e-12 stalls the sweep
    lappend lines ".option reltol=1e-4" ""
    lappend lines "* Gate lines, the pMOS one mirrored below ground"
    lappend lines "vgn gn 0 0" "egp gp 0 gn 0 -1" ""
    lappend lines "* Devices with source and body at ground, each with its own drain source"
    foreach device $devices {
        dict with device {
            set gate [expr {$type eq "nmos" ? "gn" : "gp"}]
            set sign [expr {$type eq "nmos" ? "" : "-"}]
            lappend lines "$source $node 0 $sign[format %g $vds]"
            lappend lines "x$node $node $gate 0 0 sg13_lv_$type w=[format %g $width]u l=[format %g $length]u ng=1"
        }
    }

    # Each diode copies the density source times its W/L
    lappend lines "" "* Diode-connected copies fed with a current per square"
    lappend lines "ij 0 j $weak_density" "vsense j 0 0"
    foreach diode $diodes {
        dict with diode {
            set squares [format %.6g [expr {double($width) / $length}]]
            if {$type eq "nmos"} {
                lappend lines "f$node 0 $node vsense $squares"
            } else {
                lappend lines "f$node $node 0 vsense $squares"
            }
            lappend lines "x$node $node $node 0 0 sg13_lv_$type w=[format %g $width]u l=[format %g $length]u ng=1"
        }
    }

    lappend lines "" ".control"
    set vectors [concat [lmap device $devices {string cat i( [dict get $device source] )}] \
        [lmap diode $diodes {string cat v( [dict get $diode node] )}]]
    lappend lines "save [join $vectors { }]"
    set density_step [expr {$threshold_density - $weak_density}]
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature"
        lappend lines "dc vgn [join $sweep { }]"
        lappend lines "write [raw_name $corner $temperature]"
        lappend lines "dc ij $weak_density $threshold_density $density_step"
        lappend lines "write [raw_name $corner $temperature diode]"
    }
    lappend lines ".endc" ".end"

    set path [file join $folder "devices_$corner.sp"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc devices::raw_name {corner temperature {kind ""}} {
    if {$kind eq ""} {
        return "devices_${corner}_${temperature}.raw"
    }
    return "devices_${corner}_${temperature}_$kind.raw"
}

# Write the ngspice start-up file that loads the kit's PSP model
proc devices::write_init {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the sg13_lv models cannot be found"
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach name {psp103.osdi psp103_nqs.osdi} {
        set path [file join $osdi $name]
        if {![file exists $path]} {
            error "the kit's model $path does not exist"
        }
        lappend lines "osdi '$path'"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Start ngspice on a deck in its folder, returning the pipe
proc devices::start {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice is not on the PATH"
    }
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    # Open the pipe for writing because its output goes to the log; close waits for the run
    set pipe [open |[list {*}$program -b [file tail $deck] > [file tail $log] 2>@1] w]
    cd $here
    return [list $pipe $deck $log]
}

# Wait for one ngspice run and check its log
proc devices::finish {run} {
    lassign $run pipe deck log
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\merror:|aborted} $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck, see $log"
        }
    }
}

# Run the decks, at most jobs at a time
proc devices::simulate {decks jobs} {
    set running {}
    foreach deck $decks {
        puts "devices: simulating [file tail $deck]"
        flush stdout
        lappend running [start $deck]
        if {[llength $running] >= $jobs} {
            finish [lindex $running 0]
            set running [lrange $running 1 end]
        }
    }
    foreach run $running {
        finish $run
    }
}

# Gate voltage at which the current reaches target, and d ln(ID) / dVGS there.
# ln(ID) is fitted by a parabola through the three sweep points nearest the crossing.
proc devices::crossing {gates logs target} {
    set goal [expr {log($target)}]
    set last [expr {[llength $logs] - 1}]

    # Search down from the top so that leakage near the bottom cannot matter
    set k [expr {$last - 1}]
    while {$k >= 0 && [lindex $logs $k] >= $goal} {
        incr k -1
    }
    if {$k < 1 || [lindex $logs $last] < $goal} {
        error "the current [format %.3g $target] A is not reached inside the gate sweep"
    }
    if {$k + 2 > $last} {
        error "the current [format %.3g $target] A is reached only at the end of the gate sweep"
    }
    set fraction [expr {($goal - [lindex $logs $k]) / ([lindex $logs $k+1] - [lindex $logs $k])}]
    set first [expr {$fraction < 0.5 ? $k - 1 : $k}]
    lassign [lrange $gates $first $first+2] x0 x1 x2
    lassign [lrange $logs $first $first+2] y0 y1 y2

    # Newton steps on the parabola, from the straight-line estimate
    set x [expr {[lindex $gates $k] + $fraction * ([lindex $gates $k+1] - [lindex $gates $k])}]
    for {set step 0} {$step < 20} {incr step} {
        set value [parabola $x $x0 $x1 $x2 $y0 $y1 $y2]
        set slope [parabola_slope $x $x0 $x1 $x2 $y0 $y1 $y2]
        if {!($slope > 0.0)} {
            error "the transfer curve is not rising at [format %.3g $target] A"
        }
        set change [expr {($goal - $value) / $slope}]
        set x [expr {$x + $change}]
        if {abs($change) < 1e-12} {
            break
        }
    }
    return [list $x [parabola_slope $x $x0 $x1 $x2 $y0 $y1 $y2]]
}

# ln(ID) at a gate voltage, from the parabola through the nearest three points
proc devices::log_current {gates logs gate} {
    set step [expr {[lindex $gates 1] - [lindex $gates 0]}]
    set k [expr {int(round(($gate - [lindex $gates 0]) / $step))}]
    set k [expr {max(1, min([llength $gates] - 2, $k))}]
    lassign [lrange $gates $k-1 $k+1] x0 x1 x2
    lassign [lrange $logs $k-1 $k+1] y0 y1 y2
    return [parabola $gate $x0 $x1 $x2 $y0 $y1 $y2]
}

proc devices::parabola {x x0 x1 x2 y0 y1 y2} {
    expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}
}

proc devices::parabola_slope {x x0 x1 x2 y0 y1 y2} {
    expr {$y0 * (2.0 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * (2.0 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * (2.0 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}
}

# Extract every figure of one corner from its raw files. Returns a dict keyed
# by {type width length temperature}.
proc devices::extract {corner folder devices diodes} {
    variable temperatures
    variable threshold_density
    variable weak_density
    variable slope_density
    variable drain_step
    variable boltzmann_over_charge
    variable leakage_margin

    set results {}
    foreach temperature $temperatures {
        set path [file join $folder [raw_name $corner $temperature]]
        set plots [rawfile::read $path]
        if {[llength $plots] != 1} {
            error "$path: holds [llength $plots] plots, one was written"
        }
        set plot [lindex $plots 0]
        set gates [rawfile::scale $plot]
        set thermal [expr {$boltzmann_over_charge * ($temperature + 273.15)}]

        # Take the log of every drain current once
        set curves {}
        foreach device $devices {
            set currents [rawfile::vector $plot i([dict get $device source])]
            set logs {}
            foreach current $currents {
                set current [expr {abs($current)}]
                if {$current <= 0.0} {
                    error "$path: drain current of [dict get $device source] is zero"
                }
                lappend logs [expr {log($current)}]
            }
            dict set curves [dict get $device source] $logs
        }

        foreach device $devices {
            if {[dict get $device offset] != 0} {
                continue
            }
            dict with device {}
            set squares [expr {double($width) / $length}]
            set logs [dict get $curves $source]
            set label "$corner $type W $width L $length at $temperature C"

            # Keep the slope current well above the drain leakage of the sweep
            set margin [expr {$slope_density * $squares / exp([tcl::mathfunc::min {*}$logs])}]
            if {$margin < $leakage_margin} {
                error "$path: $label: the current at $slope_density A per square is only\
                    [format %.1f $margin] times the smallest current of the sweep"
            }
            if {[catch {
                lassign [crossing $gates $logs [expr {$threshold_density * $squares}]] threshold strong_slope
                lassign [crossing $gates $logs [expr {$weak_density * $squares}]] weak_gate weak_slope
                lassign [crossing $gates $logs [expr {$slope_density * $squares}]] - low_slope
            } message]} {
                error "$path: $label: $message"
            }

            # Output conductance from the drains on either side, at the same gate voltage
            set number [string range $source 2 end]
            set below [dict get $curves vd[expr {$number + 1}]]
            set above [dict get $curves vd[expr {$number + 2}]]
            set lambdas {}
            foreach gate [list $weak_gate $threshold] {
                lappend lambdas [expr {([log_current $gates $above $gate] - [log_current $gates $below $gate])
                    / (2.0 * $drain_step)}]
            }

            dict set results [list $type $width $length $temperature] [dict create \
                threshold $threshold \
                slope_factor [expr {1.0 / ($thermal * $low_slope)}] leakage_margin $margin \
                gm_weak $weak_slope gm_threshold $strong_slope \
                lambda_weak [lindex $lambdas 0] lambda_threshold [lindex $lambdas 1]]
        }

        # Read the diode voltages at the weak-inversion density
        set path [file join $folder [raw_name $corner $temperature diode]]
        set plots [rawfile::read $path]
        if {[llength $plots] != 1} {
            error "$path: holds [llength $plots] plots, one was written"
        }
        set plot [lindex $plots 0]
        set densities [rawfile::scale $plot]
        if {[llength $densities] != 2 || abs([lindex $densities 0] / $weak_density - 1.0) > 1e-9} {
            error "$path: the density sweep is not $weak_density and $threshold_density A"
        }
        foreach diode $diodes {
            dict with diode {}
            dict set results [list $type $width $length $temperature] diode_gate \
                [expr {abs([lindex [rawfile::vector $plot v($node)] 0])}]
        }
    }
    return $results
}

# Cell with the values at every temperature, e.g. "412.3 / 398.1 / 371.0"
proc devices::cell {results type width length key format {scale 1.0}} {
    variable temperatures
    set values {}
    foreach temperature $temperatures {
        lappend values [format $format [expr {$scale * [dict get $results [list $type $width $length $temperature] $key]}]]
    }
    return [join $values " / "]
}

# Difference against a reference geometry: cell at every temperature and the
# coefficient from the ends of the range in uV/K
proc devices::difference {results type geometry reference key} {
    variable temperatures
    set values {}
    foreach temperature $temperatures {
        lappend values [expr {[dict get $results [list $type {*}$geometry $temperature] $key]
            - [dict get $results [list $type {*}$reference $temperature] $key]}]
    }
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    set coefficient [expr {([lindex $values end] - [lindex $values 0]) / $span * 1e6}]
    return [list [join [lmap value $values {format %.2f [expr {$value * 1e3}]}] " / "] [format %.1f $coefficient]]
}

proc devices::type_name {type} {
    return [expr {$type eq "nmos" ? "nMOS" : "pMOS"}]
}

proc devices::number {value} {
    return [string trimright [string trimright [format %.2f $value] 0] .]
}

# Find the smallest and largest value of one figure over every corner
proc devices::extremes {results key} {
    set low ""
    set high ""
    dict for {corner rows} $results {
        dict for {row figures} $rows {
            set value [dict get $figures $key]
            if {$low eq "" || $value < [lindex $low 0]} {
                set low [list $value $corner {*}$row]
            }
            if {$high eq "" || $value > [lindex $high 0]} {
                set high [list $value $corner {*}$row]
            }
        }
    }
    return [list $low $high]
}

# Write the Markdown document
proc devices::document {path results corners command} {
    variable types
    variable lengths
    variable widths
    variable temperatures
    variable drain
    variable drain_step
    variable sweep
    variable threshold_density
    variable weak_density
    variable slope_density
    variable length_reference
    variable width_reference_length

    set threshold_na [number [expr {$threshold_density * 1e9}]]
    set weak_na [number [expr {$weak_density * 1e9}]]
    set slope_na [number [expr {$slope_density * 1e9}]]
    set low [lindex $temperatures 0]
    set high [lindex $temperatures end]
    set temperature_text "[join [lrange $temperatures 0 end-1] {, }] and $high C"
    set corner_text [expr {[llength $corners] > 1
        ? "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]" : [lindex $corners 0]}]
    set smallest [format %.3g [expr {$weak_density * [lindex $widths 0] / [lindex $lengths end] * 1e9}]]
    set largest [format %.3g [expr {$weak_density * [lindex $widths end] / [lindex $lengths 0] * 1e9}]]
    lassign [extremes $results lambda_weak] lambda_low lambda_high
    lassign [extremes $results diode_gate] diode_low
    lassign [extremes $results leakage_margin] margin_low
    lassign $diode_low diode_value diode_corner diode_type diode_width diode_length diode_temperature

    set text "# sg13_lv device tables\n\n"
    append text "This document is generated by `meas/devices.tcl` with `make devices`, which runs `$command`.\
        Do not edit it by hand. Change the script and run it again.\n\n"
    append text "The tables give the threshold voltage, the subthreshold slope factor, gm/ID and the output conductance\
        of single sg13_lv nMOS and pMOS devices against W, L and temperature at the process corners $corner_text.\
        They are taken at the weak-inversion current densities of the bias core, so you can size tm_fvs and\
        the mirrors from them directly.\n\n"

    append text "## Bias and extraction\n\n"
    append text "Each device is one finger (ng=1) with its source and body at ground, so the body effect is not included.\
        Junction areas come from the kit's subcircuit. The drain is held at $drain V and the gate is swept from\
        [lindex $sweep 0] to [lindex $sweep 1] V in [number [expr {[lindex $sweep 2] * 1e3}]] mV steps at $temperature_text.\
        pMOS voltages are given as magnitudes. A current density J per square means a drain current of J·W/L,\
        so at $weak_na nA per square the devices carry $smallest nA (W [lindex $widths 0] µm, L [lindex $lengths end] µm)\
        to $largest nA (W [lindex $widths end] µm, L [lindex $lengths 0] µm).\
        Crossings and slopes are read from a parabola in ln(ID) through the three nearest sweep points.\
        The current at which n is taken is at least [format %.0f [lindex $margin_low 0]] times the smallest current\
        of its sweep (worst case [type_name [lindex $margin_low 2]] W [lindex $margin_low 3] µm, L [lindex $margin_low 4] µm\
        at [lindex $margin_low 1] and [lindex $margin_low 5] C), so drain leakage moves n by at most about\
        [format %.0f [expr {100.0 / [lindex $margin_low 0]}]]%.\n\n"
    append text "| Quantity | Unit | Extraction |\n|---|---|---|\n"
    append text "| Vth | mV | Constant-current threshold, the VGS at which ID = $threshold_na nA·W/L at VDS = $drain V |\n"
    append text "| n | | Subthreshold slope factor, 1 / (VT · d ln ID / dVGS) at $slope_na nA·W/L, with VT = kT/q |\n"
    append text "| gm/ID | 1/V | d ln ID / dVGS at $weak_na nA·W/L and at $threshold_na nA·W/L |\n"
    append text "| λ | 1/V | gds/ID, the difference of ln ID at VDS = [number [expr {$drain + $drain_step}]] and\
        [number [expr {$drain - $drain_step}]] V over [number [expr {2 * $drain_step}]] V, at the VGS that gives\
        $weak_na or $threshold_na nA·W/L at $drain V |\n"
    append text "| ΔVth | mV | Vth of a geometry minus Vth of its reference geometry, at the same corner and temperature |\n"
    append text "| Diode ΔVGS | mV | VGS of a diode-connected device (VDS = VGS) fed with $weak_na nA·W/L, minus that of its reference geometry |\n"
    append text "| TC | µV/K | Temperature coefficient of a difference, (Δ at $high C − Δ at $low C) / [expr {$high - $low}] K |\n\n"
    append text "The length series (W [lindex $length_reference 0] µm) is referred to W [lindex $length_reference 0] µm\
        and L [lindex $length_reference 1] µm, and the width series (L $width_reference_length µm) to\
        W [lindex $length_reference 0] µm and L $width_reference_length µm.\
        Every cell with three values gives them at $temperature_text.\n\n"
    append text "Use the diode columns for the floating voltage, because MD1, MD2, M3 and M4 are diodes.\
        They differ from ΔVth for two reasons. Each diode sits at its own VDS, which the output conductance of\
        this kit (λ from [format %.2g [lindex $lambda_low 0]] to [format %.3g [lindex $lambda_high 0]] per volt\
        at $weak_na nA per square) turns into a shift of VGS. A diode whose VGS is only a few VT is also out of\
        saturation, as in the lowest case here: [format %.0f [expr {$diode_value * 1e3}]] mV for\
        [type_name $diode_type] W $diode_width µm, L $diode_length µm at $diode_corner and $diode_temperature C.\n"

    foreach corner $corners {
        set rows [dict get $results $corner]
        append text "\n## Corner $corner (mos_$corner)\n"
        foreach type $types {
            append text "\n### [type_name $type]\n\n"
            append text "| W (µm) | L (µm) | Vth (mV) | n | gm/ID at $weak_na nA/sq (1/V) | gm/ID at $threshold_na nA/sq (1/V)\
                | λ at $weak_na nA/sq (1/V) | λ at $threshold_na nA/sq (1/V) |\n"
            append text "|---:|---:|---|---|---|---|---|---|\n"
            foreach length $lengths {
                foreach width $widths {
                    append text "| $width | $length\
                        | [cell $rows $type $width $length threshold %.1f 1e3]\
                        | [cell $rows $type $width $length slope_factor %.3f]\
                        | [cell $rows $type $width $length gm_weak %.1f]\
                        | [cell $rows $type $width $length gm_threshold %.1f]\
                        | [cell $rows $type $width $length lambda_weak %#.3g]\
                        | [cell $rows $type $width $length lambda_threshold %#.3g] |\n"
                }
            }
        }

        foreach type $types {
            append text "\n### [type_name $type] threshold differences\n\n"
            append text "| Geometry | Reference | ΔVth (mV) | TC (µV/K) | Diode ΔVGS (mV) | TC (µV/K) |\n"
            append text "|---|---|---|---:|---|---:|\n"
            set reference $length_reference
            foreach length $lengths {
                set geometry [list [lindex $length_reference 0] $length]
                if {$geometry ne $reference} {
                    append text [difference_row $rows $type $geometry $reference]
                }
            }
            set reference [list [lindex $length_reference 0] $width_reference_length]
            foreach width $widths {
                set geometry [list $width $width_reference_length]
                if {$geometry ne $reference} {
                    append text [difference_row $rows $type $geometry $reference]
                }
            }
        }
    }

    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc devices::difference_row {results type geometry reference} {
    lassign [difference $results $type $geometry $reference threshold] threshold threshold_tc
    lassign [difference $results $type $geometry $reference diode_gate] weak weak_tc
    return "| W [lindex $geometry 0], L [lindex $geometry 1] | W [lindex $reference 0], L [lindex $reference 1]\
        | $threshold | $threshold_tc | $weak | $weak_tc |\n"
}

proc devices::main {arguments} {
    variable root
    variable corners

    set options [cli::parse $arguments {
        --output {single doc/devices.md} --work {single build/devices}
        --corners {single} --jobs {single 1}
    }]
    set selected $corners
    if {[dict exists $options corners]} {
        set selected [dict get $options corners]
        foreach corner $selected {
            if {$corner ni $corners} {
                cli::usage_error "unknown corner \"$corner\" (known: $corners)"
            }
        }
    }
    set jobs [dict get $options jobs]
    if {$jobs ni {1 2}} {
        cli::usage_error "--jobs must be 1 or 2, not \"$jobs\""
    }
    set work [file normalize [file join $root [dict get $options work]]]
    set output [file normalize [file join $root [dict get $options output]]]

    # Write the decks
    file mkdir $work
    write_init $work
    set devices [device_list]
    set diodes [diode_list]
    set decks [lmap corner $selected {write_deck $corner $work $devices $diodes}]
    foreach corner $selected {
        foreach temperature $devices::temperatures {
            file delete [file join $work [raw_name $corner $temperature]] \
                [file join $work [raw_name $corner $temperature diode]]
        }
    }

    simulate $decks $jobs

    # Extract and write the tables
    set results {}
    foreach corner $selected {
        puts "devices: extracting corner $corner"
        flush stdout
        dict set results $corner [extract $corner $work $devices $diodes]
    }
    # Name only the options that change the tables
    set command "tclsh meas/devices.tcl"
    if {[dict exists $options corners]} {
        append command " --corners \"$selected\""
    }
    file mkdir [file dirname $output]
    document $output $results $selected $command
    puts "devices: wrote [file tail $output]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cli::run devices $devices::usage {devices::main $::argv}
}
