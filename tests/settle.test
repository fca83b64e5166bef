# Settling figure tests

source [file join [file dirname [info script]] support.tcl]

set release 20e-6
set times [rawgen::range 0.0 100e-6 0.05e-6]

# Exponential from start to final with time constant tau, after the release
proc exponential {start final tau} {
    lmap t $::times {
        if {$t < $::release} {
            set start
        } else {
            expr {$final + ($start - $final) * exp(-($t - $::release) / $tau)}
        }
    }
}

# Straight lines through the given points, times relative to the release
proc polyline {points} {
    lmap t $::times {
        set t [expr {$t - $::release}]
        set value [lindex $points 1]
        foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                set value $v0
                break
            }
            if {$t >= $t0 && $t < $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        set value
    }
}

proc settle_us {values final percent {floor 0.0} {hold ""}} {
    if {$hold eq ""} {
        set hold [expr {0.2 * ([lindex $::times end] - $::release)}]
    }
    set band [expr {max($percent / 100.0 * abs($final), $floor)}]
    return [expr {[settle::measure $::times $values $final $band $::release $hold] * 1e6}]
}

# Known answers

test settle-1.1 {rising exponential settles in tau ln(100) to 1 percent} -body {
    settle_us [exponential 0.0 0.016 2e-6] 0.016 1
} -match within -result [list [expr {2.0 * log(100.0)}] 1e-3]

test settle-1.2 {falling exponential settles in tau ln(50) to 2 percent} -body {
    settle_us [exponential 0.032 0.016 2e-6] 0.016 2
} -match within -result [list [expr {2.0 * log(50.0)}] 1e-3]

test settle-1.3 {signal that leaves its band again settles on its last entry} -body {
    # Inside from 4.95 us, out from 8.2 us, back at 11.8 us
    settle_us [polyline {0 0.0 5e-6 1.0 8e-6 1.0 9e-6 1.05 11e-6 1.05 12e-6 1.0 80e-6 1.0}] 1.0 1
} -match within -result {11.8 1e-6}

test settle-1.4 {signal already inside its band at the release reads zero} -body {
    settle_us [polyline {0 1.001 80e-6 1.001}] 1.0 1
} -result 0.0

test settle-1.5 {absolute floor lets a current that ends near zero settle} -body {
    # 1 nA decaying to zero, floor 10 pA
    settle_us [exponential 1e-9 0.0 3e-6] 0.0 1 1e-11
} -match within -result [list [expr {3.0 * log(100.0)}] 1e-3]

# Signals that have not settled

test settle-2.1 {ramp still falling through its band at the end fails} -body {
    # 1.5 falling to 1.0 over the record: inside 1 % for the last 1.6 us only
    settle_us [polyline {0 1.5 80e-6 1.0}] 1.0 1
} -returnCodes error -result "not settled, it is inside its band for only 1.6 us before the end of the record, less than the hold of 16 us"

test settle-2.2 {slow exponential still outside its band at the end fails} -body {
    settle_us [exponential 0.032 0.016 40e-6] 0.016 1
} -returnCodes error -match glob -result "not settled, it ends at 0.0*against a final value of 0.016, outside the band of +-0.00016"

test settle-2.3 {explicit hold longer than the time inside the band fails} -body {
    settle_us [exponential 0.0 0.016 2e-6] 0.016 1 0.0 75e-6
} -returnCodes error -match glob -result "not settled, it is inside its band for only 70.79 us before the end*hold of 75 us"

test settle-2.4 {final value of zero without a floor fails} -body {
    settle_us [exponential 1e-9 0.0 3e-6] 0.0 1
} -returnCodes error -result "the band is zero (final value 0.0 and no absolute floor)"

test settle-2.5 {release after the record fails} -body {
    settle::measure $times [exponential 0.0 0.016 2e-6] 0.016 0.00016 200e-6 1e-6
} -returnCodes error -result "the release at 200 us is outside the record (0 to 100 us)"

# Command line and worst of several signals

set wake [rawgen::transient [scratch_file wake.raw] $times {vf iout0 icorr} \
    [list [exponential 0.0 0.016 2e-6] [exponential 0.0 100e-9 3e-6] [exponential 1e-9 0.0 1e-6]]]
set reference [rawgen::transient [scratch_file reference.raw] {0.0 50e-6 100e-6} {vf iout0 icorr} \
    {{0.016 0.016 0.016} {100e-9 100e-9 100e-9} {0.0 0.0 0.0}}]

test settle-3.1 {worst of two signals is the same in both orders} -body {
    set first [run_script settle.tcl --raw $wake --final-raw $reference --release 20e-6 \
        --signal vf:1 --signal iout0:2 --name settle_us]
    set second [run_script settle.tcl --raw $wake --final-raw $reference --release 20e-6 \
        --signal iout0:2 --signal vf:1 --name settle_us]
    set worst [figure [dict get $first stdout] settle_us]
    list [dict get $first code] [dict get $second code] \
        [expr {$worst == [figure [dict get $second stdout] settle_us]}] \
        [within [list [expr {3.0 * log(50.0)}] 1e-4] $worst] \
        [within [list [expr {2.0 * log(100.0)}] 1e-4] [figure [dict get $first stdout] settle_vf_us]] \
        [within [list [expr {3.0 * log(50.0)}] 1e-4] [figure [dict get $second stdout] settle_iout0_us]]
} -result {0 0 1 1 1 1}

test settle-3.2 {command with an absolute floor on a current that ends at zero} -body {
    set run [run_script settle.tcl --raw $wake --final-raw $reference --release 20e-6 \
        --signal vf:1 --signal iout0:2 --signal icorr:1:1e-11 --name settle_us]
    list [dict get $run code] [dict get $run stderr] [llength [split [string trim [dict get $run stdout]] \n]] \
        [within [list [expr {1.0 * log(100.0)}] 1e-4] [figure [dict get $run stdout] settle_icorr_us]]
} -result {0 {} 4 1}

test settle-3.3 {final values given as numbers} -body {
    set run [run_script settle.tcl --raw $wake --release 20e-6 --signal vf:1 --signal icorr:1:1e-11 \
        --final vf=0.016 --final icorr=0 --name wake_us]
    list [dict get $run code] [within [list [expr {2.0 * log(100.0)}] 1e-4] [figure [dict get $run stdout] wake_us]]
} -result {0 1}

test settle-3.4 {circuit stuck in a wrong state fails against the reference} -body {
    # Flat at half the final value, so it would read as settled against its own end
    set stuck [rawgen::transient [scratch_file stuck.raw] $times {vf} [list [polyline {0 0.008 80e-6 0.008}]]]
    set run [run_script settle.tcl --raw $stuck --final-raw $reference --release 20e-6 --signal vf:1]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {settle: */stuck.raw: signal vf (vf): not settled, it ends at 0.008 against a final value of 0.016, outside the band of +-0.00016}}

test settle-3.5 {every signal that has not settled is named} -body {
    set run [run_script settle.tcl --raw $wake --final-raw $reference --release 20e-6 \
        --signal vf:1 --signal iout0:2 --signal current=icorr:1 --hold 90e-6]
    list [dict get $run code] [dict get $run stdout] [llength [split [dict get $run stderr] \n]] \
        [regexp -all {signal (vf|iout0|current) } [dict get $run stderr]]
} -result {1 {} 3 3}

test settle-3.6 {label given with the signal names its figure} -body {
    set run [run_script settle.tcl --raw $wake --final-raw $reference --release 20e-6 \
        --signal vfloat=vf:1]
    regsub -all {[0-9.]+} [string trim [dict get $run stdout]] N
} -result "settle_vfloat_us = N\nsettle_us = N"

# Inputs that cannot be judged

test settle-4.1 {missing raw file fails} -body {
    set run [run_script settle.tcl --raw [scratch_file absent.raw] --final-raw $reference \
        --release 20e-6 --signal vf:1]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {settle: raw file */absent.raw does not exist}}

test settle-4.2 {truncated raw file fails} -body {
    set path [rawgen::transient [scratch_file cut.raw] $times {vf} [list [exponential 0.0 0.016 2e-6]]]
    rawgen::cut $path [expr {[file size $path] / 2}]
    set run [run_script settle.tcl --raw $path --final-raw $reference --release 20e-6 --signal vf:1]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {settle: */cut.raw: plot 1 (Transient Analysis) is truncated: No. Points declares 2001 points (32016 bytes of data), only * bytes are present}}

test settle-4.3 {truncated reference file fails} -body {
    set path [rawgen::save [scratch_file short_reference.raw] [rawgen::plot -format ascii \
        -plotname "Transient Analysis" -names {time vf} -columns {{0.0 1e-6} {0.016 0.016}} -points 3]]
    set run [run_script settle.tcl --raw $wake --final-raw $path --release 20e-6 --signal vf:1]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {settle: */short_reference.raw: plot 1 (Transient Analysis) is truncated: No. Points declares 3 points, only 2 are present}}

test settle-4.4 {missing vector fails} -body {
    set run [run_script settle.tcl --raw $wake --final-raw $reference --release 20e-6 --signal iout1:2]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {settle: */reference.raw: plot 1 (Transient Analysis) has no vector iout1 (vectors: time, vf, iout0, icorr)}}

test settle-4.5 {garbled value fails} -body {
    set text [rawgen::plot -format ascii -plotname "Transient Analysis" -names {time vf} \
        -columns [list [lrange $times 0 9] {0 0 0 0 0.01 0.015 0.016 0.016 0.016 0.016}]]
    set path [rawgen::save [scratch_file garbled.raw] [string map {1.500000000000000e-02 1.5e-02e} $text]]
    set run [run_script settle.tcl --raw $path --final vf=0.016 --release 0.1e-6 --signal vf:1]
    list [dict get $run code] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {settle: */garbled.raw: plot 1 has a garbled value "1.5e-02e" for vf at line 27 (point 5)}}

test settle-4.6 {usage errors fail} -body {
    set results {}
    foreach arguments [list \
            [list --raw $wake --release 20e-6 --signal vf:1] \
            [list --raw $wake --final-raw $reference --release 20e-6 --signal vf] \
            [list --raw $wake --final-raw $reference --release 20e-6 --signal vf:-1] \
            [list --raw $wake --final-raw $reference --release soon --signal vf:1] \
            [list --raw $wake --final-raw $reference --release 20e-6 --signal vf:1 --signal vf:2] \
            [list --raw $wake --final-raw $reference --release 20e-6 --signal vf:1 --final vout=1] \
            [list --raw $wake --final-raw $reference --signal vf:1]] {
        set run [run_script settle.tcl {*}$arguments]
        lappend results [dict get $run code] [lindex [split [dict get $run stderr] \n] 0]
    }
    join $results \n
} -result [join {
    1 {settle: signal vf has no final value (give --final-raw or --final vf=VALUE)}
    1 {settle: --signal "vf" is not [LABEL=]VECTOR:PERCENT[:FLOOR]}
    1 {settle: the band of vf must be above zero percent}
    1 {settle: --release must be a number, not "soon"}
    1 {settle: signal label vf is given twice}
    1 {settle: --final names vout, which is not a signal label (vf)}
    1 {settle: option --release is required}
} \n]

finish
