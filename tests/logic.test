# Sequencer bench tests

source [file join [file dirname [info script]] support.tcl]

# Lay out a project with the sequencer and, unless told not to, a stand-in model
# whose corners wake with the given dead times and time constants in ns
proc logic_tree {name laws} {
    set tree [scratch_file $name]
    file delete -force $tree
    file mkdir [file join $tree rtl] [file join $tree model params]
    foreach source [glob -directory [file join $::root rtl] *] {
        file copy $source [file join $tree rtl]
    }
    if {$laws ne ""} {
        file copy [file join $::cases tm_core_law.sv] [file join $tree model tm_core.sv]
    }
    foreach {corner dead tau} $laws {
        set channel [open [file join $tree model params $corner.txt] w]
        puts $channel "dead_ns $dead\ntau_ns $tau\nvf 0.0125\niout 100e-9"
        close $channel
    }
    return $tree
}

# Run the bench in a tree as the sign-off tool does
proc run_logic {tree} {
    set here [pwd]
    cd $tree
    set ::env(SIGNOFF_DIR) [file join $tree out]
    set code [catch {exec [info nameofexecutable] rtl/run_logic.tcl 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    cd $here
    set failures ""
    regexp -line {^failures = ([0-9]+)$} $output -> failures
    return [list $code $failures $output]
}

test logic-missing-model {a missing model fails the bench and gives no figure} -body {
    lassign [run_logic [logic_tree missing ""]] code failures output
    list $code $failures [string match "*model/tm_core.sv is missing*" $output]
} -result {1 {} 1}

test logic-settled-law {a law that settles well within the wake passes} -body {
    lassign [run_logic [logic_tree settled {tt 4000 5000 ss_cold 6000 6000 ff_hot 2000 3000}]] code failures output
    list $code $failures [regexp -line {^slowest wake at 0 C: ss_cold} $output]
} -result {0 0 1}

test logic-slowest-by-law {the slowest law is found by its settling, whatever the file's name} -body {
    lassign [run_logic [logic_tree late {tt 9000 10000 ss_cold 6000 6000 ff_hot 2000 3000}]] code failures output
    list $code [expr {$failures > 0}] [regexp -line {^slowest wake at 70 C: tt} $output]
} -result {0 1 1}

finish
