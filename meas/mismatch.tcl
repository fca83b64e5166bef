# Long mismatch and drift-sample runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas cli.tcl]

namespace eval mismatch {
    variable usage {usage: tclsh meas/mismatch.tcl [--reuse] [--schematic] [options]
  --reuse                write the record again from the runs in the run folder
  --schematic            simulate every block from its schematic
  --corners LIST         corners of the drift samples, with commas between them
                         (default tt,ss_cold,ff_hot,sf_cold,fs_hot)
  --samples N            drift samples at each corner (default 100)
  --mismatch-samples N   samples of the mismatch bench at tt (default 300)
  --out FOLDER           run folder (default build/mismatch)
Only the full runs write doc/mismatch.md. A trial with other counts or corners,
or from schematics, writes mismatch.md into its run folder.}

    variable record doc/mismatch.md
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable drift_count 100
    variable mismatch_count 300
    variable block_size 30
    variable limits {0.5 1.0 2.0}
}

proc mismatch::say {text} {
    puts "mismatch: $text"
    flush stdout
}

# Read the "name = number" lines of every sample of a bench at a corner.
# Every sample from 1 to count must be there with every name.
proc mismatch::sample_figures {run bench corner count names} {
    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        set folder [file join $run spec $bench ${corner}_sample_$index]
        if {![file isdirectory $folder]} {
            error "sample $index of $bench at $corner has no run folder ($folder)"
        }
        set figures {}
        foreach log {run.log post.log} {
            set path [file join $folder $log]
            if {![file exists $path]} {
                continue
            }
            set channel [open $path r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^([A-Za-z][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
            close $channel
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "sample $index of $bench at $corner printed no $name (see $folder)"
            }
        }
        lappend samples $figures
    }
    return $samples
}

# Mean, sigma (n - 1) and sigma over mean
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "fewer than two samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $mean $sigma [expr {$sigma / abs($mean)}]]
}

# Sigma over mean of each whole block of consecutive samples
proc mismatch::block_spread {values size} {
    set ratios {}
    for {set start 0} {$start + $size <= [llength $values]} {incr start $size} {
        lappend ratios [lindex [statistics [lrange $values $start [expr {$start + $size - 1}]]] 2]
    }
    return $ratios
}

# Worst value and the sample that gave it, counted from 1
proc mismatch::worst {values} {
    set worst [lindex $values 0]
    set where 1
    set index 0
    foreach value $values {
        incr index
        if {$value > $worst} {
            set worst $value
            set where $index
        }
    }
    return [list $worst $where]
}

# Drift figures of one corner: counts within each limit, worst values, and
# the dies on which the corrector lowers the drift
proc mismatch::drift_summary {samples} {
    variable limits
    set on [lmap sample $samples {dict get $sample drift_pct}]
    set off [lmap sample $samples {dict get $sample drift_off_pct}]
    set excess [lmap sample $samples {dict get $sample corrector_excess_pct}]
    set within [lmap limit $limits {llength [lmap value $on {expr {$value <= $limit ? 1 : [continue]}}]}]
    set helped [llength [lmap a $on b $off {expr {$a < $b ? 1 : [continue]}}]]
    set harmed [llength [lmap value $excess {expr {$value > 0.05 ? 1 : [continue]}}]]
    return [dict create count [llength $samples] within $within worst_on [worst $on] \
        worst_off [worst $off] worst_excess [worst $excess] helped $helped harmed $harmed]
}

# Run a bench with samples. A missed row leaves a non-zero status, which is
# not a failure here: every sample is read back and must have its figures.
proc mismatch::run_bench {bench corners count schematic run jobs} {
    set command [list signoff sim signoff/core.toml $bench --corner [join $corners ,] --samples $count -j $jobs --out $run]
    if {$schematic} {
        lappend command --schematic
    }
    say "[join $command " "]"
    set start [clock milliseconds]
    set status 0
    if {[catch {exec {*}$command 2>@1} text options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "signoff sim did not run: $text"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach line [split $text \n] {
        if {[string match "row *" $line] || [string match "*not measured*" $line]} {
            say $line
        }
    }
    if {$status != 0} {
        say "signoff sim exited with status $status, so each sample is checked for its figures"
    }
    say [format "%s took %.1f min on %d cores" $bench [expr {$seconds / 60.0}] $jobs]
    set channel [open [file join $run minutes.txt] w]
    puts $channel [format %.1f [expr {$seconds / 60.0}]]
    close $channel
}

proc mismatch::minutes {run} {
    set path [file join $run minutes.txt]
    if {![file exists $path]} {
        error "$path is missing, so the run time of $run is unknown"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

proc mismatch::positive_count {value what} {
    if {![string is digit -strict $value] || $value < 2} {
        cli::usage_error "$what must be a whole number of at least 2, not \"$value\""
    }
    return [expr {int($value)}]
}

proc mismatch::main {arguments} {
    variable record
    variable block_size
    variable limits

    # Read the options
    set reuse [expr {"--reuse" in $arguments}]
    set schematic [expr {"--schematic" in $arguments}]
    set arguments [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $arguments --reuse] --schematic]
    set options [cli::parse $arguments {
        --corners {single} --samples {single} --mismatch-samples {single} --out {single build/mismatch}
    }]
    set corners $::mismatch::corners
    if {[dict exists $options corners]} {
        set corners [split [dict get $options corners] ,]
        if {[llength $corners] == 0 || "" in $corners} {
            cli::usage_error "--corners must name at least one corner, with commas between them"
        }
    }
    set drift_count $::mismatch::drift_count
    if {[dict exists $options samples]} {
        set drift_count [positive_count [dict get $options samples] "--samples"]
    }
    set mismatch_count $::mismatch::mismatch_count
    if {[dict exists $options mismatch-samples]} {
        set mismatch_count [positive_count [dict get $options mismatch-samples] "--mismatch-samples"]
    }
    set folder [dict get $options out]
    set jobs [expr {[info exists ::env(CORES)] ? $::env(CORES) : 2}]
    if {![string is digit -strict $jobs] || $jobs < 1} {
        cli::usage_error "CORES must be a whole number of cores, not \"$jobs\""
    }

    # Send a trial's record to its run folder
    set full [expr {$corners eq $::mismatch::corners && $drift_count == $::mismatch::drift_count
        && $mismatch_count == $::mismatch::mismatch_count && !$schematic}]
    set output [expr {$full ? $record : [file join $folder mismatch.md]}]

    # Run both benches
    set mismatch_run [file join $folder mismatch]
    set drift_run [file join $folder drift]
    if {!$reuse} {
        file delete -force $folder
        file mkdir $folder
        run_bench mismatch tt $mismatch_count $schematic $mismatch_run $jobs
        run_bench drift $corners $drift_count $schematic $drift_run $jobs
    }
    set mismatch [sample_figures $mismatch_run mismatch tt $mismatch_count {vfloat_mv iout_na iptat_ratio}]
    set drift {}
    foreach corner $corners {
        dict set drift $corner [drift_summary \
            [sample_figures $drift_run drift $corner $drift_count {drift_pct drift_off_pct corrector_excess_pct}]]
    }

    # Write the record
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain -- cir bench meas signoff]] ne "" ? " with uncommitted changes" : ""}]
    set blocks [expr {$schematic ? "every block is simulated from its schematic"
        : "tm_fvs is extracted from its layout and the other blocks are schematic"}]
    set flag [expr {$schematic ? " --schematic" : ""}]
    set channel [open $output w]
    puts $channel "# Mismatch runs"
    puts $channel ""
    puts $channel "This file is generated by `meas/mismatch.tcl` (`make mismatch`) from runs of commit $commit$dirty on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Do not edit it by hand. In these runs $blocks."
    puts $channel ""
    puts $channel "The runs are `signoff sim signoff/core.toml mismatch --corner tt --samples $mismatch_count$flag` and `signoff sim signoff/core.toml drift --corner [join $corners ,] --samples $drift_count$flag`, with the tool's fixed seeds. They took [minutes $mismatch_run] and [minutes $drift_run] minutes on $jobs cores. The sign-off rows use the first 30 samples of the same draws."
    puts $channel ""
    puts $channel "## Floating voltage, output current and corrector ratio at 25 C"
    puts $channel ""
    puts $channel "| Figure | Samples | Mean | Sigma | Sigma over mean | Sigma over mean, blocks of $block_size |"
    puts $channel "|---|---|---|---|---|---|"
    foreach {name label unit} {vfloat_mv "vf" " mV" iout_na "One output (iout0)" " nA" iptat_ratio "IPTAT/IREF1" ""} {
        set values [lmap sample $mismatch {dict get $sample $name}]
        lassign [statistics $values] mean sigma ratio
        set blocks [block_spread $values $block_size]
        if {[llength $blocks] > 0} {
            set spread [format "%.2f to %.2f%%" [expr {100 * [tcl::mathfunc::min {*}$blocks]}] [expr {100 * [tcl::mathfunc::max {*}$blocks]}]]
        } else {
            set spread "fewer than $block_size samples"
        }
        puts $channel [format "| %s | %d | %.4g%s | %.4g%s | %.2f%% | %s |" $label [llength $values] \
            $mean $unit $sigma $unit [expr {100 * $ratio}] $spread]
    }
    puts $channel ""
    puts $channel "## Drift from 0 to 70 C"
    puts $channel ""
    puts $channel "Each die is swept twice, with the corrector on and off. The counts and the worst drift are taken with the corrector on. The excess is max(0, on − off) in percentage points, and the corrector helps a die whose drift is lower with it on. The worst sample is given in parentheses."
    puts $channel ""
    puts $channel "| Corner | Samples | At most 0.5% | At most 1% | At most 2% | Worst drift | Worst drift, corrector off | Worst excess | Excess above 0.05 points | Corrector helps |"
    puts $channel "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set summary [dict get $drift $corner]
        lassign [dict get $summary worst_on] on on_sample
        lassign [dict get $summary worst_off] off off_sample
        lassign [dict get $summary worst_excess] excess excess_sample
        puts $channel [format "| %s | %d | %d | %d | %d | %.3f%% (%d) | %.3f%% (%d) | %.4f (%d) | %d | %d |" $corner \
            [dict get $summary count] {*}[dict get $summary within] $on $on_sample $off $off_sample \
            $excess $excess_sample [dict get $summary harmed] [dict get $summary helped]]
    }
    close $channel
    say "wrote $output"
}

cli::run mismatch $mismatch::usage {mismatch::main $::argv}
