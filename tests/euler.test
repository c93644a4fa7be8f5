package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

set cases [file join $root tests cases]
set lecture [geral::load_cell geral_lecture_1 $cases]

proc strip_devices {description strip} {
    set found {}
    foreach device [geral::network::devices $description] {
        if {[dict get $device strip] eq $strip} {
            lappend found $device
        }
    }
    return $found
}

# The search takes about 2 s on the lecture cell, so it runs once
proc lecture_candidates {} {
    global lecture candidates
    if {![info exists candidates]} {
        set candidates [geral::euler::search $lecture]
    }
    return $candidates
}

proc strip_order {candidate strip} {
    return [geral::euler::labels [dict get $candidate $strip edges] [dict get $candidate $strip trail]]
}

# TRAIL FAULTS
# A step must run along its own edge and start where the step before it
# ended, every edge is walked once, and a break lies only between steps
proc trail_faults {edges trail} {
    set ends [dict create]
    foreach edge $edges {
        dict set ends [dict get $edge id] [list [dict get $edge a] [dict get $edge b]]
    }
    set faults {}
    set walked {}
    set node {}
    set previous break
    foreach step $trail {
        if {$step eq "break"} {
            if {$previous eq "break"} {
                lappend faults "break with no step before it"
            }
            set node {}
            set previous break
            continue
        }
        lassign $step id from to
        set previous $step
        if {![dict exists $ends $id]} {
            lappend faults "no edge $id"
            continue
        }
        set along [dict get $ends $id]
        if {[list $from $to] ni [list $along [lreverse $along]]} {
            lappend faults "$id walked from $from to $to"
        }
        if {$node ne {} && $from ne $node} {
            lappend faults "$id starts at $from, not $node"
        }
        lappend walked $id
        set node $to
    }
    if {$trail ne {} && $previous eq "break"} {
        lappend faults "ends with a break"
    }
    if {[lsort $walked] ne [lsort [dict keys $ends]]} {
        lappend faults "walks [lsort $walked], not [lsort [dict keys $ends]]"
    }
    return $faults
}

# Columns as {n p} label pairs, checked to be a legal alignment of the two
# sequences. A strict alignment may put a gap only under a gap or under
# plain diffusion.
proc align_labels {nSequence pSequence {strict 0}} {
    set columns [geral::euler::align $nSequence $pSequence $strict]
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
        if {$strict && "gap" in [list $nLabel $pLabel] && [lsort [list $nLabel $pLabel]] ni {{gap gap} {gap none}}} {
            error "strict column puts $nLabel over $pLabel"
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

# CANDIDATES BY HAND
# Only the scores and the column count matter to the rankings. The columns
# carry the candidate's name, so that select tells the candidates apart.
proc candidate {name crossings split density width} {
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns [list [list $name $index] [list $name $index]]
    }
    set edges [list [dict create id e1 gate $name a x b y]]
    set trail {{e1 x y}}
    return [dict create name $name breaks 0 columns $columns split $split density $density \
        crossings $crossings n [list $edges $trail] p [list $edges $trail]]
}

proc names {entries} {
    return [lmap entry $entries {dict get $entry name}]
}

# LECTURE EXAMPLE
# F = not(AB + C(D+E)), one finger a device
test euler-1.1 {search on the lecture cell gives one break-free order on both strips, which check accepts} -body {
    set common {}
    set faults {}
    foreach candidate [lecture_candidates] {
        set n [strip_order $candidate n]
        set p [strip_order $candidate p]
        if {$n ne $p || "|" in $n} {
            continue
        }
        lappend common $n
        foreach strip {n p} {
            lappend faults {*}[trail_faults [dict get $candidate $strip edges] [dict get $candidate $strip trail]]
        }
    }
    list found [expr {[llength $common] > 0}] faults $faults \
        accepted [lsort -unique [lmap order $common {geral::euler::check $lecture $order}]]
} -result {found 1 faults {} accepted 1}

test euler-1.2 {search hands over its candidates narrowest first} -body {
    set widths [lmap candidate [lecture_candidates] {llength [dict get $candidate columns]}]
    expr {$widths eq [lsort -integer $widths] ? "sorted" : $widths}
} -result sorted

test euler-1.3 {the published order B A C E D is accepted} -body {
    geral::euler::check $lecture {B A C E D}
} -result 1

test euler-1.4 {an order with a break is refused} -body {
    geral::euler::check $lecture {A C B D E}
} -result 0

test euler-1.5 {an order that leaves out a device is refused} -body {
    geral::euler::check $lecture {B A C E}
} -result 0

test euler-1.6 {an order that walks one device twice and leaves out another is refused} -body {
    geral::euler::check $lecture {B A C E E}
} -result 0

# A*B as written puts A at the output, so A B C D E needs a break in the
# drawn pull-down; B*A walks it without one
test euler-1.7 {check permutes the series groups} -body {
    list drawn [geral::euler::order_breaks [strip_devices $lecture n] {A B C D E}] \
        check [geral::euler::check $lecture {A B C D E}]
} -result {drawn 1 check 1}

# ORDER BREAKS
test euler-2.1 {the published order walks the lecture pull-down without a break} -body {
    geral::euler::order_breaks [strip_devices $lecture n] {B A C E D}
} -result 0

test euler-2.2 {A C B D E costs one break in the lecture pull-down} -body {
    set pulldown [strip_devices $lecture n]
    list [geral::euler::order_breaks $pulldown {A C B D E}] \
        [geral::euler::order_breaks [lreverse $pulldown] {A C B D E}]
} -result {1 1}

test euler-2.3 {an order that leaves out a device is not an order} -body {
    geral::euler::order_breaks [strip_devices $lecture n] {B A C E}
} -result -1

test euler-2.4 {an order with a gate the graph lacks is not an order} -body {
    geral::euler::order_breaks [strip_devices $lecture n] {B A C E F}
} -result -1

# Order A A B: taking e1 first costs one break, e2 first costs two
test euler-2.5 {the least breaks are found with the costly edge listed first or last} -body {
    set edges {{id e1 gate A a n1 b n2} {id e2 gate A a n3 b n4} {id e3 gate B a n4 b n5}}
    list [geral::euler::order_breaks $edges {A A B}] [geral::euler::order_breaks [lreverse $edges] {A A B}]
} -result {1 1}

test euler-2.6 {order_trail walks the lecture pull-up in the given order} -body {
    set pullup [strip_devices $lecture p]
    lassign [geral::euler::order_trail $pullup {B A C E D}] breaks trail
    list breaks $breaks labels [geral::euler::labels $pullup $trail] faults [trail_faults $pullup $trail]
} -result {breaks 0 labels {B A C E D} faults {}}

# TRAILS
test euler-3.1 {the two n stacks of a drive-1 three-state fold into one trail} -body {
    set edges [strip_devices [geral::load_cell geral_tristate_fold $cases] n]
    set trails [geral::euler::trails $edges]
    set sequences [lmap trail $trails {geral::euler::labels $edges $trail}]
    list [lsort -unique [lmap trail $trails {geral::euler::breaks $trail}]] [expr {{A EN EN A} in $sequences}]
} -result {0 1}

test euler-3.2 {two disjoint devices take exactly one break, listed either way} -body {
    set edges {{id e1 gate A a n1 b n2} {id e2 gate B a n3 b n4}}
    lmap listed [list $edges [lreverse $edges]] {
        lsort -unique [lmap trail [geral::euler::trails $listed] {geral::euler::breaks $trail}]
    }
} -result {1 1}

test euler-3.3 {the lecture pull-down has break-free trails, listed either way} -body {
    set pulldown [strip_devices $lecture n]
    lmap listed [list $pulldown [lreverse $pulldown]] {
        set trails [geral::euler::trails $listed]
        set faults [concat {*}[lmap trail $trails {trail_faults $listed $trail}]]
        list [lsort -unique [lmap trail $trails {geral::euler::breaks $trail}]] $faults
    }
} -result {{0 {}} {0 {}}}

test euler-3.4 {trails_with gives lecture pull-down trails of exactly one break} -body {
    set pulldown [strip_devices $lecture n]
    set trails [geral::euler::trails_with $pulldown 1]
    list found [expr {[llength $trails] > 0}] \
        breaks [lsort -unique [lmap trail $trails {geral::euler::breaks $trail}]] \
        faults [concat {*}[lmap trail $trails {trail_faults $pulldown $trail}]]
} -result {found 1 breaks 1 faults {}}

# GROUPED TRAILS
# Two devices of two fingers in series, Y =A= x =B= VGND. Placing both loops
# at x walks them with no break (x A Y A x B VGND B x); other placements
# need one.
set fingers {
    {id a1 gate A a Y b x} {id a2 gate A a Y b x}
    {id b1 gate B a x b VGND} {id b2 gate B a x b VGND}
}

proc runs {edges trail} {
    set labels [lsearch -all -inline -not -exact [geral::euler::labels $edges $trail] |]
    set runs {}
    foreach label $labels {
        if {[lindex $runs end] ne $label} {
            lappend runs $label
        }
    }
    return $runs
}

test euler-8.1 {grouped trails keep each device's fingers side by side} -body {
    lsort -unique [lmap trail [geral::euler::grouped $fingers 8] {
        expr {[llength [runs $::fingers $trail]] == 2 && [trail_faults $::fingers $trail] eq {}}
    }]
} -result 1

test euler-8.2 {the first grouped trail has no break, whichever device is listed first} -body {
    set reversed [lreverse $fingers]
    list [geral::euler::breaks [lindex [geral::euler::grouped $fingers 8] 0]] \
        [geral::euler::breaks [lindex [geral::euler::grouped $reversed 8] 0]]
} -result {0 0}

test euler-8.3 {one trail asked for is the break-free one} -body {
    set trail [lindex [geral::euler::grouped $fingers 1] 0]
    list [geral::euler::breaks $trail] [geral::euler::labels $fingers $trail]
} -match glob -result {0 {[AB] [AB] [AB] [AB]}}

# STAGED TRAILS
# Two stages that meet at node x: laid A then B they join without a
# break, laid B then A turned as walked they do not
set two_stages {
    {id a1 gate A a y b x stage s1}
    {id b1 gate B a x b z stage s2}
}

test euler-9.1 {two one-device stages give a trail for each order and turn} -body {
    set staged [geral::euler::staged $two_stages]
    llength [dict keys $staged]
} -result 8

test euler-9.2 {stages that meet are chained without a break, others take one} -body {
    set staged [geral::euler::staged $two_stages]
    lsort -unique [lmap {key trail} $staged {
        list [geral::euler::labels $::two_stages $trail] [geral::euler::breaks $trail]
    }]
} -result {{{A B} 0} {{A | B} 1} {{B A} 0} {{B | A} 1}}

test euler-9.3 {every staged trail is a trail of the same edges} -body {
    lsort -unique [lmap {key trail} [geral::euler::staged $two_stages] {trail_faults $::two_stages $trail}]
} -result {{}}

test euler-9.4 {one stage alone gives no staged trail} -body {
    geral::euler::staged [lrange $two_stages 0 0]
} -result {}

# PIECES
set chain {{id e1 gate A a n1 b n2} {id e2 gate B a n2 b n3} {id e3 gate C a n3 b n4}}

test euler-4.1 {a trail of two pieces has 8 arrangements, each a trail of the same edges} -body {
    set edges {{id e1 gate A a n1 b n2} {id e2 gate B a n2 b n3} {id e3 gate C a n4 b n5}}
    set trail [lindex [geral::euler::trails $edges] 0]
    set arranged [geral::euler::arrangements $trail]
    list count [llength $arranged] distinct [llength [lsort -unique $arranged]] \
        breaks [lsort -unique [lmap each $arranged {geral::euler::breaks $each}]] \
        faults [concat {*}[lmap each $arranged {trail_faults $edges $each}]]
} -result {count 8 distinct 8 breaks 1 faults {}}

test euler-4.2 {a trail of five pieces is left as walked} -body {
    set trail {{e1 n1 n2} break {e2 n3 n4} break {e3 n5 n6} break {e4 n7 n8} break {e5 n9 n10}}
    expr {[geral::euler::arrangements $trail] eq [list $trail]}
} -result 1

test euler-4.3 {a piece of three steps is cut at its two inner nodes} -body {
    geral::euler::splits {{e1 n1 n2} {e2 n2 n3} {e3 n3 n4}}
} -result {{{e1 n1 n2} break {e2 n2 n3} {e3 n3 n4}} {{e1 n1 n2} {e2 n2 n3} break {e3 n3 n4}}}

test euler-4.4 {each cut is a trail of the same edges with one more break} -body {
    set cuts [geral::euler::splits {{e1 n1 n2} {e2 n2 n3} {e3 n3 n4}}]
    list breaks [lmap cut $cuts {geral::euler::breaks $cut}] \
        faults [concat {*}[lmap cut $cuts {trail_faults $chain $cut}]]
} -result {breaks {1 1} faults {}}

test euler-4.5 {a piece of one step is not cut} -body {
    geral::euler::splits {{e1 n1 n2} {e2 n2 n3} break {e3 n4 n5}}
} -result {{{e1 n1 n2} break {e2 n2 n3} break {e3 n4 n5}}}

# STRIP ALIGNMENT
test euler-5.1 {equal gates share a column} -body {
    align_labels {A B} {A B}
} -result {{A A} {B B}}

test euler-5.2 {a swapped pair costs one column} -body {
    llength [align_labels {A B} {B A}]
} -result 3

test euler-5.3 {a break takes two slots} -body {
    llength [align_labels {A | B} {A B}]
} -result 4

# {A B C D} and {B A D} share at most two columns (A D or B D), so the
# least cost is 4 + 3 - 2 = 5 columns whichever strip is which
test euler-5.4 {unequal sequences take the least number of columns} -body {
    llength [align_labels {A B C D} {B A D}]
} -result 5

test euler-5.5 {the same sequences with the strips swapped} -body {
    llength [align_labels {B A D} {A B C D}]
} -result 5

test euler-5.6 {strict alignment keeps the gaps of two equal strips in step} -body {
    align_labels {A | B} {A | B} 1
} -result {{A A} {gap gap} {gap gap} {B B}}

# Columns of a gap over a gate, in either strip
proc gaps_under_gates {labels} {
    set count 0
    foreach pair $labels {
        if {"gap" in $pair && [lsort $pair] ni {{gap gap} {gap none}}} {
            incr count
        }
    }
    return $count
}

test euler-5.7 {free alignment puts a gap under a gate of the other strip} -body {
    lmap pair {{{A | B} {A C B}} {{A C B} {A | B}}} {
        set labels [align_labels {*}$pair]
        list [llength $labels] [expr {[gaps_under_gates $labels] > 0}]
    }
} -result {{4 1} {4 1}}

test euler-5.8 {strict alignment gives that gate a column of its own} -body {
    lmap pair {{{A | B} {A C B}} {{A C B} {A | B}}} {
        set labels [align_labels {*}$pair 1]
        list [llength $labels] [gaps_under_gates $labels]
    }
} -result {{5 0} {5 0}}

# SPLIT PADS
test euler-6.1 {adjacent columns of one gate net are one pad} -body {
    geral::euler::split_pads [geral::euler::align {A A B} {A A B}]
} -result 0

test euler-6.2 {a second run of one gate net is a pad of its own} -body {
    geral::euler::split_pads [geral::euler::align {A B A} {A B A}]
} -result 1

# RANKING
test euler-7.1 {rank puts fewer crossings first, ahead of every other score} -body {
    set a [candidate a 0 1 3 7]
    set b [candidate b 1 0 1 5]
    list [names [geral::euler::rank [list $a $b]]] [names [geral::euler::rank [list $b $a]]]
} -result {{a b} {a b}}

# b has fewer split pads and fewer columns, but the larger sum
test euler-7.2 {with equal crossings rank puts the smaller split plus density first} -body {
    set a [candidate a 0 1 1 6]
    set b [candidate b 0 0 3 5]
    list [names [geral::euler::rank [list $a $b]]] [names [geral::euler::rank [list $b $a]]]
} -result {{a b} {a b}}

test euler-7.3 {with the other scores equal rank puts fewer columns first} -body {
    set a [candidate a 0 0 2 5]
    set b [candidate b 0 1 1 6]
    list [names [geral::euler::rank [list $a $b]]] [names [geral::euler::rank [list $b $a]]]
} -result {{a b} {a b}}

test euler-7.4 {narrow_first puts fewer columns first} -body {
    set a [candidate a 0 0 2 5]
    set b [candidate b 0 0 1 6]
    list [names [geral::euler::narrow_first [list $a $b]]] [names [geral::euler::narrow_first [list $b $a]]]
} -result {{a b} {a b}}

test euler-7.5 {narrow_first keeps the order of equal widths} -body {
    set a [candidate a 1 0 2 5]
    set b [candidate b 0 0 1 6]
    set c [candidate c 0 0 2 5]
    list [names [geral::euler::narrow_first [list $b $a $c]]] [names [geral::euler::narrow_first [list $c $b $a]]]
} -result {{a c b} {c a b}}

# a is best on rank and c second, b is the narrowest
test euler-7.6 {select keeps the best of rank and the narrowest when it may keep two} -body {
    set entries [list [candidate a 0 0 2 7] [candidate b 2 0 2 5] [candidate c 1 0 2 6]]
    list [names [geral::euler::select $entries 2]] [names [geral::euler::select [lreverse $entries] 2]]
} -result {{a b} {a b}}

test euler-7.7 {select keeps the best of rank alone when it may keep one} -body {
    set entries [list [candidate a 0 0 2 7] [candidate b 2 0 2 5] [candidate c 1 0 2 6]]
    list [names [geral::euler::select $entries 1]] [names [geral::euler::select [lreverse $entries] 1]]
} -result {a a}

# Best on rank a, on width b, on split pads d, on crossings plus density e;
# c is second on rank and on no ranking first
test euler-7.8 {select takes the first of each of its four rankings} -body {
    set entries [list [candidate a 0 1 2 8] [candidate b 3 1 2 5] [candidate c 0 1 3 8] \
        [candidate d 2 0 3 9] [candidate e 1 1 0 9]]
    list [names [geral::euler::select $entries 4]] [names [geral::euler::select [lreverse $entries] 4]]
} -result {{a b d e} {a b d e}}

test euler-7.9 {select keeps no entry twice} -body {
    set entries [list [candidate a 0 0 2 7] [candidate b 2 0 2 5] [candidate c 1 0 2 6]]
    list [names [geral::euler::select $entries 5]] [names [geral::euler::select [lreverse $entries] 5]]
} -result {{a b c} {a b c}}

# READ DRIVER FORM
# geral_rdrv_4 is drawn as a NAND and NOR pre-driver with an output pair,
# because its first candidate needs fewer gate columns than the folded
# three-state of the same drive.
proc first_columns {name} {
    llength [dict get [lindex [geral::euler::search $::geral::cells($name)] 0] columns]
}

test euler-20.1 {the pre-driver form of geral_rdrv_4 needs fewer columns than the folded three-state} -body {
    geral::load_cell geral_rdrv_4
    source [file join $root tests cases geral_rdrv_4_folded.tcl]
    list [first_columns geral_rdrv_4] [first_columns geral_rdrv_4_folded]
} -result {12 22}

# WIDTH STEPS IN TRAILS
# Two nfets on one VGND node, at equal and at unequal widths
proc step_edges {first second} {
    list [dict create id a gate A a x b VGND w $first] [dict create id b gate B a VGND b y w $second]
}

test euler-21.1 {a walk breaks where the width steps, and runs on where it does not} -body {
    lmap widths {{0.42 0.42} {0.42 0.56} {0.56 0.42}} {
        lsort -unique [lmap trail [geral::euler::trails [step_edges {*}$widths]] {geral::euler::breaks $trail}]
    }
} -result {0 1 1}

test euler-21.2 {an order across a width step costs a break in either direction} -body {
    lmap widths {{0.42 0.42} {0.42 0.56} {0.56 0.42}} {
        list [geral::euler::order_breaks [step_edges {*}$widths] {A B}] \
            [geral::euler::order_breaks [step_edges {*}$widths] {B A}]
    }
} -result {{0 0} {1 1} {1 1}}

test euler-21.3 {stages are chained without a break only at one node and one width} -body {
    set widths {a 0.42 b 0.56 c 0.42}
    list [geral::euler::Chained {{a x VGND}} {{b VGND y}} $widths] \
        [geral::euler::Chained {{a x VGND}} {{c VGND y}} $widths] \
        [geral::euler::Chained {{a x VGND}} {{b VGND y}}]
} -result {{{a x VGND} break {b VGND y}} {{a x VGND} {c VGND y}} {{a x VGND} {b VGND y}}}

# STAGE PAIRS
test euler-22.1 {the compare stage of geral_camx_1 pairs into eight columns with no split pad} -body {
    set description [geral::load_cell geral_camx_1]
    set nEdges [lindex [geral::euler::strip_variants $description n] 1]
    set pEdges [lindex [geral::euler::strip_variants $description p] 1]
    lassign [geral::euler::stage_pairs $nEdges $pEdges] columns pairs
    lassign [lindex [dict get $pairs s4] 0] nTrail pTrail
    set aligned [geral::euler::align [geral::euler::labels $nEdges $nTrail] [geral::euler::labels $pEdges $pTrail] 1]
    list [llength $aligned] [geral::euler::split_pads $aligned] [dict size $pairs]
} -result {8 0 4}

test euler-22.2 {each stage keeps pair_limit pairs, and one more when the limit is one higher} -body {
    set description [geral::load_cell geral_camx_1]
    set nEdges [lindex [geral::euler::strip_variants $description n] 1]
    set pEdges [lindex [geral::euler::strip_variants $description p] 1]
    set saved $geral::euler::pair_limit
    set counts {}
    foreach limit {1 2} {
        set geral::euler::pair_limit $limit
        lappend counts [llength [dict get [lindex [geral::euler::stage_pairs $nEdges $pEdges] 1] s4]]
    }
    set geral::euler::pair_limit $saved
    set counts
} -result {1 2}

test euler-22.3 {a stage with devices in one strip only gives no pairs} -body {
    set nEdges [list [dict create id n1 gate A a Y b VGND strip n w 0.42 stage s1]]
    set pEdges [list [dict create id p1 gate A a Y b VPWR strip p w 0.86 stage s2]]
    geral::euler::stage_pairs $nEdges $pEdges
} -result {}

test euler-22.4 {an edge without a stage is refused} -body {
    set nEdges [list [dict create id n1 gate A a Y b VGND strip n w 0.42]]
    geral::euler::stage_pairs $nEdges {}
} -returnCodes error -match glob -result {*stage*}

test euler-22.5 {signal regions leave the rails out, at any place in the trail} -body {
    list [geral::euler::SignalRegions {{a VGND x} {b x Y}}] [geral::euler::SignalRegions {{b Y x} {a x VGND}}] \
        [geral::euler::SignalRegions {{a VGND x} break {b VGND y}}]
} -result {2 2 2}

test euler-20.2 {a stage with order written offers one series order, one without it both} -body {
    geral::cell test_nor_written {
        pins {A input B input Y output}
        stage Y static {pulldown B+A size min order written}
    }
    geral::cell test_nor_free {
        pins {A input B input Y output}
        stage Y static {pulldown B+A size min}
    }
    lmap name {test_nor_written test_nor_free} {
        expr {[llength [geral::euler::strip_variants $::geral::cells($name) p]] / 2}
    }
} -result {1 2}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
