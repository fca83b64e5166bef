# Synthetic extracted netlists

namespace eval netlistgen {}

# Element lines; sizes and values as SPICE writes them (w 10u l 2u ng 2)
proc netlistgen::mos {name nodes model args} {
    set line "$name [join $nodes] $model"
    foreach {key value} $args {
        append line " $key=$value"
    }
    return $line
}

proc netlistgen::capacitor {name first second value} {
    return "$name $first $second $value"
}

proc netlistgen::subckt {name ports elements} {
    return ".subckt $name [join $ports]\n[join $elements \n]\n.ends $name\n"
}

# Whole file from subcircuits made by netlistgen::subckt
proc netlistgen::save {path args} {
    set channel [open $path w]
    puts -nonewline $channel "* [file rootname [file tail $path]], extracted\n[join $args {}]"
    close $channel
    return $path
}
