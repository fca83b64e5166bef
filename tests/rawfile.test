# Raw file reader tests

source [file join [file dirname [info script]] support.tcl]

set temperatures {0.0 35.0 70.0}
set values [list [expr {1.0 / 3.0}] 1.0e-300 -2.5e7]
set currents {-1e-9 2e-9 -3e-9}

proc same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

proc sample_plot {format args} {
    return [rawgen::plot -format $format -names {temp-sweep v(xdut.vfp) i(vdd)} \
        -types {temp-sweep voltage current} \
        -columns [list $::temperatures $::values $::currents] {*}$args]
}

# Reading

test rawfile-1.1 {binary plot reads back bit for bit} -body {
    set path [rawgen::save [scratch_file binary.raw] [sample_plot binary]]
    set plot [lindex [rawfile::read $path] 0]
    list [dict get $plot plotname] [dict get $plot points] [dict get $plot names] \
        [same_numbers [rawfile::vector $plot v(xdut.vfp)] $values] \
        [same_numbers [rawfile::scale $plot] $temperatures] [same_numbers [rawfile::vector $plot i(vdd)] $currents]
} -result [list "DC transfer characteristic" 3 {temp-sweep v(xdut.vfp) i(vdd)} 1 1 1]

test rawfile-1.2 {ascii plot reads back within its printed precision} -body {
    set path [rawgen::save [scratch_file ascii.raw] [sample_plot ascii]]
    set plot [lindex [rawfile::read $path] 0]
    set worst 0.0
    foreach got [rawfile::vector $plot v(xdut.vfp)] want $values {
        set worst [expr {max($worst, abs($got - $want) / abs($want))}]
    }
    list [dict get $plot points] [expr {$worst < 1e-15}] [rawfile::scale $plot]
} -result {3 1 {0.0 35.0 70.0}}

test rawfile-1.3 {several plots in one file, chosen by scale or index} -body {
    set times {0.0 1e-6 2e-6 3e-6}
    set transient [rawgen::plot -plotname "Transient Analysis" -names {time vf} \
        -columns [list $times {0.1 0.2 0.3 0.4}]]
    set path [rawgen::save [scratch_file several.raw] [sample_plot binary] $transient [sample_plot ascii]]
    set plots [rawfile::read $path]
    set transient [rawfile::select $plots -scale time]
    set second_sweep [rawfile::select $plots -scale temp-sweep -index 3]
    list [llength $plots] [dict get $transient index] [rawfile::vector $transient vf] \
        [dict get $second_sweep index] [catch {rawfile::select $plots -scale temp-sweep} message] $message
} -match glob -result {3 2 {0.1 0.2 0.3 0.4} 3 1 {*plots 1, 3 all match*}}

test rawfile-1.4 {vectors are found by exact name, any case or as a node} -body {
    set path [rawgen::save [scratch_file names.raw] [sample_plot binary]]
    set plot [lindex [rawfile::read $path] 0]
    list [same_numbers [rawfile::vector $plot V(XDUT.VFP)] $values] [same_numbers [rawfile::vector $plot xdut.vfp] $values]
} -result {1 1}

# Broken files

test rawfile-2.1 {missing file fails and names it} -body {
    rawfile::read [scratch_file absent.raw]
} -returnCodes error -match glob -result "raw file */absent.raw does not exist"

test rawfile-2.2 {binary file cut inside its data fails as truncated} -body {
    set path [rawgen::save [scratch_file cut.raw] [sample_plot binary]]
    set size [file size $path]
    rawgen::cut $path [expr {$size - 30}]
    rawfile::read $path
} -returnCodes error -match glob \
    -result "*/cut.raw: plot 1 (DC transfer characteristic) is truncated: No. Points declares 3 points (72 bytes of data), only 42 bytes are present"

test rawfile-2.3 {binary file cut inside its header fails as truncated} -body {
    set path [rawgen::save [scratch_file header.raw] [sample_plot binary]]
    rawgen::cut $path 60
    rawfile::read $path
} -returnCodes error -match glob -result "*/header.raw: plot 1 ends inside its header*truncated"

test rawfile-2.4 {ascii file with fewer points than declared fails as truncated} -body {
    set path [rawgen::save [scratch_file short.raw] [sample_plot ascii -points 5]]
    rawfile::read $path
} -returnCodes error -match glob \
    -result "*/short.raw: plot 1 (DC transfer characteristic) is truncated: No. Points declares 5 points, only 3 are present"

test rawfile-2.5 {ascii point cut between its values fails as truncated} -body {
    set path [rawgen::save [scratch_file partial.raw] [sample_plot ascii]]
    rawgen::cut $path [expr {[file size $path] - 30}]
    rawfile::read $path
} -returnCodes error -match glob -result "*/partial.raw: plot 1 * is truncated: * only 2 are present, point 2 has only 2 of 3 values"

test rawfile-2.6 {binary file longer than declared fails} -body {
    set path [rawgen::save [scratch_file long.raw] [sample_plot binary -points 2]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/long.raw: the 24 bytes after plot 1 are no plot header, so plot 1 holds more data than declared or the file is garbled"

test rawfile-2.7 {ascii file with more points than declared fails} -body {
    set path [rawgen::save [scratch_file extra.raw] [sample_plot ascii -points 2]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/extra.raw: plot 1 *more data than its 2 declared points*"

test rawfile-2.8 {garbled ascii value fails and names the line} -body {
    set path [scratch_file garbled.raw]
    set text [string map {3.500000000000000e+01 3.5000000x0000000e+01} [rawgen::plot -format ascii \
        -names {temp-sweep vf} -columns [list $temperatures $values]]]
    rawgen::save $path $text
    rawfile::read $path
} -returnCodes error -match glob \
    -result "*/garbled.raw: plot 1 has a garbled value \"3.5000000x0000000e+01\" for temp-sweep at line 14 (point 1)"

test rawfile-2.9 {garbled point index fails} -body {
    set path [scratch_file index.raw]
    set text [string map {"\n 1\t" "\n x1\t"} [rawgen::plot -format ascii \
        -names {temp-sweep vf} -columns [list $temperatures $values]]]
    rawgen::save $path $text
    rawfile::read $path
} -returnCodes error -match glob -result "*/index.raw: plot 1 expects point index 1 at line 14, found \"x1\""

test rawfile-2.19 {garbled ascii value inside a point fails} -body {
    set path [scratch_file garbled_value.raw]
    set text [string map {3.333333333333333e-01 0.33.3} [rawgen::plot -format ascii \
        -names {temp-sweep vf} -columns [list $temperatures $values]]]
    rawgen::save $path $text
    rawfile::read $path
} -returnCodes error -match glob -result "*/garbled_value.raw: plot 1 has a garbled value \"0.33.3\" for vf at line 12 (point 0)"

test rawfile-2.10 {not-a-number in binary data fails} -body {
    set path [rawgen::save [scratch_file nan.raw] [rawgen::plot -names {temp-sweep vf} \
        -columns [list $temperatures {1.0 NaN 2.0}]]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/nan.raw: plot 1 holds a non-finite value (NaN) at point 1 of vf"

test rawfile-2.11 {nan written by ngspice in ascii fails} -body {
    set path [scratch_file nan_ascii.raw]
    set text [string map {3.333333333333333e-01 -nan} [rawgen::plot -format ascii \
        -names {temp-sweep vf} -columns [list $temperatures $values]]]
    rawgen::save $path $text
    rawfile::read $path
} -returnCodes error -match glob -result "*has a garbled value \"-nan\" for vf*"

test rawfile-2.12 {missing header line fails} -body {
    set path [rawgen::save [scratch_file nodate.raw] [regsub {Date: [^\n]*\n} [sample_plot binary] ""]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/nodate.raw: plot 1 has no Date line in its header"

test rawfile-2.13 {unpadded plots are refused} -body {
    set path [rawgen::save [scratch_file unpadded.raw] [string map {"Flags: real" "Flags: real unpadded"} [sample_plot binary]]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/unpadded.raw: plot 1 has flag \"unpadded\"*"

test rawfile-2.14 {complex plot is read past but its values are refused} -body {
    # Two complex points take as many doubles as four real ones
    set complex [string map {"Flags: real" "Flags: complex" "No. Points: 4" "No. Points: 2"} \
        [rawgen::plot -plotname "AC Analysis" -names {frequency v(out)} \
        -columns {{1e3 0.0 1e4 0.0} {0.5 0.0 0.25 0.0}}]]
    set path [rawgen::save [scratch_file complex.raw] $complex [sample_plot binary]]
    set plots [rawfile::read $path]
    list [llength $plots] [expr {[lindex [rawfile::vector [lindex $plots 1] i(vdd)] 0] == -1e-9}] \
        [catch {rawfile::vector [lindex $plots 0] v(out)} message] $message
} -match glob -result {2 1 1 {*/complex.raw: plot 1 (AC Analysis) is complex, only real data is supported}}

test rawfile-2.15 {missing vector fails and lists those present} -body {
    set path [rawgen::save [scratch_file vectors.raw] [sample_plot binary]]
    rawfile::vector [lindex [rawfile::read $path] 0] vf
} -returnCodes error -match glob \
    -result "*/vectors.raw: plot 1 (DC transfer characteristic) has no vector vf (vectors: temp-sweep, v(xdut.vfp), i(vdd))"

test rawfile-2.16 {empty file fails} -body {
    rawfile::read [rawgen::save [scratch_file empty.raw]]
} -returnCodes error -match glob -result "raw file */empty.raw holds no plot (empty file)"

test rawfile-2.17 {plot without points fails} -body {
    set path [rawgen::save [scratch_file nopoints.raw] [rawgen::plot -names {temp-sweep vf} -columns {{} {}}]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/nopoints.raw: plot 1 (DC transfer characteristic) holds no points"

test rawfile-2.18 {variable list that disagrees with its count fails} -body {
    set path [rawgen::save [scratch_file count.raw] [string map {"No. Variables: 3" "No. Variables: 4"} [sample_plot ascii]]]
    rawfile::read $path
} -returnCodes error -match glob -result "*/count.raw: plot 1 has a bad line for variable 3 (line 11): \"Values:\""

finish
