namespace eval geral::route {
    variable order_limit 24        ;# net orders tried for one plan
    variable bucket 0.5            ;# width of a bucket of the shape index
}

# GEOMETRY
# A shape is {net layer x1 y1 x2 y2} in um.

proc geral::route::Distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc geral::route::Touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 + 1e-9 && $bx1 <= $ax2 + 1e-9 && $ay1 <= $by2 + 1e-9 && $by1 <= $ay2 + 1e-9}]
}

# A rectangle as four numbers, low corner first, or an error
proc geral::route::Rect {rect} {
    if {[llength $rect] != 4} {
        error "shape '$rect' is not four coordinates"
    }
    foreach value $rect {
        if {![string is double -strict $value]} {
            error "shape '$rect' has a coordinate that is not a number"
        }
    }
    lassign $rect x1 y1 x2 y2
    if {$x1 > $x2 || $y1 > $y2} {
        error "shape '$rect' is not low corner first"
    }
    return $rect
}

proc geral::route::Inside {inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    return [expr {$ix1 >= $ox1 - 1e-9 && $iy1 >= $oy1 - 1e-9 && $ix2 <= $ox2 + 1e-9 && $iy2 <= $oy2 + 1e-9}]
}

# A met1 rectangle is clear when it keeps m1.2 from other nets and from
# the landings kept free on pins (layer pin), and lies over no other pin's
# li1 (layer pinli). Gaps within one net are filled once the net is routed.
proc geral::route::Clear {shapes net layer rect} {
    set space [expr {($layer eq "mcon" ? $geral::tech::mcon_space : $geral::tech::met1_space) - 1e-9}]
    lassign $rect rx1 ry1 rx2 ry2
    set metal [expr {$layer eq "m1"}]
    foreach shape $shapes {
        lassign $shape other kind x1 y1 x2 y2

        # far apart in x or y
        if {$x1 - $rx2 >= $space || $rx1 - $x2 >= $space || $y1 - $ry2 >= $space || $ry1 - $y2 >= $space} {
            continue
        }
        if {$kind eq "pinli"} {
            if {$metal && $other ne $net && $x1 < $rx2 - 1e-9 && $rx1 < $x2 - 1e-9
                    && $y1 < $ry2 - 1e-9 && $ry1 < $y2 - 1e-9} {
                return 0
            }
            continue
        }
        if {$kind ne $layer && !($metal && $kind eq "pin")} {
            continue
        }
        if {$layer eq "mcon"} {
            if {$x1 == $rx1 && $y1 == $ry1 && $x2 == $rx2 && $y2 == $ry2} {
                continue
            }
        } elseif {$other eq $net} {
            continue
        }
        set dx [expr {max(0.0, max($x1, $rx1) - min($x2, $rx2))}]
        set dy [expr {max(0.0, max($y1, $ry1) - min($y2, $ry2))}]
        if {hypot($dx, $dy) < $space} {
            return 0
        }
    }
    return 1
}

# SHAPE INDEX
# While a cell is routed its shapes are also kept in buckets along x, so a
# clearance check reads only the shapes near it. A shape goes into every
# bucket within mcon spacing of it.

proc geral::route::Index {shapes} {
    set index [dict create all {}]
    foreach shape $shapes {
        Add index $shape
    }
    return $index
}

proc geral::route::Add {indexVar shape} {
    variable bucket
    upvar 1 $indexVar index
    dict lappend index all $shape
    set reach $geral::tech::mcon_space
    set first [expr {int(floor(([lindex $shape 2] - $reach) / $bucket))}]
    set last [expr {int(floor(([lindex $shape 4] + $reach) / $bucket))}]
    for {set key $first} {$key <= $last} {incr key} {
        dict lappend index $key $shape
    }
}

proc geral::route::ClearIn {index net layer rect} {
    variable bucket
    set first [expr {int(floor([lindex $rect 0] / $bucket))}]
    set last [expr {int(floor([lindex $rect 2] / $bucket))}]
    set near {}
    for {set key $first} {$key <= $last} {incr key} {
        if {[dict exists $index $key]} {
            lappend near {*}[dict get $index $key]
        }
    }
    return [Clear $near $net $layer $rect]
}

# GRID
# Every column and slot position, on the three met1 rows that internal
# wiring may use. Met1 runs along each row and steps only between the n
# row and the channel row; li1 risers carry a net to the p row.

proc geral::route::grid {plan} {
    set xs {}
    dict for {slot x} [dict get $plan slots] {
        lappend xs $x
    }
    foreach column [dict get $plan columns] {
        lappend xs [dict get $column x]
    }
    set xs [lsort -real -unique $xs]
    set ys [list $geral::tech::row_n $geral::tech::row_channel $geral::tech::row_p]
    return [dict create xs $xs ys $ys]
}

proc geral::route::Column {grid x} {
    set index 0
    foreach value [dict get $grid xs] {
        if {abs($value - $x) < 1e-6} {
            return $index
        }
        incr index
    }
    error "x $x is off the routing grid"
}

# SLOT USE
# The contact net at each strip and slot, and each riser's li1 span. A
# riser reaches a row only where no other net's contact stands in its way.

proc geral::route::slot_contacts {plan} {
    set used [dict create]
    foreach region [dict get $plan regions] {
        if {[dict get $region contact]} {
            dict set used [dict get $region strip],[dict get $region slot] [dict get $region net]
        }
    }
    return $used
}

proc geral::route::riser_span {plan riser} {
    set used [slot_contacts $plan]
    set net [dict get $riser net]
    set slot [dict get $riser slot]
    set nNet [expr {[dict exists $used n,$slot] ? [dict get $used n,$slot] : {}}]
    set pNet [expr {[dict exists $used p,$slot] ? [dict get $used p,$slot] : {}}]
    set mcon [expr {$geral::tech::mcon / 2.0}]
    set padTop [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon + $geral::tech::pad_poly_end}]
    set padBottom [expr {$geral::tech::pad_licon_bottom - $geral::tech::pad_poly_end}]

    # a tie riser runs from its rail's contact to the pad row only
    if {$net eq "VGND"} {
        set bottom [expr {$geral::tech::ncontact_bottom - $geral::tech::li_overhang}]
        return [dict create bottom [geral::tech::snap $bottom] top [geral::tech::snap $padTop] rows {}]
    }
    if {$net eq "VPWR"} {
        set top [expr {$geral::tech::pcontact_top + $geral::tech::li_overhang}]
        return [dict create bottom [geral::tech::snap $padBottom] top [geral::tech::snap $top] rows {}]
    }

    if {$nNet eq $net} {
        set bottom [expr {$geral::tech::ncontact_bottom - $geral::tech::li_overhang}]
    } elseif {$nNet eq {}} {
        set bottom [expr {$geral::tech::row_n - $mcon}]
    } else {
        set bottom $geral::tech::pad_li_low
    }
    if {$pNet eq $net} {
        set top [expr {$geral::tech::pcontact_top + $geral::tech::li_overhang}]
    } elseif {$pNet eq {}} {
        set top [expr {$geral::tech::row_p + $mcon}]
    } else {
        set top $padTop
    }
    set rows {1}
    if {$bottom <= $geral::tech::row_n - $mcon + 1e-9} {
        set rows [linsert $rows 0 0]
    }
    if {$top >= $geral::tech::row_p + $mcon - 1e-9} {
        lappend rows 2
    }
    return [dict create bottom [geral::tech::snap $bottom] top [geral::tech::snap $top] rows $rows]
}

# The pad that a riser joins by an li1 bar: the nearest pad of its net
# with no other pad or riser between them in the channel
proc geral::route::riser_pad {plan riser} {
    set slot [dict get $riser slot]
    set net [dict get $riser net]
    set best {}
    foreach direction {-1 1} {
        set column [expr {$direction < 0 ? $slot : $slot + 1}]
        set step 0
        while {$column >= 0 && $column < [dict get $plan count]} {
            set pad [geral::place::PadAt [dict get $plan pads] $column]
            if {$pad ne {}} {
                if {[dict get $pad net] eq $net && ($best eq {} || $step < [lindex $best 0])} {
                    set best [list $step $pad]
                }
                break
            }
            set between [expr {$direction < 0 ? $column - 1 : $column}]
            if {[RiserAt $plan $between] ne {}} {
                break
            }
            incr column $direction
            incr step
        }
    }
    return [lindex $best 1]
}

proc geral::route::RiserAt {plan slot} {
    foreach riser [dict get $plan risers] {
        if {[dict get $riser slot] == $slot} {
            return $riser
        }
    }
    return {}
}

# TERMINALS
# Pieces of one net that li1 already joins make one terminal, which met1
# can reach at any of its access nodes {column row}.

proc geral::route::terminals {plan} {
    set grid [grid $plan]
    set objects [dict create]
    foreach region [dict get $plan regions] {
        set net [dict get $region net]
        if {![dict get $region contact] || $net in {VGND VPWR}} {
            continue
        }
        set row [expr {[dict get $region strip] eq "n" ? 0 : 2}]
        dict lappend objects $net [dict create key [dict get $region strip],[dict get $region slot] \
            access [list [list [Column $grid [dict get $region x]] $row]]]
    }
    foreach pad [dict get $plan pads] {
        if {[dict get $pad net] in {VGND VPWR}} {
            continue
        }
        dict lappend objects [dict get $pad net] [dict create key pad,[dict get $pad column] \
            access [list [list [Column $grid [dict get $pad x]] 1]]]
    }
    foreach riser [dict get $plan risers] {
        set net [dict get $riser net]
        if {$net in {VGND VPWR}} {
            continue
        }
        set slot [dict get $riser slot]
        set column [Column $grid [dict get $riser x]]
        set keys [list n,$slot p,$slot]
        set pad [riser_pad $plan $riser]
        if {$pad ne {}} {
            lappend keys pad,[dict get $pad column]
        }
        set access [lmap row [dict get [riser_span $plan $riser] rows] {list $column $row}]
        set merged [dict create key riser,$slot access $access]
        set rest {}
        foreach object [expr {[dict exists $objects $net] ? [dict get $objects $net] : {}}] {
            if {[dict get $object key] in $keys || [dict get $object key] in [dict get $merged key]} {
                dict set merged access [concat [dict get $merged access] [dict get $object access]]
                dict lappend merged key {*}[dict get $object key]
            } else {
                lappend rest $object
            }
        }
        dict set objects $net [linsert $rest 0 $merged]
    }

    # pads joined by a strap
    if {[dict exists $plan straps]} {
        foreach strap [dict get $plan straps] {
            set net [dict get $strap net]
            set keys [lmap end [list [dict get $strap from] [dict get $strap to]] {join $end ,}]
            set merged {}
            set rest {}
            foreach object [dict get $objects $net] {
                set hit 0
                foreach key [dict get $object key] {
                    if {$key in $keys} {
                        set hit 1
                    }
                }
                if {!$hit} {
                    lappend rest $object
                } elseif {$merged eq {}} {
                    set merged $object
                } else {
                    dict set merged access [concat [dict get $merged access] [dict get $object access]]
                    dict lappend merged key {*}[dict get $object key]
                }
            }
            dict set objects $net [linsert $rest 0 $merged]
        }
    }
    return $objects
}

# RAILS

proc geral::route::rail_mcons {plan} {
    set xs {}
    for {set site 0} {$site < [dict get $plan sites]} {incr site} {
        lappend xs [geral::tech::snap [expr {$geral::tech::track_x0 + $geral::tech::track_dx * $site}]]
    }
    return $xs
}

proc geral::route::Square {x y size} {
    set half [expr {$size / 2.0}]
    return [list [geral::tech::snap [expr {$x - $half}]] [geral::tech::snap [expr {$y - $half}]] \
        [geral::tech::snap [expr {$x + $half}]] [geral::tech::snap [expr {$y + $half}]]]
}

proc geral::route::Dot {grid node} {
    lassign $node column row
    return [Square [lindex [dict get $grid xs] $column] [lindex [dict get $grid ys] $row] $geral::tech::met1_width]
}

# The mcon landing runs along the row, the direction with room for ct.4's end
proc geral::route::Landing {x y} {
    set long [expr {$geral::tech::mcon / 2.0 + $geral::tech::mcon_end}]
    set short [expr {$geral::tech::mcon / 2.0 + $geral::tech::mcon_side}]
    return [list [geral::tech::snap [expr {$x - $long}]] [geral::tech::snap [expr {$y - $short}]] \
        [geral::tech::snap [expr {$x + $long}]] [geral::tech::snap [expr {$y + $short}]]]
}

proc geral::route::Pad {grid node} {
    lassign $node column row
    return [Landing [lindex [dict get $grid xs] $column] [lindex [dict get $grid ys] $row]]
}

proc geral::route::Cut {grid node} {
    lassign $node column row
    return [Square [lindex [dict get $grid xs] $column] [lindex [dict get $grid ys] $row] $geral::tech::mcon]
}

proc geral::route::Segment {grid from to} {
    lassign [Dot $grid $from] ax1 ay1 ax2 ay2
    lassign [Dot $grid $to] bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc geral::route::AccessOk {shapes grid net node} {
    return [expr {[ClearIn $shapes $net m1 [Pad $grid $node]] && [ClearIn $shapes $net mcon [Cut $grid $node]]}]
}

# Steps along a row, and between the n row and the channel row
proc geral::route::Neighbours {grid node} {
    lassign $node column row
    set columns [llength [dict get $grid xs]]
    set next {}
    foreach dc {1 -1} {
        set nc [expr {$column + $dc}]
        if {$nc >= 0 && $nc < $columns} {
            lappend next [list $nc $row]
        }
    }
    if {$row == 0} {
        lappend next [list $column 1]
    } elseif {$row == 1} {
        lappend next [list $column 0]
    }
    return $next
}

# NETS
# Each net grows a tree from its first terminal by breadth-first search,
# one terminal at a time. Routed shapes are added to the shape index, so
# later nets keep their spacing to earlier ones. A terminal that is
# reached lends the tree its other access nodes, because its li1 already
# joins them; a path that leaves from one of those takes a cut there.

proc geral::route::net {shapesVar grid net terminals} {
    upvar 1 $shapesVar shapes
    set tree {}
    set pending [lrange $terminals 1 end]
    set sources {}
    foreach node [dict get [lindex $terminals 0] access] {
        if {[AccessOk $shapes $grid $net $node]} {
            lappend sources $node
        }
    }
    if {$sources eq {}} {
        return 0
    }
    set linked $sources

    while {$pending ne {}} {
        set targets [dict create]
        set index 0
        foreach terminal $pending {
            foreach node [dict get $terminal access] {
                dict set targets $node $index
            }
            incr index
        }
        set starts $tree
        foreach node $linked {
            if {$node ni $starts && [AccessOk $shapes $grid $net $node]} {
                lappend starts $node
            }
        }

        # search
        array unset parent
        set queue {}
        foreach node $starts {
            set parent($node) start
            lappend queue $node
        }
        set reached {}
        while {$queue ne {}} {
            set queue [lassign $queue node]
            if {[dict exists $targets $node] && [AccessOk $shapes $grid $net $node]} {
                set reached $node
                break
            }
            foreach next [Neighbours $grid $node] {
                if {[info exists parent($next)]} {
                    continue
                }
                if {![ClearIn $shapes $net m1 [Segment $grid $node $next]]} {
                    continue
                }
                set parent($next) $node
                lappend queue $next
            }
        }
        if {$reached eq {}} {
            return 0
        }

        # commit the path, with cuts at both ends where they reach li1
        set path [list $reached]
        set node $reached
        while {$parent($node) ne "start"} {
            set node $parent($node)
            lappend path $node
        }
        set first [lindex $path end]
        if {$first ni $tree} {
            Add shapes [list $net mcon {*}[Cut $grid $first]]
            Add shapes [list $net m1 {*}[Pad $grid $first]]
        }
        Add shapes [list $net mcon {*}[Cut $grid $reached]]
        Add shapes [list $net m1 {*}[Pad $grid $reached]]
        Add shapes [list $net m1 {*}[Dot $grid $first]]
        for {set step 1} {$step < [llength $path]} {incr step} {
            Add shapes [list $net m1 {*}[Segment $grid [lindex $path [expr {$step - 1}]] [lindex $path $step]]]
        }
        foreach node $path {
            if {$node ni $tree} {
                lappend tree $node
            }
        }
        set terminal [dict get $targets $reached]
        lappend linked {*}[dict get [lindex $pending $terminal] access]
        set pending [lreplace $pending $terminal $terminal]
    }
    return [Fill shapes $net]
}

# NOTCHES
# Two pieces of one net closer than m1.2 are bridged by their hull.
proc geral::route::Fill {shapesVar net} {
    upvar 1 $shapesVar shapes
    set own {}
    foreach shape [dict get $shapes all] {
        if {[lindex $shape 0] eq $net && [lindex $shape 1] eq "m1"} {
            lappend own [lrange $shape 2 5]
        }
    }
    set count [llength $own]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $own $i]
            set b [lindex $own $j]
            if {[Touching $a $b] || [Distance $a $b] >= $geral::tech::met1_space - 1e-9} {
                continue
            }
            set bridge [Bridge $a $b]
            if {[Covered $bridge $own]} {
                continue
            }
            if {![ClearIn $shapes $net m1 $bridge]} {
                return 0
            }
            Add shapes [list $net m1 {*}$bridge]
            lappend own $bridge
        }
    }
    return 1
}

proc geral::route::Covered {rect rects} {
    lassign $rect x1 y1 x2 y2
    if {$x2 - $x1 < 1e-9 || $y2 - $y1 < 1e-9} {
        return 1
    }
    if {$rects eq {}} {
        return 0
    }
    set rest [lassign $rects first]
    lassign $first fx1 fy1 fx2 fy2
    if {$fx1 >= $x2 || $fx2 <= $x1 || $fy1 >= $y2 || $fy2 <= $y1} {
        return [Covered $rect $rest]
    }
    foreach piece [list \
            [list $x1 $y1 [expr {min($x2, $fx1)}] $y2] \
            [list [expr {max($x1, $fx2)}] $y1 $x2 $y2] \
            [list [expr {max($x1, $fx1)}] $y1 [expr {min($x2, $fx2)}] [expr {min($y2, $fy1)}]] \
            [list [expr {max($x1, $fx1)}] [expr {max($y1, $fy2)}] [expr {min($x2, $fx2)}] $y2]] {
        if {![Covered $piece $rest]} {
            return 0
        }
    }
    return 1
}

# The filler between two facing rectangles, over their common span
proc geral::route::Bridge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}


# PIN SITES
# The crossings of the kit's li1 tracks with the 1.19 and 1.53 met1 tracks
# that each pin's li1 holds, as {x y}: on pads and their tabs, on risers
# (an end riser reaches the edge track) and on bars.

proc geral::route::pin_sites {plan} {
    set half [expr {$geral::tech::mcon / 2.0}]
    set sites [dict create]
    set shapes [li_shapes $plan]
    foreach pin [dict keys [dict get $plan pins]] {
        set rects [lmap shape [lsearch -all -inline -index 0 -exact $shapes $pin] {lindex $shape 2}]
        for {set index 0} {$geral::tech::track_x0 + $index * $geral::tech::track_dx < [dict get $plan width]} {incr index} {
            set x [geral::tech::snap [expr {$geral::tech::track_x0 + $index * $geral::tech::track_dx}]]
            foreach y $geral::tech::pin_rows {
                set cut [Square $x $y $geral::tech::mcon]
                foreach rect $rects {
                    if {[Inside $cut $rect]} {
                        dict lappend sites $pin [list $x $y]
                        break
                    }
                }
            }
        }
    }
    return $sites
}

# The sites kept free for a pin: both rows of one track where a track
# offers both, else the first site. Sites whose landings keep m1.2 from the
# given landings of other nets' pads come first, so that a pin kept on a
# riser does not close the pad beside it.
proc geral::route::Kept {sites {avoid {}}} {
    set clear {}
    set close {}
    foreach site $sites {
        set landing [Landing {*}$site]
        set near 0
        foreach rect $avoid {
            if {[Distance $landing $rect] < $geral::tech::met1_space - 1e-9} {
                set near 1
            }
        }
        if {$near} {
            lappend close $site
        } else {
            lappend clear $site
        }
    }
    if {$clear eq {}} {
        set clear $close
    }
    set byX [dict create]
    foreach site $clear {
        dict lappend byX [lindex $site 0] $site
    }
    dict for {x list} $byX {
        if {[llength $list] > 1} {
            return $list
        }
    }
    return [lrange $clear 0 0]
}

proc geral::route::OnTrack {x} {
    set index [expr {($x - $geral::tech::track_x0) / $geral::tech::track_dx}]
    return [expr {abs($index - round($index)) < 1e-6}]
}

# The track a pin riser offers: its own x, or at a cell end the edge track
proc geral::route::RiserTrack {plan riser} {
    set x [dict get $riser x]
    if {[OnTrack $x]} {
        return $x
    }
    set last [expr {[dict get $plan count] - 1}]
    if {[dict get $riser slot] == -1} {
        return $geral::tech::track_x0
    }
    if {[dict get $riser slot] == $last} {
        return [geral::tech::snap [expr {[dict get $plan width] - $geral::tech::track_x0}]]
    }
    return {}
}

# ROUTING
# Pin landings and single-access cuts are reserved first, then the nets are
# routed in orders that put each net, then each pair, ahead.

proc geral::route::wires {plan} {
    variable order_limit
    set grid [grid $plan]
    set terminals [terminals $plan]
    set nets {}
    dict for {net list} $terminals {
        if {[llength $list] > 1} {
            lappend nets [list $net [llength $list]]
        }
    }
    set nets [lmap entry [lsort -integer -decreasing -index 1 $nets] {lindex $entry 0}]

    # the rails lie beyond m1.2 of every internal row, so they are left out
    set reserved {}
    set padLandings [dict create]
    foreach pad [dict get $plan pads] {
        dict lappend padLandings [dict get $pad net] [Landing [dict get $pad x] $geral::tech::row_channel]
    }
    dict for {net sites} [pin_sites $plan] {
        set avoid {}
        dict for {other landings} $padLandings {
            if {$other ne $net && ![dict exists $plan pins $other]} {
                lappend avoid {*}$landings
            }
        }
        foreach site [Kept $sites $avoid] {
            lappend reserved [list $net pin {*}[Landing {*}$site]]
        }
    }
    # Pads, tabs and bars of pins, and risers of input pins, are kept
    # clear of other nets' met1. Risers and contacts of outputs are not,
    # because an output riser spans every row, so a cell with one in its
    # middle could not be crossed.
    foreach shape [li_shapes $plan] {
        lassign $shape net kind rect
        if {[dict exists $plan pins $net] && ($kind in {pad tab bar strap} || ($kind eq "riser" && [dict get $plan pins $net] eq "input"))} {
            lappend reserved [list $net pinli {*}$rect]
        }
    }
    foreach net $nets {
        foreach terminal [dict get $terminals $net] {
            set access [dict get $terminal access]
            if {[llength $access] == 1} {
                set node [lindex $access 0]
                lappend reserved [list $net mcon {*}[Cut $grid $node]] [list $net m1 {*}[Pad $grid $node]]
            }
        }
    }

    set tried 0
    set failures [dict create]
    set most 0
    foreach order [Orders $nets $order_limit] {
        incr tried
        set shapes [Index $reserved]
        set failed {}
        set done 0
        foreach net $order {
            if {![net shapes $grid $net [dict get $terminals $net]]} {
                set failed $net
                break
            }
            incr done
        }
        if {$failed eq {}} {
            return [dict create shapes [Drop [dict get $shapes all]] order $order tried $tried]
        }
        set most [expr {max($most, $done)}]
        dict incr failures $failed
    }
    return [dict create shapes {} failed $failed failures $failures tried $tried \
        routed $most nets [llength $nets]]
}

# Pin landings and pin li1 only reserve room, and a reserved cut may be
# routed again
proc geral::route::Drop {shapes} {
    set kept {}
    foreach shape $shapes {
        if {[lindex $shape 1] ni {pin pinli} && $shape ni $kept} {
            lappend kept $shape
        }
    }
    return $kept
}

# The given order first, then each net and each pair of nets moved ahead
proc geral::route::Orders {nets limit} {
    set orders [list $nets]
    foreach first $nets {
        lappend orders [linsert [lsearch -all -inline -not -exact $nets $first] 0 $first]
    }
    foreach first $nets {
        foreach second $nets {
            if {$first ne $second} {
                set rest [lsearch -all -inline -not -exact $nets $first]
                set rest [lsearch -all -inline -not -exact $rest $second]
                lappend orders [list $first $second {*}$rest]
            }
        }
    }
    set unique {}
    foreach order $orders {
        if {$order ni $unique} {
            lappend unique $order
        }
    }
    return [lrange $unique 0 [expr {$limit - 1}]]
}

# PAINT
# Rectangles in um, snapped to Magic's 5 nm grid.

proc geral::route::Box {rect} {
    lassign [lmap value $rect {geral::tech::snap $value}] x1 y1 x2 y2
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Properties are read in lambda, which is two database units here
proc geral::route::Units {rect} {
    lassign [magic::tech lambda] numerator denominator
    set scale [expr {200.0 * $numerator / $denominator}]
    return [lmap value $rect {expr {$value * $scale}}]
}

proc geral::route::paint {layer rect} {
    Box $rect
    magic::paint $layer
}

proc geral::route::erase {layer rect} {
    Box $rect
    magic::erase $layer
}

# CONTACTS
# One cut at the outer side of each strip: n cuts low, p cuts high.

proc geral::route::contact_areas {plan} {
    set half [expr {$geral::tech::licon / 2.0}]
    set areas {}
    foreach region [dict get $plan regions] {
        if {![dict get $region contact]} {
            continue
        }
        set strip [dict get $region strip]
        set x [dict get $region x]
        lassign [geral::place::strip_edges $strip [dict get $region width]] bottom top
        if {$strip eq "n"} {
            set low $geral::tech::ncontact_bottom
        } else {
            set low [expr {$geral::tech::pcontact_top - $geral::tech::licon}]
        }
        set high [expr {$low + $geral::tech::licon}]
        if {$low < $bottom + $geral::tech::diff_enclosure - 1e-9 || $high > $top - $geral::tech::diff_enclosure + 1e-9} {
            error "a [dict get $region width] um $strip finger leaves no room for a contact"
        }
        lappend areas [list $strip [dict get $region net] [list [expr {$x - $half}] $low [expr {$x + $half}] $high]]
    }
    return $areas
}

proc geral::route::contacts {plan} {
    foreach area [contact_areas $plan] {
        lassign $area strip net rect
        paint [expr {$strip eq "n" ? "ndiffc" : "pdiffc"}] $rect
    }
}

# LI1
# Every li1 shape of the cell as {net kind rect}: rails, contacts, risers,
# pads, pin tabs and the bars that join a riser to its pad. A pad reaches down to the
# channel row where met1 lands on it, and a pin pad up to the 1.53 track.

proc geral::route::li_shapes {plan {metal {}}} {
    set half [expr {$geral::tech::licon / 2.0}]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set rail [expr {$geral::tech::rail_li / 2.0}]
    set shapes [list \
        [list VGND rail [list 0 -$rail $width $rail]] \
        [list VPWR rail [list 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]]]

    foreach area [contact_areas $plan] {
        lassign $area strip net rect
        lassign $rect x1 low x2 high
        if {$strip eq "n"} {
            set liLow [expr {$low - $geral::tech::li_overhang}]
            set liHigh $geral::tech::ncontact_li_top
        } else {
            set liLow [expr {$low - $geral::tech::li_overhang}]
            set liHigh [expr {$high + $geral::tech::li_overhang}]
        }
        if {$net eq "VGND" && $strip eq "n"} {
            set liLow 0
        } elseif {$net eq "VPWR" && $strip eq "p"} {
            set liHigh $height
        } elseif {$net in {VGND VPWR}} {
            error "$net meets the $strip strip"
        }
        lappend shapes [list $net $strip [list $x1 $liLow $x2 $liHigh]]
    }

    # risers, widened to the edge track where a pin riser ends the cell and
    # stretched over the strap track where a strap ends on them
    set strapEnds {}
    if {[dict exists $plan straps]} {
        foreach strap [dict get $plan straps] {
            lappend strapEnds [list [dict get $strap net] {*}[dict get $strap from]] \
                [list [dict get $strap net] {*}[dict get $strap to]]
        }
    }
    set padBottom [expr {$geral::tech::pad_licon_bottom - $geral::tech::pad_poly_end}]
    set padTop [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon + $geral::tech::pad_poly_end}]
    foreach riser [dict get $plan risers] {
        set net [dict get $riser net]
        set x [dict get $riser x]
        set span [riser_span $plan $riser]
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half}]
        if {[dict exists $plan pins $net]} {
            set track [RiserTrack $plan $riser]
            if {$track ne {}} {
                set x1 [expr {min($x1, $track - $half)}]
                set x2 [expr {max($x2, $track + $half)}]
            }
        }
        set bottom [dict get $span bottom]
        set top [dict get $span top]
        if {[list $net riser [dict get $riser slot]] in $strapEnds} {
            set bottom [expr {min($bottom, $geral::tech::strap_bottom)}]
            set top [expr {max($top, $geral::tech::strap_top)}]
        }
        lappend shapes [list $net riser [list $x1 $bottom $x2 $top]]
        set pad [riser_pad $plan $riser]
        if {$pad ne {}} {
            set px [dict get $pad x]
            lappend shapes [list $net bar [list [expr {min($x, $px) - $half}] $padBottom [expr {max($x, $px) + $half}] $padTop]]
        }
    }

    # straps, and the pads that they join
    set straps [expr {[dict exists $plan straps] ? [dict get $plan straps] : {}}]
    set strapRects {}
    set strapped {}
    foreach strap $straps {
        set net [dict get $strap net]
        set xs [lmap end [list [dict get $strap from] [dict get $strap to]] {StrapX $plan $end}]
        set rect [list [expr {[lindex $xs 0] - $half}] $geral::tech::strap_bottom \
            [expr {[lindex $xs 1] + $half}] $geral::tech::strap_top]
        lappend shapes [list $net strap $rect]
        lappend strapRects [list $net $rect]
        lappend strapped [list $net {*}[dict get $strap from]] [list $net {*}[dict get $strap to]]
    }

    foreach pad [dict get $plan pads] {
        set net [dict get $pad net]
        set x [dict get $pad x]
        set low $padBottom
        set high $padTop
        foreach shape $metal {
            if {[lindex $shape 0] eq $net && [lindex $shape 1] eq "mcon"
                    && [Inside [lrange $shape 2 5] [list [expr {$x - $half}] 0 [expr {$x + $half}] $padTop]]} {
                set low $geral::tech::pad_li_low
            }
        }

        # a pin pad reaches the 1.53 track unless another net's strap passes over it
        set rows $geral::tech::pin_rows
        if {[dict get $pad pin]} {
            set high $geral::tech::pad_li_high
            set raised [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
            if {[NearStrap $strapRects $net $raised]} {
                set high $geral::tech::pad_li_top
                set rows [lrange $rows 0 0]
            }
        }
        if {[list $net pad [dict get $pad column]] in $strapped} {
            set high $geral::tech::strap_top
        }
        lappend shapes [list $net pad [list [expr {$x - $half}] $low [expr {$x + $half}] $high]]
        if {[dict exists $pad site] && abs([dict get $pad site] - $x) > 1e-6} {
            set site [dict get $pad site]
            set tabs {}
            foreach y $rows {
                set tab [list [expr {min($x, $site) - $half}] [expr {$y - $half}] \
                    [expr {max($x, $site) + $half}] [expr {$y + $half}]]
                if {![NearStrap $strapRects $net $tab]} {
                    lappend tabs $tab
                }
            }

            # Tabs on both rows are drawn as one block, because the upper
            # tab alone leaves a notch under it where a bar joins the pad
            if {[llength $tabs] > 1} {
                set tabs [list [list [lindex $tabs 0 0] [lindex $tabs 0 1] [lindex $tabs end 2] [lindex $tabs end 3]]]
            }
            foreach tab $tabs {
                lappend shapes [list $net tab $tab]
            }
        }
    }
    return [lmap shape $shapes {
        lassign $shape net kind rect
        list $net $kind [lmap value $rect {geral::tech::snap $value}]
    }]
}

# The x of a strap end, {pad COLUMN} or {riser SLOT}
proc geral::route::StrapX {plan end} {
    lassign $end kind index
    if {$kind eq "pad"} {
        return [dict get [lindex [dict get $plan columns] $index] x]
    }
    return [dict get $plan slots $index]
}

# Whether a shape of one net comes within li.3 of another net's strap
proc geral::route::NearStrap {straps net rect} {
    foreach strap $straps {
        lassign $strap other strapRect
        if {$other ne $net && [Distance $strapRect $rect] < $geral::tech::li_space - 1e-9} {
            return 1
        }
    }
    return 0
}

proc geral::route::li {plan metal} {
    foreach shape [li_shapes $plan $metal] {
        paint locali [lindex $shape 2]
    }
}

# POLY
# Each gate column runs from its strip to the pad row; the pad sits on one
# column of a run and a bar joins the others at the pad row.

proc geral::route::poly_shapes {plan} {
    set licon [expr {$geral::tech::licon / 2.0}]
    set padBottom [expr {$geral::tech::pad_licon_bottom - $geral::tech::pad_poly_end}]
    set padTop [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon + $geral::tech::pad_poly_end}]
    set middle [expr {$geral::tech::pad_licon_bottom + $licon}]
    set bar [expr {$geral::tech::join_poly / 2.0}]
    set padHalf [expr {$licon + $geral::tech::pad_poly_side}]
    set shapes {}
    dict for {id device} [dict get $plan devices] {
        set x [dict get $device x]
        set gate [expr {[dict get $device l] / 2.0}]
        lassign [geral::place::strip_edges [dict get $device strip] [dict get $device w]] bottom top
        if {[dict get $device strip] eq "n"} {
            set span [list [expr {$bottom - $geral::tech::poly_overhang}] $middle]
        } else {
            set span [list $middle [expr {$top + $geral::tech::poly_overhang}]]
        }
        lappend shapes [list poly [list [expr {$x - $gate}] [lindex $span 0] [expr {$x + $gate}] [lindex $span 1]]]
    }
    foreach pad [dict get $plan pads] {
        set x [dict get $pad x]
        set xs [dict get $pad xs]
        lappend shapes [list poly [list [expr {$x - $padHalf}] $padBottom [expr {$x + $padHalf}] $padTop]]
        if {[llength $xs] > 1} {
            set reach [expr {[MaxLength $plan [dict get $pad columns]] / 2.0}]
            lappend shapes [list poly [list [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$middle - $bar}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$middle + $bar}]]]
        }
        lappend shapes [list polycont [list [expr {$x - $licon}] $geral::tech::pad_licon_bottom \
            [expr {$x + $licon}] [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon}]]]
    }
    return [lmap shape $shapes {
        lassign $shape layer rect
        list $layer [lmap value $rect {geral::tech::snap $value}]
    }]
}

proc geral::route::MaxLength {plan columns} {
    set length 0
    dict for {id device} [dict get $plan devices] {
        if {[dict get $device column] in $columns} {
            set length [expr {max($length, [dict get $device l])}]
        }
    }
    return $length
}

proc geral::route::poly {plan} {
    foreach shape [poly_shapes $plan] {
        paint {*}$shape
    }
}

# RAILS, WELLS AND MARKERS

proc geral::route::frame {plan} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set metal [expr {$geral::tech::rail_met1 / 2.0}]
    foreach y [list 0 $height] {
        paint metal1 [list 0 [expr {$y - $metal}] $width [expr {$y + $metal}]]
        foreach x [rail_mcons $plan] {
            paint mcon [Square $x $y $geral::tech::mcon]
        }
    }
    set overhang $geral::tech::nwell_overhang
    paint nwell [list -$overhang $geral::tech::nwell_bottom [expr {$width + $overhang}] $geral::tech::nwell_top]
    paint pwell [Square $geral::tech::track_x0 0 $geral::tech::mcon]

    # implants, hvtp and the standard-cell marker go out through Magic's mask hints
    magic::property FIXED_BBOX [Units [list 0 0 $width $height]]
    magic::property MASKHINTS_NSDM [Units [list 0 $geral::tech::nsdm_bottom $width $geral::tech::nsdm_top]]
    magic::property MASKHINTS_PSDM [Units [list 0 $geral::tech::psdm_bottom $width $geral::tech::psdm_top]]
    magic::property MASKHINTS_HVTP [Units [hvtp $width]]
    magic::property MASKHINTS_STDCELL [Units [list 0 0 $width $height]]
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
}

# The hvtp strip and its two legs, as one list of boxes
proc geral::route::hvtp {width} {
    set leg $geral::tech::hvtp_leg
    return [list 0 $geral::tech::hvtp_bottom $width $geral::tech::hvtp_top \
        0 $geral::tech::hvtp_leg_bottom $leg $geral::tech::hvtp_bottom \
        [expr {$width - $leg}] $geral::tech::hvtp_leg_bottom $width $geral::tech::hvtp_bottom]
}

# MET1

proc geral::route::metal {shapes} {
    foreach shape $shapes {
        lassign $shape net layer
        set rect [lrange $shape 2 5]
        if {$net in {VGND VPWR}} {
            continue
        }
        switch -- $layer {
            m1 {paint metal1 $rect}
            mcon {paint mcon $rect}
        }
    }
}

# PINS
# Kit order: inputs, VGND, VNB, VPB, VPWR, outputs. A pin label sits on a
# free crossing of its li1.

proc geral::route::pins {plan description sites} {
    set height [dict get $plan height]
    set index 0
    set pins [dict get $description pins]
    set inputs [dict keys [dict filter $pins value input]]
    set outputs [dict keys [dict filter $pins value output]]
    foreach name $inputs {
        Port [incr index] $name input signal locali [Square {*}[lindex [dict get $sites $name] 0] $geral::tech::mcon]
    }
    set x $geral::tech::track_x0
    Port [incr index] VGND inout ground metal1 [Square $x 0 $geral::tech::mcon]
    Port [incr index] VNB inout ground pwell [Square $x 0 $geral::tech::mcon]
    Port [incr index] VPB inout power nwell [Square $x $height $geral::tech::mcon]
    Port [incr index] VPWR inout power metal1 [Square $x $height $geral::tech::mcon]
    foreach name $outputs {
        Port [incr index] $name output signal locali [Square {*}[lindex [dict get $sites $name] 0] $geral::tech::mcon]
    }
}

proc geral::route::Port {index name direction use layer rect} {
    Box $rect
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port make $index
    magic::port $index class $direction
    magic::port $index use $use
}

# CHECKS
# Free crossings: track crossings inside a pin's li1 where an mcon with its
# ct.4 met1 landing, along the row or across it, keeps m1.2 from every
# other net's met1.

proc geral::route::free_crossings {plan li metal} {
    set width [dict get $plan width]
    set result [dict create]
    foreach pin [dict keys [dict get $plan pins]] {
        set free {}
        set rects [lmap shape [lsearch -all -inline -index 0 -exact $li $pin] {Rect [lindex $shape 2]}]
        set others [lmap shape $metal {
            if {[lindex $shape 1] ne "m1" || [lindex $shape 0] eq $pin} {
                continue
            }
            Rect [lrange $shape 2 end]
        }]
        for {set index 0} {$geral::tech::track_x0 + $index * $geral::tech::track_dx < $width} {incr index} {
            set x [geral::tech::snap [expr {$geral::tech::track_x0 + $index * $geral::tech::track_dx}]]
            foreach y $geral::tech::met1_rows {
                set cut [Square $x $y $geral::tech::mcon]
                set held 0
                foreach rect $rects {
                    if {[Inside $cut $rect]} {
                        set held 1
                    }
                }
                if {!$held} {
                    continue
                }
                foreach landing [list [Landing $x $y] [Across $x $y]] {
                    set clear 1
                    foreach other $others {
                        if {[Distance $other $landing] < $geral::tech::met1_space - 1e-9} {
                            set clear 0
                            break
                        }
                    }
                    if {$clear} {
                        lappend free [list $x $y]
                        break
                    }
                }
            }
        }
        dict set result $pin $free
    }
    return $result
}

# The mcon landing turned across the row
proc geral::route::Across {x y} {
    lassign [Landing $x $y] x1 y1 x2 y2
    set dx [expr {($x2 - $x1) / 2.0}]
    set dy [expr {($y2 - $y1) / 2.0}]
    return [list [geral::tech::snap [expr {$x - $dy}]] [geral::tech::snap [expr {$y - $dx}]] \
        [geral::tech::snap [expr {$x + $dy}]] [geral::tech::snap [expr {$y + $dx}]]]
}

# Other nets' met1 that lies over a pin's li1, as {net pin} pairs
proc geral::route::over_pins {plan li metal} {
    set found {}
    foreach shape $li {
        lassign $shape pin kind rect
        if {![dict exists $plan pins $pin] || $kind eq "rail"} {
            continue
        }
        lassign [Rect $rect] x1 y1 x2 y2
        foreach other $metal {
            lassign $other net layer
            if {$layer ne "m1" || $net eq $pin} {
                continue
            }
            lassign [Rect [lrange $other 2 end]] ox1 oy1 ox2 oy2
            if {$ox1 < $x2 - 1e-9 && $x1 < $ox2 - 1e-9 && $oy1 < $y2 - 1e-9 && $y1 < $oy2 - 1e-9
                    && [list $net $pin] ni $found} {
                lappend found [list $net $pin]
            }
        }
    }
    return $found
}

# Interior met1 tracks with no met1 within m1.2 of a wire on them
proc geral::route::free_tracks {metal} {
    set reach [expr {$geral::tech::met1_width / 2.0 + $geral::tech::met1_space}]
    set free {}
    foreach y $geral::tech::met1_rows {
        set blocked 0
        foreach shape $metal {
            if {[lindex $shape 1] ne "m1" || [lindex $shape 0] in {VGND VPWR}} {
                continue
            }
            lassign [Rect [lrange $shape 2 end]] x1 y1 x2 y2
            if {$y1 < $y + $reach - 1e-9 && $y2 > $y - $reach + 1e-9} {
                set blocked 1
            }
        }
        if {!$blocked} {
            lappend free $y
        }
    }
    return $free
}

# Drawn shapes outside the cell boundary, as {layer rect}
proc geral::route::outside {plan shapes} {
    set cell [list 0 0 [dict get $plan width] [dict get $plan height]]
    set found {}
    foreach shape $shapes {
        lassign $shape layer rect
        if {![Inside [Rect $rect] $cell]} {
            lappend found $shape
        }
    }
    return $found
}
