# Rule, density and wiring tests

source [file join [file dirname [info script]] support.tcl]
source [file join $::cases gdsgen.tcl]
source [file join $::cases rules_netlist.tcl]

# Write a small netlist for the top cells TOP and second, with a balanced vfp and vfn
proc plain_netlist {} {
    set path [scratch_file plain.spice]
    if {![file exists $path]} {
        set elements [list [netlistgen::mos X0 {vfp vfp vss vss} sg13_lv_nmos w 0.2u l 0.13u] \
            [netlistgen::capacitor C0 vfp vss 1f] [netlistgen::capacitor C1 vfn vss 1f]]
        netlistgen::save $path [netlistgen::subckt TOP {vdd vss vfp vfn} $elements] \
            [netlistgen::subckt second {vdd vss vfp vfn} $elements]
    }
    return $path
}

# Run the rule script on a GDS file, with the plain netlist unless one is given
proc check_layout {args} {
    if {"--netlist" ni $args} {
        lappend args --netlist [plain_netlist]
    }
    return [run_rules {*}$args]
}

# Run the rule script as the sign-off bench does
proc run_rules {args} {
    puts "rules.tcl [join [lmap argument $args {file tail $argument}]]"
    set here [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] [file join layout rules.tcl] {*}$args 2>@1} output options]
    cd $here
    set status 0
    if {$code} {
        set status -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
    }
    return [dict create code $status output $output]
}

# Write a one-cell layout and return its two figures
proc figures_of {name elements} {
    set path [gdsgen::save [scratch_file $name.gds] [gdsgen::flat $elements]]
    set result [check_layout $path]
    if {[dict get $result code] != 0} {
        error "rules.tcl failed on $name: [dict get $result output]"
    }
    set output [dict get $result output]
    return [list [figure $output lub_worst_um] [figure $output metal_spacing_violations]]
}

proc lub_of {name elements} {
    return [lindex [figures_of $name $elements] 0]
}

proc violations_of {name elements} {
    return [lindex [figures_of $name $elements] 1]
}

# Compare with an expected "value tolerance", absolute tolerance
proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}]
}
customMatch near near

# Compare a figure pair with {{lub tolerance} count}
customMatch near2 {apply {{expected actual} {
    lassign $expected lub count
    expr {[near $lub [lindex $actual 0]] && [lindex $actual 1] == $count}
}}}

# Place an N+ area and a tie (p+ Activ) side by side
proc tie {x1 y1 x2 y2} {
    return [list [gdsgen::rect Activ $x1 $y1 $x2 $y2] [gdsgen::rect pSD [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]]]
}

# Give a spacing case a harmless LU.b pair (2 um) far from its metal
proc with_latchup {elements} {
    return [concat $elements [list [gdsgen::rect Activ 500 500 501 501]] [tie 503 500 504 501]]
}

# Layouts that hold both rules

test rules-1.1 {layout within both rules gives its known distance and no violation} -body {
    set elements [list [gdsgen::rect Activ 0 0 2 1]]
    lappend elements {*}[tie 5 0 6 1]
    # N-well tie far to the left, p+ Activ in an NWell close by: neither counts
    lappend elements [gdsgen::rect Activ -40 0 -38 1] [gdsgen::rect NWell -41 -1 -37 2]
    lappend elements [gdsgen::rect Activ 2.5 0 3 1] [gdsgen::rect pSD 2.4 -0.1 3.1 1.1] [gdsgen::rect NWell 2.2 -0.5 3.3 1.5]
    # Metal1 wide line with a neighbour at 0.25 um, narrow lines of exactly 0.3 um at 0.2 um
    lappend elements [gdsgen::rect Metal1 0 20 0.5 25] [gdsgen::rect Metal1 0.75 20 0.95 25]
    lappend elements [gdsgen::rect Metal1 10 20 10.3 25] [gdsgen::rect Metal1 10.5 20 10.8 25]
    # Metal1 at 0.2 um over a run of exactly 1 um
    lappend elements [gdsgen::rect Metal1 20 20 20.5 25] [gdsgen::rect Metal1 20.7 20 20.9 21]
    # Metal2 at exactly 0.24 um, TopMetal2 at exactly 5 um
    lappend elements [gdsgen::rect Metal2 0 40 0.5 45] [gdsgen::rect Metal2 0.74 40 0.94 45]
    lappend elements [gdsgen::rect TopMetal2 0 60 6 120] [gdsgen::rect TopMetal2 11 60 13 120]
    figures_of holds $elements
} -match near2 -result {{5.0 0.01} 0}

test rules-1.2 {layout with hierarchy that holds both rules} -body {
    set unit [gdsgen::structure unit [list [gdsgen::rect Activ 0 0 2 1] [gdsgen::rect Metal1 0 0 0.5 5]]]
    set top [gdsgen::structure TOP [concat [list [gdsgen::aref unit 4 1 0 0 {3 0} {0 10}]] [tie 13 0 14 1]]]
    set result [check_layout [gdsgen::save [scratch_file hierarchy_holds.gds] [gdsgen::stream [list $unit $top]]]]
    list [figure [dict get $result output] lub_worst_um] [figure [dict get $result output] metal_spacing_violations]
} -result {13.000 0}

# LU.b broken by a known amount

test rules-2.1 {N+ area far from its tie gives the corner distance} -body {
    # Worst point (0, 0) to the tie corner (30, 10)
    lub_of far [concat [list [gdsgen::rect Activ 0 0 10 2]] [tie 30 10 31 11]]
} -match near -result [list [expr {hypot(30, 10)}] 0.01]

test rules-2.2 {pSD splits an Activ into N+ and a butting tie} -body {
    lub_of butting [list [gdsgen::rect Activ 0 0 30 2] [gdsgen::rect pSD 25 -0.5 30.5 2.5]]
} -match near -result {25.0 0.01}

test rules-2.3 {Activ under nSD block or PWell block is no N+ area} -body {
    set elements [list [gdsgen::rect Activ 0 0 22 2] [gdsgen::rect pSD 21 -0.5 22.5 2.5]]
    lappend elements [gdsgen::rect Activ -40 0 -38 2] [gdsgen::rect nSDBlock -40.5 -0.5 -37.5 2.5]
    lappend elements [gdsgen::rect Activ 0 -40 2 -38] [gdsgen::rect PWellBlock -0.5 -40.5 2.5 -37.5]
    lub_of blocked $elements
} -match near -result {21.0 0.01}

test rules-2.4 {a p+ tie inside NWell does not tie the substrate} -body {
    set elements [list [gdsgen::rect Activ 0 0 2 2]]
    lappend elements {*}[tie 40 0 41 2]
    lappend elements {*}[tie 4 0 5 2] [gdsgen::rect NWell 3 -1 6 3]
    lub_of nwell_tie $elements
} -match near -result {40.0 0.01}

# Spacing broken by a known count

test rules-3.1 {Metal1: two sides and a stacked pair break M1.e, a short run does not} -body {
    set elements {}
    # Wide line with neighbours at 0.2 um on the left and 0.21 um on the right
    lappend elements [gdsgen::rect Metal1 0 0 0.5 5] [gdsgen::rect Metal1 -0.4 0 -0.2 5] [gdsgen::rect Metal1 0.71 0 0.91 5]
    # Wide horizontal line with a neighbour 0.2 um above it
    lappend elements [gdsgen::rect Metal1 0 -10 5 -9.5] [gdsgen::rect Metal1 0 -9.3 5 -9.1]
    # Run of 1 um only, and a neighbour above a wide end over 0.5 um
    lappend elements [gdsgen::rect Metal1 10 0 10.5 5] [gdsgen::rect Metal1 10.7 0 10.9 1.0]
    lappend elements [gdsgen::rect Metal1 10 5.1 10.5 5.3]
    # Lines of exactly 0.3 um at 0.2 um
    lappend elements [gdsgen::rect Metal1 20 0 20.3 5] [gdsgen::rect Metal1 20.5 0 20.8 5]
    # L-shaped line with arms of exactly 0.3 um at 0.2 um
    lappend elements [gdsgen::rect Metal1 30 0 30.3 5] [gdsgen::rect Metal1 30 0 35 0.3] [gdsgen::rect Metal1 29.6 0 29.8 5]
    violations_of metal1 [with_latchup $elements]
} -result 3

test rules-3.2 {Metal2 to Metal5: 0.4 um lines break Mn.e at 0.23 um, 0.39 um lines do not} -body {
    set elements {}
    lappend elements [gdsgen::rect Metal2 0 0 0.4 5] [gdsgen::rect Metal2 0.63 0 0.83 5]
    lappend elements [gdsgen::rect Metal3 0 0 0.39 5] [gdsgen::rect Metal3 0.49 0 0.69 5]
    lappend elements [gdsgen::rect Metal4 0 0 1 5] [gdsgen::rect Metal4 1.24 0 1.44 5]
    lappend elements [gdsgen::rect Metal5 0 0 0.5 5] [gdsgen::rect Metal5 0.7 0 0.9 5]
    violations_of metaln [with_latchup $elements]
} -result 2

test rules-3.3 {lines over 10 um wide and run break the 0.6 um rule} -body {
    set elements {}
    # Metal3 plate with a line at 0.4 um over 12 um: Mn.f only
    lappend elements [gdsgen::rect Metal3 0 0 12 12] [gdsgen::rect Metal3 12.4 0 12.6 12]
    # Same over a 9 um run, and a 9.9 um plate: none
    lappend elements [gdsgen::rect Metal3 30 0 42 12] [gdsgen::rect Metal3 42.5 0 42.7 9]
    lappend elements [gdsgen::rect Metal3 60 0 69.9 12] [gdsgen::rect Metal3 70.3 0 70.5 12]
    # Metal1 plate with a line at 0.5 um: M1.f only
    lappend elements [gdsgen::rect Metal1 0 0 11 11] [gdsgen::rect Metal1 0 11.5 11 11.7]
    # Metal2 plate with a line at 0.2 um breaks Mn.e and Mn.f, one count each
    lappend elements [gdsgen::rect Metal2 0 0 11 11] [gdsgen::rect Metal2 -0.4 0 -0.2 11]
    violations_of wide10 [with_latchup $elements]
} -result 4

test rules-3.4 {TopMetal2: 6 um line at 4 um over 60 um breaks TM2.bR} -body {
    set elements {}
    lappend elements [gdsgen::rect TopMetal2 0 0 6 60] [gdsgen::rect TopMetal2 10 0 12 60]
    lappend elements [gdsgen::rect TopMetal2 100 0 106 40] [gdsgen::rect TopMetal2 110 0 112 40]
    lappend elements [gdsgen::rect TopMetal2 200 0 205 60] [gdsgen::rect TopMetal2 207 0 209 60]
    violations_of topmetal2 [with_latchup $elements]
} -result 1

test rules-3.5 {touching pieces are merged into one line before the check} -body {
    set elements {}
    # Two 0.2 um pieces make a 0.4 um line
    lappend elements [gdsgen::rect Metal1 0 0 0.2 5] [gdsgen::rect Metal1 0.2 0 0.4 5] [gdsgen::rect Metal1 0.6 0 0.8 5]
    # Two 0.8 um pieces overlap into a 1.5 um run
    lappend elements [gdsgen::rect Metal1 10 0 10.5 0.8] [gdsgen::rect Metal1 10 0.7 10.5 1.5] [gdsgen::rect Metal1 10.7 0 10.9 1.5]
    # A line faced on three sides by one wide U-shaped line counts once
    lappend elements [gdsgen::rect Metal1 20 0 20.5 5] [gdsgen::rect Metal1 20 5 23 5.5] [gdsgen::rect Metal1 22.5 0 23 5]
    lappend elements [gdsgen::rect Metal1 20.7 0 22.3 4.8]
    # A notch of 0.2 um inside one wide line is no pair
    lappend elements [gdsgen::rect Metal1 30 0 30.5 5] [gdsgen::rect Metal1 30 5 31.2 5.5] [gdsgen::rect Metal1 30.7 0 31.2 5]
    violations_of merged [with_latchup $elements]
} -result 3

# Unequal violations in either order

test rules-4.1 {worst LU.b area is picked whichever comes first} -body {
    set elements [list [gdsgen::rect Activ 0 0 1 1]]
    lappend elements {*}[tie 26 0 27 1]
    lappend elements [gdsgen::rect Activ 0 100 1 101]
    lappend elements {*}[tie 33 100 34 101]
    list [lub_of forward $elements] [lub_of reverse [lreverse $elements]]
} -result {33.000 33.000}

test rules-4.2 {worst LU.b point is picked across pieces of one N+ area} -body {
    # The far end of the second piece sets the figure
    set elements [list [gdsgen::rect Activ 0 0 5 1] [gdsgen::rect Activ 5 0 12 1]]
    lappend elements {*}[tie 30 0 31 1]
    list [lub_of pieces $elements] [lub_of pieces_reverse [lreverse $elements]]
} -result {30.000 30.000}

test rules-4.3 {spacing counts do not depend on the order of shapes} -body {
    set elements {}
    lappend elements [gdsgen::rect Metal1 0 0 0.5 5] [gdsgen::rect Metal1 0.7 0 0.9 5] [gdsgen::rect Metal1 -0.4 0 -0.2 5]
    lappend elements [gdsgen::rect Metal2 0 0 0.5 5] [gdsgen::rect Metal2 0.72 0 0.92 5]
    set elements [with_latchup $elements]
    list [violations_of order $elements] [violations_of order_reverse [lreverse $elements]]
} -result {3 3}

# Hierarchy, paths and boxes

proc placed_lub {name placement elements} {
    set unit [gdsgen::structure unit [list [gdsgen::rect Activ 0 0 4 1]]]
    set top [gdsgen::structure TOP [concat [list $placement] $elements]]
    set result [check_layout [gdsgen::save [scratch_file $name.gds] [gdsgen::stream [list $unit $top]]]]
    return [figure [dict get $result output] lub_worst_um]
}

test rules-5.1 {SREF turned by 90 degrees} -body {
    # Unit lands on x 9 to 10, y 0 to 4
    placed_lub turned [gdsgen::sref unit 10 0 -angle 90] [tie -10 0 -9 4]
} -match near -result {19.0 0.01}

test rules-5.2 {SREF mirrored, then turned by 90 degrees} -body {
    # Unit lands on x 10 to 11, y 0 to 4
    placed_lub mirrored [gdsgen::sref unit 10 0 -angle 90 -mirror 1] [tie -10 0 -9 4]
} -match near -result {20.0 0.01}

test rules-5.3 {SREF magnified by 2} -body {
    placed_lub magnified [gdsgen::sref unit 0 0 -mag 2] [tie -3 0 -2 2]
} -match near -result {10.0 0.01}

test rules-5.4 {AREF of 3 by 2 turned by 180 degrees} -body {
    # Far corner (12, 5) of column 2, row 1 to the tie corner (-9, 0)
    set unit [gdsgen::structure unit [list [gdsgen::rect Activ 0 0 2 1]]]
    set top [gdsgen::structure TOP [concat [list [gdsgen::aref unit 3 2 0 0 {6 0} {0 5} -angle 180]] [tie -10 -1 -9 0]]]
    set result [check_layout [gdsgen::save [scratch_file array.gds] [gdsgen::stream [list $unit $top]]]]
    figure [dict get $result output] lub_worst_um
} -match near -result [list [expr {hypot(21, 5)}] 0.01]

test rules-5.5 {nested and mirrored metal meets a parent line} -body {
    # wire lands on x -0.5 to 0, 0.2 um from the parent line
    set wire [gdsgen::structure wire [list [gdsgen::rect Metal1 0 0 0.5 5]]]
    set middle [gdsgen::structure middle [list [gdsgen::sref wire 0 0 -angle 180 -mirror 1]]]
    set top [gdsgen::structure TOP [with_latchup [list [gdsgen::sref middle 0 0] [gdsgen::rect Metal1 -0.9 0 -0.7 5]]]]
    set result [check_layout [gdsgen::save [scratch_file nested.gds] [gdsgen::stream [list $wire $middle $top]]]]
    figure [dict get $result output] metal_spacing_violations
} -result 1

test rules-5.6 {path ends and joints, and a BOX as tie} -body {
    # Half-width ends put the N+ end at x -0.5, 10.5 um from the tie
    set elements [list [gdsgen::path Activ 1 {0 0.5 4 0.5} -type 2] [gdsgen::box Activ 10 0 11 1] [gdsgen::box pSD 9.9 -0.1 11.1 1.1]]
    # The filled joint gives the neighbour a run of 1.25 um
    lappend elements [gdsgen::path Metal1 0.5 {0 20 0 25 5 25}] [gdsgen::rect Metal1 -0.25 25.45 1.0 25.65]
    # Explicit ends of 1 um make a 2 um line 0.2 um from a 2 um neighbour
    lappend elements [gdsgen::path Metal2 0.5 {0 40 0 40.01} -type 4 -extension {1 0.99}] [gdsgen::rect Metal2 0.45 39 0.65 41]
    figures_of paths $elements
} -match near2 -result {{10.5 0.01} 2}

# Files that must fail

proc failure {result} {
    set output [dict get $result output]
    list [expr {[dict get $result code] != 0}] [regexp -line {^Error: } $output] [string match "* = *" $output]
}

proc failure_message {result} {
    regexp -line {^Error: .*$} [dict get $result output] line
    return $line
}

test rules-6.1 {missing file fails} -body {
    set result [check_layout [scratch_file absent.gds]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: GDS file */absent.gds does not exist}}

test rules-6.2 {empty file fails} -body {
    set result [check_layout [gdsgen::save [scratch_file empty.gds] ""]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: GDS file */empty.gds is empty}}

test rules-6.3 {file cut inside a record fails as truncated} -body {
    set bytes [gdsgen::flat [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set result [check_layout [gdsgen::save [scratch_file cut.gds] [string range $bytes 0 end-30]]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: */cut.gds is truncated: *}}

test rules-6.4 {file cut between records fails for want of ENDLIB} -body {
    set bytes [gdsgen::flat [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set result [check_layout [gdsgen::save [scratch_file short.gds] [string range $bytes 0 end-4]]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: */short.gds is truncated: it ends at byte * without ENDLIB}}

test rules-6.5 {odd record length fails as garbled} -body {
    set bytes [gdsgen::flat [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    # The BGNLIB record follows the 6-byte HEADER
    set bytes [string replace $bytes 6 7 [binary format S 27]]
    set result [check_layout [gdsgen::save [scratch_file odd.gds] $bytes]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: */odd.gds is garbled: record at byte 6 has length 27}}

test rules-6.6 {XY record with the wrong data type fails as garbled} -body {
    set bytes [gdsgen::flat [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set at [string first [binary format Scc 44 0x10 3] $bytes]
    set bytes [string replace $bytes $at [expr {$at + 3}] [binary format Scc 44 0x10 2]]
    set result [check_layout [gdsgen::save [scratch_file xytype.gds] $bytes]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: */xytype.gds is garbled: XY record at byte * has data type 2 *}}

test rules-6.7 {file that is no GDSII stream fails} -body {
    set result [check_layout [gdsgen::save [scratch_file text.gds] "* not a layout\n.end\n"]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: */text.gds is not a GDSII stream*}}

test rules-6.8 {unknown record with a sound data type is skipped, one without fails} -body {
    set shapes [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]
    set sound [gdsgen::stream [list [gdsgen::structure TOP [concat [list [gdsgen::record 0x70 2 [binary format S 1]]] $shapes]]]]
    set broken [gdsgen::stream [list [gdsgen::structure TOP [concat [list [gdsgen::record 0x70 9 [binary format S 1]]] $shapes]]]]
    set first [check_layout [gdsgen::save [scratch_file unknown.gds] $sound]]
    set second [check_layout [gdsgen::save [scratch_file unknown_broken.gds] $broken]]
    list [dict get $first code] [figure [dict get $first output] lub_worst_um] {*}[failure $second] [failure_message $second]
} -match glob -result {0 3.000 1 1 0 {Error: */unknown_broken.gds has an unknown record (type 112, data type 9*) at byte * that cannot be skipped}}

test rules-6.9 {layout without N+ area fails} -body {
    set result [check_layout [gdsgen::save [scratch_file no_nplus.gds] [gdsgen::flat [concat [tie 3 0 4 1] [list [gdsgen::rect Metal1 0 0 1 1]]]]]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: no N+ Activ outside NWell*}}

test rules-6.10 {N+ area without a tie fails and prints no distance} -body {
    set elements [list [gdsgen::rect Activ 0 0 1 1] [gdsgen::rect Activ 3 0 4 1] [gdsgen::rect pSD 3 0 4 1] [gdsgen::rect NWell 2 -1 5 2]]
    set result [check_layout [gdsgen::save [scratch_file no_tie.gds] [gdsgen::flat $elements]]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: N+ Activ outside NWell but no substrate tie*}}

test rules-6.11 {slanted edge on a rule layer fails, on another layer it is ignored} -body {
    set shapes [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]
    set slanted [check_layout [gdsgen::save [scratch_file slanted.gds] [gdsgen::flat [concat $shapes [list [gdsgen::polygon Metal1 {0 10 2 10 3 11 0 11}]]]]]]
    set elsewhere [check_layout [gdsgen::save [scratch_file contact.gds] [gdsgen::flat [concat $shapes [list [gdsgen::polygon Cont {0 10 2 10 3 11 0 11}]]]]]]
    list {*}[failure $slanted] [failure_message $slanted] [dict get $elsewhere code]
} -match glob -result {1 1 0 {Error: BOUNDARY on 8/0 in TOP has an edge that is not Manhattan*} 0}

test rules-6.12 {two top cells need --cell} -body {
    set first [gdsgen::structure first [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set second [gdsgen::structure second [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 8 0 9 1]]]
    set path [gdsgen::save [scratch_file two_tops.gds] [gdsgen::stream [list $first $second]]]
    set result [check_layout $path]
    set chosen [check_layout $path --cell second]
    list {*}[failure $result] [failure_message $result] [figure [dict get $chosen output] lub_worst_um]
} -match glob -result {1 1 0 {Error: the GDS file has 2 top cells (first, second); choose one with --cell} 8.000}

test rules-6.13 {placement at 45 degrees and an undefined cell fail} -body {
    set unit [gdsgen::structure unit [list [gdsgen::rect Activ 0 0 4 1]]]
    set slanted [gdsgen::structure TOP [concat [list [gdsgen::sref unit 0 0 -angle 45]] [tie 10 0 11 1]]]
    set absent [gdsgen::structure TOP [concat [list [gdsgen::sref nocell 0 0] [gdsgen::rect Activ 0 0 1 1]] [tie 10 0 11 1]]]
    set first [check_layout [gdsgen::save [scratch_file angle.gds] [gdsgen::stream [list $unit $slanted]]]]
    set second [check_layout [gdsgen::save [scratch_file undefined.gds] [gdsgen::stream [list $absent]]]]
    list [failure_message $first] [failure_message $second]
} -result {{Error: cell TOP places unit at 45.0 degrees; only multiples of 90 degrees are handled} {Error: cell TOP places cell nocell, which the GDS file does not define}}

test rules-6.14 {unknown option fails} -body {
    set path [gdsgen::save [scratch_file option.gds] [gdsgen::flat [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]]
    failure [check_layout $path --top TOP]
} -result {1 1 0}

test rules-6.15 {netlist must define the measured cell} -body {
    set path [gdsgen::save [scratch_file netlist.gds] [gdsgen::flat [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]]
    set own [scratch_file own.spice]
    set other [scratch_file other.spice]
    set channel [open $own w]
    puts -nonewline $channel "* tm_fvs\n.SUBCKT top vfp vfn\nX1 vfp vfp vss vss sg13_lv_nmos w=0.2u l=0.13u\nC1 vfp vss 1f\nC2 vfn vss 1f\n.ends\n"
    close $channel
    set channel [open $other w]
    puts -nonewline $channel "* other\n.subckt tm_bias a b\n.ends\n"
    close $channel
    set matching [check_layout $path --netlist $own]
    set wrong [check_layout $path --netlist $other]
    set absent [check_layout $path --netlist [scratch_file absent.spice]]
    list [figure [dict get $matching output] lub_worst_um] {*}[failure $wrong] [failure_message $wrong] [failure_message $absent]
} -match glob -result {3.000 1 1 0 {Error: netlist */other.spice defines no subcircuit TOP (it defines tm_bias)} {Error: netlist */absent.spice does not exist}}

# Gate density

# Write a netlist of one cell with the ports vdd, vss, vfp and vfn
proc cell_netlist {name elements {cell TOP}} {
    return [netlistgen::save [scratch_file $name.spice] [netlistgen::subckt $cell {vdd vss vfp vfn} $elements]]
}

# Capacitors that give vfp and vfn 1 fF each
proc balanced {} {
    return [list [netlistgen::capacitor Cw90 vfp vss 1f] [netlistgen::capacitor Cw91 vfn vss 1f]]
}

# Run a layout with a netlist and return one figure
proc figure_with {name structures elements figure_name} {
    set path [gdsgen::save [scratch_file $name.gds] [gdsgen::stream $structures]]
    set result [check_layout $path --netlist [cell_netlist $name $elements]]
    if {[dict get $result code] != 0} {
        error "rules.tcl failed on $name: [dict get $result output]"
    }
    return [figure [dict get $result output] $figure_name]
}

# N+ area and tie inside a 20 by 10 um GatPoly frame, and a label outside it
proc framed_layout {} {
    set elements [list [gdsgen::rect GatPoly 0 0 20 10] [gdsgen::rect Activ 1 1 3 2]]
    lappend elements {*}[tie 6 1 7 2] [gdsgen::text Metal1 100 100 vfp]
    return [list [gdsgen::structure TOP $elements]]
}

test rules-7.1 {gate area counts m once each, not ng, and over the extent on every layer} -body {
    # 20 + 4 + 3 + 1 + 2 + 1 um2 of gate in 200 um2; the resistor is no gate
    set elements [list [netlistgen::mos X1 {d1 g1 vss vss} sg13_lv_nmos w 10u l 2u]]
    lappend elements [netlistgen::mos X2 {d2 g2 vdd vdd} sg13_lv_pmos w 4u l 1u ng 2]
    lappend elements [netlistgen::mos X3 {d3 g3 vss vss} sg13_lv_nmos w 1u l 1u m 3]
    lappend elements [netlistgen::mos M4 {d4 g4 vss vss} sg13_lv_nmos w 2u l 0.5u]
    lappend elements "X5 d5 g5 vss vss sg13_lv_nmos\n+ w=1u l=2u"
    lappend elements [netlistgen::mos X6 {r1 r2} rppd w 0.5u l 10u]
    lappend elements [netlistgen::mos X7 {vss vss vss vss} sg13_lv_nmos w 1e-6 l 1e-6]
    figure_with density [framed_layout] [concat $elements [balanced]] gate_density
} -result 0.1550

test rules-7.2 {extent follows turned and mirrored placements, arrays and path ends} -body {
    # Turned unit on x 9 to 10, mirrored array on x 20 to 34 and y -1 to 3,
    # path with square ends on x -0.5 to 0.5 and y -0.5 to 6.5: 34.5 by 7.5 um
    set unit [gdsgen::structure unit [list [gdsgen::rect GatPoly 0 0 4 1]]]
    set elements [list [gdsgen::sref unit 10 0 -angle 90] [gdsgen::aref unit 3 2 20 0 {5 0} {0 3} -mirror 1]]
    lappend elements [gdsgen::path GatPoly 1 {0 0 0 6} -type 2] [gdsgen::rect Activ 12 0 13 1] {*}[tie 15 0 16 1]
    set structures [list $unit [gdsgen::structure TOP $elements]]
    figure_with extent $structures [concat [list [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 25.875u l 1u]] [balanced]] gate_density
} -result 0.1000

test rules-7.3 {only the chosen top cell sets the extent} -body {
    set small [gdsgen::structure small [concat [list [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set large [gdsgen::structure large [concat [list [gdsgen::rect GatPoly 0 0 100 100] [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set path [gdsgen::save [scratch_file tops.gds] [gdsgen::stream [list $small $large]]]
    set device [list [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 1u l 1u]]
    set result {}
    foreach cell {small large} {
        set netlist [cell_netlist tops_$cell [concat $device [balanced]] $cell]
        lappend result [figure [dict get [check_layout $path --cell $cell --netlist $netlist] output] gate_density]
    }
    set result
} -result {0.2033 0.0001}

# Wiring of vfp and vfn

# Capacitors that give the first net 42 fF and the second 28 fF
proc unequal_wiring {first second} {
    set elements [list [netlistgen::mos X1 [list $first $first vss vss] sg13_lv_nmos w 1u l 1u]]
    lappend elements [netlistgen::capacitor Cw0 $first vss 30f] [netlistgen::capacitor Cw1 $first $second 1e-14]
    lappend elements [netlistgen::capacitor C2 n1 $first 2e-15] [netlistgen::capacitor C3 $second vdd c=18fF]
    # Neither a capacitor on one net nor one between other nets counts
    lappend elements [netlistgen::capacitor C4 $second $second 5f] [netlistgen::capacitor C5 n1 vss 7f]
    return $elements
}

proc wiring_of {name elements} {
    set path [gdsgen::save [scratch_file $name.gds] [gdsgen::stream [framed_layout]]]
    set result [check_layout $path --netlist [cell_netlist $name $elements]]
    set output [dict get $result output]
    regexp -line {^Wiring capacitance: .*$} $output line
    return [list [figure $output vf_wire_mismatch] $line]
}

test rules-8.1 {mismatch of a known pair, and the same with vfp and vfn swapped} -body {
    concat [wiring_of vfp_larger [unequal_wiring vfp vfn]] [wiring_of vfn_larger [unequal_wiring vfn vfp]]
} -result {0.3333 {Wiring capacitance: vfp 42.00 fF, vfn 28.00 fF} 0.3333 {Wiring capacitance: vfp 28.00 fF, vfn 42.00 fF}}

test rules-8.2 {equal wiring gives no mismatch} -body {
    lindex [wiring_of equal [concat [list [netlistgen::mos X1 {vfp vfn vss vss} sg13_lv_nmos w 1u l 1u]] [balanced]]] 0
} -result 0.0000

# Netlists and cells that must fail

# Match a list element by element with glob patterns
customMatch globlist {apply {{expected actual} {
    expr {[llength $expected] == [llength $actual] && ![llength [lmap pattern $expected value $actual {
        if {[string match $pattern $value]} continue
        set value
    }]]}
}}}

# Run the framed layout with a netlist written from the given text
proc framed_with_text {name text} {
    set path [gdsgen::save [scratch_file $name.gds] [gdsgen::stream [framed_layout]]]
    set netlist [scratch_file $name.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    return [check_layout $path --netlist $netlist]
}

proc framed_with {name elements} {
    set path [gdsgen::save [scratch_file $name.gds] [gdsgen::stream [framed_layout]]]
    return [check_layout $path --netlist [cell_netlist $name $elements]]
}

test rules-9.1 {no netlist given, or a missing file, fails} -body {
    set path [gdsgen::save [scratch_file given.gds] [gdsgen::stream [framed_layout]]]
    set none [run_rules $path]
    set absent [check_layout $path --netlist [scratch_file nowhere.spice]]
    list {*}[failure $none] [failure_message $none] {*}[failure $absent] [failure_message $absent]
} -match glob -result {1 1 0 {Error: no netlist given; usage: *} 1 1 0 {Error: netlist */nowhere.spice does not exist}}

test rules-9.2 {netlist without a MOS device fails} -body {
    set result [framed_with no_mos [concat [list "R1 vfp vfn 1k" [netlistgen::mos X2 {r1 r2} rppd w 0.5u l 10u]] [balanced]]]
    list {*}[failure $result] [failure_message $result]
} -match glob -result {1 1 0 {Error: netlist */no_mos.spice has no MOS device in TOP, so gate_density has nothing to measure}}

test rules-9.3 {vfp missing, or vfn without capacitance, fails} -body {
    set device [netlistgen::mos X1 {d vfn vss vss} sg13_lv_nmos w 1u l 1u]
    set missing [framed_with_text no_vfp ".subckt TOP vdd vss\n$device\nC1 vfn vss 1f\n.ends\n"]
    set unloaded [framed_with no_load [list $device [netlistgen::capacitor C1 vfp vss 1f]]]
    list {*}[failure $missing] [failure_message $missing] {*}[failure $unloaded] [failure_message $unloaded]
} -match glob -result {1 1 0 {Error: net vfp does not appear in netlist */no_vfp.spice} 1 1 0 {Error: net vfn has no wiring capacitance in netlist */no_load.spice}}

test rules-9.4 {garbled netlists fail} -body {
    set device [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 1u l 1u]
    set cases [list \
        value [concat [list $device [netlistgen::capacitor C1 vfp vss 1f] [netlistgen::capacitor C2 vfn vss many]]] \
        fields [concat [list $device [netlistgen::capacitor C1 vfp vss "1f cap_cmim"]] [balanced]] \
        length [concat [list [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 1u]] [balanced]] \
        nodes [concat [list [netlistgen::mos X1 {d g vss} sg13_lv_nmos w 1u l 1u]] [balanced]] \
        size [concat [list [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 1u l 1u m 0]] [balanced]] \
        line [concat [list $device "%% 1 2"] [balanced]] \
        meters [concat [list [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 10 l 1]] [balanced]]]
    set messages {}
    foreach {name elements} $cases {
        set result [framed_with garbled_$name $elements]
        lappend messages [failure $result] [failure_message $result]
    }
    set result [framed_with_text truncated ".subckt TOP vdd vss vfp vfn\n$device\nC1 vfp vss 1f\n"]
    lappend messages [failure $result] [failure_message $result]
    set messages
} -match globlist -result {{1 1 0} {Error: line 5 of netlist */garbled_value.spice (C2) has the value "many", which is no number}
    {1 1 0} {Error: line 4 of netlist */garbled_fields.spice (C1) has 5 fields, not the name, two nodes and value of a wiring capacitor}
    {1 1 0} {Error: line 3 of netlist */garbled_length.spice (X1) is a MOS device without l}
    {1 1 0} {Error: line 3 of netlist */garbled_nodes.spice (X1) is a MOS device with 3 nodes, not drain, gate, source and bulk}
    {1 1 0} {Error: line 3 of netlist */garbled_size.spice (X1) has m 0, which is not positive}
    {1 1 0} {Error: line 4 of netlist */garbled_line.spice (%%) is no SPICE element}
    {1 1 0} {Error: the gate area of TOP (10000000000000.00 um2) exceeds its cell's area (200.00 um2)*}
    {1 1 0} {Error: netlist */truncated.spice ends inside subcircuit TOP, so it is truncated}}

test rules-9.5 {hierarchical netlist, and a net split by resistance extraction, fail} -body {
    set device [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 1u l 1u]
    set inner [netlistgen::subckt pair {a b} [list $device]]
    set outer [netlistgen::subckt TOP {vdd vss vfp vfn} [concat [list "X2 vfp vfn pair"] [balanced]]]
    set nested [framed_with_text nested "$inner$outer"]
    set split [framed_with split [concat [list $device [netlistgen::capacitor C3 vfp__1 vss 1f]] [balanced]]]
    list {*}[failure $nested] [failure_message $nested] {*}[failure $split] [failure_message $split]
} -match glob -result {1 1 0 {Error: line 5 of netlist */nested.spice (X2) places subcircuit pair; only a flat netlist is read} 1 1 0 {Error: netlist */split.spice splits net vfp into pieces (vfp__1)*}}

test rules-9.6 {GDS without the named cell fails} -body {
    set path [gdsgen::save [scratch_file other_cell.gds] [gdsgen::stream [framed_layout]]]
    set result [check_layout $path --cell tm_fvs --netlist [cell_netlist other_cell [concat [list [netlistgen::mos X1 {d g vss vss} sg13_lv_nmos w 1u l 1u]] [balanced]] tm_fvs]]
    list {*}[failure $result] [failure_message $result]
} -result {1 1 0 {Error: cell tm_fvs is not in the GDS file}}

test rules-9.7 {placement at 45 degrees fails even with no rule layer in the cell} -body {
    set unit [gdsgen::structure unit [list [gdsgen::rect GatPoly 0 0 4 1]]]
    set top [gdsgen::structure TOP [concat [list [gdsgen::sref unit 30 0 -angle 45] [gdsgen::rect Activ 0 0 1 1]] [tie 3 0 4 1]]]
    set result [check_layout [gdsgen::save [scratch_file angle_poly.gds] [gdsgen::stream [list $unit $top]]]]
    list {*}[failure $result] [failure_message $result]
} -result {1 1 0 {Error: cell TOP places unit at 45.0 degrees; only multiples of 90 degrees are handled}}

finish
