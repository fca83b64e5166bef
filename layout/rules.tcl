# Rule, density and wiring checks of a drawn block

package require Tcl 8.6

namespace eval gds {}
namespace eval region {}
namespace eval netlist {}
namespace eval rules {}

# Kit layers (layer/datatype), as the kit's KLayout rule deck reads them
set rules::layers {
    Activ 1/0  pSD 14/0  nSDBlock 7/21  NWell 31/0  PWellBlock 46/21
    Metal1 8/0  Metal2 10/0  Metal3 30/0  Metal4 50/0  Metal5 67/0  TopMetal2 134/0
}

# Wide-metal spacing rules: name, space, width, parallel run (um)
set rules::spacing {
    Metal1    {{M1.e 0.22 0.3 1.0} {M1.f 0.6 10.0 10.0}}
    Metal2    {{Mn.e 0.24 0.39 1.0} {Mn.f 0.6 10.0 10.0}}
    Metal3    {{Mn.e 0.24 0.39 1.0} {Mn.f 0.6 10.0 10.0}}
    Metal4    {{Mn.e 0.24 0.39 1.0} {Mn.f 0.6 10.0 10.0}}
    Metal5    {{Mn.e 0.24 0.39 1.0} {Mn.f 0.6 10.0 10.0}}
    TopMetal2 {{TM2.bR 5.0 5.0 50.0}}
}

set rules::lub_limit_um 20.0

proc fail {message} {
    return -code error -errorcode {RULES INPUT} $message
}

# GDSII records: number, name, data type (6 is ASCII of any length)
set gds::record_table {
    0 HEADER 2  1 BGNLIB 2  2 LIBNAME 6  3 UNITS 5  4 ENDLIB 0  5 BGNSTR 2  6 STRNAME 6
    7 ENDSTR 0  8 BOUNDARY 0  9 PATH 0  10 SREF 0  11 AREF 0  12 TEXT 0  13 LAYER 2
    14 DATATYPE 2  15 WIDTH 3  16 XY 3  17 ENDEL 0  18 SNAME 6  19 COLROW 2  20 TEXTNODE 0
    21 NODE 0  22 TEXTTYPE 2  23 PRESENTATION 1  25 STRING 6  26 STRANS 1  27 MAG 5
    28 ANGLE 5  31 REFLIBS 6  32 FONTS 6  33 PATHTYPE 2  34 GENERATIONS 2  35 ATTRTABLE 6
    36 STYPTABLE 6  37 STRTYPE 2  38 ELFLAGS 1  39 ELKEY 3  42 NODETYPE 2  43 PROPATTR 2
    44 PROPVALUE 6  45 BOX 0  46 BOXTYPE 2  47 PLEX 3  48 BGNEXTN 3  49 ENDEXTN 3
    50 TAPENUM 2  51 TAPECODE 2  52 STRCLASS 1  54 FORMAT 2  55 MASK 6  56 ENDMASKS 0
    57 LIBDIRSIZE 2  58 SRFNAME 6  59 LIBSECUR 2
}
foreach {number name type} $gds::record_table {
    set gds::record_name($number) $name
    set gds::record_type($number) $type
}

# Decode an 8-byte GDSII real (excess-64, base 16)
proc gds::real8 {data start} {
    binary scan $data @${start}Wu raw
    set sign [expr {$raw >> 63}]
    set exponent [expr {($raw >> 56) & 0x7f}]
    set mantissa [expr {$raw & 0xffffffffffffff}]
    set value [expr {$mantissa / 72057594037927936.0 * 16.0 ** ($exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

# Check that a payload size suits its data type
proc gds::size_fits {dtype payload} {
    switch -- $dtype {
        0 {return [expr {$payload == 0}]}
        1 - 2 {return [expr {$payload % 2 == 0}]}
        3 - 4 {return [expr {$payload % 4 == 0}]}
        5 {return [expr {$payload % 8 == 0}]}
        6 {return 1}
    }
    return 0
}

# Read a GDSII stream. Coordinates are kept in half database units, so that
# half the width of a path with an odd width stays on the grid.
proc gds::read {path needed} {
    variable record_name
    variable record_type
    variable shapes
    variable references
    variable extents
    variable unit_um
    variable skipped
    array unset shapes
    array unset references
    array unset extents
    set unit_um ""
    set skipped {}

    if {![file exists $path]} {
        fail "GDS file $path does not exist"
    }
    if {![file isfile $path]} {
        fail "GDS file $path is not a file"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        fail "GDS file $path is empty"
    }

    set exact_size {
        HEADER 2 UNITS 16 LAYER 2 DATATYPE 2 WIDTH 4 STRANS 2 MAG 8 ANGLE 8
        COLROW 4 PATHTYPE 2 BOXTYPE 2 BGNEXTN 4 ENDEXTN 4
    }
    set lenient {
        LIBNAME REFLIBS FONTS GENERATIONS ATTRTABLE STYPTABLE STRTYPE ELFLAGS ELKEY PLEX
        NODETYPE PROPATTR PROPVALUE TAPENUM TAPECODE STRCLASS FORMAT MASK ENDMASKS
        LIBDIRSIZE SRFNAME LIBSECUR TEXTNODE TEXTTYPE PRESENTATION STRING
    }
    set position 0
    set cell ""
    set kind ""
    set ended 0
    set order {}
    while {$position < $size} {
        if {$position + 4 > $size} {
            fail "$path is truncated: it ends inside the record header at byte $position"
        }
        binary scan $data @${position}Sucucu length type dtype
        if {$position == 0 && ($type != 0 || $dtype != 2 || $length != 6)} {
            fail "$path is not a GDSII stream: it does not begin with a HEADER record"
        }
        if {$length < 4 || $length % 2} {
            fail "$path is garbled: record at byte $position has length $length"
        }
        if {$position + $length > $size} {
            fail "$path is truncated: the record at byte $position needs $length bytes, only [expr {$size - $position}] are left"
        }
        set start [expr {$position + 4}]
        set payload [expr {$length - 4}]
        set here $position
        incr position $length

        # Skip records of unknown type when their data type is sound
        if {![info exists record_type($type)]} {
            if {$dtype > 6 || ![size_fits $dtype $payload]} {
                fail "$path has an unknown record (type $type, data type $dtype, $length bytes) at byte $here that cannot be skipped"
            }
            dict incr skipped $type
            continue
        }
        set name $record_name($type)
        set expected $record_type($type)
        if {[dict exists $exact_size $name] && $payload != [dict get $exact_size $name]} {
            fail "$path is garbled: $name record at byte $here has $payload data bytes, not [dict get $exact_size $name]"
        }
        if {$dtype != $expected || ![size_fits $dtype $payload]} {
            # Accept another sound data type on records that are only skipped
            if {$name ni $lenient || $dtype > 6 || ![size_fits $dtype $payload]} {
                fail "$path is garbled: $name record at byte $here has data type $dtype and $payload data bytes"
            }
        }

        switch -- $name {
            XY {
                if {$kind eq ""} {
                    fail "$path is garbled: XY outside an element at byte $here"
                }
                if {$payload % 8} {
                    fail "$path is garbled: XY record at byte $here has $payload data bytes, not whole points"
                }
                if {$kind in {SREF AREF BOUNDARY BOX PATH}} {
                    binary scan $data @${start}I[expr {$payload / 4}] values
                    set xy [lmap value $values {expr {$value * 2}}]
                } else {
                    set xy skipped
                }
            }
            LAYER {
                binary scan $data @${start}Su layer
            }
            DATATYPE - BOXTYPE {
                binary scan $data @${start}Su datatype
            }
            ENDEL {
                if {$kind eq ""} {
                    fail "$path is garbled: ENDEL outside an element at byte $here"
                }
                finish_element $path $cell $kind $needed [info exists layer] \
                    [expr {[info exists layer] ? "$layer/$datatype" : ""}] $xy $width $pathtype $extension \
                    $sname $reflect $magnification $angle $columns $rows
                set kind ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$cell eq ""} {
                    fail "$path is garbled: $name outside a structure at byte $here"
                }
                if {$kind ne ""} {
                    fail "$path is garbled: $name inside a $kind element at byte $here"
                }
                set kind $name
                unset -nocomplain layer
                set datatype 0
                set xy ""
                set width 0
                set pathtype 0
                set extension {0 0}
                set sname ""
                set reflect 0
                set magnification 1.0
                set angle 0.0
                set columns 1
                set rows 1
            }
            SNAME {
                set sname [string trimright [string range $data $start [expr {$start + $payload - 1}]] \x00]
            }
            STRANS {
                binary scan $data @${start}Su flags
                set reflect [expr {($flags & 0x8000) != 0}]
            }
            MAG {
                set magnification [real8 $data $start]
                if {$magnification <= 0} {
                    fail "$path is garbled: magnification $magnification at byte $here"
                }
            }
            ANGLE {
                set angle [real8 $data $start]
            }
            COLROW {
                binary scan $data @${start}SuSu columns rows
            }
            WIDTH {
                binary scan $data @${start}I width
            }
            PATHTYPE {
                binary scan $data @${start}Su pathtype
            }
            BGNEXTN {
                binary scan $data @${start}I value
                lset extension 0 [expr {$value * 2}]
            }
            ENDEXTN {
                binary scan $data @${start}I value
                lset extension 1 [expr {$value * 2}]
            }
            BGNSTR {
                if {$cell ne "" || $kind ne ""} {
                    fail "$path is garbled: BGNSTR inside a structure at byte $here"
                }
                set cell "\x00"
            }
            STRNAME {
                if {$cell ne "\x00"} {
                    fail "$path is garbled: STRNAME out of place at byte $here"
                }
                set cell [string trimright [string range $data $start [expr {$start + $payload - 1}]] \x00]
                if {$cell eq ""} {
                    fail "$path is garbled: empty structure name at byte $here"
                }
                if {[info exists shapes($cell)]} {
                    fail "$path defines structure $cell twice"
                }
                set shapes($cell) {}
                set references($cell) {}
                set extents($cell) {}
                lappend order $cell
            }
            ENDSTR {
                if {$cell eq "" || $kind ne ""} {
                    fail "$path is garbled: ENDSTR out of place at byte $here"
                }
                set cell ""
            }
            UNITS {
                set meters [real8 $data [expr {$start + 8}]]
                if {!($meters > 1e-12 && $meters < 1e-3)} {
                    fail "$path is garbled: database unit of $meters m"
                }
                set unit_um [expr {$meters * 1e6 / 2.0}]
            }
            ENDLIB {
                if {$cell ne "" || $kind ne ""} {
                    fail "$path is garbled: ENDLIB inside a structure at byte $here"
                }
                set ended 1
                break
            }
        }
    }
    if {!$ended} {
        fail "$path is truncated: it ends at byte $size without ENDLIB"
    }
    if {[string trim [string range $data $position end] \x00] ne ""} {
        fail "$path is garbled: [expr {$size - $position}] bytes follow ENDLIB"
    }
    if {$unit_um eq ""} {
        fail "$path has no UNITS record"
    }
    if {[llength $order] == 0} {
        fail "$path holds no structure"
    }
    return $order
}

# Turn one finished element into rectangles or a placement
proc gds::finish_element {path cell kind needed has_layer key xy width pathtype extension sname reflect magnification angle columns rows} {
    variable shapes
    variable references
    variable extents
    switch -- $kind {
        BOUNDARY - BOX - PATH {
            if {!$has_layer} {
                fail "$path is garbled: $kind without LAYER in structure $cell"
            }
            if {$xy eq ""} {
                fail "$path is garbled: $kind without XY in structure $cell"
            }

            # Grow the cell's extent by the shape on any layer
            if {$kind eq "PATH"} {
                set box [path_extent $xy $width $pathtype $extension "$kind on $key in $cell"]
            } else {
                set box [points_extent $xy]
            }
            set extents($cell) [merge_extents $extents($cell) $box]
            if {![dict exists $needed $key]} {
                return
            }
            if {$kind eq "PATH"} {
                set rectangles [path_rectangles $xy $width $pathtype $extension "$kind on $key in $cell"]
            } else {
                set rectangles [polygon_rectangles $xy "$kind on $key in $cell"]
            }
            if {[llength $rectangles]} {
                dict lappend shapes($cell) $key {*}$rectangles
            }
        }
        SREF - AREF {
            if {$sname eq ""} {
                fail "$path is garbled: $kind without SNAME in structure $cell"
            }
            set points [expr {$kind eq "SREF" ? 1 : 3}]
            if {[llength $xy] != 2 * $points} {
                fail "$path is garbled: $kind of $sname in $cell has [expr {[llength $xy] / 2}] points, not $points"
            }
            if {$kind eq "AREF" && ($columns < 1 || $rows < 1)} {
                fail "$path is garbled: AREF of $sname in $cell has $columns columns and $rows rows"
            }
            lappend references($cell) [list $kind $sname $reflect $magnification $angle $xy $columns $rows]
        }
    }
}

# Split a Manhattan polygon into rectangles (even-odd fill)
proc gds::polygon_rectangles {points where} {
    if {[llength $points] >= 4 && [lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        fail "$where has only $count distinct points"
    }

    # Take the common four-corner case directly
    if {$count == 4} {
        lassign $points x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0) || ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            if {$x0 == $x2 || $y0 == $y2} {
                return {}
            }
            return [list [expr {min($x0, $x2)}] [expr {min($y0, $y2)}] [expr {max($x0, $x2)}] [expr {max($y0, $y2)}]]
        }
    }

    # Collect vertical edges
    set edges {}
    set ys {}
    lassign [lrange $points end-1 end] px py
    foreach {qx qy} $points {
        if {$px == $qx} {
            if {$py != $qy} {
                lappend edges $px [expr {min($py, $qy)}] [expr {max($py, $qy)}]
                lappend ys $py $qy
            }
        } elseif {$py != $qy} {
            fail "$where has an edge that is not Manhattan, from ([unit $px], [unit $py]) to ([unit $qx], [unit $qy]) um; only Manhattan shapes are handled"
        }
        set px $qx
        set py $qy
    }

    # Fill each band between crossing pairs
    set rectangles {}
    set ys [lsort -integer -unique $ys]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set crossings {}
        foreach {x y1 y2} $edges {
            if {$y1 <= $low && $y2 >= $high} {
                lappend crossings $x
            }
        }
        foreach {left right} [lsort -integer $crossings] {
            if {$right > $left} {
                lappend rectangles $left $low $right $high
            }
        }
    }
    return $rectangles
}

# Split a Manhattan path into one rectangle a segment
proc gds::path_rectangles {points width pathtype extension where} {
    set half [expr {abs($width)}]
    if {$half == 0} {
        return {}
    }
    switch -- $pathtype {
        0 {set ends {0 0}}
        2 {set ends [list $half $half]}
        4 {set ends $extension}
        default {
            fail "$where has path type $pathtype; round ends are not handled"
        }
    }

    # Drop repeated points
    set clean {}
    foreach {x y} $points {
        if {[llength $clean] == 0 || $x != [lindex $clean end-1] || $y != [lindex $clean end]} {
            lappend clean $x $y
        }
    }
    set last [expr {[llength $clean] / 2 - 1}]
    if {$last < 1} {
        return {}
    }

    # Extend inner joints by half the width to fill the corners
    set rectangles {}
    for {set index 0} {$index < $last} {incr index} {
        lassign [lrange $clean [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        set before [expr {$index == 0 ? [lindex $ends 0] : $half}]
        set after [expr {$index == $last - 1 ? [lindex $ends 1] : $half}]
        if {$y1 == $y2} {
            set direction [expr {$x2 > $x1 ? 1 : -1}]
            set a [expr {$x1 - $direction * $before}]
            set b [expr {$x2 + $direction * $after}]
            lappend rectangles [expr {min($a, $b)}] [expr {$y1 - $half}] [expr {max($a, $b)}] [expr {$y1 + $half}]
        } elseif {$x1 == $x2} {
            set direction [expr {$y2 > $y1 ? 1 : -1}]
            set a [expr {$y1 - $direction * $before}]
            set b [expr {$y2 + $direction * $after}]
            lappend rectangles [expr {$x1 - $half}] [expr {min($a, $b)}] [expr {$x1 + $half}] [expr {max($a, $b)}]
        } else {
            fail "$where has a segment that is not Manhattan, from ([unit $x1], [unit $y1]) to ([unit $x2], [unit $y2]) um; only Manhattan shapes are handled"
        }
    }
    return $rectangles
}

# Orientation matrix of a placement (mirror about x first, then scale and rotate)
proc gds::orientation {cell child reflect magnification angle} {
    set quarters [expr {$angle / 90.0}]
    set turns [expr {round($quarters)}]
    if {abs($quarters - $turns) > 1e-9} {
        fail "cell $cell places $child at $angle degrees; only multiples of 90 degrees are handled"
    }
    lassign [lindex {{1 0} {0 1} {-1 0} {0 -1}} [expr {$turns % 4}]] cosine sine
    set mirror [expr {$reflect ? -1 : 1}]
    if {$magnification != 1.0} {
        return [list [expr {$magnification * $cosine}] [expr {-$magnification * $sine * $mirror}] \
            [expr {$magnification * $sine}] [expr {$magnification * $cosine * $mirror}]]
    }
    return [list $cosine [expr {-$sine * $mirror}] $sine [expr {$cosine * $mirror}]]
}

# Origin of one element of a placement (an SREF has only column 0, row 0)
proc gds::origin {xy columns rows column row} {
    lassign $xy x0 y0 x1 y1 x2 y2
    if {$column == 0 && $row == 0} {
        return [list $x0 $y0]
    }
    return [list \
        [expr {round($x0 + $column * ($x1 - $x0) / double($columns) + $row * ($x2 - $x0) / double($rows))}] \
        [expr {round($y0 + $column * ($y1 - $y0) / double($columns) + $row * ($y2 - $y0) / double($rows))}]]
}

# Extents are {left bottom right top}, or empty for no shape

proc gds::merge_extents {first second} {
    if {[llength $first] == 0} {
        return $second
    }
    if {[llength $second] == 0} {
        return $first
    }
    lassign $first left bottom right top
    lassign $second x1 y1 x2 y2
    return [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
}

proc gds::points_extent {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Extent of a path of any direction, with the ends of path_rectangles. A round
# end (type 1) reaches as far as a square one, so it is taken as one.
proc gds::path_extent {points width pathtype extension where} {
    set half [expr {abs($width)}]
    if {$half == 0} {
        return {}
    }
    switch -- $pathtype {
        0 {set ends {0 0}}
        1 - 2 {set ends [list $half $half]}
        4 {set ends $extension}
        default {
            fail "$where has path type $pathtype, which GDSII does not define"
        }
    }
    set clean {}
    foreach {x y} $points {
        if {[llength $clean] == 0 || $x != [lindex $clean end-1] || $y != [lindex $clean end]} {
            lappend clean $x $y
        }
    }
    set last [expr {[llength $clean] / 2 - 1}]
    set corners {}
    for {set index 0} {$index < $last} {incr index} {
        lassign [lrange $clean [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        set before [expr {$index == 0 ? [lindex $ends 0] : $half}]
        set after [expr {$index == $last - 1 ? [lindex $ends 1] : $half}]
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        set dx [expr {($x2 - $x1) / $length}]
        set dy [expr {($y2 - $y1) / $length}]
        foreach {x y reach} [list $x1 $y1 [expr {-$before}] $x2 $y2 $after] {
            foreach side {1 -1} {
                lappend corners [expr {$x + $reach * $dx - $side * $half * $dy}] [expr {$y + $reach * $dy + $side * $half * $dx}]
            }
        }
    }
    if {[llength $corners] == 0} {
        return {}
    }
    return [points_extent $corners]
}

# List the placements of a cell whose child holds anything: the child, its
# result from WALK, its orientation and its array. Refuses a cell that places
# itself and a child that the file does not define.
proc gds::placements {cell trail walk} {
    variable references
    variable extents
    if {$cell in $trail} {
        fail "cell $cell places itself through [join $trail { > }]"
    }
    lappend trail $cell
    set found {}
    foreach reference $references($cell) {
        lassign $reference kind child reflect magnification angle xy columns rows
        if {![info exists extents($child)]} {
            fail "cell $cell places cell $child, which the GDS file does not define"
        }
        set inner [$walk $child $trail]
        if {[llength $inner] == 0} {
            continue
        }
        lappend found [list $child $inner [orientation $cell $child $reflect $magnification $angle] \
            $magnification $xy $columns $rows]
    }
    return $found
}

# Extent of a cell with everything it places (memoized)
proc gds::extent {cell {trail {}}} {
    variable extents
    variable placed_extent
    if {[info exists placed_extent($cell)]} {
        return $placed_extent($cell)
    }
    set result $extents($cell)
    foreach placement [placements $cell $trail gds::extent] {
        lassign $placement child inner orientation magnification xy columns rows
        lassign $orientation a b c d

        # Only the corner elements of an array can reach its extent
        lassign $inner x1 y1 x2 y2
        foreach column [lsort -unique [list 0 [expr {$columns - 1}]]] {
            foreach row [lsort -unique [list 0 [expr {$rows - 1}]]] {
                lassign [origin $xy $columns $rows $column $row] tx ty
                set corners {}
                foreach {px py} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
                    lappend corners [expr {$a * $px + $b * $py + $tx}] [expr {$c * $px + $d * $py + $ty}]
                }
                set result [merge_extents $result [points_extent $corners]]
            }
        }
    }
    set placed_extent($cell) $result
    return $result
}

proc unit {value} {
    return [format %.3f [expr {$value * $::gds::unit_um}]]
}

# Pick the top cell: the one given, or the only cell that nothing places
proc gds::top_cell {order wanted} {
    variable references
    if {$wanted ne ""} {
        if {$wanted ni $order} {
            fail "cell $wanted is not in the GDS file"
        }
        return $wanted
    }
    set placed {}
    foreach cell $order {
        foreach reference $references($cell) {
            dict set placed [lindex $reference 1] 1
        }
    }
    set tops {}
    foreach cell $order {
        if {![dict exists $placed $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] == 0} {
        fail "every cell in the GDS file is placed by another, so there is no top cell"
    }
    if {[llength $tops] > 1} {
        fail "the GDS file has [llength $tops] top cells ([join [lrange $tops 0 4] {, }]); choose one with --cell"
    }
    return [lindex $tops 0]
}

# Flatten a cell into one rectangle list a layer (memoized)
proc gds::flatten {cell {trail {}}} {
    variable shapes
    variable flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    set result $shapes($cell)
    foreach placement [placements $cell $trail gds::flatten] {
        lassign $placement child inner orientation magnification xy columns rows
        lassign $orientation a b c d
        set scaled [expr {$magnification != 1.0}]

        # Refuse arrays that would flatten beyond any block of this size
        set inner_count 0
        dict for {key rectangles} $inner {
            incr inner_count [expr {[llength $rectangles] / 4}]
        }
        if {$columns * $rows * $inner_count > 20000000} {
            fail "cell $cell places $child $columns by $rows times, over 20 million rectangles; the file is probably garbled"
        }

        # List the placement origins
        set origins {}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend origins {*}[origin $xy $columns $rows $column $row]
            }
        }

        # Place every rectangle at every origin
        dict for {key rectangles} $inner {
            set placed {}
            foreach {tx ty} $origins {
                foreach {px1 py1 px2 py2} $rectangles {
                    set u1 [expr {$a * $px1 + $b * $py1 + $tx}]
                    set v1 [expr {$c * $px1 + $d * $py1 + $ty}]
                    set u2 [expr {$a * $px2 + $b * $py2 + $tx}]
                    set v2 [expr {$c * $px2 + $d * $py2 + $ty}]
                    if {$scaled} {
                        lappend placed [expr {round(min($u1, $u2))}] [expr {round(min($v1, $v2))}] \
                            [expr {round(max($u1, $u2))}] [expr {round(max($v1, $v2))}]
                    } else {
                        lappend placed [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
                    }
                }
            }
            dict lappend result $key {*}$placed
        }
    }
    set flat($cell) $result
    return $result
}

# Band regions: a list of {y1 y2 intervals}, the intervals a flat sorted list
# of disjoint x pairs, and no two touching bands with equal intervals.

# Build the merged band region of a rectangle list
proc region::bands {rectangles} {
    set ys {}
    foreach {x1 y1 x2 y2} $rectangles {
        lappend ys $y1 $y2
    }
    set ys [lsort -integer -unique $ys]
    set sorted [lsort -integer -stride 4 -index 1 $rectangles]
    set total [llength $sorted]
    set next 0
    set active {}
    set bands {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        # Drop the rectangles that ended, add the ones that start
        set kept {}
        foreach {x1 x2 top} $active {
            if {$top > $low} {
                lappend kept $x1 $x2 $top
            }
        }
        set active $kept
        while {$next < $total && [lindex $sorted $next+1] <= $low} {
            lassign [lrange $sorted $next $next+3] x1 y1 x2 y2
            if {$y2 > $low && $x2 > $x1} {
                lappend active $x1 $x2 $y2
            }
            incr next 4
        }
        if {[llength $active] == 0} {
            continue
        }

        # Merge the x intervals of the band
        set pairs {}
        foreach {x1 x2 top} $active {
            lappend pairs $x1 $x2
        }
        set merged {}
        set first 1
        foreach {x1 x2} [lsort -integer -stride 2 -index 0 $pairs] {
            if {$first} {
                set start $x1
                set end $x2
                set first 0
            } elseif {$x1 <= $end} {
                if {$x2 > $end} {
                    set end $x2
                }
            } else {
                lappend merged $start $end
                set start $x1
                set end $x2
            }
        }
        lappend merged $start $end

        # Join it to the band below when they match
        if {[llength $bands] && [lindex $bands end 1] == $low && [lindex $bands end 2] eq $merged} {
            lset bands end 1 $high
        } else {
            lappend bands [list $low $high $merged]
        }
    }
    return $bands
}

proc region::rectangles {bands} {
    set result {}
    foreach band $bands {
        lassign $band y1 y2 intervals
        foreach {x1 x2} $intervals {
            lappend result $x1 $y1 $x2 $y2
        }
    }
    return $result
}

proc region::transpose {rectangles} {
    set result {}
    foreach {x1 y1 x2 y2} $rectangles {
        lappend result $y1 $x1 $y2 $x2
    }
    return $result
}

# Keep the parts of a region that a square of side size fits in (opening)
proc region::opening {bands size} {
    # Erode in x, giving the lower-left corners of the fitting squares
    set eroded {}
    set reach [expr {$size - 1}]
    foreach band $bands {
        lassign $band y1 y2 intervals
        foreach {x1 x2} $intervals {
            if {$x2 - $x1 >= $size} {
                lappend eroded $x1 $y1 [expr {$x2 - $reach}] $y2
            }
        }
    }
    if {[llength $eroded] == 0} {
        return {}
    }

    # Erode in y on the transposed region
    set corners {}
    foreach band [bands [transpose $eroded]] {
        lassign $band y1 y2 intervals
        foreach {x1 x2} $intervals {
            if {$x2 - $x1 >= $size} {
                lappend corners $x1 $y1 [expr {$x2 - $reach}] $y2
            }
        }
    }
    if {[llength $corners] == 0} {
        return {}
    }

    # Grow the corners back into squares
    set grown {}
    foreach {x1 y1 x2 y2} $corners {
        lappend grown $y1 $x1 [expr {$y2 + $reach}] [expr {$x2 + $reach}]
    }
    return [bands $grown]
}

# Subtract interval list b from interval list a
proc region::subtract {a b} {
    set result {}
    set first 0
    set count [llength $b]
    foreach {start end} $a {
        while {$first < $count && [lindex $b $first+1] <= $start} {
            incr first 2
        }
        set cursor $start
        for {set index $first} {$index < $count && [lindex $b $index] < $end} {incr index 2} {
            set low [lindex $b $index]
            set high [lindex $b $index+1]
            if {$low > $cursor} {
                lappend result $cursor $low
            }
            if {$high > $cursor} {
                set cursor $high
            }
        }
        if {$cursor < $end} {
            lappend result $cursor $end
        }
    }
    return $result
}

# List the maximal boundary edges of a region by the side they face:
# left, right (x low high) and bottom, top (y low high)
proc region::edges {bands} {
    set left {}
    set right {}
    set bottom {}
    set top {}
    set count [llength $bands]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $bands $index] y1 y2 intervals
        set below {}
        if {$index > 0 && [lindex $bands $index-1 1] == $y1} {
            set below [lindex $bands $index-1 2]
        }
        set above {}
        if {$index < $count - 1 && [lindex $bands $index+1 0] == $y2} {
            set above [lindex $bands $index+1 2]
        }
        foreach {x1 x2} [subtract $intervals $below] {
            lappend bottom $y1 $x1 $x2
        }
        foreach {x1 x2} [subtract $intervals $above] {
            lappend top $y2 $x1 $x2
        }

        # Extend the vertical edges that continue from the band below
        foreach {x1 x2} $intervals {
            if {[info exists open_left($x1)] && [lindex $open_left($x1) 1] == $y1} {
                lset open_left($x1) 1 $y2
            } else {
                if {[info exists open_left($x1)]} {
                    lappend left $x1 {*}$open_left($x1)
                }
                set open_left($x1) [list $y1 $y2]
            }
            if {[info exists open_right($x2)] && [lindex $open_right($x2) 1] == $y1} {
                lset open_right($x2) 1 $y2
            } else {
                if {[info exists open_right($x2)]} {
                    lappend right $x2 {*}$open_right($x2)
                }
                set open_right($x2) [list $y1 $y2]
            }
        }
    }
    foreach {x span} [array get open_left] {
        lappend left $x {*}$span
    }
    foreach {x span} [array get open_right] {
        lappend right $x {*}$span
    }
    return [list $left $right $bottom $top]
}

# Grid index of a rectangle list: a dict of cell -> rectangle numbers. A
# rectangle over more than 64 cells is kept under "large", which every query
# returns, so that one huge shape cannot fill the grid.
proc region::index {rectangles pitch} {
    set grid {}
    set number 0
    foreach {x1 y1 x2 y2} $rectangles {
        set i1 [expr {$x1 / $pitch}]
        set i2 [expr {$x2 / $pitch}]
        set j1 [expr {$y1 / $pitch}]
        set j2 [expr {$y2 / $pitch}]
        if {($i2 - $i1 + 1) * ($j2 - $j1 + 1) > 64} {
            dict lappend grid large $number
        } else {
            for {set i $i1} {$i <= $i2} {incr i} {
                for {set j $j1} {$j <= $j2} {incr j} {
                    dict lappend grid $i,$j $number
                }
            }
        }
        incr number
    }
    return $grid
}

# Numbers of the indexed rectangles in the grid cells a box touches
proc region::near {grid pitch x1 y1 x2 y2} {
    set found {}
    if {[dict exists $grid large]} {
        set found [dict get $grid large]
    }
    set i1 [expr {int(floor($x1 / $pitch))}]
    set i2 [expr {int(floor($x2 / $pitch))}]
    set j1 [expr {int(floor($y1 / $pitch))}]
    set j2 [expr {int(floor($y2 / $pitch))}]

    # Walk the filled cells instead when the box covers more
    if {($i2 - $i1 + 1) * ($j2 - $j1 + 1) > [dict size $grid]} {
        dict for {key members} $grid {
            if {$key ne "large"} {
                lassign [split $key ,] i j
                if {$i >= $i1 && $i <= $i2 && $j >= $j1 && $j <= $j2} {
                    lappend found {*}$members
                }
            }
        }
    } else {
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                if {[dict exists $grid $i,$j]} {
                    lappend found {*}[dict get $grid $i,$j]
                }
            }
        }
    }
    return [lsort -integer -unique $found]
}

# Group rectangles into lines: overlapping or edge-sharing pieces are one line,
# pieces that meet only at a corner are not
proc region::lines {rectangles pitch layer} {
    set count [expr {[llength $rectangles] / 4}]
    for {set number 0} {$number < $count} {incr number} {
        set parent($number) $number
    }
    set grid [index $rectangles $pitch]

    # List the candidate pairs: within each cell, and each large piece with its neighbours
    set pairs {}
    dict for {cell members} $grid {
        set size [llength $members]
        # Stop on a crowded cell, since its pairs grow with the square of its count.
        # A grid cell is at most 20 um wide, where a drawn layer holds far fewer.
        if {$size > 500} {
            lassign [lrange $rectangles [expr {4 * [lindex $members 0]}] end] x y
            fail "$size shapes on $layer crowd one place near ([unit $x], [unit $y]) um, far more than a drawn layout holds; the file is probably garbled"
        }
        for {set m 0} {$m < $size - 1} {incr m} {
            for {set n [expr {$m + 1}]} {$n < $size} {incr n} {
                lappend pairs [lindex $members $m] [lindex $members $n]
            }
        }
    }
    if {[dict exists $grid large]} {
        foreach p [dict get $grid large] {
            lassign [lrange $rectangles [expr {4 * $p}] [expr {4 * $p + 3}]] x1 y1 x2 y2
            foreach q [near $grid $pitch $x1 $y1 $x2 $y2] {
                if {$q != $p} {
                    lappend pairs $p $q
                }
            }
        }
    }

    # Join the roots of touching pairs
    foreach {p q} $pairs {
        lassign [lrange $rectangles [expr {4 * $p}] [expr {4 * $p + 3}]] ax1 ay1 ax2 ay2
        lassign [lrange $rectangles [expr {4 * $q}] [expr {4 * $q + 3}]] bx1 by1 bx2 by2
        set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
        if {$overlap_x < 0 || $overlap_y < 0 || ($overlap_x == 0 && $overlap_y == 0)} {
            continue
        }
        set r $p
        while {$parent($r) != $r} {set r $parent($r)}
        set s $q
        while {$parent($s) != $s} {set s $parent($s)}
        if {$r != $s} {
            set parent($s) $r
        }
        set parent($p) $r
        set parent($q) $r
    }

    set groups {}
    for {set number 0} {$number < $count} {incr number} {
        set r $number
        while {$parent($r) != $r} {set r $parent($r)}
        dict lappend groups $r {*}[lrange $rectangles [expr {4 * $number}] [expr {4 * $number + 3}]]
    }
    return [dict values $groups]
}

# Subtract every indexed cutter from each piece
proc region::cut {pieces cutters pitch} {
    if {[llength $cutters] == 0} {
        return $pieces
    }
    set grid [index $cutters $pitch]
    set result {}
    foreach {x1 y1 x2 y2} $pieces {
        set parts [list $x1 $y1 $x2 $y2]
        foreach number [near $grid $pitch $x1 $y1 $x2 $y2] {
            lassign [lrange $cutters [expr {4 * $number}] [expr {4 * $number + 3}]] cx1 cy1 cx2 cy2
            set remaining {}
            foreach {px1 py1 px2 py2} $parts {
                if {$cx1 >= $px2 || $cx2 <= $px1 || $cy1 >= $py2 || $cy2 <= $py1} {
                    lappend remaining $px1 $py1 $px2 $py2
                    continue
                }
                set low [expr {max($py1, $cy1)}]
                set high [expr {min($py2, $cy2)}]
                if {$cy1 > $py1} {
                    lappend remaining $px1 $py1 $px2 $cy1
                }
                if {$cy2 < $py2} {
                    lappend remaining $px1 $cy2 $px2 $py2
                }
                if {$cx1 > $px1} {
                    lappend remaining $px1 $low $cx1 $high
                }
                if {$cx2 < $px2} {
                    lappend remaining $cx2 $low $px2 $high
                }
            }
            set parts $remaining
            if {[llength $parts] == 0} {
                break
            }
        }
        lappend result {*}$parts
    }
    return $result
}

# Intersect each piece with the indexed masks
proc region::intersect {pieces masks pitch} {
    if {[llength $masks] == 0} {
        return {}
    }
    set grid [index $masks $pitch]
    set result {}
    foreach {x1 y1 x2 y2} $pieces {
        foreach number [near $grid $pitch $x1 $y1 $x2 $y2] {
            lassign [lrange $masks [expr {4 * $number}] [expr {4 * $number + 3}]] mx1 my1 mx2 my2
            set ix1 [expr {max($x1, $mx1)}]
            set iy1 [expr {max($y1, $my1)}]
            set ix2 [expr {min($x2, $mx2)}]
            set iy2 [expr {min($y2, $my2)}]
            if {$ix2 > $ix1 && $iy2 > $iy1} {
                lappend result $ix1 $iy1 $ix2 $iy2
            }
        }
    }
    return $result
}

proc rules::bounding_box {rectangles} {
    lassign [lrange $rectangles 0 3] left bottom right top
    foreach {x1 y1 x2 y2} $rectangles {
        if {$x1 < $left} {set left $x1}
        if {$y1 < $bottom} {set bottom $y1}
        if {$x2 > $right} {set right $x2}
        if {$y2 > $top} {set top $y2}
    }
    return [list $left $bottom $right $top]
}

# Worst distance from any point of the N+ pieces to the nearest tie. Each piece
# is split in halves while the upper bound of its worst distance (the nearest
# tie's farthest corner) can still beat the worst found by more than tolerance.
proc rules::worst_tie_distance {pieces ties tolerance} {
    set pitch [expr {max(1, int(10.0 / $::gds::unit_um))}]
    set grid [region::index $ties $pitch]
    lassign [bounding_box [concat $pieces $ties]] left bottom right top
    set span [expr {max($right - $left, $top - $bottom) + $pitch}]
    set worst -1.0
    set where {}
    foreach {x1 y1 x2 y2} $pieces {
        # Find a first tie, then every tie that can be nearest somewhere
        set reach $pitch
        while {[llength [set numbers [region::near $grid $pitch [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]]] == 0} {
            if {$reach > $span} {
                fail "no substrate tie found near the N+ area at ([unit $x1], [unit $y1]) um"
            }
            set reach [expr {2 * $reach}]
        }
        set bound Inf
        foreach number $numbers {
            lassign [lrange $ties [expr {4 * $number}] [expr {4 * $number + 3}]] tx1 ty1 tx2 ty2
            set dx [expr {max(max($tx1 - $x1, 0, $x1 - $tx2), max($tx1 - $x2, 0, $x2 - $tx2))}]
            set dy [expr {max(max($ty1 - $y1, 0, $y1 - $ty2), max($ty1 - $y2, 0, $y2 - $ty2))}]
            set far [expr {hypot($dx, $dy)}]
            if {$far < $bound} {
                set bound $far
            }
        }
        set reach [expr {int(ceil($bound)) + 1}]
        set candidates {}
        foreach number [region::near $grid $pitch [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]] {
            lappend candidates {*}[lrange $ties [expr {4 * $number}] [expr {4 * $number + 3}]]
        }

        # Branch and bound over halves of the piece
        set stack [list [list $x1 $y1 $x2 $y2 $candidates]]
        while {[llength $stack]} {
            lassign [lindex $stack end] qx1 qy1 qx2 qy2 candidates
            set stack [lreplace $stack end end]
            set bound Inf
            foreach {tx1 ty1 tx2 ty2} $candidates {
                set dx [expr {max(max($tx1 - $qx1, 0, $qx1 - $tx2), max($tx1 - $qx2, 0, $qx2 - $tx2))}]
                set dy [expr {max(max($ty1 - $qy1, 0, $qy1 - $ty2), max($ty1 - $qy2, 0, $qy2 - $ty2))}]
                set far [expr {hypot($dx, $dy)}]
                if {$far < $bound} {
                    set bound $far
                }
            }
            if {$bound <= $worst + $tolerance} {
                continue
            }
            set kept {}
            foreach {tx1 ty1 tx2 ty2} $candidates {
                if {hypot(max($tx1 - $qx2, 0, $qx1 - $tx2), max($ty1 - $qy2, 0, $qy1 - $ty2)) <= $bound} {
                    lappend kept $tx1 $ty1 $tx2 $ty2
                }
            }

            # Take the best of the corners and the centre as a found distance
            set best -1.0
            foreach {px py} [list $qx1 $qy1 $qx2 $qy1 $qx1 $qy2 $qx2 $qy2 [expr {($qx1 + $qx2) / 2.0}] [expr {($qy1 + $qy2) / 2.0}]] {
                set nearest Inf
                foreach {tx1 ty1 tx2 ty2} $kept {
                    set distance [expr {hypot(max($tx1 - $px, 0, $px - $tx2), max($ty1 - $py, 0, $py - $ty2))}]
                    if {$distance < $nearest} {
                        set nearest $distance
                    }
                }
                if {$nearest > $best} {
                    set best $nearest
                    set point [list $px $py]
                }
            }
            if {$best > $worst} {
                set worst $best
                set where $point
            }
            if {$bound - $best <= $tolerance} {
                continue
            }

            # Split along the longer side
            if {$qx2 - $qx1 >= $qy2 - $qy1} {
                set middle [expr {($qx1 + $qx2) / 2.0}]
                lappend stack [list $qx1 $qy1 $middle $qy2 $kept] [list $middle $qy1 $qx2 $qy2 $kept]
            } else {
                set middle [expr {($qy1 + $qy2) / 2.0}]
                lappend stack [list $qx1 $qy1 $qx2 $middle $kept] [list $qx1 $middle $qx2 $qy2 $kept]
            }
        }
    }
    return [list $worst {*}$where]
}

# LU.b. The layers follow the kit's KLayout deck: N+ Activ is Activ not
# covered by pSD or nSD block (7/21), a substrate tie is Activ under pSD, and
# both count only in the p-well, which is everything outside NWell and PWell
# block (46/21). The deck flags an N+ area only when no part of it meets a tie
# grown by 20 um; here every part of it is measured, as the specification asks,
# so the figure is the greatest Euclidean distance from any point of N+ Activ
# in the p-well to the nearest tie.
proc rules::latchup {layers} {
    set pitch [expr {max(1, int(5.0 / $::gds::unit_um))}]
    set activ [dict get $layers Activ]
    set outside_well [concat [dict get $layers NWell] [dict get $layers PWellBlock]]
    set n_plus [region::cut $activ [concat [dict get $layers pSD] [dict get $layers nSDBlock] $outside_well] $pitch]
    set ties [region::cut [region::intersect $activ [dict get $layers pSD] $pitch] $outside_well $pitch]
    puts "LU.b: [expr {[llength $n_plus] / 4}] N+ pieces and [expr {[llength $ties] / 4}] substrate tie pieces outside NWell"
    if {[llength $n_plus] == 0} {
        fail "no N+ Activ outside NWell, so LU.b has nothing to measure"
    }
    if {[llength $ties] == 0} {
        fail "N+ Activ outside NWell but no substrate tie (p+ Activ outside NWell), so LU.b is broken everywhere"
    }
    set tolerance [expr {0.002 / $::gds::unit_um}]
    lassign [worst_tie_distance $n_plus $ties $tolerance] worst x y
    set worst_um [expr {$worst * $::gds::unit_um}]
    puts [format "LU.b: worst N+ point at (%.3f, %.3f) um is %.3f um from a tie, limit %.1f um" \
        [expr {$x * $::gds::unit_um}] [expr {$y * $::gds::unit_um}] $worst_um $rules::lub_limit_um]
    return $worst_um
}

# Wide-metal spacing on one layer. A violation is a pair of lines (merged
# shapes) where the wide part of one faces an edge of the other closer than the
# rule's space over a parallel run longer than the rule's run. Each rule counts
# a pair once however often it meets it. Notches within one line are left to
# the kit's DRC.
proc rules::spacing_layer {name rectangles checks} {
    if {[llength $rectangles] == 0} {
        puts "$name: no shapes"
        return 0
    }
    set unit $::gds::unit_um
    lassign [bounding_box $rectangles] left bottom right top
    set count [expr {[llength $rectangles] / 4}]
    set sizes [lsort -integer [lmap {x1 y1 x2 y2} $rectangles {expr {max($x2 - $x1, $y2 - $y1)}}]]
    set pitch [expr {min(int(20.0 / $unit), max(int(1.0 / $unit), 2 * [lindex $sizes [expr {[llength $sizes] / 2}]]))}]
    set lines [region::lines $rectangles $pitch $name]

    # Gather the edges of every line by the side they face
    set regions {}
    foreach side {left right bottom top} {
        set edges($side) {}
    }
    set number 0
    foreach line $lines {
        set bands [region::bands $line]
        lappend regions $bands
        foreach side {left right bottom top} list [region::edges $bands] {
            foreach {position low high} $list {
                lappend edges($side) [list $position $low $high $number]
            }
        }
        incr number
    }
    foreach side {left right bottom top} {
        set edges($side) [lsort -integer -index 0 $edges($side)]
        set positions($side) [lmap edge $edges($side) {lindex $edge 0}]
    }

    set total 0
    set report {}
    foreach check $checks {
        lassign $check rule space_um width_um run_um
        set space [expr {round($space_um / $unit)}]
        set width [expr {round($width_um / $unit)}]
        set run [expr {round($run_um / $unit)}]
        set pairs {}
        set number -1
        foreach line $lines bands $regions {
            incr number
            lassign [bounding_box $line] x1 y1 x2 y2
            if {$x2 - $x1 <= $width || $y2 - $y1 <= $width} {
                continue
            }
            set wide [region::opening $bands [expr {$width + 1}]]
            if {[llength $wide] == 0} {
                continue
            }

            # Match each wide edge with the facing edges of other lines
            lassign [region::edges $wide] wide_left wide_right wide_bottom wide_top
            foreach facing {left right bottom top} sign {1 -1 1 -1} \
                    list [list $wide_right $wide_left $wide_top $wide_bottom] {
                foreach {position low high} $list {
                    if {$sign > 0} {
                        set from [expr {[lsearch -sorted -integer -bisect $positions($facing) $position] + 1}]
                        set limit [expr {$position + $space}]
                    } else {
                        set from [expr {[lsearch -sorted -integer -bisect $positions($facing) [expr {$position - $space}]] + 1}]
                        set limit $position
                    }
                    set size [llength $positions($facing)]
                    for {set index $from} {$index < $size && [lindex $positions($facing) $index] < $limit} {incr index} {
                        lassign [lindex $edges($facing) $index] other_position other_low other_high other
                        if {$other == $number} {
                            continue
                        }
                        if {min($high, $other_high) - max($low, $other_low) > $run} {
                            dict set pairs [list [expr {min($number, $other)}] [expr {max($number, $other)}]] 1
                        }
                    }
                }
            }
        }
        set found [dict size $pairs]
        lappend report "$found $rule"
        incr total $found
    }
    puts "$name: [llength $lines] lines, violations by rule: [join $report {, }]"
    return $total
}

# SPICE scale factors, meg and mil ahead of m. Other letters after a number
# are units, which SPICE ignores.
set netlist::scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

proc netlist::number {text where} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> mantissa letters]} {
        fail "$where has the value \"$text\", which is no number"
    }
    set letters [string tolower $letters]
    set scale 1.0
    foreach {prefix factor} $netlist::scales {
        if {[string match $prefix* $letters]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# Join continuation lines and drop comments, keeping each line's number
proc netlist::lines {path text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line "" line
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "line $number of netlist $path continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Read the subcircuit of the measured cell: its MOS gate area and the wiring
# capacitance on each net. The netlist must be flat, as the extraction writes
# it, and must name the cell, so that a stale GDS or a wrong --cell cannot lend
# its figures to another circuit.
proc netlist::read {path top} {
    if {![file exists $path]} {
        fail "netlist $path does not exist"
    }
    if {![file isfile $path]} {
        fail "netlist $path is not a file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Find the cell among the subcircuits
    set names {}
    set current ""
    set body {}
    set ports {}
    set found 0
    foreach entry [lines $path $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$current ne ""} {
                    fail "line $number of netlist $path opens a subcircuit inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    fail "line $number of netlist $path opens a subcircuit without a name"
                }
                lappend names $current
                if {[string equal -nocase $current $top]} {
                    if {$found} {
                        fail "netlist $path defines $top twice"
                    }
                    set found 1
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend ports [string tolower $word]
                    }
                }
            }
            .ends {
                if {$current eq ""} {
                    fail "line $number of netlist $path closes no subcircuit"
                }
                set current ""
            }
            default {
                if {$current ne "" && [string equal -nocase $current $top]} {
                    lappend body [list $number $words]
                }
            }
        }
    }
    if {$current ne ""} {
        fail "netlist $path ends inside subcircuit $current, so it is truncated"
    }
    if {!$found} {
        fail "netlist $path defines no subcircuit $top (it defines [expr {[llength $names] ? [join $names {, }] : {none}}])"
    }
    set subcircuits [lmap name $names {string tolower $name}]

    # Sum the gate areas and the capacitance on each net
    set devices 0
    set dummies 0
    set fingers 0
    set gate 0.0
    set dummy_gate 0.0
    set capacitance {}
    set nets {}
    foreach net $ports {
        dict set nets $net 1
    }
    foreach entry $body {
        lassign $entry number words
        set name [lindex $words 0]
        set where "line $number of netlist $path ($name)"
        set letter [string tolower [string index $name 0]]
        if {$letter eq "."} {
            continue
        }
        if {![string is alpha -strict $letter]} {
            fail "$where is no SPICE element"
        }
        switch -- $letter {
            c {
                if {[llength $words] != 4} {
                    fail "$where has [llength $words] fields, not the name, two nodes and value of a wiring capacitor"
                }
                lassign [lmap word [lrange $words 1 end] {string tolower $word}] first second value
                regexp {^c=(.*)$} $value -> value
                set farads [number $value $where]
                dict set nets $first 1
                dict set nets $second 1
                if {$first ne $second} {
                    foreach net [list $first $second] {
                        dict set capacitance $net [expr {([dict exists $capacitance $net] ? [dict get $capacitance $net] : 0.0) + $farads}]
                    }
                }
            }
            m - x {
                # Split the nodes and the model from the parameters
                set split [lsearch -glob $words *=*]
                if {$split < 0} {
                    set split [llength $words]
                }
                set model [string tolower [lindex $words $split-1]]
                set nodes [lmap word [lrange $words 1 $split-2] {string tolower $word}]
                if {[llength $nodes] == 0} {
                    fail "$where has no nodes"
                }
                foreach net $nodes {
                    dict set nets $net 1
                }
                if {$letter eq "x" && $model in $subcircuits} {
                    fail "$where places subcircuit $model; only a flat netlist is read"
                }
                if {$letter eq "x" && ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
                    continue
                }
                if {[llength $nodes] != 4} {
                    fail "$where is a MOS device with [llength $nodes] nodes, not drain, gate, source and bulk"
                }
                set parameters {}
                foreach word [lrange $words $split end] {
                    if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
                        fail "$where has the field \"$word\", which is no parameter"
                    }
                    dict set parameters [string tolower $key] $value
                }
                set sizes {}
                foreach {key default} {w "" l "" m 1 ng 1 nf 1} {
                    if {[dict exists $parameters $key]} {
                        set value [number [dict get $parameters $key] "$where, $key"]
                        if {$value <= 0} {
                            fail "$where has $key [dict get $parameters $key], which is not positive"
                        }
                    } elseif {$default eq ""} {
                        fail "$where is a MOS device without $key"
                    } else {
                        set value $default
                    }
                    dict set sizes $key $value
                }

                # The kit's models take w as the total over ng fingers, so
                # only m multiplies the gate area
                set area [expr {[dict get $sizes w] * [dict get $sizes l] * [dict get $sizes m] * 1e12}]
                set gate [expr {$gate + $area}]
                incr devices
                set fingers [expr {$fingers + max([dict get $sizes ng], [dict get $sizes nf]) * [dict get $sizes m]}]
                if {[llength [lsort -unique $nodes]] == 1} {
                    incr dummies
                    set dummy_gate [expr {$dummy_gate + $area}]
                }
            }
        }
    }
    return [dict create ports $ports devices $devices fingers $fingers gate_um2 $gate \
        dummies $dummies dummy_gate_um2 $dummy_gate capacitance $capacitance nets $nets]
}

# Total wiring capacitance on a net, which must be there and loaded
proc netlist::wiring {reading path net} {
    if {![dict exists $reading nets $net]} {
        fail "net $net does not appear in netlist $path"
    }
    set pieces [lsearch -all -inline -glob [dict keys [dict get $reading nets]] ${net}__*]
    if {[llength $pieces]} {
        fail "netlist $path splits net $net into pieces ([join [lrange $pieces 0 2] {, }]), as a resistance extraction does; the wiring figure needs a capacitance-only extraction"
    }
    if {![dict exists $reading capacitance $net]} {
        fail "net $net has no wiring capacitance in netlist $path"
    }
    set farads [dict get $reading capacitance $net]
    if {$farads <= 0} {
        fail "net $net has a wiring capacitance of $farads F in netlist $path, not a positive one"
    }
    return $farads
}

proc rules::main {arguments} {
    set started [clock milliseconds]
    set usage "usage: tclsh layout/rules.tcl FILE.gds --netlist FILE.spice \[--cell TOP\]"
    set path ""
    set wanted ""
    set netlist ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument in {--cell --netlist}} {
            if {[llength $arguments] == 0} {
                fail "$argument needs a value; $usage"
            }
            set arguments [lassign $arguments value]
            set [expr {$argument eq "--cell" ? "wanted" : "netlist"}] $value
        } elseif {$path eq "" && ![string match -* $argument]} {
            set path $argument
        } else {
            fail "unexpected argument \"$argument\"; $usage"
        }
    }
    if {$path eq ""} {
        fail "no GDS file given; $usage"
    }
    if {$netlist eq ""} {
        fail "no netlist given; $usage"
    }

    # Read the stream, keeping the rule layers only
    set needed {}
    dict for {name key} $rules::layers {
        dict set needed $key $name
    }
    puts "Reading $path"
    set order [gds::read $path $needed]
    dict for {type records} $gds::skipped {
        puts "Skipped $records records of unknown type $type"
    }
    set top [gds::top_cell $order $wanted]

    # Read the extracted cell
    set reading [netlist::read $netlist $top]
    puts [format "Netlist %s: %s has %d MOS devices with %g fingers and %.2f um2 of gate, %d of them dummies with %.2f um2" \
        $netlist $top [dict get $reading devices] [dict get $reading fingers] [dict get $reading gate_um2] \
        [dict get $reading dummies] [dict get $reading dummy_gate_um2]]
    if {[dict get $reading devices] == 0} {
        fail "netlist $netlist has no MOS device in $top, so gate_density has nothing to measure"
    }
    set vfp [netlist::wiring $reading $netlist vfp]
    set vfn [netlist::wiring $reading $netlist vfn]
    puts [format "Wiring capacitance: vfp %.2f fF, vfn %.2f fF" [expr {$vfp * 1e15}] [expr {$vfn * 1e15}]]
    set mismatch [expr {abs($vfp - $vfn) / max($vfp, $vfn)}]

    set flat [gds::flatten $top]
    set layers {}
    set shapes 0
    dict for {name key} $rules::layers {
        set rectangles [expr {[dict exists $flat $key] ? [dict get $flat $key] : {}}]
        dict set layers $name $rectangles
        incr shapes [expr {[llength $rectangles] / 4}]
    }
    puts "Flattened $top into $shapes rectangles on the rule layers"
    foreach coordinate [rules::bounding_box [concat {*}[dict values $layers]]] {
        if {abs($coordinate) > 2 ** 32} {
            fail "shapes of $top lie [unit $coordinate] um from the origin, outside the GDSII coordinate range"
        }
    }

    # Take the gate density over the cell's extent on every layer
    set extent [gds::extent $top]
    if {[llength $extent] == 0} {
        fail "cell $top holds no shape, so it has no area"
    }
    lassign $extent left bottom right top_edge
    set width_um [expr {($right - $left) * $gds::unit_um}]
    set height_um [expr {($top_edge - $bottom) * $gds::unit_um}]
    set area_um2 [expr {$width_um * $height_um}]
    puts [format "Cell %s spans %.3f by %.3f um, %.1f um2" $top $width_um $height_um $area_um2]
    if {[dict get $reading gate_um2] > $area_um2} {
        fail [format "the gate area of %s (%.2f um2) exceeds its cell's area (%.2f um2); the netlist's sizes are not in meters or belong to another cell" \
            $top [dict get $reading gate_um2] $area_um2]
    }
    set density [expr {[dict get $reading gate_um2] / $area_um2}]

    set lub [latchup $layers]

    set violations 0
    dict for {name checks} $rules::spacing {
        incr violations [spacing_layer $name [dict get $layers $name] $checks]
    }

    puts [format "Checked in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "lub_worst_um = %.3f" $lub]
    puts "metal_spacing_violations = $violations"
    puts [format "gate_density = %.4f" $density]
    puts [format "vf_wire_mismatch = %.4f" $mismatch]
}

if {[catch {rules::main $argv} message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "RULES"} {
        puts "Error: $message"
    } else {
        puts "Error: internal failure: $message"
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
