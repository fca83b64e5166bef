# Synthetic GDSII layouts

namespace eval gdsgen {
    variable layers {
        Activ {1 0}  GatPoly {5 0}  pSD {14 0}  nSDBlock {7 21}  NWell {31 0}  PWellBlock {46 21}  Cont {6 0}
        Metal1 {8 0}  Metal2 {10 0}  Metal3 {30 0}  Metal4 {50 0}  Metal5 {67 0}  TopMetal2 {134 0}
    }
    # One database unit is 1 nm
    variable dbu 1e-9
}

proc gdsgen::record {type dtype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $dtype]$data
}

proc gdsgen::ascii {text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return $text
}

# Encode an 8-byte GDSII real (excess-64, base 16)
proc gdsgen::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]]
}

proc gdsgen::nm {um} {
    return [expr {round($um * 1000.0)}]
}

proc gdsgen::xy {points} {
    return [record 0x10 3 [binary format I* [lmap value $points {nm $value}]]]
}

proc gdsgen::layer {name datatype_record} {
    variable layers
    lassign [dict get $layers $name] layer datatype
    return [record 0x0d 2 [binary format S $layer]][record $datatype_record 2 [binary format S $datatype]]
}

# Elements, coordinates in um

proc gdsgen::polygon {layer points} {
    lappend points {*}[lrange $points 0 1]
    return [record 0x08 0][layer $layer 0x0e][xy $points][record 0x11 0]
}

proc gdsgen::rect {layer x1 y1 x2 y2} {
    return [polygon $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
}

proc gdsgen::box {layer x1 y1 x2 y2} {
    return [record 0x2d 0][layer $layer 0x2e][xy [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]][record 0x11 0]
}

# Path of the given width; -type 0, 2 or 4 with -extension {begin end}
proc gdsgen::path {layer width points args} {
    set options [dict merge {-type 0 -extension {0 0}} $args]
    set bytes [record 0x09 0][layer $layer 0x0e]
    append bytes [record 0x21 2 [binary format S [dict get $options -type]]]
    append bytes [record 0x0f 3 [binary format I [nm $width]]]
    if {[dict get $options -type] == 4} {
        lassign [dict get $options -extension] begin end
        append bytes [record 0x30 3 [binary format I [nm $begin]]] [record 0x31 3 [binary format I [nm $end]]]
    }
    return $bytes[xy $points][record 0x11 0]
}

proc gdsgen::text {layer x y string} {
    return [record 0x0c 0][layer $layer 0x16][xy [list $x $y]][record 0x19 6 [ascii $string]][record 0x11 0]
}

proc gdsgen::transform {options} {
    set options [dict merge {-angle 0 -mirror 0 -mag 1} $options]
    set bytes ""
    if {[dict get $options -mirror] || [dict get $options -angle] != 0 || [dict get $options -mag] != 1} {
        append bytes [record 0x1a 1 [binary format S [expr {[dict get $options -mirror] ? 0x8000 : 0}]]]
        if {[dict get $options -mag] != 1} {
            append bytes [record 0x1b 5 [real8 [dict get $options -mag]]]
        }
        if {[dict get $options -angle] != 0} {
            append bytes [record 0x1c 5 [real8 [dict get $options -angle]]]
        }
    }
    return $bytes
}

# Placement of a cell; options -angle DEGREES -mirror 0|1 -mag M
proc gdsgen::sref {name x y args} {
    return [record 0x0a 0][record 0x12 6 [ascii $name]][transform $args][xy [list $x $y]][record 0x11 0]
}

# Array of columns x rows at the given column and row pitch vectors
proc gdsgen::aref {name columns rows x y column_pitch row_pitch args} {
    lassign $column_pitch cx cy
    lassign $row_pitch rx ry
    set points [list $x $y [expr {$x + $columns * $cx}] [expr {$y + $columns * $cy}] \
        [expr {$x + $rows * $rx}] [expr {$y + $rows * $ry}]]
    set bytes [record 0x0b 0][record 0x12 6 [ascii $name]][transform $args]
    return $bytes[record 0x13 2 [binary format SS $columns $rows]][xy $points][record 0x11 0]
}

proc gdsgen::structure {name elements} {
    set date [binary format S12 {126 12 24 0 0 0 126 12 24 0 0 0}]
    return [record 0x05 2 $date][record 0x06 6 [ascii $name]][join $elements ""][record 0x07 0]
}

# Whole stream from structures made by gdsgen::structure
proc gdsgen::stream {structures} {
    variable dbu
    set date [binary format S12 {126 12 24 0 0 0 126 12 24 0 0 0}]
    set bytes [record 0x00 2 [binary format S 600]][record 0x01 2 $date][record 0x02 6 [ascii RULES]]
    append bytes [record 0x03 5 [real8 [expr {$dbu / 1e-6}]][real8 $dbu]]
    return $bytes[join $structures ""][record 0x04 0]
}

# One top cell TOP holding the given elements
proc gdsgen::flat {elements} {
    return [stream [list [structure TOP $elements]]]
}

proc gdsgen::save {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
