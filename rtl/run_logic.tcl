#!/usr/bin/env tclsh
# tm_seq logic bench

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

set clocks_mhz {0.8 1.2}
set temperatures {0 70}
set corners {tt ss_cold ff_hot}

proc stop {message} {
    puts stderr "run_logic: $message"
    exit 1
}

# Run one tool into a log, and stop on a non-zero exit
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS" || $code eq "CHILDKILLED"} {
            stop "[lindex $args 0] failed, see $log"
        }
        stop "[lindex $args 0] could not run: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(VVP ERROR|internal error|Unable to|syntax error|sorry:|error:).*$} $text line]} {
        stop "[lindex $args 0] reported '[string trim $line]', see $log"
    }
    return $text
}

# Read the closing line of a testbench
proc closing {text name log} {
    if {![regexp -line "^$name finished: (\[0-9\]+) failures in (\[0-9\]+) checks\$" $text -> failures checks]} {
        stop "$name printed no closing line, see $log"
    }
    if {$checks == 0} {
        stop "$name made no check, see $log"
    }
    return $failures
}

# Show the first failures of a run
proc show {text} {
    set shown 0
    foreach line [split $text \n] {
        if {[string match "FAIL*" $line] && $shown < 10} {
            puts "  $line"
            incr shown
        }
    }
}

# Check the tools and the model
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}
set sources {rtl/tm_seq.sv rtl/tm_seq_tb.sv rtl/tm_seq_reset_tb.sv rtl/tm_wake_tb.sv model/tm_core.sv}
foreach source $sources {
    if {![file isfile $source]} {
        stop "$source is missing"
    }
}
foreach corner $corners {
    if {![file isfile model/params/$corner.txt]} {
        stop "model/params/$corner.txt is missing (make model-params writes it)"
    }
}
set parameter_files [lsort [glob model/params/*.txt]]

set started [clock milliseconds]
set total 0

# Run the reset test
set image [file join $folder reset.vvp]
run [file join $folder reset.compile.log] iverilog -g2012 -o $image rtl/tm_seq_reset_tb.sv rtl/tm_seq.sv
set log [file join $folder reset.log]
set text [run $log vvp -n $image]
set failures [closing $text tm_seq_reset_tb $log]
puts "reset test: $failures failures"
show $text
incr total $failures

# Find the parameter file that wakes last at each temperature
set index 0
foreach file $parameter_files {
    set name [file rootname [file tail $file]]
    set image [file join $folder wake.$name.vvp]
    run [file join $folder wake.$name.compile.log] iverilog -g2012 \
        "-DMODEL_PARAMS=\"[file normalize $file]\"" -o $image rtl/tm_wake_tb.sv model/tm_core.sv
    foreach temperature $temperatures {
        set log [file join $folder wake.$name.$temperature.log]
        set text [run $log vvp -n $image +temp_c=$temperature]
        if {![regexp -line {^tm_wake_tb finished: settles in ([0-9.]+) us with ([0-9]+) failures$} $text -> settle failures]} {
            stop "tm_wake_tb printed no closing line, see $log"
        }
        puts "model wake with $name at $temperature C: $settle us, $failures failures"
        show $text
        incr total $failures
        if {![info exists slowest($temperature)] || $settle > [lindex $slowest($temperature) 1]} {
            set slowest($temperature) [list $file $settle]
        }
    }
}

# Run the sequencer around the slowest law at both ends of the clk range
foreach temperature $temperatures {
    lassign $slowest($temperature) file settle
    set name [file rootname [file tail $file]]
    puts "slowest wake at $temperature C: $name, $settle us"
    set image [file join $folder seq.$name.vvp]
    if {![info exists compiled($name)]} {
        set compiled($name) 1
        run [file join $folder seq.$name.compile.log] iverilog -g2012 \
            "-DMODEL_PARAMS=\"[file normalize $file]\"" -o $image rtl/tm_seq_tb.sv rtl/tm_seq.sv model/tm_core.sv
    }
    foreach clock $clocks_mhz {
        set log [file join $folder seq.$clock.$temperature.log]
        set text [run $log vvp -n $image +clock_mhz=$clock +temp_c=$temperature]
        set failures [closing $text tm_seq_tb $log]
        regexp -line {^shortest wake ([0-9.]+) us} $text -> wake
        puts "sequencer at $clock MHz and $temperature C: $failures failures, shortest wake $wake us"
        show $text
        incr total $failures
    }
}

puts "logic bench ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
puts "failures = $total"
