# Shared setup of the measurement tests

package require tcltest 2.2
namespace import ::tcltest::*

set ::tests [file dirname [file normalize [info script]]]
set ::root [file dirname $::tests]
set ::cases [file join $::tests cases]

source [file join $::root meas rawfile.tcl]
source [file join $::root meas drift.tcl]
source [file join $::root meas settle.tcl]
source [file join $::cases rawgen.tcl]

# Make a scratch folder for this test file, removed by finish
proc scratch {} {
    if {![info exists ::scratch_folder]} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set ::scratch_folder [file join $base "meas-tests-[pid]-[file rootname [file tail $::argv0]]"]
        file delete -force $::scratch_folder
        file mkdir $::scratch_folder
    }
    return $::scratch_folder
}

proc scratch_file {name} {
    return [file join [scratch] $name]
}

# Run a measurement script as the sign-off tool does, from the project root.
# Returns a dict with code (exit status), stdout and stderr.
proc run_script {script args} {
    set errors [scratch_file stderr.txt]
    set here [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] [file join meas $script] {*}$args 2> $errors} output options]
    cd $here
    set status 0
    if {$code} {
        set status -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
            regsub {\n?child process exited abnormally$} $output "" output
        } else {
            set output "$output ($error_code)"
        }
    }
    set channel [open $errors r]
    set stderr [string trim [read $channel]]
    close $channel
    return [dict create code $status stdout $output stderr $stderr]
}

# Compare "value" with an expected "value tolerance", relative tolerance
proc within {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch within within

# Read the number printed under a figure name
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in \"$output\""
    }
    return $value
}

proc finish {} {
    if {[info exists ::scratch_folder]} {
        file delete -force $::scratch_folder
    }
    cleanupTests
}
