# Device table extraction tests

source [file join [file dirname [info script]] support.tcl]
source [file join $::root meas devices.tcl]

set gates [rawgen::range -0.4 1.2 0.002]

# Weak-inversion curve ID = I0 exp(VGS / (n VT)) with n VT = 32 mV
proc exponential_logs {i0 slope} {
    lmap gate $::gates {expr {log($i0) + $gate / $slope}}
}

test devices-1.1 {crossing of an exponential curve is exact} -body {
    set logs [exponential_logs 1e-9 0.032]
    lassign [devices::crossing $gates $logs 1e-7] gate slope
    list [format %.9f $gate] [format %.6f $slope]
} -result [list [format %.9f [expr {0.032 * log(100.0)}]] [format %.6f [expr {1.0 / 0.032}]]]

test devices-1.2 {slope factor of a known curve} -body {
    # n = 1.3 at 25 C
    set thermal [expr {$devices::boltzmann_over_charge * 298.15}]
    set logs [exponential_logs 1e-12 [expr {1.3 * $thermal}]]
    lassign [devices::crossing $gates $logs 1e-9] - slope
    expr {1.0 / ($thermal * $slope)}
} -match within -result {1.3 1e-9}

test devices-1.3 {crossing on a bent curve lies between its neighbours} -body {
    # ln ID = a + b VGS - c VGS^2 is met exactly by the parabola
    set logs [lmap gate $gates {expr {-20.0 + 30.0 * $gate - 8.0 * $gate ** 2}}]
    set target [expr {exp(-20.0 + 30.0 * 0.3 - 8.0 * 0.09)}]
    lassign [devices::crossing $gates $logs $target] gate slope
    list [format %.9f $gate] [format %.6f $slope]
} -result [list 0.300000000 [format %.6f [expr {30.0 - 16.0 * 0.3}]]]

test devices-1.4 {current above the sweep fails} -body {
    devices::crossing $gates [exponential_logs 1e-12 0.032] 1e6
} -returnCodes error -result "the current 1e+06 A is not reached inside the gate sweep"

test devices-1.5 {current below the sweep fails} -body {
    devices::crossing $gates [exponential_logs 1e-6 0.032] 1e-15
} -returnCodes error -result "the current 1e-15 A is not reached inside the gate sweep"

test devices-1.6 {log current between sweep points} -body {
    set logs [exponential_logs 1e-9 0.032]
    format %.9f [devices::log_current $gates $logs 0.1011]
} -result [format %.9f [expr {log(1e-9) + 0.1011 / 0.032}]]

test devices-2.1 {difference and its coefficient from the ends of the range} -body {
    set results {}
    foreach temperature {0 25 70} shift {0.0 -0.001 -0.0035} {
        dict set results [list nmos 10 10 $temperature] threshold [expr {0.150 + $shift}]
        dict set results [list nmos 10 0.5 $temperature] threshold [expr {0.230 + 2 * $shift}]
    }
    devices::difference $results nmos {10 0.5} {10 10} threshold
} -result {{80.00 / 79.00 / 76.50} -50.0}

test devices-2.2 {extremes do not depend on the order of the rows} -body {
    set forward {}
    set backward {}
    set rows {{nmos 1 1 0} 0.3 {nmos 2 1 0} 0.7 {pmos 1 1 0} 0.5}
    foreach {row value} $rows {
        dict set forward tt $row [dict create lambda_weak $value]
    }
    foreach {value row} [lreverse $rows] {
        dict set backward tt $row [dict create lambda_weak $value]
    }
    list [devices::extremes $forward lambda_weak] [devices::extremes $backward lambda_weak]
} -result {{{0.3 tt nmos 1 1 0} {0.7 tt nmos 2 1 0}} {{0.3 tt nmos 1 1 0} {0.7 tt nmos 2 1 0}}}

finish
