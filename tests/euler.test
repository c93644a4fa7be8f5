package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

set lecture [geral::network::parse {A*B + C*(D+E)}]
set pulldown [geral::network::graph $lecture Y VGND n]

proc strip_devices {name strip} {
    set found {}
    foreach device [geral::network::devices $::geral::cells($name)] {
        if {[dict get $device strip] eq $strip} {
            lappend found $device
        }
    }
    return $found
}

# Columns as {n p} label pairs, checked to be a legal alignment of the two sequences
proc align_labels {nSequence pSequence} {
    set columns [geral::euler::align $nSequence $pSequence]
    set labels {}
    set nRead {}
    set pRead {}
    foreach column $columns {
        lassign $column nSlot pSlot
        set nLabel [lindex $nSlot 0]
        set pLabel [lindex $pSlot 0]
        if {$nLabel ni {none gap} && $pLabel ni {none gap} && $nLabel ne $pLabel} {
            error "column joins $nLabel and $pLabel"
        }
        lappend labels [list $nLabel $pLabel]
        if {$nLabel ne "none"} {lappend nRead $nLabel}
        if {$pLabel ne "none"} {lappend pRead $pLabel}
    }
    foreach read [list $nRead $pRead] sequence [list $nSequence $pSequence] {
        if {$read ne [string map {| {gap gap}} $sequence]} {
            error "columns read $read, not $sequence"
        }
    }
    return $labels
}

# LECTURE EXAMPLE
test euler-1.1 {search finds a break-free order for not(AB + C(D+E))} -body {
    set found [geral::euler::search $lecture]
    list [dict get $found breaks] [geral::euler::check $lecture [dict get $found order]]
} -result {0 1}

test euler-1.2 {the published order B A C E D is accepted} -body {
    geral::euler::check $lecture {B A C E D}
} -result 1

test euler-1.3 {an order with a break is refused} -body {
    geral::euler::check $lecture {A C B D E}
} -result 0

test euler-1.4 {that order costs one break in the pull-down} -body {
    geral::euler::order_breaks $pulldown {A C B D E}
} -result 1

test euler-1.5 {an order that leaves out a device is not an order} -body {
    geral::euler::order_breaks $pulldown {A B C D}
} -result -1

# TRAILS
geral::cell test_tristate_1 {
    pins {A input EN input ENB input Z output}
    stage Z tristate {data A enable EN enable_bar ENB}
}

test euler-2.1 {the two n stacks of a drive-1 three-state fold into one trail} -body {
    set edges [strip_devices test_tristate_1 n]
    set trails [geral::euler::trails $edges]
    set sequences [lmap trail $trails {geral::euler::labels $edges $trail}]
    list [lsort -unique [lmap trail $trails {geral::euler::breaks $trail}]] [expr {{A EN EN A} in $sequences}]
} -result {0 1}

test euler-2.2 {two disjoint devices take exactly one break} -body {
    set edges {{id e1 gate A a n1 b n2} {id e2 gate B a n3 b n4}}
    lsort -unique [lmap trail [geral::euler::trails $edges] {geral::euler::breaks $trail}]
} -result 1

# STRIP ALIGNMENT
test euler-3.1 {equal gates share a column} -body {
    align_labels {A B} {A B}
} -result {{A A} {B B}}

test euler-3.2 {a swapped pair costs one column} -body {
    llength [align_labels {A B} {B A}]
} -result 3

test euler-3.3 {a break takes two slots} -body {
    llength [align_labels {A | B} {A B}]
} -result 4

# {A B C D} and {B A D} share at most two columns (A D or B D), so the
# least cost is 4 + 3 - 2 = 5 columns whichever strip is which
test euler-3.4 {unequal sequences take the least number of columns} -body {
    llength [align_labels {A B C D} {B A D}]
} -result 5

test euler-3.5 {the same sequences with the strips swapped} -body {
    llength [align_labels {B A D} {A B C D}]
} -result 5

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
