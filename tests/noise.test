# Noise split tests

source [file join [file dirname [info script]] support.tcl]
source [file join $::cases noise_raw.tcl]

# Devices of a small core: M1 of two units, one M2 unit, a copy and a pin resistor
set core {
    n.xdut.xfvs.xm1a.nsg13_lv_pmos {flicker 3e-6 idid 4e-6}
    n.xdut.xfvs.xm1b.nsg13_lv_pmos {flicker 3e-6 idid 4e-6}
    n.xdut.xfvs.xm2a.nsg13_lv_pmos {flicker 2e-6}
    n.xdut.xfvs.xca1.nsg13_lv_pmos {idid 1e-6}
    n.xdut.xbias.xkn.nsg13_lv_nmos {flicker 0.5e-6}
    rpd {thermal 1e-6 1overf 0.0}
}

proc split_lines {output} {
    lmap line [split [string trim $output] \n] {
        if {![string match "noise split: *" $line]} {
            continue
        }
        set line
    }
}

# Read the rms in uV of a group or device line
proc split_uv {output label} {
    foreach line [split_lines $output] {
        if {[regexp "^noise split: [string map {. \\.} $label] +(\\S+) uV" $line -> value]} {
            return $value
        }
    }
    error "no split line for $label in \"$output\""
}

proc run_split {entries {total ""}} {
    set raw [noisegen::write [scratch_file noise_[incr ::noise_runs].raw] $entries $total]
    return [run_script noise.tcl --raw $raw]
}
set noise_runs 0

# Known answers

test noise-1.1 {units of a group add in quadrature} -body {
    set result [run_split $core]
    list [dict get $result code] [split_uv [dict get $result stdout] "tm_fvs M1"]
} -result {0 7.071}

test noise-1.2 {a device is the sum of its sources, never its own total vector} -body {
    set result [run_split $core]
    list [split_uv [dict get $result stdout] xdut.xfvs.xm1a] [split_uv [dict get $result stdout] "tm_fvs copies"]
} -result {5.000 1.000}

test noise-1.3 {total and the share of flicker} -body {
    set output [dict get [run_split $core] stdout]
    list [regexp {noise split: total 7.500 uV, 6 devices summing to 7.500 uV} $output] \
        [regexp {noise split: tm_fvs M1 +7.071 uV,  88.9% of the power,  36% of it flicker} $output]
} -result {1 1}

test noise-1.4 {pin resistors and tm_bias land in their groups} -body {
    set output [dict get [run_split $core] stdout]
    list [split_uv $output "pins and sources"] [split_uv $output tm_bias]
} -result {1.000 0.500}

test noise-1.5 {a resistor named like another's source is a device of its own} -body {
    set output [dict get [run_split {rx {thermal 3e-6} rx_a {thermal 4e-6}}] stdout]
    list [split_uv $output rx] [split_uv $output rx_a] [split_uv $output "pins and sources"]
} -result {3.000 4.000 5.000}

# Largest first, in both orders

test noise-2.1 {groups are listed largest first when M1 leads} -body {
    set output [dict get [run_split {
        n.xdut.xfvs.xm2a.nsg13_lv_pmos {flicker 1e-6}
        n.xdut.xfvs.xm1a.nsg13_lv_pmos {flicker 2e-6}
    }] stdout]
    lrange [lindex [split_lines $output] 1] 2 4
} -result {tm_fvs M1 2.000}

test noise-2.2 {groups are listed largest first when M2 leads} -body {
    set output [dict get [run_split {
        n.xdut.xfvs.xm1a.nsg13_lv_pmos {flicker 1e-6}
        n.xdut.xfvs.xm2a.nsg13_lv_pmos {flicker 2e-6}
    }] stdout]
    lrange [lindex [split_lines $output] 1] 2 4
} -result {tm_fvs M2 2.000}

# Inputs that must fail

test noise-3.1 {a split that misses the total fails} -body {
    set result [run_split $core 16e-6]
    list [dict get $result code] [string match "Error: noise split: *devices sum to*" [dict get $result stdout]]
} -result {1 1}

test noise-3.2 {a missing raw file fails} -body {
    set result [run_script noise.tcl --raw [scratch_file absent.raw]]
    list [dict get $result code] [string match "Error: noise split: *does not exist*" [dict get $result stdout]]
} -result {1 1}

test noise-3.3 {a truncated raw file fails} -body {
    set raw [noisegen::write [scratch_file cut.raw] $core]
    rawgen::cut $raw 300
    set result [run_script noise.tcl --raw $raw]
    list [dict get $result code] [string match "Error: noise split: *truncated*" [dict get $result stdout]]
} -result {1 1}

test noise-3.4 {a plot without per-device vectors fails} -body {
    set raw [rawgen::save [scratch_file bare.raw] [rawgen::plot -plotname "Integrated Noise" \
        -names {v(inoise_total) v(onoise_total)} -types {voltage voltage} -columns {{1e-5} {1e-6}}]]
    set result [run_script noise.tcl --raw $raw]
    list [dict get $result code] [string match "Error: noise split: *no noise of single devices*" [dict get $result stdout]]
} -result {1 1}

test noise-3.5 {a plot other than the integrated noise fails} -body {
    set raw [rawgen::temperature_sweep [scratch_file sweep.raw] {0 70} {0.013 0.013}]
    set result [run_script noise.tcl --raw $raw]
    list [dict get $result code] [string match "Error: noise split: *not ngspice's integrated noise*" [dict get $result stdout]]
} -result {1 1}

test noise-3.6 {a call without --raw fails} -body {
    set result [run_script noise.tcl]
    list [dict get $result code] [string match "Error: noise split: option --raw is required" [dict get $result stdout]]
} -result {1 1}

finish
