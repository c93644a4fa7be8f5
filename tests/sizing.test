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
            dict lappend widths [dict get $device gate] [dict get $device w]
        }
    }
    return [dict map {gate list} $widths {list [llength $list] [lsort -unique $list]}]
}

# Length of each gate on one strip
proc strip_lengths {name strip} {
    set lengths {}
    foreach device [geral::network::devices $::geral::cells($name)] {
        if {[dict get $device strip] eq $strip} {
            dict set lengths [dict get $device gate] [dict get $device l]
        }
    }
    return $lengths
}

# A one-input cell whose stage takes the given options
proc inverter {name options} {
    geral::cell $name "pins {A input Y output}\nstage Y static [list [concat {pulldown A} $options]]"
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

inverter test_p_0865 {wp 0.865}
inverter test_p_087 {wp 0.87}
inverter test_n_065 {wn 0.65}
inverter test_n_066 {wn 0.66}
inverter test_lp_018 {lp 0.18}
inverter test_lp_015 {lp 0.15}
inverter test_lp_020 {lp 0.20}
inverter test_lp_014 {lp 0.14}
inverter test_lp_021 {lp 0.21}
inverter test_ln_021 {ln 0.21}

# EQUIVALENT INVERTER
# W = drive x Wref x N, with Wref 0.42 um (n) and 0.86 um (p), N the series
# count, and fingers of at most 0.65 um (n) and 0.865 um (p).
#
# NAND3 at drive 2
#   n: N = 3, 2 x 0.42 x 3 = 2.52 um, ceil(2.52 / 0.65) = 4 fingers of 0.63 um
#   p: N = 1, 2 x 0.86 x 1 = 1.72 um, ceil(1.72 / 0.865) = 2 fingers of 0.86 um
test sizing-1.1 {NAND3 drive 2 nfets} -body {
    strip_fingers test_nand3_2 n
} -result {A {4 0.63} B {4 0.63} C {4 0.63}}

test sizing-1.2 {NAND3 drive 2 pfets} -body {
    strip_fingers test_nand3_2 p
} -result {A {2 0.86} B {2 0.86} C {2 0.86}}

# Three-state at drive 4, a stack of two on each strip
#   n: N = 2, 4 x 0.42 x 2 = 3.36 um, ceil(3.36 / 0.65) = 6 fingers of 0.56 um
#   p: N = 2, 4 x 0.86 x 2 = 6.88 um, ceil(6.88 / 0.865) = 8 fingers of 0.86 um
test sizing-1.3 {three-state drive 4 nfets} -body {
    strip_fingers test_tristate_4 n
} -result {EN {6 0.56} A {6 0.56}}

test sizing-1.4 {three-state drive 4 pfets} -body {
    strip_fingers test_tristate_4 p
} -result {ENB {8 0.86} A {8 0.86}}

test sizing-1.5 {size min gives the reference widths whatever the drive} -body {
    list [strip_fingers test_nand2_min n] [strip_fingers test_nand2_min p]
} -result {{A {1 0.42} B {1 0.42}} {A {1 0.86} B {1 0.86}}}

# FINGER LIMITS
# A width at the limit is one finger, 0.005 um over it two equal ones
test sizing-1.6 {a p width of 0.865 um is one finger, 0.87 um two of 0.435 um} -body {
    list [strip_fingers test_p_0865 p] [strip_fingers test_p_087 p]
} -result {{A {1 0.865}} {A {2 0.435}}}

test sizing-1.7 {an n width of 0.65 um is one finger} -body {
    strip_fingers test_n_065 n
} -result {A {1 0.65}}

# Two fingers of 0.33 um would be under the kit's minimum, so 0.66 um has
# no legal split on the n strip
test sizing-1.8 {an n width of 0.66 um is refused, naming the split} -body {
    strip_fingers test_n_066 n
} -returnCodes error -result {test_n_066 stage 1 (Y): width 0.66 um has no legal split: 2 n fingers of at most 0.65 um would be 0.33 um, below the kit's minimum of 0.42 um}

# 0.70 um is a legal width, but one finger is over 0.65 um and two would
# be 0.35 um each
test sizing-1.10 {an n width of 0.70 um is refused, naming why no split is legal} -body {
    geral::sizing::fingers 0.70 n
} -returnCodes error -result {width 0.70 um has no legal split: 2 n fingers of at most 0.65 um would be 0.35 um, below the kit's minimum of 0.42 um}

test sizing-1.9 {a width that is not a number is refused} -body {
    geral::sizing::fingers 0.8x p
} -returnCodes error -result {width '0.8x' is not a number}

# LENGTHS
# The reference inverter's nfet is at 0.18 um and its pfet at 0.15 um. A
# stage may set ln or lp from 0.15 to 0.20 um.
test sizing-2.1 {nfets default to 0.18 um and pfets to 0.15 um} -body {
    list [strip_lengths test_nand3_2 n] [strip_lengths test_nand3_2 p]
} -result {{A 0.18 B 0.18 C 0.18} {A 0.15 B 0.15 C 0.15}}

test sizing-2.2 {a stage's lp 0.18 is kept, and its nfets stay at 0.18} -body {
    list [strip_lengths test_lp_018 n] [strip_lengths test_lp_018 p]
} -result {{A 0.18} {A 0.18}}

test sizing-2.3 {lp at both limits is kept} -body {
    list [strip_lengths test_lp_015 p] [strip_lengths test_lp_020 p]
} -result {{A 0.15} {A 0.2}}

test sizing-2.4 {lp 0.14 is refused with the stage named} -body {
    geral::network::devices $::geral::cells(test_lp_014)
} -returnCodes error -result {test_lp_014 stage 1 (Y): lp '0.14' is outside 0.15 to 0.20 um}

test sizing-2.5 {lp 0.21 is refused with the stage named} -body {
    geral::network::devices $::geral::cells(test_lp_021)
} -returnCodes error -result {test_lp_021 stage 1 (Y): lp '0.21' is outside 0.15 to 0.20 um}

test sizing-2.6 {ln 0.21 is refused with the stage named} -body {
    geral::network::devices $::geral::cells(test_ln_021)
} -returnCodes error -result {test_ln_021 stage 1 (Y): ln '0.21' is outside 0.15 to 0.20 um}

test sizing-2.7 {a garbled lp is refused with the stage named} -body {
    inverter test_lp_garbled {lp 0.1x}
} -returnCodes error -result {test_lp_garbled stage 1 (Y): lp '0.1x' is not a number}

# KIT MINIMUM
test sizing-3.1 {a width below 0.42 um names the cell and the stage} -body {
    geral::network::devices $::geral::cells(test_narrow)
} -returnCodes error -match glob -result {test_narrow stage 1 (Y): *below the kit's minimum*}

# SERIES COUNT
# Pull-up of the lecture example. The longest path through A or B runs on
# through D and E (3 devices), through C it meets one of A and B (2), and
# through D or E it meets one of A and B (3).
test sizing-4.1 {series counts of (A+B)*(C+D*E)} -body {
    geral::sizing::series_counts [geral::network::parse {(A+B)*(C+D*E)}]
} -result {3 3 2 3 3}

# MEASURED SERIES FACTOR
# A stage with series measured takes the factor of its stack depth from
# geral::sizing::measured_factor; a single device keeps the reference width.
test sizing-5.1 {a NAND2 with series measured takes the measured factor on both strips} -setup {
    set saved [expr {[info exists geral::sizing::measured_factor] ? $geral::sizing::measured_factor : {}}]
    set geral::sizing::measured_factor {n {1 1 2 1.5 3 2.1} p {1 1 2 1.7 3 2.5}}
} -body {
    geral::cell test_nand2_measured {
        pins {A input B input Y output}
        stage Y static {pulldown A*B series measured}
    }
    list [strip_fingers test_nand2_measured n] [strip_fingers test_nand2_measured p]
} -cleanup {
    set geral::sizing::measured_factor $saved
} -result {{A {1 0.63} B {1 0.63}} {A {1 0.86} B {1 0.86}}}

test sizing-5.2 {a NOR3's parallel nfets keep the reference width, its pfets take the three-stack factor} -setup {
    set saved [expr {[info exists geral::sizing::measured_factor] ? $geral::sizing::measured_factor : {}}]
    set geral::sizing::measured_factor {n {1 1 2 1.5 3 2.1} p {1 1 2 1.7 3 2.5}}
} -body {
    geral::cell test_nor3_measured {
        pins {A input B input C input Y output}
        stage Y static {pulldown A+B+C series measured}
    }
    list [strip_fingers test_nor3_measured n] [strip_fingers test_nor3_measured p]
} -cleanup {
    set geral::sizing::measured_factor $saved
} -result {{A {1 0.42} B {1 0.42} C {1 0.42}} {A {3 0.715} B {3 0.715} C {3 0.715}}}

test sizing-5.3 {a missing measured factor is refused with the stage named} -setup {
    set saved [expr {[info exists geral::sizing::measured_factor] ? $geral::sizing::measured_factor : {}}]
    set geral::sizing::measured_factor {n {1 1 2 1.5} p {1 1 2 1.7}}
} -body {
    geral::cell test_nand3_unmeasured {
        pins {A input B input C input Y output}
        stage Y static {pulldown A*B*C series measured}
    }
    geral::network::devices $::geral::cells(test_nand3_unmeasured)
} -cleanup {
    set geral::sizing::measured_factor $saved
} -returnCodes error -result {test_nand3_unmeasured stage 1 (Y): no measured factor for a n stack of 3 (geral/stack_factors.tcl)}

test sizing-5.4 {series other than lecture or measured is refused} -body {
    geral::cell test_series_garbled {
        pins {A input B input Y output}
        stage Y static {pulldown A*B series fitted}
    }
} -returnCodes error -result {test_series_garbled stage 1 (Y): series 'fitted' is neither lecture nor measured}

# A measured width with no legal split takes the nearer drawable width:
# n 0.785 um lies 0.135 above one 0.65 finger and 0.055 below two of 0.42,
# and n 0.70 um lies 0.05 above 0.65 and 0.14 below 0.84. The two meet at
# 0.745 um, so 0.74 and 0.75 fall on either side.
test sizing-5.5 {a measured width with no legal split takes the nearer drawable width on either side} -body {
    lmap {width strip} {0.785 n 0.70 n 0.74 n 0.75 n 0.63 n 0.30 n 2.39 p 0.87 p} {geral::sizing::Buildable $width $strip}
} -result {0.84 0.65 0.65 0.84 0.63 0.42 2.39 0.87}

test sizing-5.6 {a drive-1 NAND2 with series measured draws its 0.785 um nfets as two fingers of 0.42} -setup {
    set saved [expr {[info exists geral::sizing::measured_factor] ? $geral::sizing::measured_factor : {}}]
    set geral::sizing::measured_factor {n {1 1 2 1.869 3 2.972} p {1 1 2 2.783 3 4.819}}
} -body {
    geral::cell test_nand2_drawable {
        pins {A input B input Y output}
        stage Y static {pulldown A*B series measured}
    }
    strip_fingers test_nand2_drawable n
} -cleanup {
    set geral::sizing::measured_factor $saved
} -result {A {2 0.42} B {2 0.42}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
