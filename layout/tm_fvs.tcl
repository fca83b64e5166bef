# tm_fvs layout

# Device groups
# Each group gives its kind, finger width and length in um, and fingers. The
# generator's w is one finger, so a schematic w=10u ng=2 is drawn as w 5 nf 2.
set groups {
    md1   nmos 5    1.6  8
    tn    nmos 5    1.6  4
    md2a  nmos 0.6  3.2  40
    md2b  nmos 0.75 3.2  32
    m3a   nmos 1.5  3.6  8
    m3b   nmos 1.2  3.6  10
    m4    nmos 0.6  2.4  18
    invn  nmos 0.3  0.5  1
    copy  pmos 1.25 8    1
    tail  pmos 5    1    2
    m1    pmos 1    4    8
    m2    pmos 1.5  8    1
    invp  pmos 0.3  0.5  1
    park  pmos 0.3  0.13 1
}

# Instances with group, drain, gate and source
set devices {
    xinvp  invp pdb     pd     vdd
    xinvn  invn pdb     pd     vss
    xparkc park ib_fvs  pdb    vdd
    xparkt park tail    pdb    vdd
    xcr1   copy cr1     ib_fvs vdd
    xcr2   copy cr2     ib_fvs cr1
    xcr3   copy cr3     ib_fvs cr2
    xcr4   copy ib_fvs  ib_fvs cr3
    xca1   copy ca1     ib_fvs vdd
    xca2   copy ca2     ib_fvs ca1
    xca3   copy ca3     ib_fvs ca2
    xca4   copy d1      ib_fvs ca3
    xcb1   copy cb1     ib_fvs vdd
    xcb2   copy cb2     ib_fvs cb1
    xcb3   copy cb3     ib_fvs cb2
    xcb4   copy d1      ib_fvs cb3
    xcc1   copy cc1     ib_fvs vdd
    xcc2   copy cc2     ib_fvs cc1
    xcc3   copy cc3     ib_fvs cc2
    xcc4   copy icorr   ib_fvs cc3
    xcd1   copy cd1     ib_fvs vdd
    xcd2   copy cd2     ib_fvs cd1
    xcd3   copy cd3     ib_fvs cd2
    xcd4   copy icorr   ib_fvs cd3
    xmd1a  md1  mda1    d1     vss
    xmd1b  md1  mda2    d1     mda1
    xmd1c  md1  mda3    d1     mda2
    xmd1d  md1  mda4    d1     mda3
    xmd1e  md1  mda5    d1     mda4
    xmd1f  md1  mda6    d1     mda5
    xmd1g  md1  mda7    d1     mda6
    xmd1h  md1  d1      d1     mda7
    xmd2a1 md2a mdb1    icorr  vss
    xmd2a2 md2a mdb2    icorr  mdb1
    xmd2a3 md2a mdb3    icorr  mdb2
    xmd2a4 md2a mdb4    icorr  mdb3
    xmd2a5 md2a mdb5    icorr  mdb4
    xmd2a6 md2a icorr   icorr  mdb5
    xmd2b1 md2b mdc1    icorr  vss
    xmd2b2 md2b mdc2    icorr  mdc1
    xmd2b3 md2b mdc3    icorr  mdc2
    xmd2b4 md2b mdc4    icorr  mdc3
    xmd2b5 md2b mdc5    icorr  mdc4
    xmd2b6 md2b icorr   icorr  mdc5
    xtn1   tn   tn1     d1     vss
    xtn2   tn   tn2     d1     tn1
    xtn3   tn   tn3     d1     tn2
    xtn4   tn   tn4     d1     tn3
    xtn5   tn   tn5     d1     tn4
    xtn6   tn   tn6     d1     tn5
    xtn7   tn   tn7     d1     tn6
    xtn8   tn   tail    d1     tn7
    xm3a   m3a  vfn     vfn    m3a
    xm3b   m3a  m3a     vfn    m3b
    xm3c   m3a  m3b     vfn    m3c
    xm3d   m3a  m3c     vfn    m3d
    xm3e   m3a  m3d     vfn    m3e
    xm3f   m3b  m3e     vfn    m3f
    xm3g   m3b  m3f     vfn    m3g
    xm3h   m3b  m3g     vfn    m3h
    xm3i   m3b  m3h     vfn    m3i
    xm3j   m3b  m3i     vfn    vss
    xm4a   m4   vfp     vfp    m4a
    xm4b   m4   m4a     vfp    m4b
    xm4c   m4   m4b     vfp    m4c
    xm4d   m4   m4c     vfp    m4d
    xm4e   m4   m4d     vfp    m4e
    xm4f   m4   m4e     vfp    m4f
    xm4g   m4   m4f     vfp    m4g
    xm4h   m4   m4g     vfp    m4h
    xm4i   m4   m4h     vfp    vss
    xtd    tail tail    tail   vdd
    xt1    tail vs      tail   vdd
    xt2    tail vs      tail   vdd
    xt3    tail vs      tail   vdd
    xt4    tail vs      tail   vdd
    xm1a1  m1   m1a1    d1     vs
    xm1a2  m1   m1a2    d1     m1a1
    xm1a3  m1   m1a3    d1     m1a2
    xm1a4  m1   vfn     d1     m1a3
    xm1b1  m1   m1b1    d1     vs
    xm1b2  m1   m1b2    d1     m1b1
    xm1b3  m1   m1b3    d1     m1b2
    xm1b4  m1   vfn     d1     m1b3
    xm2a   m2   vfp     icorr  vs
    xm2b   m2   vfp     icorr  vs
    xm2c   m2   vfp     icorr  vs
    xm2d   m2   vfp     icorr  vs
    xm2e   m2   vfp     icorr  vs
    xm2f   m2   vfp     icorr  vs
    xm2g   m2   vfp     icorr  vs
    xm2h   m2   vfp     icorr  vs
    xm2i   m2   vfp     icorr  vs
    xm2j   m2   vfp     icorr  vs
}

# Rows from the bottom
# Each ratioed set sits symmetric about the centre line of its block, and the
# rows of a block share one pitch.
set rows {
    nmos md {xmd2a1}
    nmos md {xmd2b1}
    nmos md {xmd2a2}
    nmos md {xmd2b2}
    nmos md {xmd2a3}
    nmos md {xmd2b3}
    nmos md1 {xtn1 xmd1a xtn2 xmd1b xmd1c xtn3 xmd1d xtn4}
    nmos md1 {xtn5 xmd1e xtn6 xmd1f xmd1g xtn7 xmd1h xtn8}
    nmos md {xmd2b4}
    nmos md {xmd2a4}
    nmos md {xmd2b5}
    nmos md {xmd2a5}
    nmos md {xmd2b6}
    nmos md {xmd2a6}
    nmos m3m4 {xm3a xm4e xm3f}
    nmos m3m4 {xm3b xm4f xm3g}
    nmos m3m4 {xm4a xm4b}
    nmos m3m4 {xm3c xm4g xm3h}
    nmos m3m4 {xm4c xm4d}
    nmos m3m4 {xm3d xm4h xm3i}
    nmos m3m4 {xm3e xm4i xm3j}
    nmos misc {xinvn}
    pmos misc {xinvp xparkc xparkt}
    pmos tail {xt1 xt2 xtd xt3 xt4}
    pmos m1m2 {xm1a1 xm2a xm2b xm1b1}
    pmos m1m2 {xm1a2 xm2c xm2d xm1b2}
    pmos m1m2 {xm2e xm2f}
    pmos m1m2 {xm1a3 xm2g xm2h xm1b3}
    pmos m1m2 {xm1a4 xm2i xm2j xm1b4}
    pmos copy {xca1 xcb1 xcr1 xcc1 xcd1}
    pmos copy {xcd2 xcc2 xcr2 xcb2 xca2}
    pmos copy {xcc3 xcd3 xcr3 xca3 xcb3}
    pmos copy {xcb4 xca4 xcr4 xcd4 xcc4}
}

set ports {vdd vss pd ib_fvs icorr vfp vfn}
set rail(nmos) vss
set rail(pmos) vdd
set output build/layout/tm_fvs.gds

# Drawing rules in um
set device_gap 0.5
set track_pitch 0.48
set wire 0.2
set channel_gap 0.4
set tie_height 0.4
set ring_gap 1.0
set spine_pitch 0.5
set well_gap 1.5
set well_margin 0.5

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

proc label_box {name} {
    findlabel $name
    return [box values]
}

# Measure one generated unit
# The generator labels the first drain, source and gate. The other strips and
# gates follow at the finger pitch, drain first.
proc measure {group kind w l nf} {
    global unit
    set name probe_$group
    box values 1000um 1000um 1000um 1000um
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 doports 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set suffix [expr {$nf == 1 ? "" : 0}]
    lassign [label_box $name/D$suffix] fx fy
    lassign [label_box $name/G$suffix] gx gy
    set suffix [expr {$nf == 1 ? "" : 1}]
    lassign [label_box $name/S$suffix] sx
    if {$sx <= $fx} {
        error "unit $group: no source label right of the drain"
    }
    set unit($group) [dict create kind $kind w $w l $l nf $nf \
        width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        strip [expr {$fx - $x1}] pitch [expr {$sx - $fx}] mid [expr {$fy - $y1}] \
        gate_x [expr {$gx - $x1}] gate_y [expr {$gy - $y1}]]
    select cell $name
    delete
}

# Open the drawing cell
# Seed Tcl's generator, since it names the generated cells and so sets the order of shapes in the GDS.
expr {srand(1)}
drc off
box values 0 0 0 0
load tm_fvs_units
box values 0 0 0 0

# Measure every group and its dummy
foreach {group kind w l nf} $groups {
    measure $group $kind $w $l $nf
    measure ${group}_dummy $kind $w $l 1
}
puts "tm_fvs: measured [llength [array names unit]] unit shapes"

foreach {name group drain gate source} $devices {
    set device($name) [list $group $drain $gate $source]
}

# Place each row centred on x = 0 with a dummy at each end
set row_count 0
set widest 0
foreach {kind block members} $rows {
    set first [lindex $device([lindex $members 0]) 0]
    set last [lindex $device([lindex $members end]) 0]
    set rail_net $rail($kind)
    set entries [list [list xdummy${row_count}l ${first}_dummy $rail_net $rail_net $rail_net]]
    foreach name $members {
        lassign $device($name) group drain gate source
        lappend entries [list $name $group $drain $gate $source]
    }
    lappend entries [list xdummy${row_count}r ${last}_dummy $rail_net $rail_net $rail_net]
    set width [expr {-$device_gap}]
    foreach entry $entries {
        set width [expr {$width + [dict get $unit([lindex $entry 1]) width] + $device_gap}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    set height 0
    foreach entry $entries {
        set shape $unit([lindex $entry 1])
        lappend placed [concat $entry $x]
        set x [expr {$x + [dict get $shape width] + $device_gap}]
        set height [expr {max($height, [dict get $shape height])}]
    }
    set row($row_count) [dict create kind $kind block $block placed $placed height $height width $width]
    set widest [expr {max($widest, $width)}]
    incr row_count
}

# List source and drain strips below a row and gates above it
proc terminals {placed} {
    global unit
    set below {}
    set above {}
    foreach entry $placed {
        lassign $entry name group drain gate source x
        set shape $unit($group)
        set nf [dict get $shape nf]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set strip [expr {$x + [dict get $shape strip] + $k * [dict get $shape pitch]}]
            lappend below [list $net $strip [dict get $shape mid] [dict get $shape w]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set finger [expr {$x + [dict get $shape gate_x] + $k * [dict get $shape pitch]}]
            lappend above [list $gate $finger [dict get $shape gate_y]]
        }
    }
    return [list $below $above]
}

# Put ports and nets that meet several channels on spines
set channels {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [terminals [dict get $row($r) placed]] below above
    dict set row($r) below $below
    dict set row($r) above $above
    foreach side {below above} {
        foreach net [lsort -unique [lmap terminal [set $side] {lindex $terminal 0}]] {
            dict lappend channels $net "$r $side"
        }
    }
}
set global $ports
dict for {net seen} $channels {
    if {[llength $seen] > 1} {
        lappend global $net
    }
}
set global [lsort -unique $global]

# Assign channel tracks by left edge
# Spine nets start at the block edge.
set ring_left [expr {-$widest / 2.0 - $ring_gap - $tie_height}]
set edge [expr {$ring_left - 0.5}]
proc assign_tracks {terminals} {
    global global edge
    set spans {}
    foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]] {
        set xs [lmap terminal [lsearch -all -inline -index 0 -exact $terminals $net] {lindex $terminal 1}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$net in $global} {
            set left $edge
        }
        set right [expr {max($right, $left + 0.8)}]
        lappend spans [list $net $left $right]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.4 > $left} {
            incr t
        }
        if {$t == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $t $right
        }
        dict set tracks $net [list $t $left $right]
    }
    return [list $tracks [llength $ends]]
}

for {set r 0} {$r < $row_count} {incr r} {
    foreach side {below above} {
        lassign [assign_tracks [dict get $row($r) $side]] tracks count
        dict set row($r) $side.tracks $tracks
        set key [dict get $row($r) kind],[dict get $row($r) block],$side
        if {![info exists block_tracks($key)] || $block_tracks($key) < $count} {
            set block_tracks($key) $count
        }
    }
}

# Stack the rows from the bottom
# A row holds a tie strip, its source and drain tracks, the devices and the gate tracks.
set y 0
set region_bottom(nmos) 0
set previous nmos
for {set r 0} {$r <= $row_count} {incr r} {
    set kind [expr {$r < $row_count ? [dict get $row($r) kind] : "end"}]
    if {$kind ne $previous} {
        lappend ties($previous) $y
        set region_top($previous) [expr {$y + $tie_height}]
        if {$kind eq "end"} {
            break
        }
        set y [expr {$y + $tie_height + 2 * $well_gap}]
        set region_bottom($kind) $y
        set previous $kind
    }
    lappend ties($kind) $y
    set key $kind,[dict get $row($r) block]
    set below_top [expr {$y + $tie_height + $channel_gap + $block_tracks($key,below) * $track_pitch}]
    set bottom [expr {$below_top + $channel_gap}]
    set above_bottom [expr {$bottom + [dict get $row($r) height] + $channel_gap}]
    dict set row($r) y $bottom
    dict set row($r) below.y [expr {$below_top - 0.1}]
    dict set row($r) above.y [expr {$above_bottom + 0.1}]
    set y [expr {$above_bottom + $block_tracks($key,above) * $track_pitch + $channel_gap}]
}

# Place the generated devices
set placed_count 0
for {set r 0} {$r < $row_count} {incr r} {
    set y0 [dict get $row($r) y]
    foreach entry [dict get $row($r) placed] {
        lassign $entry name group drain gate source x
        set shape $unit($group)
        box values [um $x] [um $y0] [um $x] [um $y0]
        magic::gencell sg13g2::sg13_lv_[dict get $shape kind] $name \
            w [dict get $shape w] l [dict get $shape l] nf [dict get $shape nf] \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 doports 1
        incr placed_count
    }
}
puts "tm_fvs: placed $placed_count devices in $row_count rows"

# Wire each channel
# Metal2 stubs meet the metal3 tracks at via2.
set spine_rows {}
for {set r 0} {$r < $row_count} {incr r} {
    set y0 [dict get $row($r) y]
    foreach side {below above} step {-1 1} {
        set tracks [dict get $row($r) $side.tracks]
        set base [dict get $row($r) $side.y]
        foreach terminal [dict get $row($r) $side] {
            lassign $terminal net x offset w
            set ty [expr {$base + $step * [lindex [dict get $tracks $net] 0] * $track_pitch}]
            set yt [expr {$y0 + $offset}]
            if {$side eq "below"} {
                # Take each strip down in metal1 and change layers below the diffusion,
                # because Via1 on the strip sits too close to the gate via of short devices (V1.b).
                set yt [expr {$yt - $w / 2 - 0.3}]
                rect m1 [expr {$x - 0.13}] [expr {$yt - 0.15}] [expr {$x + 0.13}] [expr {$y0 + $offset}]
                via via1 $x $yt
            }
            set low [expr {min($yt, $ty) - 0.15}]
            set high [expr {max($yt, $ty) + 0.15}]
            if {$high - $low < 0.8} {
                set low [expr {$high - 0.8}]
            }
            rect m2 [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
        }
        dict for {net track} $tracks {
            lassign $track t left right
            set ty [expr {$base + $step * $t * $track_pitch}]
            rect m3 $left [expr {$ty - $wire / 2}] $right [expr {$ty + $wire / 2}]
            if {$net in $global} {
                dict lappend spine_rows $net $ty
            }
        }
        foreach terminal [dict get $row($r) $side] {
            lassign $terminal net x offset
            via via2 $x [expr {$base + $step * [lindex [dict get $tracks $net] 0] * $track_pitch}]
        }
    }
}

# Draw the tie strips and ring sides
set ring_right [expr {-$ring_left}]
foreach kind {nmos pmos} diffusion {psd nsd} contact {psc nsc} {
    set strips [lsort -real $ties($kind)]
    foreach y $strips {
        rect $diffusion $ring_left $y $ring_right [expr {$y + $tie_height}]
        rect $contact [expr {$ring_left + 0.12}] [expr {$y + 0.12}] [expr {$ring_right - 0.12}] [expr {$y + $tie_height - 0.12}]
        rect m1 $ring_left [expr {$y + 0.07}] $ring_right [expr {$y + $tie_height - 0.07}]
    }
    foreach x [list $ring_left [expr {$ring_right - $tie_height}]] {
        rect $diffusion $x $region_bottom($kind) [expr {$x + $tie_height}] $region_top($kind)
        rect m1 [expr {$x + 0.07}] $region_bottom($kind) [expr {$x + $tie_height - 0.07}] $region_top($kind)
        foreach lower [lrange $strips 0 end-1] upper [lrange $strips 1 end] {
            set from [expr {$lower + $tie_height + 0.3}]
            set to [expr {$upper - 0.3}]
            if {$to - $from > 0.3} {
                rect $contact [expr {$x + 0.12}] $from [expr {$x + $tie_height - 0.12}] $to
            }
        }
    }
}

# Cover the pMOS region with n-well
rect nwell [expr {$ring_left - $well_margin}] [expr {$region_bottom(pmos) - $well_margin}] \
    [expr {$ring_right + $well_margin}] [expr {$region_top(pmos) + $well_margin}]

# Join the rails to the outer tie strips
set tie_y(vss) [expr {$region_bottom(nmos) + $tie_height / 2}]
set tie_y(vdd) [expr {$region_top(pmos) - $tie_height / 2}]
foreach net {vss vdd} {
    dict lappend spine_rows $net $tie_y($net)
}

# Pack spines into columns by height
set columns {}
set spines {}
foreach net $global {
    set ys [dict get $spine_rows $net]
    lappend spines [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
foreach spine [lsort -real -index 1 $spines] {
    lassign $spine net low high
    set c 0
    while {$c < [llength $columns] && [lindex $columns $c] + 1.0 > $low} {
        incr c
    }
    if {$c == [llength $columns]} {
        lappend columns $high
    } else {
        lset columns $c $high
    }
    set x [expr {$edge - 0.4 - $c * $spine_pitch}]
    set spine_x($net) $x
    rect m4 [expr {$x - $wire / 2}] [expr {$low - 0.15}] [expr {$x + $wire / 2}] [expr {$high + 0.15}]
    foreach ty [dict get $spine_rows $net] {
        if {$net in {vss vdd} && $ty == $tie_y($net)} {
            continue
        }
        rect m3 [expr {$x - 0.15}] [expr {$ty - $wire / 2}] $edge [expr {$ty + $wire / 2}]
        via via3 $x $ty
    }
    set spine_mid($net) [expr {($low + $high) / 2}]
}

# Stack vias from the rings to the rail spines
foreach net {vss vdd} {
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
puts [format "tm_fvs: wrote %s, %.2f x %.2f um" $output [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
