# Datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas drift.tcl]
source [file join $root meas settle.tcl]

namespace eval plot {
    variable config signoff/core.toml
    variable published doc/plots
    variable folder build/plot
    variable output build/plot/doc
    variable generator "meas/plot.tcl (make plot)"
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable all_corners $corners
    variable processes {tt tt ss_cold ss ff_hot ff sf_cold sf fs_hot fs}
    variable colours {tt #1f5fa8 ss_cold #2e8b57 ff_hot #c0392b sf_cold #8e44ad fs_hot #d68910}
    variable schematic 0
    variable wake_temp 0
    variable release 100e-6
    variable jobs [expr {[info exists ::env(CORES)] ? $::env(CORES) : 2}]

    variable usage {usage: tclsh meas/plot.tcl [--reuse] [--from-run FOLDER] [--corner LIST] [--schematic] [--work FOLDER]
  --reuse            draw again from the runs that make plot left in the work folder
  --from-run FOLDER  read the raw files of a whole sign-off run of signoff/core.toml
                     (e.g. build/signoff/core) instead of running the benches
  --corner LIST      draw these corners only, with commas between them; doc/plots
                     is written only when every corner is drawn
  --schematic        simulate the schematics even where a block is drawn
  --work FOLDER      folder of the runs and curves (default build/plot)}
}

# Describe each bench run
proc plot::runs {} {
    variable corners
    variable wake_temp
    set runs {}
    foreach corner $corners {
        lappend runs [dict create name drift_$corner bench drift corner $corner at "" case $corner]
    }
    foreach corner $corners {
        lappend runs [dict create name supply_$corner bench supply corner $corner at "" case $corner]
    }
    foreach corner $corners {
        lappend runs [dict create name wake_$corner bench wake corner $corner at temp=$wake_temp \
            case [format %s_temp_%.1f $corner $wake_temp]]
    }
    return $runs
}

# Find where a run keeps its netlists and raw files, and the command that made it
proc plot::locate {run source} {
    variable folder
    variable config
    variable schematic
    if {$source eq ""} {
        set top [file join $folder [dict get $run name]]
        set command [list signoff sim $config [dict get $run bench] --corner [dict get $run corner] --samples 0]
        if {[dict get $run at] ne ""} {
            lappend command --at [dict get $run at]
        }
        if {$schematic} {
            lappend command --schematic
        }
        lappend command -j 1 --out $top
    } else {
        set top $source
        set command "signoff run $config (whole run, read from $source)"
    }
    dict set run top $top
    dict set run command $command
    dict set run case_folder [file join $top spec [dict get $run bench] [dict get $run case]]
    return $run
}

# Run the benches, at most jobs at a time
proc plot::simulate {runs} {
    variable jobs
    variable folder
    variable running 0
    variable failed {}
    file mkdir $folder

    # Start the longest run first
    set queue [lsort -command {apply {{a b} {
        expr {([dict get $b bench] eq "wake") - ([dict get $a bench] eq "wake")}
    }}} $runs]
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < max(1, $jobs)} {
            set queue [lassign $queue run]
            start $run
        }
        vwait [namespace current]::running
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] run(s) failed: [join $failed {, }]"
    }
}

# Start one run in the background
proc plot::start {run} {
    variable running
    variable folder
    set name [dict get $run name]
    set log [file join $folder $name.log]
    puts "plot: $name started: [dict get $run command]"
    set pipe [open |[list {*}[dict get $run command] 2>@1] r]
    set channel [open $log w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::finish $name $log $pipe $channel [clock seconds]]
    incr running
}

# Copy a run's output to its log, and judge the run when it ends
proc plot::finish {name log pipe channel started} {
    variable running
    variable failed
    puts -nonewline $channel [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $channel
    fconfigure $pipe -blocking 1
    set seconds [expr {[clock seconds] - $started}]

    # Fail on the tool's exit status, and show its last lines
    if {[catch {close $pipe} message]} {
        lappend failed $name
        puts "plot: $name FAILED after $seconds s, log $log"
        set channel [open $log r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        foreach line [lrange $lines end-9 end] {
            puts "    $line"
        }
    } else {
        puts "plot: $name done in $seconds s"
    }
    incr running -1
}

# Name the netlists that a run simulated, e.g. "extracted tm_fvs, schematic tm_bias"
proc plot::netlist_tag {top} {
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory [file join $top netlists] *.spice]] {
        set tail [file tail $path]
        if {[regexp {^(\w+)\.schematic\.spice$} $tail -> cell]} {
            lappend schematic $cell
        } elseif {[regexp {^(\w+)\.spice$} $tail -> cell]} {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "$top/netlists holds no netlist, so the run's netlists are unknown"
    }
    set parts {}
    foreach {word cells} [list extracted $extracted schematic $schematic] {
        if {[llength $cells] == 1} {
            lappend parts "$word [lindex $cells 0]"
        } elseif {[llength $cells] > 1} {
            lappend parts "$word [join [lrange $cells 0 end-1] {, }] and [lindex $cells end]"
        }
    }
    return [join $parts ", "]
}

# Read process, supply and temperature from a raw file's title ("* run at tt, 1.2 v, 25 c")
proc plot::conditions {plot corner} {
    variable processes
    set title [dict get $plot title]
    if {![regexp {run at (\w+), ([0-9.]+) v, (-?[0-9.]+) c} $title -> name vdd temp]} {
        error "[dict get $plot file]: title \"$title\" does not name the corner, supply and temperature"
    }
    if {$name ne [dict get $processes $corner]} {
        error "[dict get $plot file]: the run is at process $name, not at the process of $corner"
    }
    return [dict create vdd $vdd temp $temp]
}

proc plot::read_plot {path scale} {
    return [rawfile::select [rawfile::read $path] -scale $scale]
}

# Write a data file under a header that names its generator and run
proc plot::write_data {path header columns rows} {
    variable generator
    set channel [open $path w]
    puts $channel "# [lindex $header 0]"
    puts $channel "# Generated by $generator, do not edit."
    foreach line [lrange $header 1 end] {
        puts $channel "# $line"
    }
    puts $channel "# [join $columns { }]"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Run gnuplot on a script and check the picture it wrote
proc plot::gnuplot {name script picture} {
    variable folder
    set path [file join $folder $name.gp]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel $script
    close $channel
    file delete $picture
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
    puts "plot: drew [file tail $picture] ([expr {[file size $picture] / 1024}] kB)"
}

# Set what every picture shares, with a footer naming the generator and run
proc plot::preamble {picture footer {height 400}} {
    variable generator
    set lines [list "made by $generator" {*}$footer]
    set count [llength $lines]
    set script [list \
        "set encoding utf8" \
        "set terminal pngcairo size 640,$height font 'DejaVu Sans,9' noenhanced" \
        "set output '$picture'" \
        "set grid lc rgb '#dddddd'" \
        "set bmargin [expr {3.5 + 0.85 * $count}]"]
    set index 90
    foreach line $lines {
        set y [format %.4f [expr {(8.0 + 11.0 * ($count - $index + 89)) / $height}]]
        lappend script "set label $index \"[string map {\" \\\"} $line]\" at screen 0.01, screen $y left font ',7' tc rgb '#555555'"
        incr index
    }
    return [join $script \n]
}

# Pick a tic step near a sixth of the span, rounded to 1, 2 or 5 of a decade
proc plot::tic_step {span} {
    set rough [expr {abs($span) / 6.0}]
    if {$rough == 0} {
        return 1
    }
    set decade [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $rough} {
            return [expr {$factor * $decade}]
        }
    }
}

proc plot::millivolts {value} {
    return [format %.5f [expr {$value * 1e3}]]
}

# Draw the drift curves of one corner
proc plot::drift_corner {run} {
    variable output
    set corner [dict get $run corner]
    set case [dict get $run case_folder]
    drift::check_log [file join $case run.log]
    set on [drift::from_file [file join $case drift_on.raw] vf]
    set off [drift::from_file [file join $case drift_off.raw] vf]
    if {[dict get $on temperatures] ne [dict get $off temperatures]} {
        error "$case: the sweeps with the corrector on and off have different temperatures"
    }
    set conditions [conditions [read_plot [file join $case drift_on.raw] temp-sweep] $corner]
    set temperatures [dict get $on temperatures]

    set rows {}
    foreach t $temperatures v_on [dict get $on values] v_off [dict get $off values] {
        lappend rows [list [format %g $t] [millivolts $v_on] [millivolts $v_off] \
            [format %.4f [expr {100.0 * ($v_on / [dict get $on reference] - 1)}]] \
            [format %.4f [expr {100.0 * ($v_off / [dict get $off reference] - 1)}]]]
    }
    set result [dict create corner $corner drift_on [dict get $on drift_pct] drift_off [dict get $off drift_pct] \
        rows $rows tag [netlist_tag [dict get $run top]] command [dict get $run command]]

    set data [file join $output drift_$corner.dat]
    write_data $data [list \
        "Floating voltage vf against temperature at $corner, corrector on and off" \
        "Run: drift bench (bench/drift.sp) at $corner, [dict get $conditions vdd] V, [llength $temperatures] points from [format %g [lindex $temperatures 0]] to [format %g [lindex $temperatures end]] C, one core swept with corr_en high, then low" \
        "Netlists: [dict get $result tag]" \
        "Command: [dict get $run command]" \
        [format "Drift from 0 to 70 C against the 25 C value: %.3f%% with the corrector, %.3f%% without" \
            [dict get $on drift_pct] [dict get $off drift_pct]]] \
        {temp_c vf_on_mv vf_off_mv change_on_pct change_off_pct} $rows
    puts "plot: wrote [file tail $data]"

    # Show vf in mV, and the change from the 25 C value on the right
    set picture [file join $output drift_$corner.png]
    set reference [expr {[dict get $on reference] * 1e3}]
    set changes [lmap row $rows {lindex $row 3}]
    lappend changes {*}[lmap row $rows {lindex $row 4}]
    set step [tic_step [expr {[tcl::mathfunc::max {*}$changes] - [tcl::mathfunc::min {*}$changes]}]]
    set script [preamble $picture [list \
        "drift bench at $corner ([dict get $conditions vdd] V), [dict get $result tag]" \
        "[dict get $run command]"]]
    append script "
set title 'Floating voltage against temperature, $corner ([dict get $conditions vdd] V)'
set xlabel 'Temperature (C)'
set ylabel 'vf (mV)'
set y2label 'Change from 25 C, corrector on (%)'
set xrange \[0:70\]
set xtics 10
set ytics nomirror format '%.3f'
set y2tics $step format '%.2f'
set link y2 via (y / $reference - 1) * 100 inverse (1 + y / 100) * $reference
set key top center
plot '$data' using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc rgb '#1f5fa8' title [format {'corrector on, drift %.3f%%'} [dict get $on drift_pct]], \\
     '' using 1:3 with linespoints pt 6 ps 0.5 lw 2 dt 2 lc rgb '#c0392b' title [format {'corrector off, drift %.3f%%'} [dict get $off drift_pct]]
"
    gnuplot drift_$corner $script $picture
    return $result
}

# Write one corner's command for every corner
proc plot::any_corner {command corner bench} {
    return [string map [list "--corner $corner" "--corner CORNER" "${bench}_$corner" "${bench}_CORNER"] $command]
}

# Draw the change from the 25 C value at every corner in one picture
proc plot::drift_summary {results} {
    variable output
    variable colours
    set picture [file join $output drift.png]
    set curves {}
    foreach result $results {
        set corner [dict get $result corner]
        set colour [dict get $colours $corner]
        set data [file join $output drift_$corner.dat]
        lappend curves "'$data' using 1:4 with lines lw 2 lc rgb '$colour' title '$corner on'"
        lappend curves "'$data' using 1:5 with lines lw 2 dt 2 lc rgb '$colour' title '$corner off'"
    }
    set tags [lsort -unique [lmap result $results {dict get $result tag}]]
    set script [preamble $picture [list \
        "drift bench at [corner_list [lmap result $results {dict get $result corner}]], [join $tags {; }], data in drift_CORNER.dat" \
        [any_corner [dict get [lindex $results 0] command] [dict get [lindex $results 0] corner] drift]]]
    append script "
set title 'Change of vf from its 25 C value, corrector on (solid) and off (dashed)'
set xlabel 'Temperature (C)'
set ylabel 'Change from 25 C (%)'
set xrange \[0:70\]
set yrange \[-1.1:1.1\]
set xtics 10
set ytics 0.25 format '%.2f'
set key at graph 0.5, graph 0.22 center center maxrows 4 font ',9'
set arrow 1 from 0, 1 to 70, 1 nohead lw 1 lc rgb '#888888'
set arrow 2 from 0, -1 to 70, -1 nohead lw 1 lc rgb '#888888'
set label 1 'limit +-1.0%' at 1, 0.93 left font ',8' tc rgb '#666666'
plot [join $curves {, }]
"
    gnuplot drift $script $picture
}

# Draw vf against the rail at every corner
proc plot::supply {runs} {
    variable output
    variable colours
    set grid ""
    set columns {vdd_v}
    set sweeps {}
    set header {}
    foreach run $runs {
        set corner [dict get $run corner]
        set path [file join [dict get $run case_folder] supply.raw]
        if {![file exists $path]} {
            error "$path does not exist (a run made before bench/supply.sp wrote supply.raw lacks it)"
        }
        set plot [read_plot $path v(v-sweep)]
        set conditions [conditions $plot $corner]
        set vdds [rawfile::scale $plot]
        set values [rawfile::vector $plot vf]
        if {$grid eq ""} {
            set grid $vdds
        } elseif {$vdds ne $grid} {
            error "$path: the supply sweep at $corner has other points than the first corner's"
        }
        set nominal [drift::interpolate $vdds $values 1.2]
        set change [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $nominal}]
        lappend sweeps [dict create corner $corner temp [dict get $conditions temp] values $values \
            nominal $nominal change $change tag [netlist_tag [dict get $run top]] command [dict get $run command]]
        lappend columns vf_${corner}_mv change_${corner}_pct
        lappend header [format "Run at %s, %s C: %s (netlists: %s), change %.3f%% of the 1.2 V value" \
            $corner [dict get $conditions temp] [dict get $run command] [netlist_tag [dict get $run top]] $change]
    }

    set rows {}
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set row [list [format %.3f [lindex $grid $i]]]
        foreach sweep $sweeps {
            set value [lindex [dict get $sweep values] $i]
            lappend row [millivolts $value] [format %.4f [expr {100.0 * ($value / [dict get $sweep nominal] - 1)}]]
        }
        lappend rows $row
    }
    set data [file join $output supply.dat]
    write_data $data [list \
        "Floating voltage vf against the rail vdd at [corner_list [lmap sweep $sweeps {dict get $sweep corner}]], corrector on" \
        [format "Run: supply bench (bench/supply.sp), dc vdd %.2f to %.2f V, each corner at its own temperature" [lindex $grid 0] [lindex $grid end]] \
        {*}$header] $columns $rows
    puts "plot: wrote [file tail $data]"

    set picture [file join $output supply.png]
    set curves {}
    set column 3
    foreach sweep $sweeps {
        set corner [dict get $sweep corner]
        lappend curves [format {'%s' using 1:%d with linespoints pt 7 ps 0.4 lw 2 lc rgb '%s' title '%s, %s C, vf %.2f mV, change %.2f%%'} \
            $data $column [dict get $colours $corner] $corner [dict get $sweep temp] \
            [expr {[dict get $sweep nominal] * 1e3}] [dict get $sweep change]]
        incr column 2
    }
    set tags [lsort -unique [lmap sweep $sweeps {dict get $sweep tag}]]
    set script [preamble $picture [list \
        "supply bench at [corner_list [lmap sweep $sweeps {dict get $sweep corner}]], [join $tags {; }]" \
        [any_corner [dict get [lindex $sweeps 0] command] [dict get [lindex $sweeps 0] corner] supply]]]
    append script "
set title 'Change of vf from its value at 1.2 V against the rail'
set xlabel 'vdd (V)'
set ylabel 'Change from 1.2 V (%)'
set xrange \[1.1:1.32\]
set xtics 0.02 format '%.2f'
set ytics format '%.2f'
set key top left
plot [join $curves {, }]
"
    gnuplot supply $script $picture
    return $sweeps
}

# Keep points at least step apart, and always the last one
proc plot::thin {times step} {
    set kept {}
    set last ""
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$last eq "" || $t - $last >= $step || $i == $count - 1} {
            lappend kept $i
            set last $t
        }
    }
    return $kept
}

# Draw the wake transient of vf and of one output
proc plot::wake {run} {
    variable output
    variable release
    set corner [dict get $run corner]
    set case [dict get $run case_folder]
    set plot [settle::transient [file join $case wake.raw] ""]
    set reference [settle::transient [file join $case ref.raw] ""]
    set conditions [conditions $plot $corner]
    set times [rawfile::scale $plot]
    set hold [expr {$settle::hold_share * ([lindex $times end] - $release)}]

    # Settle vf to 1% and iout0 to 2% of the reference core's end values
    set signals {}
    foreach {name band scale} {vf 1 1e3 iout0 2 1e9} {
        set values [rawfile::vector $plot $name]
        set final [lindex [rawfile::vector $reference $name] end]
        set seconds [settle::measure $times $values $final [expr {abs($final) * $band / 100.0}] $release $hold]
        dict set signals $name [dict create values $values final $final band $band scale $scale \
            settle_us [expr {$seconds * 1e6}]]
    }

    # Keep 10 us before the release to 150 us after it
    set rows {}
    set window {}
    foreach t $times {
        lappend window [expr {$t >= $release - 10e-6 && $t <= $release + 150e-6}]
    }
    set first [lsearch $window 1]
    set last [lsearch -all $window 1]
    if {$first < 0} {
        error "[dict get $plot file]: the record holds no point from 10 us before to 150 us after the release"
    }
    set last [lindex $last end]
    set selected [lrange $times $first $last]
    foreach i [thin $selected 0.1e-6] {
        set index [expr {$first + $i}]
        lappend rows [list [format %.3f [expr {([lindex $times $index] - $release) * 1e6}]] \
            [format %.5f [expr {[lindex [dict get $signals vf values] $index] * 1e3}]] \
            [format %.4f [expr {[lindex [dict get $signals iout0 values] $index] * 1e9}]]]
    }

    set vf [dict get $signals vf]
    set iout [dict get $signals iout0]
    set tag [netlist_tag [dict get $run top]]
    set data [file join $output wake_$corner.dat]
    write_data $data [list \
        "Wake transient of vf and iout0 after the pd release at $corner, [dict get $conditions temp] C" \
        "Run: wake bench (bench/wake.sp) at $corner, [dict get $conditions vdd] V, [dict get $conditions temp] C, pd released with the enables at 100 us, corr_en high" \
        "Netlists: $tag" \
        "Command: [dict get $run command]" \
        [format "Finals from the reference core: vf %.5f mV, iout0 %.4f nA" [expr {[dict get $vf final] * 1e3}] [expr {[dict get $iout final] * 1e9}]] \
        [format "Settled: vf within 1%% after %.2f us, iout0 within 2%% after %.2f us" [dict get $vf settle_us] [dict get $iout settle_us]] \
        "Points closer than 0.1 us to the previous one are left out"] \
        {time_after_release_us vf_mv iout0_na} $rows
    puts "plot: wrote [file tail $data]"

    set picture [file join $output wake_$corner.png]
    set height 560
    set script [preamble $picture [list \
        "wake bench at $corner ([dict get $conditions vdd] V, [dict get $conditions temp] C), $tag" \
        "[dict get $run command]"] $height]
    append script "
set multiplot layout 3, 1 margins 0.11, 0.97, [format %.3f [expr {70.0 / $height}]], 0.93 spacing 0, 0.05 title 'Wake-up after the pd release, $corner, [dict get $conditions vdd] V, [dict get $conditions temp] C'
set xrange \[-10:150\]
set xtics 10
set arrow 2 from 50, graph 0 to 50, graph 1 nohead lc rgb '#888888'
"

    # Draw vf whole, vf near its final value, then iout0
    foreach {name column label zoom key note} {
        vf 2 "vf (mV)" 0 "top right" 0.85
        vf 2 "vf (mV), near final" 1 "top right" 0.85
        iout0 3 "iout0 (nA)" 0 "bottom right" 0.12
    } {
        set signal [dict get $signals $name]
        set scale [dict get $signal scale]
        set final [expr {[dict get $signal final] * $scale}]
        set edge [expr {abs($final) * [dict get $signal band] / 100.0}]
        set settled [dict get $signal settle_us]
        if {$zoom} {
            set range "\[[expr {$final - 4 * $edge}]:[expr {$final + 4 * $edge}]\]"
        } elseif {$name eq "iout0"} {
            set range "\[0:[expr {1.15 * $final}]\]"
        } else {
            set range "\[*:*\]"
        }
        append script "
set ylabel '$label'
set yrange $range
set key $key
set label 1 'limit 50 µs' at 51, graph $note left font ',8' tc rgb '#666666'
set arrow 1 from $settled, graph 0 to $settled, graph 1 nohead lc rgb '#2e8b57' dt 3
[expr {$name eq "iout0" ? "set xlabel 'Time after the pd release (µs)'" : "unset xlabel"}]
[expr {$zoom || $name eq "iout0" ? "set format x '%g'" : "set format x ''"}]
plot '$data' using 1:$column with lines lw 2 lc rgb '#1f5fa8' title '$name'[expr {$name eq "vf" && !$zoom ? "" : ", \\
     $final + $edge with lines dt 2 lc rgb '#c0392b' title [format {'final +-%g%%, settled after %.1f µs'} [dict get $signal band] $settled], \\
     $final - $edge with lines dt 2 lc rgb '#c0392b' notitle"}]
"

        # Keep the footer off the later panels
        if {!$zoom && $name eq "vf"} {
            for {set index 90} {$index < 100} {incr index} {
                append script "unset label $index\n"
            }
        }
    }
    append script "unset multiplot\n"
    gnuplot wake_$corner $script $picture
    return [dict create corner $corner temp [dict get $conditions temp] vf_us [dict get $vf settle_us] iout0_us [dict get $iout settle_us]]
}

# Name corners in prose, e.g. "tt, ss_cold and ff_hot"
proc plot::corner_list {corners} {
    if {[llength $corners] < 2} {
        return [join $corners]
    }
    return "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
}

# Read the options into the namespace's settings
proc plot::options {arguments} {
    variable corners
    variable all_corners
    variable schematic
    variable folder
    variable output
    set flags {}
    foreach flag {--reuse --schematic} {
        dict set flags $flag [expr {$flag in $arguments}]
        set arguments [lsearch -all -inline -not -exact $arguments $flag]
    }
    set options [cli::parse $arguments {--from-run {single} --corner {single} --work {single}}]
    set schematic [dict get $flags --schematic]

    if {[dict exists $options corner]} {
        set corners {}
        foreach corner [split [dict get $options corner] ,] {
            if {$corner ni $all_corners} {
                cli::usage_error "--corner names $corner, which is none of [join $all_corners {, }]"
            }
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    if {[dict exists $options work]} {
        set folder [dict get $options work]
        set output [file join $folder doc]
    }

    set source ""
    if {[dict exists $options from-run]} {
        set source [dict get $options from-run]
        if {![file isdirectory [file join $source spec]]} {
            cli::usage_error "$source holds no spec folder, so it is not a sign-off run of $plot::config"
        }
        if {$schematic} {
            cli::usage_error "--schematic applies to fresh runs, not to the runs of --from-run"
        }
    }
    return [dict create reuse [dict get $flags --reuse] source $source]
}

proc plot::main {arguments} {
    variable output
    variable published
    variable folder
    variable corners
    variable all_corners
    set options [options $arguments]
    set source [dict get $options source]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }

    # Run the benches, or find the whole run's folders
    set runs [lmap run [runs] {locate $run $source}]
    set started [clock seconds]
    if {$source eq "" && ![dict get $options reuse]} {
        simulate $runs
    } elseif {$source eq ""} {
        puts "plot: reading the runs in $folder"
    } else {
        puts "plot: reading the raw files of $source"
    }
    file delete -force $output
    file mkdir $output

    # Draw each curve
    set drift {}
    set wakes {}
    foreach run $runs {
        switch -- [dict get $run bench] {
            drift {lappend drift [drift_corner $run]}
            wake {lappend wakes [wake $run]}
        }
    }
    drift_summary $drift
    set sweeps [supply [lmap run $runs {expr {[dict get $run bench] eq "supply" ? $run : [continue]}}]]

    # Publish the curves only once every one of them is drawn at every corner
    set count [llength [glob -directory $output *]]
    if {$corners eq $all_corners} {
        file mkdir $published
        foreach path [lsort [glob -directory $output *.dat *.png]] {
            file copy -force $path $published
        }
        puts "plot: copied $count files to $published"
    } else {
        puts "plot: drew $count files at [corner_list $corners] into $output, and left $published as it was"
    }

    # Report the figures read off the curves
    puts "plot: vf at 0, 25 and 70 C (mV), corrector on / off"
    foreach result $drift {
        set line [format "  %-8s" [dict get $result corner]]
        foreach row [dict get $result rows] {
            if {[lindex $row 0] in {0 25 70}} {
                append line [format "  %s C %s / %s" [lindex $row 0] [lindex $row 1] [lindex $row 2]]
            }
        }
        append line [format "  drift %.3f%% / %.3f%%" [dict get $result drift_on] [dict get $result drift_off]]
        puts $line
    }
    foreach sweep $sweeps {
        puts [format "plot: supply at %s, %s C: vf %.4f mV at 1.2 V, change %.3f%% over 1.1 to 1.32 V" \
            [dict get $sweep corner] [dict get $sweep temp] [expr {[dict get $sweep nominal] * 1e3}] [dict get $sweep change]]
    }
    foreach wake $wakes {
        puts [format "plot: wake at %s, %s C: vf settled in %.2f us, iout0 in %.2f us" \
            [dict get $wake corner] [dict get $wake temp] [dict get $wake vf_us] [dict get $wake iout0_us]]
    }
    puts "plot: done in [expr {[clock seconds] - $started}] s"
}

cli::run plot $plot::usage {plot::main $::argv}
