package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

# A bare plan of three pads in the channel, no contacts
proc pads_plan {pads} {
    set list {}
    foreach {net x} $pads {
        lappend list [dict create net $net x $x kind both column 0]
    }
    return [dict create width 2.3 height 2.72 regions {} spines {} pads $list]
}

# PIN TABS
# Pad A at x = 0.90 lies between the tracks at 0.69 and 1.15. Reaching a
# track widens its li1 to 0.605 or 1.235, which needs li.3 of 0.17 to the
# neighbour's li1 (a pad at x spans x - 0.085 to x + 0.085).
test route-1.1 {a pad with room on the left side takes the track there} -body {
    set tabs [geral::route::pin_tabs [pads_plan {A 0.90 B 1.38 C 0.35}] {name t pins {A input}}]
    list [dict get $tabs misses] [lindex [dict get $tabs tabs] 0 2 0]
} -result {{} 0.605}

test route-1.2 {a pad hemmed in 0.01 um past li.3 on both sides is a miss} -body {
    set tabs [geral::route::pin_tabs [pads_plan {A 0.90 B 1.39 C 0.36}] {name t pins {A input}}]
    dict get $tabs misses
} -result {A}

test route-1.3 {the tab is taken on the nearer track first, in both orders} -body {
    set left [geral::route::pin_tabs [pads_plan {A 0.74 B 1.60 C 0.10}] {name t pins {A input}}]
    set right [geral::route::pin_tabs [pads_plan {A 1.10 B 1.60 C 0.10}] {name t pins {A input}}]
    list [lindex [dict get $left tabs] 0 2 0] [lindex [dict get $right tabs] 0 2 2]
} -result {0.605 1.235}

test route-1.4 {a pin that no shape carries is a miss} -body {
    dict get [geral::route::pin_tabs [pads_plan {A 0.90}] {name t pins {Z output}}] misses
} -result {Z}

# SPACING
test route-2.1 {met1 0.01 um inside m1.2 of another net is refused, at m1.2 it is clear} -body {
    set shapes [list [list X m1 0 0 0.14 0.14]]
    list [geral::route::Clear $shapes Y m1 {0.27 0 0.41 0.14}] [geral::route::Clear $shapes Y m1 {0.28 0 0.42 0.14}]
} -result {0 1}

test route-2.2 {met1 of the same net is never refused} -body {
    geral::route::Clear [list [list X m1 0 0 0.14 0.14]] X m1 {0.15 0 0.29 0.14}
} -result 1

test route-2.3 {two cuts of one net still keep mcon.2} -body {
    geral::route::Clear [list [list X mcon 0 0 0.17 0.17]] X mcon {0.35 0 0.52 0.17}
} -result 0

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
