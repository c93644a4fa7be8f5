package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

# PARSING
test network-1.1 {a sum of products parses into a tree} -body {
    geral::network::parse {A*B + C*(D+E)}
} -result {parallel {{series {{leaf A} {leaf B}}} {series {{leaf C} {parallel {{leaf D} {leaf E}}}}}}}

test network-1.2 {the tree prints back as the expression} -body {
    geral::network::expression [geral::network::parse {A*B + C*(D+E)}]
} -result {A*B+C*(D+E)}

test network-1.3 {the leaves are the gate inputs in order} -body {
    geral::network::leaves [geral::network::parse {A*B + C*(D+E)}]
} -result {A B C D E}

# GARBLED EXPRESSIONS
set index 0
foreach {text message} {
    A*     {garbled expression 'A*': ends early}
    A+*B   {garbled expression 'A+*B' at token '*'}
    (A+B   {garbled expression '(A+B': missing ')'}
    {A B}  {garbled expression 'A B' at token 'B'}
    A$B    {garbled expression 'A$B' at '$B'}
    {}     {empty expression}
} {
    test network-2.[incr index] "'$text' is refused" -body {
        geral::network::parse $text
    } -returnCodes error -result $message
}

# DUAL NETWORKS
test network-3.1 {the dual of a NAND3 pull-down is three devices in parallel} -body {
    geral::network::dual [geral::network::parse A*B*C]
} -result {parallel {{leaf A} {leaf B} {leaf C}}}

test network-3.2 {the dual of AB + C(D+E) is (A+B) in series with (C + DE)} -body {
    set pullup [geral::network::dual [geral::network::parse {A*B + C*(D+E)}]]
    list [expr {$pullup eq [geral::network::parse {(A+B)*(C+D*E)}]}] [geral::network::expression $pullup]
} -result {1 (A+B)*(C+D*E)}

test network-3.3 {the dual of the dual is the pull-down again} -body {
    set pulldown [geral::network::parse {A*B + C*(D+E)}]
    expr {[geral::network::dual [geral::network::dual $pulldown]] eq $pulldown}
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
