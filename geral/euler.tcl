namespace eval geral::euler {
    variable trail_limit 4000      ;# complete trails kept from one search
    variable walk_limit 1000       ;# trails walked for the list with one more break
    variable variant_limit 720     ;# series and parallel orders tried
    variable candidate_limit 60    ;# strip orders handed to the router, best first
    variable sequence_limit 24     ;# distinct gate sequences kept for each strip and list
    variable arrange_limit 4       ;# pieces of one trail laid in every order
    variable group_limit 64        ;# loop placements, and trails of each, for grouped trails
    variable staged_limit 24       ;# strip orders kept from trails laid stage by stage
    variable pair_limit 2          ;# n and p trail pairs kept for each stage when both strips are laid alike
    variable stage_trail_limit 1024 ;# grouped trails walked for each stage and strip before pairing
}

# TRAILS
# Every edge is used once. A break starts a new diffusion piece, and the
# search raises the number of breaks allowed until some trail completes.
# A trail is a list of steps {id from to}, with {break} between pieces.
# Fingers of one device are the same edge drawn again, so only the first
# unused one is tried at each step. A piece keeps one device width, since
# the placer refuses a width step between two gates, so a walk goes on only
# over edges as wide as the one before.

proc geral::euler::trails {edges {limit {}}} {
    variable trail_limit
    if {$limit eq ""} {
        set limit $trail_limit
    }
    set nodes [Nodes $edges]
    set starts [OddNodes $edges]
    if {$starts eq {}} {
        set starts $nodes
    }
    set found {}
    for {set breaks 0} {$breaks <= [llength $edges]} {incr breaks} {
        set found {}
        set count 0
        set starting [expr {$breaks > 0 ? $nodes : $starts}]
        foreach start $starting {
            Walk $edges $start {} {} $breaks found count $limit
            if {$count >= $limit} {
                break
            }
        }
        if {$found ne {}} {
            return $found
        }
    }
    return {}
}

# Trails with exactly the given number of breaks
proc geral::euler::trails_with {edges breaks {limit {}}} {
    variable trail_limit
    if {$limit eq ""} {
        set limit $trail_limit
    }
    set found {}
    set count 0
    foreach start [Nodes $edges] {
        Walk $edges $start {} {} $breaks found count $limit
        if {$count >= $limit} {
            break
        }
    }
    return [lmap trail $found {
        if {[breaks $trail] != $breaks} {
            continue
        }
        set trail
    }]
}

proc geral::euler::Walk {edges node used trail breaksLeft foundVar countVar limit {width {}}} {
    upvar 1 $foundVar found $countVar count
    if {$count >= $limit} {
        return
    }
    if {[llength $used] == [llength $edges]} {
        lappend found $trail
        incr count
        return
    }
    set moved 0
    set tried [dict create]
    foreach edge $edges {
        set id [dict get $edge id]
        if {$id in $used} {
            continue
        }
        set a [dict get $edge a]
        set b [dict get $edge b]
        if {$a eq $node} {
            set next $b
        } elseif {$b eq $node} {
            set next $a
        } else {
            continue
        }
        set step [Width $edge]
        if {$width ne {} && $step != $width} {
            continue
        }
        set moved 1
        set key [list [dict get $edge gate] $a $b $step]
        if {[dict exists $tried $key]} {
            continue
        }
        dict set tried $key 1
        Walk $edges $next [linsert $used end $id] [linsert $trail end [list $id $node $next]] \
            $breaksLeft found count $limit $step
    }
    if {!$moved && $breaksLeft > 0 && $trail ne {}} {
        foreach start [Nodes $edges $used] {
            Walk $edges $start $used [linsert $trail end break] [expr {$breaksLeft - 1}] \
                found count $limit
        }
    }
}

# An edge without a width counts as 0, so such edges walk on together
proc geral::euler::Width {edge} {
    if {[dict exists $edge w]} {
        return [dict get $edge w]
    }
    return 0
}

proc geral::euler::Nodes {edges {used {}}} {
    set nodes {}
    foreach edge $edges {
        if {[dict get $edge id] in $used} {
            continue
        }
        lappend nodes [dict get $edge a] [dict get $edge b]
    }
    return [lsort -unique $nodes]
}

proc geral::euler::OddNodes {edges} {
    set degree [dict create]
    foreach edge $edges {
        dict incr degree [dict get $edge a]
        dict incr degree [dict get $edge b]
    }
    set odd {}
    foreach node [lsort [dict keys $degree]] {
        if {[dict get $degree $node] % 2} {
            lappend odd $node
        }
    }
    return $odd
}

proc geral::euler::breaks {trail} {
    return [llength [lsearch -all -exact $trail break]]
}

# The gate of each edge, by id
proc geral::euler::Gates {edges} {
    set gates [dict create]
    foreach edge $edges {
        dict set gates [dict get $edge id] [dict get $edge gate]
    }
    return $gates
}

proc geral::euler::labels {edges trail} {
    set gates [Gates $edges]
    set sequence {}
    foreach step $trail {
        if {$step eq "break"} {
            lappend sequence |
        } else {
            lappend sequence [dict get $gates [lindex $step 0]]
        }
    }
    return $sequence
}

# ORDER CHECK
# The trail with the least breaks that walks every edge in the given order
# of gate labels, as {breaks trail}, or {} where the order does not use
# every edge exactly once.

proc geral::euler::order_trail {edges order} {
    if {[llength $order] != [llength $edges]} {
        return {}
    }
    set best {}
    OrderWalk $edges $order 0 {} {} {} 0 best {}
    return $best
}

proc geral::euler::order_breaks {edges order} {
    set best [order_trail $edges $order]
    if {$best eq {}} {
        return -1
    }
    return [lindex $best 0]
}

proc geral::euler::OrderWalk {edges order position node used trail breaks bestVar width} {
    upvar 1 $bestVar best
    if {$best ne {} && $breaks >= [lindex $best 0]} {
        return
    }
    if {$position == [llength $order]} {
        set best [list $breaks $trail]
        return
    }
    set label [lindex $order $position]
    set next [expr {$position + 1}]
    set tried [dict create]
    foreach edge $edges {
        set id [dict get $edge id]
        if {$id in $used || [dict get $edge gate] ne $label} {
            continue
        }
        set a [dict get $edge a]
        set b [dict get $edge b]
        set step [Width $edge]
        if {[dict exists $tried [list $a $b $step]]} {
            continue
        }
        dict set tried [list $a $b $step] 1
        set nextUsed [linsert $used end $id]
        set same [expr {$width eq {} || $step == $width}]
        if {$node eq $a && $same} {
            OrderWalk $edges $order $next $b $nextUsed [linsert $trail end [list $id $a $b]] $breaks best $step
        } elseif {$node eq $b && $same} {
            OrderWalk $edges $order $next $a $nextUsed [linsert $trail end [list $id $b $a]] $breaks best $step
        } else {
            set cost $breaks
            set base $trail
            if {$node ne {}} {
                incr cost
                lappend base break
            }
            OrderWalk $edges $order $next $b $nextUsed [linsert $base end [list $id $a $b]] $cost best $step
            OrderWalk $edges $order $next $a $nextUsed [linsert $base end [list $id $b $a]] $cost best $step
        }
    }
}

# An order of gate labels is accepted when some permutation of the series
# and parallel groups of the static stages walks each strip in that order
# without a break
proc geral::euler::check {description order} {
    foreach strip {n p} {
        set accepted 0
        foreach {variant edges} [strip_variants $description $strip] {
            if {[order_breaks $edges $order] == 0} {
                set accepted 1
                break
            }
        }
        if {!$accepted} {
            return 0
        }
    }
    return 1
}

# VARIANTS
# The children of each series and parallel group are permuted, which keeps
# the function. Each strip is permuted on its own, because a series order
# in one network does not fix the order in the other.

proc geral::euler::variants {tree} {
    variable variant_limit
    set result {}
    set count 0
    VariantWalk $tree result count $variant_limit
    return $result
}

proc geral::euler::VariantWalk {tree resultVar countVar limit} {
    upvar 1 $resultVar result $countVar count
    foreach variant [Permuted $tree] {
        if {$count >= $limit} {
            return
        }
        lappend result $variant
        incr count
    }
}

proc geral::euler::Permuted {tree} {
    if {[lindex $tree 0] eq "leaf"} {
        return [list $tree]
    }
    set kind [lindex $tree 0]
    set childOptions {}
    foreach child [lindex $tree 1] {
        lappend childOptions [Permuted $child]
    }
    set result {}
    foreach order [Permutations [geral::network::indices [llength $childOptions]]] {
        set partial [list {}]
        foreach index $order {
            set next {}
            foreach prefix $partial {
                foreach option [lindex $childOptions $index] {
                    lappend next [linsert $prefix end $option]
                }
            }
            set partial $next
        }
        foreach children $partial {
            lappend result [list $kind $children]
        }
    }
    return $result
}

proc geral::euler::Permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [Permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

# The distinct device graphs of one strip over the permutations of every
# static stage, as a flat list of variant and edges. A variant is the dict
# {index {strip tree}} that network::devices takes.
proc geral::euler::strip_variants {description strip} {
    variable variant_limit
    set choices [list {}]
    foreach stage [dict get $description stages] {
        if {[dict get $stage kind] ne "static"} {
            continue
        }
        lassign [dict get [geral::network::networks $stage] $strip] tree top bottom
        set trees {}
        set seen [dict create]
        set options [dict get $stage options]
        set written [expr {[dict exists $options order] && [dict get $options order] eq "written"}]
        foreach variant [expr {$written ? [list $tree] : [variants $tree]}] {
            set signature [lsort [lmap edge [geral::network::graph $variant $top $bottom x] {
                list [dict get $edge gate] [dict get $edge a] [dict get $edge b]
            }]]
            if {![dict exists $seen $signature]} {
                dict set seen $signature 1
                lappend trees $variant
            }
        }
        set next {}
        foreach choice $choices {
            foreach variant $trees {
                if {[llength $next] < $variant_limit} {
                    lappend next [dict set choice [dict get $stage index] $strip $variant]
                }
            }
        }
        set choices $next
    }
    set result {}
    foreach choice $choices {
        set edges [lsearch -all -inline -index 1 -exact \
            [lmap device [geral::network::devices $description $choice] {list $device [dict get $device strip]}] $strip]
        lappend result $choice [lmap pair $edges {lindex $pair 0}]
    }
    return $result
}

# STRIP ORDERS
# Trails of each strip are taken over every variant, in every arrangement
# of their pieces, then paired and aligned into columns. Where a strip's
# trail has a gate sequence that the other strip can walk as it stands,
# that common path is paired as well. Pairs with one more break in each
# strip are ranked on a second list, because a break can free the wiring.
# The best of each list are kept.

proc geral::euler::search {description} {
    variable candidate_limit
    variable staged_limit
    variable pair_limit
    variable sequence_limit
    variable walk_limit
    variable aligned [dict create]
    set cell [dict get $description name]
    set pins [dict keys [dict filter [dict get $description pins] value input]]
    set strips [dict create]
    foreach strip {n p} {
        set pool {}
        set least {}
        foreach {variant edges} [strip_variants $description $strip] {
            set found [trails $edges]
            if {$found eq {}} {
                continue
            }
            set count [breaks [lindex $found 0]]
            if {$least eq {} || $count < $least} {
                set least $count
            }
            lappend pool [list $count $edges $found]
        }
        if {$pool eq {}} {
            error "$cell: no trail covers the $strip strip"
        }
        set fewest [dict create]
        set more [dict create]
        set cut [dict create]
        foreach entry $pool {
            lassign $entry count edges found
            if {$count != $least} {
                continue
            }
            foreach trail [trails_with $edges [expr {$least + 1}] $walk_limit] {
                Keep more $edges $trail
            }
            foreach trail $found {
                if {[dict size $fewest] < $sequence_limit} {
                    foreach arranged [arrangements $trail] {
                        Keep fewest $edges $arranged
                    }
                }
                if {[dict size $cut] >= $sequence_limit} {
                    continue
                }
                foreach split [splits $trail] {
                    foreach arranged [arrangements $split] {
                        Keep cut $edges $arranged
                    }
                }
            }
        }
        set group [dict create]
        foreach entry $pool {
            set edges [lindex $entry 1]
            foreach trail [grouped $edges $sequence_limit] {
                if {[dict size $group] >= $sequence_limit} {
                    break
                }
                foreach arranged [arrangements $trail] {
                    Keep group $edges $arranged
                }
            }
        }
        dict set strips $strip group [dict values $group]
        set staged [dict create]
        foreach entry $pool {
            set edges [lindex $entry 1]
            foreach {key trail} [staged $edges] {
                if {![dict exists $staged $key]} {
                    dict set staged $key [list $edges $trail]
                }
            }
        }
        dict set strips $strip staged $staged
        dict set strips $strip least $least
        dict set strips $strip variants [lmap entry $pool {lindex $entry 1}]
        dict set strips $strip 0 [dict values $fewest]
        dict set strips $strip 1 [dict values $more]
        dict set strips $strip cut [dict values $cut]
    }

    # walked trails with one more break pair among themselves, and so do
    # cut, grouped and staged trails, which keeps the pairs to a few thousand
    set lists {}
    foreach extra {0 1} {
        set entries {}
        set groups [list [dict get $strips n $extra] [dict get $strips p $extra]]
        if {$extra} {
            lappend groups [dict get $strips n cut] [dict get $strips p cut] \
                [dict get $strips n group] [dict get $strips p group]
        }
        foreach {nGroup pGroup} $groups {
            foreach nEntry $nGroup {
                foreach pEntry $pGroup {
                    lappend entries {*}[Candidates $nEntry $pEntry $pins]
                }
            }
        }
        # common paths
        foreach {from to} {n p p n} {
            foreach entry [dict get $strips $from $extra] {
                lassign $entry edges trail
                set order [lsearch -all -inline -not -exact [labels $edges $trail] |]
                foreach other [dict get $strips $to variants] {
                    set found [order_trail $other $order]
                    if {$found ne {} && [lindex $found 0] <= [dict get $strips $to least] + $extra} {
                        set pair [dict create $from $entry $to [list $other [lindex $found 1]]]
                        lappend entries {*}[Candidates [dict get $pair n] [dict get $pair p] $pins]
                        break
                    }
                }
            }
        }
        lappend lists [select $entries [expr {$candidate_limit / 2}]]
    }

    # Staged pairs lay both strips stage by stage alike, aligned strictly.
    # They keep places of their own, because their split pads rank them low
    # where they are often the only orders that route.
    set entries {}
    dict for {key nEntry} [dict get $strips n staged] {
        if {[dict exists $strips p staged $key]} {
            lappend entries [Candidate $nEntry [dict get $strips p staged $key] $pins 1]
        }
    }

    # Stages laid from trail pairs that suit each other, for the variants
    # whose pairs take the fewest columns, up to pair_limit variants with
    # pairs of their own
    set found {}
    foreach nEdges [dict get $strips n variants] {
        foreach pEdges [dict get $strips p variants] {
            set pairs [stage_pairs $nEdges $pEdges]
            if {$pairs ne {}} {
                lappend found [list [lindex $pairs 0] $nEdges $pEdges [lindex $pairs 1]]
            }
        }
    }
    set found [lsort -integer -index 0 $found]
    set kept {}
    set signatures {}
    foreach item $found {
        lassign $item columns nEdges pEdges pairs
        if {$columns > [lindex $found 0 0] || [llength $kept] >= $pair_limit} {
            break
        }
        set signature [dict values [dict map {stage list} $pairs {
            lmap pair $list {list [Signature $nEdges [lindex $pair 0]] [Signature $pEdges [lindex $pair 1]]}
        }]]
        if {$signature ni $signatures} {
            lappend signatures $signature
            lappend kept $item
        }
    }
    foreach item $kept {
        lassign $item columns nEdges pEdges pairs
        set parts [dict create n [dict map {stage list} $pairs {lmap pair $list {lindex $pair 0}}] \
            p [dict map {stage list} $pairs {lmap pair $list {lindex $pair 1}}]]
        set laid [dict create]
        foreach strip {n p} edges [list $nEdges $pEdges] {
            dict set laid $strip [dict create {*}[staged $edges [dict get $parts $strip]]]
        }
        dict for {key nTrail} [dict get $laid n] {
            if {[dict exists $laid p $key]} {
                lappend entries [Candidate [list $nEdges $nTrail] [list $pEdges [dict get $laid p $key]] $pins 1]
            }
        }
    }
    lappend lists [select $entries $staged_limit]

    set result {}
    set seen [dict create]
    foreach first [lindex $lists 0] second [lindex $lists 1] third [lindex $lists 2] {
        foreach entry [list $first $second $third] {
            if {$entry eq {}} {
                continue
            }
            set key [list [Signature {*}[dict get $entry n]] [Signature {*}[dict get $entry p]] \
                [dict get $entry columns]]
            if {[dict exists $seen $key]} {
                continue
            }
            dict set seen $key 1
            set written [expr {[lindex [dict get $entry n] 0] eq [lindex [dict get $strips n variants] 0]
                && [lindex [dict get $entry p] 0] eq [lindex [dict get $strips p variants] 0]}]
            lappend result [dict create breaks [dict get $entry breaks] columns [dict get $entry columns] \
                written $written \
                split [dict get $entry split] density [dict get $entry density] \
                crossings [dict get $entry crossings] \
                n [dict create edges [lindex [dict get $entry n] 0] trail [lindex [dict get $entry n] 1]] \
                p [dict create edges [lindex [dict get $entry p] 0] trail [lindex [dict get $entry p] 1]]]
        }
    }
    return [narrow_first $result]
}

# The kept orders are routed narrowest first, so that the first plan to
# route bounds the rest. Among equal widths the series order of the
# description comes first, because it is the order the schematic draws,
# and the rest keep their rank.
proc geral::euler::narrow_first {entries} {
    set keyed [lmap entry $entries {
        set written [expr {[dict exists $entry written] && [dict get $entry written]}]
        list [llength [dict get $entry columns]] [expr {!$written}] $entry
    }]
    return [lmap item [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {lindex $item 2}]
}

# GROUPED TRAILS
# Every finger of one device side by side. A device of k fingers between a
# and b is walked as one step from a to b where k is odd, and as a loop
# that starts and ends at a or at b where k is even; each way of placing
# the loops is walked, up to the group limit, and the trails with the
# fewest breaks are kept.

proc geral::euler::grouped {edges {want {}}} {
    variable group_limit
    if {$want eq {}} {
        set want $group_limit
    }
    set groups [dict create]
    foreach edge $edges {
        dict lappend groups [list [dict get $edge gate] [dict get $edge a] [dict get $edge b] [Width $edge]] \
            [dict get $edge id]
    }
    set choices [list {}]
    dict for {key ids} $groups {
        lassign $key gate a b width
        set ends [expr {[llength $ids] % 2 ? [list [list $a $b]] : [list [list $a $a] [list $b $b]]}]
        set next {}
        foreach choice $choices {
            foreach end $ends {
                if {[llength $next] < $group_limit} {
                    lappend next [linsert $choice end $end]
                }
            }
        }
        set choices $next
    }

    set result {}
    set keys [dict keys $groups]
    set each [expr {max(1, $want / max(1, [llength $choices]) + 1)}]
    foreach choice $choices {
        set super {}
        foreach key $keys end $choice index [geral::network::indices [llength $keys]] {
            lassign $end from to
            lappend super [dict create id $index gate [lindex $key 0] a $from b $to w [lindex $key 3]]
        }
        foreach trail [trails $super $each] {
            set expanded {}
            foreach step $trail {
                if {$step eq "break"} {
                    lappend expanded break
                    continue
                }
                lassign $step index from to
                lassign [lindex $keys $index] gate a b
                set node $from
                foreach id [dict get $groups [lindex $keys $index]] {
                    set other [expr {$node eq $a ? $b : $a}]
                    lappend expanded [list $id $node $other]
                    set node $other
                }
            }
            lappend result [list [breaks $expanded] $expanded]
        }
    }
    return [lmap item [lrange [lsort -integer -index 0 $result] 0 [expr {$want - 1}]] {lindex $item 1}]
}

# STAGED TRAILS
# Each stage laid apart by its own best grouped trails, the stages in every
# order and turn, joined without a break wherever one ends on the node
# where the next begins. Each trail comes with the order and turns that
# made it, as a flat list of key and trail, so that the two strips can be
# laid stage by stage alike.

proc geral::euler::staged {edges {given {}}} {
    variable arrange_limit
    set units [dict create]
    foreach edge $edges {
        dict lappend units [dict get $edge stage] $edge
    }
    if {[dict size $units] < 2 || [dict size $units] > $arrange_limit} {
        return {}
    }
    # two of the best grouped trails of a stage with fingers, one otherwise,
    # unless the trails of each stage are given
    set parts {}
    dict for {stage list} $units {
        if {$given ne {}} {
            lappend parts [dict get $given $stage]
            continue
        }
        set gates [lmap edge $list {list [dict get $edge gate] [dict get $edge a] [dict get $edge b]}]
        set choices [expr {[llength [lsort -unique $gates]] < [llength $gates] ? 2 : 1}]
        set trails [grouped $list $choices]
        lappend parts [Least $trails]
    }
    set stages [dict keys $units]
    set widths [dict create]
    foreach edge $edges {
        dict set widths [dict get $edge id] [Width $edge]
    }
    set result {}
    foreach order [Permutations [geral::network::indices [llength $parts]]] {
        set partial [list {{} {}}]
        foreach index $order {
            set next {}
            foreach prefix $partial {
                lassign $prefix key trail
                set choice 0
                foreach part [lindex $parts $index] {
                    foreach turn {0 1} turned [list $part [ReversedTrail $part]] {
                        lappend next [list [linsert $key end [lindex $stages $index] $choice $turn] \
                            [Chained $trail $turned $widths]]
                    }
                    incr choice
                }
            }
            set partial $next
        }
        foreach item $partial {
            lappend result {*}$item
        }
    }
    return $result
}

proc geral::euler::Least {trails} {
    set least [breaks [lindex $trails 0]]
    return [lmap trail $trails {
        if {[breaks $trail] > $least} {
            continue
        }
        set trail
    }]
}

# STAGE PAIRS
# For each stage, the n and p grouped trails that align into the fewest
# columns, then split the fewest pads, then leave the fewest regions of
# signal nets, as a dict of stage and up to pair_limit pairs {n p}, with
# the columns that the best pairs take in all: {columns pairs}. A stage
# with devices in one strip only gives {}.

proc geral::euler::stage_pairs {nEdges pEdges} {
    variable pair_limit
    variable stage_trail_limit
    set units [dict create]
    foreach edge [concat $nEdges $pEdges] {
        dict lappend units [dict get $edge stage] [dict get $edge strip] $edge
    }
    set total 0
    set pairs [dict create]
    dict for {stage list} $units {
        set byStrip [dict create n {} p {}]
        foreach {strip edge} $list {
            dict lappend byStrip $strip $edge
        }
        if {[dict get $byStrip n] eq {} || [dict get $byStrip p] eq {}} {
            return {}
        }
        foreach strip {n p} {
            set distinct [dict create]
            foreach trail [Least [grouped [dict get $byStrip $strip] $stage_trail_limit]] {
                set sequence [labels [dict get $byStrip $strip] $trail]
                if {![dict exists $distinct $sequence]} {
                    dict set distinct $sequence $trail
                }
            }
            set found($strip) $distinct
        }
        set scored {}
        dict for {nSequence nTrail} $found(n) {
            dict for {pSequence pTrail} $found(p) {
                set columns [align $nSequence $pSequence 1]
                lappend scored [list [llength $columns] [split_pads $columns] \
                    [expr {[SignalRegions $nTrail] + [SignalRegions $pTrail]}] [list $nTrail $pTrail]]
            }
        }
        foreach index {2 1 0} {
            set scored [lsort -integer -index $index $scored]
        }
        incr total [lindex $scored 0 0]
        dict set pairs $stage [lmap item [lrange $scored 0 [expr {$pair_limit - 1}]] {lindex $item 3}]
    }
    return [list $total $pairs]
}

# Regions of a trail on nets other than the rails
proc geral::euler::SignalRegions {trail} {
    set count 0
    foreach piece [pieces $trail] {
        set nodes [list [lindex $piece 0 1]]
        foreach step $piece {
            lappend nodes [lindex $step 2]
        }
        foreach node $nodes {
            if {$node ni {VGND VPWR}} {
                incr count
            }
        }
    }
    return $count
}

proc geral::euler::ReversedTrail {trail} {
    return [Joined [lreverse [lmap piece [pieces $trail] {Reversed $piece}]]]
}

# One trail after another, with a break unless the first ends where the
# second begins with a device of the same width
proc geral::euler::Chained {first second {widths {}}} {
    if {$first eq {}} {
        return $second
    }
    set same 1
    if {$widths ne {}} {
        set same [expr {[dict get $widths [lindex $first end 0]] == [dict get $widths [lindex $second 0 0]]}]
    }
    if {$same && [lindex $first end 2] eq [lindex $second 0 1]} {
        return [concat $first $second]
    }
    return [concat $first [list break] $second]
}

# PIECES
# The pieces of a trail may be laid in any order and either way round, and
# a piece may be cut at any node, which costs one more break.

proc geral::euler::pieces {trail} {
    set pieces {}
    set piece {}
    foreach step $trail {
        if {$step eq "break"} {
            lappend pieces $piece
            set piece {}
        } else {
            lappend piece $step
        }
    }
    lappend pieces $piece
    return $pieces
}

proc geral::euler::Joined {pieces} {
    set trail {}
    foreach piece $pieces {
        if {$trail ne {}} {
            lappend trail break
        }
        lappend trail {*}$piece
    }
    return $trail
}

proc geral::euler::Reversed {piece} {
    set steps {}
    foreach step [lreverse $piece] {
        lassign $step id from to
        lappend steps [list $id $to $from]
    }
    return $steps
}

# Every order and turn of the pieces, for up to arrange_limit pieces
proc geral::euler::arrangements {trail} {
    variable arrange_limit
    set pieces [pieces $trail]
    if {[llength $pieces] > $arrange_limit} {
        return [list $trail]
    }
    set result {}
    foreach order [Permutations [geral::network::indices [llength $pieces]]] {
        set partial [list {}]
        foreach index $order {
            set piece [lindex $pieces $index]
            set next {}
            foreach prefix $partial {
                lappend next [linsert $prefix end $piece] [linsert $prefix end [Reversed $piece]]
            }
            set partial $next
        }
        foreach arranged $partial {
            lappend result [Joined $arranged]
        }
    }
    return $result
}

# The trail cut once at each node inside a piece
proc geral::euler::splits {trail} {
    set pieces [pieces $trail]
    set result {}
    for {set index 0} {$index < [llength $pieces]} {incr index} {
        set piece [lindex $pieces $index]
        for {set cut 1} {$cut < [llength $piece]} {incr cut} {
            set parts [list [lrange $piece 0 [expr {$cut - 1}]] [lrange $piece $cut end]]
            lappend result [Joined [lreplace $pieces $index $index {*}$parts]]
        }
    }
    return $result
}

# The pair aligned freely, and where the trails have breaks, aligned
# strictly as well
proc geral::euler::Candidates {nEntry pEntry {pins {}}} {
    set result [list [Candidate $nEntry $pEntry $pins]]
    if {[breaks [lindex $nEntry 1]] > 0 && [breaks [lindex $pEntry 1]] > 0} {
        set strict [Candidate $nEntry $pEntry $pins 1]
        if {[dict get $strict columns] ne [dict get [lindex $result 0] columns]} {
            lappend result $strict
        }
    }
    return $result
}

proc geral::euler::Candidate {nEntry pEntry {pins {}} {strict 0}} {
    lassign $nEntry nEdges nTrail
    lassign $pEntry pEdges pTrail
    set columns [align [labels $nEdges $nTrail] [labels $pEdges $pTrail] $strict]
    return [dict create breaks [expr {[breaks $nTrail] + [breaks $pTrail]}] columns $columns \
        split [split_pads $columns] density [density $columns $nTrail $pTrail] \
        crossings [expr {[crossings $columns $nTrail $pTrail] + [cuts $columns $nTrail $pTrail $pins]}] \
        n $nEntry p $pEntry]
}

# Best first: fewest crossings (pairs of nets that meet the strips in
# opposite orders, and nets that must pass an input's riser), then the
# least sum of split pads and crowding, then fewest columns. A split pad is
# a run of a gate net's columns past its first, each a pad of its own
# joined in met1. Crowding is the most nets over one place.
proc geral::euler::rank {entries} {
    set keyed [lmap entry $entries {
        list [dict get $entry crossings] [expr {[dict get $entry split] + [dict get $entry density]}] \
            [llength [dict get $entry columns]] $entry
    }]
    set sorted [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $keyed]]]
    return [lmap item $sorted {lindex $item 3}]
}

# Pairs of nets that meet both strips in opposite orders, each pair of
# which must cross in met1. A net is placed at its first region on each strip.
proc geral::euler::crossings {columns nTrail pTrail} {
    set first [dict create]
    foreach strip {n p} trail [list $nTrail $pTrail] slot {0 1} {
        set at [RegionPlaces $columns $trail $slot]
        foreach {net x} $at {
            if {$net ni {VGND VPWR} && ![dict exists $first $net $strip]} {
                dict set first $net $strip $x
            }
        }
    }
    set nets [dict keys [dict filter $first script {net places} {expr {[dict size $places] == 2}}]]
    set count 0
    foreach a $nets {
        foreach b $nets {
            if {$a ne $b && [dict get $first $a n] < [dict get $first $b n]
                    && [dict get $first $a p] > [dict get $first $b p]} {
                incr count
            }
        }
    }
    return $count
}

# Nets that must pass an input pin's riser: where an n and a p region of
# an input overlap, its riser from strip to strip stands there, other
# nets' met1 must keep off it, and every other net that spans the overlap
# has to cross it
proc geral::euler::cuts {columns nTrail pTrail pins} {
    set places [Places $columns $nTrail $pTrail]
    set ranges [dict create]
    foreach trail [list $nTrail $pTrail] side {0 1} strip {n p} {
        foreach {net range} [RegionRanges $columns $trail $side] {
            dict lappend ranges $net,$strip $range
        }
    }
    set count 0
    foreach pin $pins {
        if {![dict exists $ranges $pin,n] || ![dict exists $ranges $pin,p]} {
            continue
        }

        # where the pin's riser can stand: the overlap of an n and a p region
        set riser {}
        foreach nRange [dict get $ranges $pin,n] {
            foreach pRange [dict get $ranges $pin,p] {
                set low [expr {max([lindex $nRange 0], [lindex $pRange 0])}]
                set high [expr {min([lindex $nRange 1], [lindex $pRange 1])}]
                if {$low <= $high && $riser eq {}} {
                    set riser [list $low $high]
                }
            }
        }
        if {$riser eq {}} {
            continue
        }
        lassign $riser low high
        dict for {net list} $places {
            if {$net in [list $pin VGND VPWR]} {
                continue
            }
            if {[tcl::mathfunc::min {*}$list] < $low && $high < [tcl::mathfunc::max {*}$list]} {
                incr count
            }
        }
    }
    return $count
}

# The places each region of one strip may take its contact, as net and
# {low high}: between its gates, and for the ends of a piece on over
# columns with no gate on the strip, as the placer draws them
proc geral::euler::RegionRanges {columns trail side} {
    set ranges {}
    set index 0
    set at {}
    foreach column $columns {
        if {[lindex $column $side 1] >= 0} {
            lappend at $index
        }
        incr index
    }
    set position 0
    foreach piece [pieces $trail] {
        set xs [lrange $at $position [expr {$position + [llength $piece] - 1}]]
        incr position [llength $piece]
        set first [lindex $xs 0]
        set low [expr {$first - 0.5}]
        for {set column [expr {$first - 1}]} {$column >= 0 && [lindex $columns $column $side 0] eq "none"} {incr column -1} {
            set low [expr {$low - 1}]
        }
        lappend ranges [lindex $piece 0 1] [list $low [expr {$first - 0.5}]]
        foreach step [lrange $piece 0 end-1] x [lrange $xs 0 end-1] next [lrange $xs 1 end] {
            lappend ranges [lindex $step 2] [list [expr {$x + 0.5}] [expr {$next - 0.5}]]
        }
        set last [lindex $xs end]
        set high [expr {$last + 0.5}]
        for {set column [expr {$last + 1}]} {$column < [llength $columns] && [lindex $columns $column $side 0] eq "none"} {incr column} {
            set high [expr {$high + 1}]
        }
        lappend ranges [lindex $piece end 2] [list [expr {$last + 0.5}] $high]
    }
    return $ranges
}

# Places of every net: its regions on both strips and its gate columns
proc geral::euler::Places {columns nTrail pTrail} {
    set places [dict create]
    foreach trail [list $nTrail $pTrail] slot {0 1} {
        foreach {net x} [RegionPlaces $columns $trail $slot] {
            dict lappend places $net $x
        }
    }
    set index 0
    foreach column $columns {
        set net [column_net $column]
        if {$net ne {}} {
            dict lappend places $net $index
        }
        incr index
    }
    return $places
}

# Nets and places of the regions of one strip, in trail order
proc geral::euler::RegionPlaces {columns trail slot} {
    set at {}
    set index 0
    foreach column $columns {
        if {[lindex $column $slot 1] >= 0} {
            lappend at $index
        }
        incr index
    }
    set places {}
    foreach step [lsearch -all -inline -not -exact $trail break] x $at {
        lassign $step id from to
        lappend places $from [expr {$x - 0.5}] $to [expr {$x + 0.5}]
    }
    return $places
}

# The most signal nets whose spans along the cell cover one place. A net
# spans its diffusion regions and its gate columns; a region lies half a
# column past the gate before it.
proc geral::euler::density {columns nTrail pTrail} {
    set places [Places $columns $nTrail $pTrail]
    set spans {}
    dict for {net list} $places {
        if {$net ni {VGND VPWR}} {
            lappend spans [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
        }
    }
    set most 0
    for {set x -0.5} {$x <= [llength $columns] - 0.5} {set x [expr {$x + 0.5}]} {
        set count 0
        foreach span $spans {
            if {[lindex $span 0] <= $x && $x <= [lindex $span 1] && [lindex $span 0] < [lindex $span 1]} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}

# No one key foretells which orders route, so the kept orders are taken in
# turn from four rankings: the one above, narrowest first, fewest split
# pads first, and fewest nets over one place first
proc geral::euler::select {entries count} {
    set rankings [list [rank $entries]]
    foreach keys {
        {columns crossings other}
        {split crossings columns}
        {load columns split}
    } {
        set keyed [lmap entry $entries {
            set values {}
            foreach key $keys {
                switch -- $key {
                    columns {lappend values [llength [dict get $entry columns]]}
                    crossings {lappend values [dict get $entry crossings]}
                    split {lappend values [dict get $entry split]}
                    other {lappend values [expr {[dict get $entry split] + [dict get $entry density]}]}
                    load {lappend values [expr {[dict get $entry crossings] + [dict get $entry density]}]}
                }
            }
            list {*}$values $entry
        }]
        foreach index {2 1 0} {
            set keyed [lsort -integer -index $index $keyed]
        }
        lappend rankings [lmap item $keyed {lindex $item 3}]
    }
    set kept {}
    set seen [dict create]
    for {set place 0} {$place < [llength $entries] && [llength $kept] < $count} {incr place} {
        foreach ranking $rankings {
            set entry [lindex $ranking $place]
            set key [list [Signature {*}[dict get $entry n]] [Signature {*}[dict get $entry p]] \
                [dict get $entry columns]]
            if {[llength $kept] < $count && ![dict exists $seen $key]} {
                dict set seen $key 1
                lappend kept $entry
            }
        }
    }
    return $kept
}

# Runs of adjacent columns of one gate net, past the first run of each net
proc geral::euler::split_pads {columns} {
    set runs [dict create]
    set previous {}
    foreach column $columns {
        set net [column_net $column]
        if {$net ne {} && $net ne $previous} {
            dict incr runs $net
        }
        set previous $net
    }
    set extra 0
    dict for {net count} $runs {
        incr extra [expr {$count - 1}]
    }
    return $extra
}

proc geral::euler::column_net {column} {
    foreach slot $column {
        set label [lindex $slot 0]
        if {$label ni {none gap}} {
            return $label
        }
    }
    return {}
}

# Adds a trail to a dict of trails that differ in their gate sequence,
# up to the sequence limit
proc geral::euler::Keep {keptVar edges trail} {
    variable sequence_limit
    upvar 1 $keptVar kept
    if {[dict size $kept] >= $sequence_limit} {
        return
    }
    set signature [Signature $edges $trail]
    if {![dict exists $kept $signature]} {
        dict set kept $signature [list $edges $trail]
    }
}

proc geral::euler::Signature {edges trail} {
    set gates [Gates $edges]
    set text {}
    foreach step $trail {
        if {$step eq "break"} {
            lappend text |
        } else {
            lassign $step id from to
            lappend text $from [dict get $gates $id] $to
        }
    }
    return $text
}

# STRIP ALIGNMENT
# The n and p gate sequences are laid into columns. Equal gates share a
# poly column; any other gate gets a column of its own with plain diffusion
# in the other strip. A break takes two empty slots so that the end
# contacts of the two pieces keep difftap.3 apart.

proc geral::euler::slots {sequence} {
    set slots {}
    set index 0
    foreach token $sequence {
        if {$token eq "|"} {
            lappend slots [list gap -1] [list gap -1]
        } else {
            lappend slots [list $token $index]
            incr index
        }
    }
    return $slots
}

proc geral::euler::align {nSequence pSequence {strict 0}} {
    variable aligned
    set key [list $strict $nSequence $pSequence]
    if {[info exists aligned] && [dict exists $aligned $key]} {
        return [dict get $aligned $key]
    }
    set columns [Align $nSequence $pSequence $strict]
    dict set aligned $key $columns
    return $columns
}

proc geral::euler::Align {nSequence pSequence strict} {
    set n [slots $nSequence]
    set p [slots $pSequence]
    set rows [llength $n]
    set cols [llength $p]
    for {set i 0} {$i <= $rows} {incr i} {
        set cost($i,0) $i
    }
    for {set j 0} {$j <= $cols} {incr j} {
        set cost(0,$j) $j
    }
    for {set i 1} {$i <= $rows} {incr i} {
        for {set j 1} {$j <= $cols} {incr j} {
            set best [expr {min($cost([expr {$i - 1}],$j), $cost($i,[expr {$j - 1}])) + 1}]
            if {[Pairs [lindex $n [expr {$i - 1}] 0] [lindex $p [expr {$j - 1}] 0] $strict]} {
                set best [expr {min($best, $cost([expr {$i - 1}],[expr {$j - 1}]) + 1)}]
            }
            set cost($i,$j) $best
        }
    }

    # trace back
    set columns {}
    set i $rows
    set j $cols
    while {$i > 0 || $j > 0} {
        if {$i > 0 && $j > 0
                && [Pairs [lindex $n [expr {$i - 1}] 0] [lindex $p [expr {$j - 1}] 0] $strict]
                && $cost($i,$j) == $cost([expr {$i - 1}],[expr {$j - 1}]) + 1} {
            set columns [linsert $columns 0 [list [lindex $n [expr {$i - 1}]] [lindex $p [expr {$j - 1}]]]]
            incr i -1
            incr j -1
        } elseif {$i > 0 && $cost($i,$j) == $cost([expr {$i - 1}],$j) + 1} {
            set columns [linsert $columns 0 [list [lindex $n [expr {$i - 1}]] {none -1}]]
            incr i -1
        } else {
            set columns [linsert $columns 0 [list {none -1} [lindex $p [expr {$j - 1}]]]]
            incr j -1
        }
    }
    return $columns
}

# A gap may lie under a gate of the other strip, or with strict alignment
# only under the other strip's gap, which keeps the pieces of the two
# strips in step
proc geral::euler::Pairs {nToken pToken {strict 0}} {
    if {$nToken eq "gap" || $pToken eq "gap"} {
        return [expr {!$strict || $nToken eq $pToken}]
    }
    return [expr {$nToken eq $pToken}]
}
