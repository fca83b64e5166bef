# Wake of the core node by node, for the wake budget
#
# Runs the wake bench at one corner and temperature through signoff sim, then
# runs its deck once more by hand with the inner nodes of both cores written
# out, and prints for each node the time after the pd release at which it
# stays within 0.3 mV of the reference core's value at the same node. On a
# gate line 0.3 mV is about 1% of the current that it sets in weak inversion.
# vf itself is the wake row's figure (1% of vf, 0.14 mV at ff_hot), which the
# wake bench measures.
#
#   tclsh meas/wake_nodes.tcl --corner ff_hot --temp 0
#
# Writes build/wake_nodes/CORNER_TEMP and prints one line a node.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settle.tcl]

set options [dict create --corner tt --temp 0]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "usage: tclsh meas/wake_nodes.tcl --corner CORNER --temp CELSIUS"
        exit 2
    }
    dict set options $key $value
}
set corner [dict get $options --corner]
set temp [dict get $options --temp]
cd $root

# pd is released at 100 us in bench/wake.sp
set release 100e-6

# Node of the woken core, the same node of the reference core, and what it is.
# Inner nets are named through the core's instance; vfp and vfn are the
# bench's own nets (vfpa and vfna on the reference core).
set nodes {
    xdut.ib_fvs       xref.ib_fvs       "tm_bias output line into tm_fvs"
    xdut.ib_curv      xref.ib_curv      "tm_bias output line into tm_curv"
    xdut.ib_mir       xref.ib_mir       "tm_bias output line into tm_mirror"
    xdut.xcurv.ptat_p xref.xcurv.ptat_p "IPTAT line of tm_curv"
    xdut.xfvs.tail    xref.xfvs.tail    "tail line of tm_fvs"
    xdut.xfvs.d1      xref.xfvs.d1      "MD1 node"
    xdut.icorr        xref.icorr        "MD2 node (icorr)"
    xdut.xfvs.vs      xref.xfvs.vs      "common source of M1 and M2"
    vfn               vfna              "M3 node (vfn)"
    vfp               vfpa              "M4 node (vfp)"
}
set band 0.3e-3

set folder [file join build wake_nodes ${corner}_$temp]
file delete -force $folder
file mkdir [file dirname $folder]
if {[catch {exec signoff sim signoff/core.toml wake --corner $corner --at temp=$temp --samples 0 \
        --out $folder >& $folder.log} message]} {
    puts stderr "wake_nodes: signoff sim failed: $message; see $folder.log"
    exit 1
}
set runs [glob -nocomplain -type d [file join $folder spec wake *]]
if {[llength $runs] != 1} {
    puts stderr "wake_nodes: expected one run folder under $folder/spec/wake, found [llength $runs]"
    exit 1
}
set run [lindex $runs 0]

# Write every listed node of both cores after the transient
set channel [open [file join $run run.sp] r]
set deck [read $channel]
close $channel
set vectors {}
foreach {node reference about} $nodes {
    lappend vectors "v($node)" "v($reference)"
}
set write "write nodes.raw [join $vectors]"
if {![regsub {\ntran ([^\n]*)\n} $deck "\ntran \\1\n$write\n" deck]} {
    puts stderr "wake_nodes: no tran line in $run/run.sp"
    exit 1
}
set channel [open [file join $run nodes.sp] w]
puts $channel $deck
close $channel
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
set here [pwd]
cd $run
set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b nodes.sp >& nodes.log} message]
cd $here
if {$failed || ![file isfile [file join $run nodes.raw]]} {
    puts stderr "wake_nodes: ngspice did not write nodes.raw: $message; see $run/nodes.log"
    exit 1
}

set plot [rawfile::select [rawfile::read [file join $run nodes.raw]] -scale time]
set times [rawfile::scale $plot]
set hold [expr {$settle::hold_share * ([lindex $times end] - $release)}]
puts "wake_nodes: $corner, $temp C, pd released at [expr {$release * 1e6}] us; band 0.3 mV on each node"
foreach {node reference about} $nodes {
    set values [rawfile::vector $plot "v($node)"]
    set final [lindex [rawfile::vector $plot "v($reference)"] end]
    set seconds [settle::measure $times $values $final $band $release $hold]
    puts [format "%-18s %7.2f us  final %.4f V  (%s)" $node [expr {$seconds * 1e6}] $final $about]
}
