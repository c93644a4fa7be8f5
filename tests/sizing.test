package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

# Finger count and widths of each gate on one strip, in device order
proc strip_fingers {name strip} {
    set widths {}
    foreach device [geral::network::devices $::geral::cells($name)] {
        if {[dict get $device strip] eq $strip} {
            dict lappend widths [dict get $device gate] [format %.2f [dict get $device w]]
        }
    }
    return [dict map {gate list} $widths {list [llength $list] [lsort -unique $list]}]
}

geral::cell test_nand3_2 {
    drive 2
    pins {A input B input C input Y output}
    stage Y static {pulldown A*B*C}
}

geral::cell test_tristate_4 {
    drive 4
    pins {A input EN input ENB input Z output}
    stage Z tristate {data A enable EN enable_bar ENB}
}

geral::cell test_nand2_min {
    drive 4
    pins {A input B input Y output}
    stage Y static {pulldown A*B size min}
}

geral::cell test_narrow {
    pins {A input Y output}
    stage Y static {pulldown A wn 0.30}
}

# EQUIVALENT INVERTER
# W = drive x Wref x N, with Wref 0.42 um (n) and 1.00 um (p), N the series
# count, and fingers of at most 0.65 um (n) and 1.00 um (p).
#
# NAND3 at drive 2
#   n: N = 3, 2 x 0.42 x 3 = 2.52 um, ceil(2.52 / 0.65) = 4 fingers of 0.63 um
#   p: N = 1, 2 x 1.00 x 1 = 2.00 um, 2 fingers of 1.00 um
test sizing-1.1 {NAND3 drive 2 nfets} -body {
    strip_fingers test_nand3_2 n
} -result {A {4 0.63} B {4 0.63} C {4 0.63}}

test sizing-1.2 {NAND3 drive 2 pfets} -body {
    strip_fingers test_nand3_2 p
} -result {A {2 1.00} B {2 1.00} C {2 1.00}}

# Three-state at drive 4, a stack of two on each strip
#   n: N = 2, 4 x 0.42 x 2 = 3.36 um, ceil(3.36 / 0.65) = 6 fingers of 0.56 um
#   p: N = 2, 4 x 1.00 x 2 = 8.00 um, 8 fingers of 1.00 um
test sizing-1.3 {three-state drive 4 nfets} -body {
    strip_fingers test_tristate_4 n
} -result {EN {6 0.56} A {6 0.56}}

test sizing-1.4 {three-state drive 4 pfets} -body {
    strip_fingers test_tristate_4 p
} -result {ENB {8 1.00} A {8 1.00}}

test sizing-1.5 {size min gives the reference widths whatever the drive} -body {
    list [strip_fingers test_nand2_min n] [strip_fingers test_nand2_min p]
} -result {{A {1 0.42} B {1 0.42}} {A {1 1.00} B {1 1.00}}}

# KIT MINIMUM
test sizing-2.1 {a width below 0.42 um names the cell and the stage} -body {
    geral::network::devices $::geral::cells(test_narrow)
} -returnCodes error -match glob -result {test_narrow stage 1 (Y): *below the kit's minimum*}

# SERIES COUNT
# Pull-up of the lecture example. The longest path through A or B runs on
# through D and E (3 devices), through C it meets one of A and B (2), and
# through D or E it meets one of A and B (3).
test sizing-3.1 {series counts of (A+B)*(C+D*E)} -body {
    geral::sizing::series_counts [geral::network::parse {(A+B)*(C+D*E)}]
} -result {3 3 2 3 3}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
