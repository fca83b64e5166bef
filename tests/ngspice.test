# Raw files written by ngspice itself

source [file join [file dirname [info script]] support.tcl]

set folder [scratch_file ngspice]

# Divider of rc.sp at temperature t: r1 + r2 = 1k over r3 = 10k with tc1 and tc2 at tnom 27 C
proc divider {t} {
    set r3 [expr {10e3 * (1.0 + 1e-3 * ($t - 27.0) + 1e-5 * ($t - 27.0) ** 2)}]
    return [list [expr {$r3 / (1e3 + $r3)}] [expr {($r3 + 500.0) / (1e3 + $r3)}] [expr {-1.0 / (1e3 + $r3)}]]
}

proc worst_relative {first second} {
    set worst 0.0
    foreach a $first b $second {
        set scale [expr {max(abs($a), abs($b), 1e-30)}]
        set worst [expr {max($worst, abs($a - $b) / $scale)}]
    }
    return $worst
}

proc load {name {scale ""}} {
    set plots [rawfile::read [file join $::folder $name]]
    if {$scale eq ""} {
        return $plots
    }
    return [rawfile::select $plots -scale $scale]
}

test ngspice-1.1 {ngspice writes the raw files of the rc deck} -body {
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice is not on the PATH, so the raw files cannot be made"
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {
        exec {*}$program -b [file join $cases rc.sp] > ngspice.log 2>@1
        exec {*}$program -b -r rc_batch.raw [file join $cases rc_batch.sp] > ngspice_batch.log 2>@1
    } message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
    lsort [glob -directory $folder -tails *.raw]
} -result {rc_batch.raw rc_both_ascii.raw rc_temp_ascii.raw rc_temp_binary.raw rc_tran_ascii.raw rc_tran_binary.raw}

test ngspice-1.2 {binary temperature sweep matches the divider exactly} -body {
    set plot [load rc_temp_binary.raw temp-sweep]
    set temperatures [rawfile::scale $plot]
    set expected [lmap t $temperatures {divider $t}]
    list [dict get $plot points] [dict get $plot names] [lindex $temperatures 0] [lindex $temperatures end] \
        [expr {[worst_relative [rawfile::vector $plot v(mid)] [lmap row $expected {lindex $row 0}]] < 1e-12}] \
        [expr {[worst_relative [rawfile::vector $plot v(x1.inner)] [lmap row $expected {lindex $row 1}]] < 1e-12}] \
        [expr {[worst_relative [rawfile::vector $plot i(vdc)] [lmap row $expected {lindex $row 2}]] < 1e-12}] \
        [expr {[worst_relative [rawfile::vector $plot vf] [lmap row $expected {expr {2.0 * [lindex $row 0]}}]] < 1e-12}]
} -result {29 {temp-sweep v(mid) v(x1.inner) i(vdc) vf} 0.0 70.0 1 1 1 1}

test ngspice-1.3 {ascii temperature sweep equals the binary one} -body {
    set binary [load rc_temp_binary.raw temp-sweep]
    set ascii [load rc_temp_ascii.raw temp-sweep]
    set worst 0.0
    foreach name [dict get $binary names] {
        set worst [expr {max($worst, [worst_relative [rawfile::vector $binary $name] [rawfile::vector $ascii $name]])}]
    }
    list [dict get $ascii names] [expr {$worst < 1e-15}]
} -result {{temp-sweep v(mid) v(x1.inner) i(vdc) vf} 1}

test ngspice-1.4 {ascii transient equals the binary one} -body {
    set binary [load rc_tran_binary.raw time]
    set ascii [load rc_tran_ascii.raw time]
    set worst 0.0
    foreach name [dict get $binary names] {
        set worst [expr {max($worst, [worst_relative [rawfile::vector $binary $name] [rawfile::vector $ascii $name]])}]
    }
    list [dict get $ascii plotname] [dict get $ascii names] [expr {[dict get $ascii points] == [dict get $binary points]}] \
        [expr {[dict get $binary points] > 1000}] [expr {$worst < 1e-15}] [expr {[lindex [rawfile::scale $binary] end] == 12e-6}]
} -result {{Transient Analysis} {time v(out) v(in) i(vstep)} 1 1 1 1}

test ngspice-1.5 {two plots appended to one ascii file} -body {
    set plots [load rc_both_ascii.raw]
    list [llength $plots] [lmap plot $plots {dict get $plot names}] \
        [expr {[rawfile::vector [lindex $plots 1] v(out)] eq [rawfile::vector [load rc_tran_ascii.raw time] v(out)]}]
} -result {2 {{temp-sweep v(mid) vf} {time v(out)}} 1}

test ngspice-1.6 {batch raw file holds both analyses, binary} -body {
    set plots [load rc_batch.raw]
    set sweep [rawfile::select $plots -scale temp-sweep]
    set transient [rawfile::select $plots -scale time]
    list [lmap plot $plots {dict get $plot plotname}] \
        [worst_relative [rawfile::vector $sweep v(mid)] [rawfile::vector [load rc_temp_binary.raw temp-sweep] v(mid)]] \
        [worst_relative [rawfile::vector $transient v(out)] [rawfile::vector [load rc_tran_binary.raw time] v(out)]]
} -result {{{DC transfer characteristic} {Transient Analysis}} 0.0 0.0}

test ngspice-1.7 {drift of the ngspice sweep matches the divider} -body {
    set run [run_script drift.tcl --raw [file join $folder rc_temp_binary.raw] --signal vf]
    set base [lindex [divider 25.0] 0]
    set expected [expr {max(abs([lindex [divider 0.0] 0] - $base), abs([lindex [divider 70.0] 0] - $base)) / $base * 100.0}]
    list [dict get $run code] [within [list $expected 1e-5] [figure [dict get $run stdout] drift_pct]]
} -result {0 1}

test ngspice-1.8 {settling of the ngspice step is tau ln(100) after its edge} -body {
    # The 10 ns edge delays the exponential by half its length
    set run [run_script settle.tcl --raw [file join $folder rc_tran_binary.raw] --release 1e-6 \
        --signal v(out):1 --final v_out=1 --name settle_us]
    list [dict get $run code] [within [list [expr {1.0 * log(100.0) + 0.005}] 2e-3] [figure [dict get $run stdout] settle_us]]
} -result {0 1}

finish
