# Measurement test runner

package require tcltest 2.2

set tests [file dirname [file normalize [info script]]]
set usage "usage: tclsh tests/all.tcl \[-verbose\] \[-file GLOB\] \[-match GLOB\]"

# Read the options
set verbose 0
set file_pattern *.test
set match_pattern ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -verbose {set verbose 1}
        -file - -match {
            if {[llength $arguments] == 0} {
                puts stderr "all.tcl: $option needs a pattern\n$usage"
                exit 2
            }
            set arguments [lassign $arguments pattern]
            if {$option eq "-file"} {
                set file_pattern $pattern
            } else {
                set match_pattern $pattern
            }
        }
        default {
            puts stderr "all.tcl: unknown option \"$option\"\n$usage"
            exit 2
        }
    }
}

set files [lsort [glob -nocomplain -directory $tests -tails $file_pattern]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test file matches $file_pattern"
    puts "tcltest: 0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    # Run each file in its own interpreter so that one crash stays local
    set command [list [info nameofexecutable] [file join $tests $file] -verbose pbs]
    if {$match_pattern ne ""} {
        lappend command -match $match_pattern
    }
    set pipe [open |[concat $command [list 2>@1]] r]
    set summary ""
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total file_passed skipped file_failed]} {
            set summary [list $file_passed $skipped $file_failed]
            continue
        }
        if {!$verbose && [string match "++++ * PASSED" $line]} {
            continue
        }
        puts $line
        flush stdout
    }
    set crashed [catch {close $pipe} message]

    # Count a file that did not finish as one failure
    if {$summary eq ""} {
        puts "$file: did not finish ([string trim $message])"
        incr failed
        continue
    }
    lassign $summary file_passed skipped file_failed
    set note ""
    if {$skipped > 0} {
        if {$match_pattern eq ""} {
            # Nothing here is meant to be skipped, so a skip is a failure
            incr file_failed $skipped
            set note ", $skipped of them skipped"
        } else {
            set note " ($skipped left out by -match)"
        }
    }
    if {$crashed} {
        incr file_failed
        set note "$note, and the file exited with an error"
    }
    # Word the file line so that only the last line reads "N passed, N failed"
    set total [expr {$file_passed + $file_failed}]
    if {$file_failed == 0} {
        puts "$file: $total tests, all passed$note"
    } else {
        puts "$file: $total tests, $file_failed failed$note"
    }
    flush stdout
    incr passed $file_passed
    incr failed $file_failed
}

puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
