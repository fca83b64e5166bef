#!/usr/bin/env tclsh
# tm_seq through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set platform ihp-sg13g2
set stages {synth floorplan place cts route finish drc}

proc stop {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        stop "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Check the tools and the flow
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    stop "FLOW_HOME does not hold OpenROAD-flow-scripts"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}

# Start from an empty work folder, since the flow does not track its configuration
file delete -force $work
file mkdir $work
set env(NUM_CORES) 2
set started [clock seconds]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]

# Run the flow stage by stage
foreach stage $stages {
    set log [file join $work make.$stage.log]
    if {[catch {exec {*}$make $stage >& $log}]} {
        stop "the flow failed in $stage, see $log"
    }
    puts "flow: $stage done after [expr {[clock seconds] - $started}] s"
}

set results [file join $work results $platform tm_seq base]
set reports [file join $work reports $platform tm_seq base]
set logs [file join $work logs $platform tm_seq base]
foreach product {6_final.odb 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $product]]} {
        stop "the flow wrote no $product"
    }
}

# Time the routed block at each corner with the project's own constraints
set script [file join $work slack.tcl]
set channel [open $script w]
puts $channel [string map [list @PLATFORM@ $env(FLOW_HOME)/platforms/$platform @RESULTS@ $results @SDC@ $root/flow/constraint.sdc] {
define_corners slow fast
read_liberty -corner slow @PLATFORM@/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @PLATFORM@/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db @RESULTS@/6_final.odb
read_sdc @SDC@
read_spef -corner slow @RESULTS@/6_final.spef
read_spef -corner fast @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  puts "SLACK $corner setup [worst_slack -max -corner $corner]"
  puts "SLACK $corner hold [worst_slack -min -corner $corner]"
}
puts "CELLS [llength [get_cells -filter {ref_name !~ sg13g2_fill*}]]"
report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min_max -corner fast -format full_clock_expanded
}]
close $channel
set log [file join $work slack.log]
if {[catch {exec openroad -no_init -exit -threads 2 $script >& $log}]} {
    stop "OpenSTA failed on the routed block, see $log"
}
set text [slurp $log]
foreach check {setup hold} {
    set worst($check) {}
    foreach corner {slow fast} {
        if {![regexp -line "^SLACK $corner $check (\\S+)\$" $text -> slack] || ![string is double -strict $slack]} {
            stop "no $check slack at $corner in $log"
        }
        puts "flow: $check slack at $corner [format %.3f $slack] ns"
        if {$worst($check) eq {} || $slack < $worst($check)} {
            set worst($check) $slack
        }
    }
}
regexp -line {^CELLS ([0-9]+)$} $text -> cells

# Count the router's violations from its last iteration
set text [slurp [file join $logs 5_2_route.log]]
set routed [regexp -all -inline -line {Number of violations = ([0-9]+)} $text]
if {$routed eq {}} {
    stop "the detailed router's log gives no violation count"
}
set router [lindex $routed end]

# Count antenna violations left after routing
set antennas [regexp -all -inline -line {Found ([0-9]+) net violations} $text]
if {$antennas eq {}} {
    stop "the detailed router's log gives no antenna count"
}
set antenna [lindex $antennas end]

# Count the KLayout DRC markers on the final GDS
# The deck's global density and coverage rules are left out, because they
# judge a whole chip after its fill, not a block.
set text [slurp [file join $reports 6_drc.lyrdb]]
if {![regexp {<items>|<items/>} $text]} {
    stop "the KLayout DRC report holds no item list"
}
set density {}
foreach {-> name description} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
    if {[regexp -nocase {density|coverage} $description]} {
        lappend density $name
    }
}
set drc 0
set skipped 0
foreach {-> category} [regexp -all -inline {<item>.*?<category>([^<]*)</category>} $text] {
    if {[string trim $category '] in $density} {
        incr skipped
    } else {
        incr drc
    }
}

puts "flow: $cells cells, $router router, $antenna antenna and $drc KLayout DRC violations"
puts "flow: $skipped density markers of the KLayout deck left out"
puts "flow: ran in [expr {[clock seconds] - $started}] s"
puts "setup_slack_ns = [format %.4f $worst(setup)]"
puts "hold_slack_ns = [format %.4f $worst(hold)]"
puts "violations = [expr {$router + $antenna + $drc}]"
