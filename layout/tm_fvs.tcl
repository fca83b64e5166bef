# tm_fvs layout

set netlist cir/tm_fvs.sp
set output build/layout/tm_fvs.gds
set ports {vdd vss pd ib_fvs icorr vfp vfn}

# Bands from the bottom
# Each band gives its well and its arrays from left to right, and each array
# the prefix of its dummies and its rows of units. Every row gets a dummy at
# each end and every array a dummy row above and below, so the ring of
# dummies is added here and not listed. Arrays of one band share its rows.
# The copy line is folded into two mirrored rows, so the two feeds of each
# diode and the reference keep the centre of the array, and only one link of
# the reference string crosses between the rows.
proc chain {prefix first last} {
    set names {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend names $prefix$k
    }
    return $names
}
set bands [list \
    nmos [list \
        diode xdd [list \
            [concat [chain xmd2a_ 1 18] [chain xmd1a_ 1 12] [chain xmd2c_ 1 9] [chain xtn_ 1 6]] \
            [concat [chain xtn_ 7 12] [chain xmd2c_ 10 18] [chain xmd1b_ 1 12] [chain xmd2b_ 1 18]]] \
        invn {} {{xinvn}}] \
    nmos [list \
        m3m4 xdm [list \
            {xm4_1 xm3_1 xm4_2 xm3_2 xm4_3 xm3_3 xm4_4 xm3_4 xm4_5 xm3_5 xm4_6 xm3_6 xm4_7 xm3_7} \
            {xm3_8 xm4_8 xm3_9 xm4_9 xm3_10 xm4_10 xm3_11 xm4_11 xm3_12 xm4_12 xm3_13 xm4_13 xm3_14 xm4_14}]] \
    pair [list \
        pair xdp [list \
            {xm1a1 xm1a2} {xm2a1 xm2a2} {xm2b1 xm2b2} {xm1b1 xm1b2} {xm2c1 xm2c2} {xm1c1 xm1c2} \
            {xm1d1 xm1d2} {xm2d1 xm2d2} {xm1e1 xm1e2} {xm2e1 xm2e2} {xm2f1 xm2f2} {xm1f1 xm1f2}]] \
    well [list \
        copy xdc [list \
            [concat [chain xca 1 6] [chain xcc 1 6] xcr1 xcr2 xcr3] \
            [concat xcr4 xcr5 xcr6 [chain xcd 1 6] [chain xcb 1 6]]] \
        tail xdt {{xt1 xt2 xtd xt3 xt4}} \
        misc {} {{xinvp xparkc xparkt}}] \
]

# Wells with their tie net, tie diffusion and contact
set wells {nmos vss psd psc well vdd nsd nsc pair vs nsd nsc}

# Drawing rules in um
set device_gap 0.3
set pitch 0.48
set wire 0.2
set row_gap 0.2
set tie_height 0.4
set tie_pitch 20
set ring_gap 1.0
set spine_pitch 0.5
set well_gap 1.6
set well_margin 0.5
set array_gap 1.0
set tie_gap 0.5
set plate_per_finger 11

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc micron {value} {
    if {![regexp {^([0-9.]+)u$} $value -> number]} {
        error "size $value is not in um"
    }
    return $number
}

# Read the devices of the schematic
# The generator's w is one finger, so a schematic w=8.4u ng=4 is drawn as w 2.1 nf 4.
set source [open $netlist]
foreach line [split [read $source] \n] {
    if {![regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s+(.*)$} $line -> name drain gate src bulk kind sizes]} {
        continue
    }
    set nf 1
    regexp {ng=(\d+)} $sizes -> nf
    regexp {w=(\S+)} $sizes -> w
    regexp {l=(\S+)} $sizes -> l
    set w [expr {[micron $w] / $nf}]
    set device($name) [dict create kind $kind w $w l [micron $l] nf $nf drain $drain gate $gate source $src bulk $bulk]
}
close $source
puts "tm_fvs: read [array size device] devices from $netlist"

# Generator options
# The gate contact and its via cover about 0.5 um of each finger rather than
# its whole length. Full-length heads on the long M4 fingers gave vfp about
# twice the wiring capacitance of vfn to the substrate.
proc options {l} {
    set cover [expr {min(100, int(ceil(50.0 / $l)))}]
    return [list guard 0 topc 1 botc 0 viasrc 0 viadrn 0 doports 1 polycov $cover viagate $cover]
}

# Measure one generated unit
# The generator labels the first drain, source and gate. The other strips and
# gates follow at the finger pitch, drain first.
proc label_box {name} {
    findlabel $name
    return [box values]
}

proc measure {key} {
    global unit
    lassign [split $key ,] kind w l nf
    set name probe[array size unit]
    box values 1000um 1000um 1000um 1000um
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf {*}[options $l]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set suffix [expr {$nf == 1 ? "" : 0}]
    lassign [label_box $name/D$suffix] fx fy
    lassign [label_box $name/G$suffix] gx gy
    set suffix [expr {$nf == 1 ? "" : 1}]
    lassign [label_box $name/S$suffix] sx
    if {$sx <= $fx} {
        error "unit $key: no source label right of the drain"
    }
    set unit($key) [dict create kind $kind w $w l $l nf $nf \
        width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        strip [expr {$fx - $x1}] pitch [expr {$sx - $fx}] mid [expr {$fy - $y1}] \
        gate_x [expr {$gx - $x1}] gate_y [expr {$gy - $y1}]]
    select cell $name
    delete
}

proc unit_of {name} {
    global device unit
    set key [join [lmap field {kind w l nf} {dict get $device($name) $field}] ,]
    if {![info exists unit($key)]} {
        measure $key
    }
    return $unit($key)
}

# Open the drawing cell
# Seed Tcl's generator, since it names the generated cells and so sets the order of shapes in the GDS.
expr {srand(1)}
drc off
box values 0 0 0 0
load tm_fvs_units
box values 0 0 0 0

# Take the dummies of one prefix in order
proc take_dummy {prefix} {
    global next_dummy device
    set name $prefix[incr next_dummy($prefix)]
    if {![info exists device($name)]} {
        error "the schematic has too few dummies $prefix*: $name is missing"
    }
    return $name
}

proc row_width {members} {
    set width [expr {-$::device_gap}]
    foreach name $members {
        set width [expr {$width + [dict get [unit_of $name] width] + $::device_gap}]
    }
    return $width
}

# Ring each array with dummies
proc ring {prefix members} {
    if {$prefix eq ""} {
        return $members
    }
    set dummy_width [dict get [unit_of ${prefix}1] width]
    set ringed {}
    set widest 0
    foreach line $members {
        set line [concat [take_dummy $prefix] $line [take_dummy $prefix]]
        lappend ringed $line
        set widest [expr {max($widest, [row_width $line])}]
    }
    # Fill each dummy row up to the width of the widest row
    set count [expr {int(floor(($widest + $::device_gap) / ($dummy_width + $::device_gap) + 1e-6))}]
    foreach side {bottom top} {
        set line {}
        for {set k 0} {$k < $count} {incr k} {
            lappend line [take_dummy $prefix]
        }
        set $side $line
    }
    return [concat [list $bottom] $ringed [list $top]]
}

# Line up the arrays of each band
# Each row of an array is centred on its array, and the band on x = 0.
set rows {}
set widest 0
foreach {well line_up} $bands {
    set stacks {}
    set band_width [expr {-$array_gap}]
    foreach {array prefix members} $line_up {
        set stack [ring $prefix $members]
        set width [tcl::mathfunc::max {*}[lmap line $stack {row_width $line}]]
        lappend stacks $stack $width
        set band_width [expr {$band_width + $width + $array_gap}]
    }
    set widest [expr {max($widest, $band_width)}]
    set depth [tcl::mathfunc::max {*}[lmap {stack width} $stacks {llength $stack}]]
    for {set k 0} {$k < $depth} {incr k} {
        set x [expr {-$band_width / 2.0}]
        set segments {}
        foreach {stack width} $stacks {
            if {$k < [llength $stack]} {
                set line [lindex $stack $k]
                lappend segments [expr {$x + ($width - [row_width $line]) / 2.0}] $line
            }
            set x [expr {$x + $width + $array_gap}]
        }
        lappend rows [list $well $segments]
    }
}
foreach name [lsort [array names device]] {
    set prefix [string range $name 0 2]
    if {$prefix in {xdd xdm xdp xdc xdt} && [string range $name 3 end] > $next_dummy($prefix)} {
        error "the schematic has more dummies $prefix* than the layout places ($name)"
    }
}

# List strips and gates of a row
# Source and drain strips take Via1 below the diffusion and rise to tracks
# over the device. Gates rise to tracks above it, except the dummies' gates,
# which fall to their own rail among the strips.
proc terminals {placed} {
    global device
    set strips {}
    set gates {}
    foreach {name x} $placed {
        set shape [unit_of $name]
        set nf [dict get $shape nf]
        set dummy [expr {[llength [lsort -unique [dict values [dict filter $device($name) key drain gate source]]]] == 1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [dict get $device($name) [expr {$k % 2 ? "source" : "drain"}]]
            lappend strips [list $net [expr {$x + [dict get $shape strip] + $k * [dict get $shape pitch]}] strip $shape]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set terminal [list [dict get $device($name) gate] [expr {$x + [dict get $shape gate_x] + $k * [dict get $shape pitch]}] gate $shape]
            if {$dummy} {
                lappend strips $terminal
            } else {
                lappend gates $terminal
            }
        }
    }
    return [list $strips $gates]
}

# Place the rows
set count 0
foreach entry $rows {
    lassign $entry well segments
    set placed {}
    set height 0
    foreach {x members} $segments {
        foreach name $members {
            set shape [unit_of $name]
            lappend placed $name $x
            set x [expr {$x + [dict get $shape width] + $device_gap}]
            set height [expr {max($height, [dict get $shape height])}]
        }
    }
    lassign [terminals $placed] strips gates
    set row($count) [dict create well $well placed $placed height $height strips $strips gates $gates]
    incr count
}
set ring_left [expr {-$widest / 2.0 - $ring_gap - $tie_height}]
set ring_right [expr {-$ring_left}]
set edge [expr {$ring_left - 0.5}]
puts "tm_fvs: [array size device] devices in $count rows"

# Find the nets that leave a row
set seen {}
for {set r 0} {$r < $count} {incr r} {
    foreach net [lsort -unique [lmap t [concat [dict get $row($r) strips] [dict get $row($r) gates]] {lindex $t 0}]] {
        dict lappend seen $net $r
    }
}
set global $ports
dict for {net where} $seen {
    if {[llength $where] > 1} {
        lappend global $net
    }
}
set global [lsort -unique $global]

# Assign tracks by left edge
# Nets that leave the row start at the block edge. vfp and vfn end together,
# so their tracks are equal in length.
proc assign_tracks {terminals} {
    global global edge
    set spans {}
    set right {}
    foreach net [lsort -unique [lmap t $terminals {lindex $t 0}]] {
        set xs [lmap t [lsearch -all -inline -index 0 -exact $terminals $net] {lindex $t 1}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        dict set right $net [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.8)}]
        if {$net in $global} {
            set left $edge
        }
        lappend spans [list $net $left]
    }
    if {[dict exists $right vfp] && [dict exists $right vfn]} {
        set end [expr {max([dict get $right vfp], [dict get $right vfn])}]
        dict set right vfp $end
        dict set right vfn $end
    }
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.4 > $left} {
            incr t
        }
        if {$t == [llength $ends]} {
            lappend ends [dict get $right $net]
        } else {
            lset ends $t [dict get $right $net]
        }
        dict set tracks $net [list $t $left [dict get $right $net]]
    }
    return [list $tracks [llength $ends]]
}

# Balance the gate fingers of M3 and M4
# M4 has 62 gate fingers against 21 in M3, and each finger's head, end cap
# and stub load its gate net. A poly plate over field on the other net evens
# the two loads. One finger loads its net about as much as 11 um2 of the
# plate in the extracted netlist. The plate runs across the block in the gap
# below the pair's well, which is widened to hold it when needed.
set fingers {vfp 0 vfn 0}
foreach name [array names device] {
    set net [dict get $device($name) gate]
    if {$net in {vfp vfn}} {
        dict incr fingers $net [dict get $device($name) nf]
    }
}
set plate_net [expr {[dict get $fingers vfp] > [dict get $fingers vfn] ? "vfn" : "vfp"}]
set plate_area [expr {abs([dict get $fingers vfp] - [dict get $fingers vfn]) * $plate_per_finger}]
set plate_length [expr {$ring_right - $ring_left - 1.0}]
set plate_height [expr {max(0.5, $plate_area / $plate_length)}]

# Stack the rows from the bottom
# Strip tracks fill the room between Via1 and the gates, and any more go
# below Via1. Where every gate head of a row stands at least 1 um from the
# strips, the tracks may pass over the heads up to the top of the row. A tie
# strip runs below a row whenever the last one lies more than tie_pitch below
# it, for LU.a in the wells and LU.b outside them. Tie strips keep tie_gap
# from the rows, which are closer to each other, because the tie implant must
# clear every gate by 0.3 um (pSD.i, pSD.j).
set y 0
set previous ""
for {set r 0} {$r < $count} {incr r} {
    set well [dict get $row($r) well]
    if {$well ne $previous} {
        if {$previous ne ""} {
            set y [expr {$y + $tie_gap - $row_gap}]
            lappend ties($previous) $y
            set region_top($previous) [expr {$y + $tie_height}]
            set gap [expr {2 * $well_gap}]
            if {$well eq "pair"} {
                set plate_bottom [expr {$y + $tie_height + 0.3}]
                set gap [expr {max($gap, $plate_height + 0.6 + $well_margin)}]
            }
            set y [expr {$y + $tie_height + $gap}]
        }
        set region_bottom($well) $y
        lappend ties($well) $y
        set y [expr {$y + $tie_height + $tie_gap}]
        set previous $well
    } elseif {$y - [lindex $ties($well) end] > $tie_pitch} {
        set y [expr {$y + $tie_gap - $row_gap}]
        lappend ties($well) $y
        set y [expr {$y + $tie_height + $tie_gap}]
    }
    lassign [assign_tracks [dict get $row($r) strips]] strip_tracks strip_count
    lassign [assign_tracks [dict get $row($r) gates]] gate_tracks gate_count
    set low Inf
    set room Inf
    foreach {name x} [dict get $row($r) placed] {
        set shape [unit_of $name]
        set via1 [expr {[dict get $shape mid] - [dict get $shape w] / 2 - 0.3}]
        set low [expr {min($low, $via1)}]
        set head [expr {[dict get $shape gate_x] - [dict get $shape strip]}]
        if {min($head, [dict get $shape pitch] - $head) >= 1.0} {
            set room [expr {min($room, [dict get $row($r) height] - 0.1)}]
        } else {
            set room [expr {min($room, [dict get $shape gate_y] - 0.6)}]
        }
    }
    set over [expr {max(0, min($strip_count, int(floor(($room - $low) / $pitch))))}]
    set under [expr {$strip_count - $over}]
    set bottom [expr {$y + 0.3 - $low + $under * $pitch}]
    set via1_y [expr {$bottom + $low}]
    set track_y {}
    dict for {net track} $strip_tracks {
        set t [lindex $track 0]
        dict set track_y $net [expr {$t < $over ? $via1_y + ($t + 1) * $pitch : $via1_y - ($t - $over + 1) * $pitch}]
    }
    dict set row($r) strip_y $track_y
    set top [expr {$bottom + [dict get $row($r) height]}]
    set track_y {}
    dict for {net track} $gate_tracks {
        dict set track_y $net [expr {$top + 0.4 + [lindex $track 0] * $pitch}]
    }
    dict set row($r) gate_y $track_y
    dict set row($r) strip_tracks $strip_tracks
    dict set row($r) gate_tracks $gate_tracks
    dict set row($r) y $bottom
    set y [expr {$top + max(0, $gate_count * $pitch) + $row_gap}]
}
set y [expr {$y + $tie_gap - $row_gap}]
lappend ties($previous) $y
set region_top($previous) [expr {$y + $tie_height}]

# Place the generated devices
for {set r 0} {$r < $count} {incr r} {
    set y0 [dict get $row($r) y]
    foreach {name x} [dict get $row($r) placed] {
        set shape [unit_of $name]
        box values [um $x] [um $y0] [um $x] [um $y0]
        magic::gencell sg13g2::sg13_lv_[dict get $shape kind] $name \
            w [dict get $shape w] l [dict get $shape l] nf [dict get $shape nf] {*}[options [dict get $shape l]]
    }
}

# Wire each row
# Metal2 stubs meet the Metal3 tracks at Via2, and every stub is at least
# 0.8 um long for the Metal2 minimum area.
set spine_rows {}
for {set r 0} {$r < $count} {incr r} {
    set y0 [dict get $row($r) y]
    foreach side {strip gate} {
        set tracks [dict get $row($r) ${side}_tracks]
        set track_y [dict get $row($r) ${side}_y]
        foreach terminal [dict get $row($r) ${side}s] {
            lassign $terminal net x kind shape
            set ty [dict get $track_y $net]
            if {$kind eq "strip"} {
                set ys [expr {$y0 + [dict get $shape mid] - [dict get $shape w] / 2 - 0.3}]
                rect m1 [expr {$x - 0.13}] [expr {$ys - 0.15}] [expr {$x + 0.13}] [expr {$y0 + [dict get $shape mid]}]
                via via1 $x $ys
            } else {
                set ys [expr {$y0 + [dict get $shape gate_y]}]
            }
            set low [expr {min($ys, $ty) - 0.15}]
            set high [expr {max($ys, $ty) + 0.15}]
            if {$high - $low < 0.8} {
                if {$ty > $ys} {
                    set high [expr {$low + 0.8}]
                } else {
                    set low [expr {$high - 0.8}]
                }
            }
            rect m2 [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
            via via2 $x $ty
        }
        dict for {net track} $tracks {
            lassign $track t left right
            set ty [dict get $track_y $net]
            rect m3 $left [expr {$ty - $wire / 2}] $right [expr {$ty + $wire / 2}]
            if {$net in $global} {
                dict lappend spine_rows $net $ty
            }
        }
    }
}

# Draw the tie strips and ring sides
foreach {well net diffusion contact} $wells {
    set strips [lsort -real $ties($well)]
    foreach y $strips {
        rect $diffusion $ring_left $y $ring_right [expr {$y + $tie_height}]
        rect $contact [expr {$ring_left + 0.12}] [expr {$y + 0.12}] [expr {$ring_right - 0.12}] [expr {$y + $tie_height - 0.12}]
        rect m1 $ring_left [expr {$y + 0.07}] $ring_right [expr {$y + $tie_height - 0.07}]
    }
    foreach x [list $ring_left [expr {$ring_right - $tie_height}]] {
        rect $diffusion $x $region_bottom($well) [expr {$x + $tie_height}] $region_top($well)
        rect m1 [expr {$x + 0.07}] $region_bottom($well) [expr {$x + $tie_height - 0.07}] $region_top($well)
        foreach lower [lrange $strips 0 end-1] upper [lrange $strips 1 end] {
            set from [expr {$lower + $tie_height + 0.3}]
            set to [expr {$upper - 0.3}]
            if {$to - $from > 0.3} {
                rect $contact [expr {$x + 0.12}] $from [expr {$x + $tie_height - 0.12}] $to
            }
        }
    }
    if {$well ne "nmos"} {
        rect nwell [expr {$ring_left - $well_margin}] [expr {$region_bottom($well) - $well_margin}] \
            [expr {$ring_right + $well_margin}] [expr {$region_top($well) + $well_margin}]
    }
    set tie_y($net) [expr {$region_bottom($well) + $tie_height / 2}]
    dict lappend spine_rows $net $tie_y($net)
}

# Put the spines left of the block
# vfp and vfn take two columns near the block over one common span, with an
# empty column on either side, so their spines are equal in length and
# neighbours.
set spines {}
foreach net $global {
    set ys [dict get $spine_rows $net]
    set span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set low [expr {min([lindex $span(vfp) 0], [lindex $span(vfn) 0])}]
set high [expr {max([lindex $span(vfp) 1], [lindex $span(vfn) 1])}]
set span(vfn) [list $low $high]
set span(vfp) [list $low $high]
set columns [list $high $high $high $high]
set column(vfn) 1
set column(vfp) 2
foreach net [lsort -command {apply {{a b} {expr {[lindex $::span($a) 0] < [lindex $::span($b) 0] ? -1 : 1}}}} $global] {
    if {$net in {vfp vfn}} {
        continue
    }
    lassign $span($net) low high
    set c 4
    while {$c < [llength $columns] && [lindex $columns $c] + 1.0 > $low} {
        incr c
    }
    if {$c == [llength $columns]} {
        lappend columns $high
    } else {
        lset columns $c $high
    }
    set column($net) $c
}
foreach net $global {
    lassign $span($net) low high
    set x [expr {$edge - 0.4 - $column($net) * $spine_pitch}]
    set spine_x($net) $x
    set spine_mid($net) [expr {($low + $high) / 2}]
    rect m4 [expr {$x - $wire / 2}] [expr {$low - 0.15}] [expr {$x + $wire / 2}] [expr {$high + 0.15}]
    foreach ty [dict get $spine_rows $net] {
        if {[info exists tie_y($net)] && $ty == $tie_y($net)} {
            continue
        }
        rect m3 [expr {$x - 0.15}] [expr {$ty - $wire / 2}] $edge [expr {$ty + $wire / 2}]
        via via3 $x $ty
    }
}

# Stack vias from the rings to their spines
foreach {well net diffusion contact} $wells {
    set x $spine_x($net)
    set y $tie_y($net)
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] $ring_left [expr {$y + 0.13}]
    via via1 $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via via2 $x $y
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via via3 $x $y
}
puts "tm_fvs: [llength $global] nets on [llength $columns] spine columns"

# Draw the plate and tie it to its spine
set x $spine_x($plate_net)
set x1 [expr {$ring_left + 0.5}]
set x2 [expr {$x1 + $plate_length}]
set y1 $plate_bottom
set yc [expr {$y1 + $plate_height / 2}]
rect poly $x1 $y1 $x2 [expr {$y1 + $plate_height}]
rect pc [expr {$x1 + 0.14}] [expr {$yc - 0.18}] [expr {$x1 + 0.5}] [expr {$yc + 0.18}]
rect m1 [expr {$x - 0.2}] [expr {$yc - 0.18}] [expr {$x1 + 0.5}] [expr {$yc + 0.18}]
via via1 $x $yc
rect m2 [expr {$x - 0.19}] [expr {$yc - 0.19}] [expr {$x + 0.19}] [expr {$yc + 0.19}]
via via2 $x $yc
# Pad Metal3 to its minimum area, since no track meets the plate's via
rect m3 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
via via3 $x $yc
puts [format "tm_fvs: %.1f um2 of poly on %s for the gate fingers" $plate_area $plate_net]

# Flatten without the generator's labels
flatten -nolabels tm_fvs
load tm_fvs

# Label the ports on metal4
set index 0
foreach net $ports {
    set x $spine_x($net)
    set y $spine_mid($net)
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m4
    select area label
    port make [incr index]
    select clear
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
file mkdir [file dirname $output]
gds write $output
puts [format "tm_fvs: wrote %s, %.2f x %.2f um, %.0f um2" $output [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
