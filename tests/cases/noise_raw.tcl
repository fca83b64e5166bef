# Synthetic noise2 plots of ngspice

namespace eval noisegen {}

# Write a noise2 plot. Each entry is a device name as ngspice writes it after
# onoise_total_ and a list of source value pairs. Every device also gets a
# total vector of 1 mV, which the reader must never use, and a flicker source
# of 0, as the kit's OSDI devices have. The total is the quadrature sum of
# the sources unless one is given.
proc noisegen::write {path entries {total ""}} {
    set names {}
    set values {}
    set power 0.0
    foreach {device sources} $entries {
        lappend names "v(onoise_total_$device)" "v(inoise_total_$device)"
        lappend values 1e-3 2e-3
        if {[string match n.* $device]} {
            lappend names "v(onoise_total_${device}_flicker)"
            lappend values 0.0
        }
        foreach {source value} $sources {
            lappend names "v(onoise_total_${device}_$source)" "v(inoise_total_${device}_$source)"
            lappend values $value [expr {10.0 * $value}]
            set power [expr {$power + $value * $value}]
        }
    }
    if {$total eq ""} {
        set total [expr {sqrt($power)}]
    }
    lappend names v(onoise_total) v(inoise_total)
    lappend values $total [expr {10.0 * $total}]

    # Move the last source to the front, where ngspice puts one vector as the scale
    set at [lsearch -glob [lreverse $names] v(onoise_total_*_*)]
    if {$at >= 0} {
        set at [expr {[llength $names] - 1 - $at}]
        set names [linsert [lreplace $names $at $at] 0 [lindex $names $at]]
        set values [linsert [lreplace $values $at $at] 0 [lindex $values $at]]
    }
    return [rawgen::save $path [rawgen::plot -plotname "Integrated Noise" \
        -names $names -types [lmap name $names {string cat voltage}] \
        -columns [lmap value $values {list $value}]]]
}
