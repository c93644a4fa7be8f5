namespace eval geral::route {
    variable order_limit 200       ;# net orders tried for one plan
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

# A met1 rectangle is clear when it keeps m1.2 from other nets. Gaps
# within one net are filled once the net is routed.
proc geral::route::Clear {shapes net layer rect} {
    set space [expr {$layer eq "mcon" ? $geral::tech::mcon_space : $geral::tech::met1_space}]
    foreach shape $shapes {
        if {[lindex $shape 1] ne $layer} {
            continue
        }
        set other [lrange $shape 2 5]
        if {$layer eq "mcon"} {
            if {$other eq $rect} {
                continue
            }
        } elseif {[lindex $shape 0] eq $net} {
            continue
        }
        if {[Distance $other $rect] < $space - 1e-9} {
            return 0
        }
    }
    return 1
}

# GRID
# Columns every half gate pitch, rows on the kit's met1 tracks.

proc geral::route::grid {plan} {
    set step [expr {$geral::tech::gate_pitch / 2.0}]
    set origin [expr {[dict get $plan first] - $step}]
    set count [expr {2 * [llength [dict get $plan columns]] + 1}]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [geral::tech::snap [expr {$origin + $step * $index}]]
    }
    return [dict create xs $xs ys $geral::tech::met1_rows origin $origin step $step]
}

proc geral::route::Column {grid x} {
    set index [expr {round(($x - [dict get $grid origin]) / [dict get $grid step])}]
    if {abs([lindex [dict get $grid xs] $index] - $x) > 1e-6} {
        error "x $x is off the routing grid"
    }
    return $index
}

proc geral::route::Row {y} {
    set index [lsearch -real $geral::tech::met1_rows $y]
    if {$index < 0} {
        error "y $y is not a met1 row"
    }
    return $index
}

# TERMINALS
# A terminal is a piece of li1 that an mcon can reach at its access nodes.

proc geral::route::terminals {plan} {
    set grid [grid $plan]
    set terminals [dict create]
    foreach region [dict get $plan regions] {
        set net [dict get $region net]
        if {![dict get $region contact] || $net in {VGND VPWR}} {
            continue
        }
        set column [Column $grid [dict get $region x]]
        if {[dict get $region strip] eq "n"} {
            set access [list [list $column [Row $geral::tech::row_n]]]
        } else {
            set access {}
            foreach y $geral::tech::rows_p {
                lappend access [list $column [Row $y]]
            }
        }
        dict lappend terminals $net [dict create kind region strip [dict get $region strip] x [dict get $region x] access $access]
    }
    # a spine makes one terminal of the two ends it joins
    foreach spine [dict get $plan spines] {
        set net [dict get $spine net]
        set joined {}
        set access {}
        foreach terminal [dict get $terminals $net] {
            if {[dict get $terminal kind] eq "region" && abs([dict get $terminal x] - [dict get $spine x]) < 1e-6} {
                lappend access {*}[dict get $terminal access]
            } else {
                lappend joined $terminal
            }
        }
        lappend joined [dict create kind spine x [dict get $spine x] access $access]
        dict set terminals $net $joined
    }
    foreach pad [dict get $plan pads] {
        set column [Column $grid [dict get $pad x]]
        dict lappend terminals [dict get $pad net] [dict create kind pad x [dict get $pad x] \
            access [list [list $column [Row $geral::tech::row_pad]]]]
    }
    return $terminals
}

# CONGESTION
# The most met1 nets over one grid column, and their summed spans, for
# ranking strip orders before any routing is tried.

proc geral::route::congestion {plan} {
    set grid [grid $plan]
    set count [llength [dict get $grid xs]]
    set load [lrepeat $count 0]
    set total 0
    dict for {net terminals} [terminals $plan] {
        if {[llength $terminals] < 2} {
            continue
        }
        set columns {}
        foreach terminal $terminals {
            foreach node [dict get $terminal access] {
                lappend columns [lindex $node 0]
            }
        }
        set low [tcl::mathfunc::min {*}$columns]
        set high [tcl::mathfunc::max {*}$columns]
        incr total [expr {$high - $low}]
        for {set column $low} {$column <= $high} {incr column} {
            lset load $column [expr {[lindex $load $column] + 1}]
        }
    }
    return [list [tcl::mathfunc::max {*}$load] $total]
}

# FIXED SHAPES

proc geral::route::fixed {plan} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set half [expr {$geral::tech::rail_met1 / 2.0}]
    set shapes [list \
        [list VGND m1 0 -$half $width $half] \
        [list VPWR m1 0 [expr {$height - $half}] $width [expr {$height + $half}]]]
    foreach x [rail_mcons $plan] {
        foreach net {VGND VPWR} y [list 0 $height] {
            lappend shapes [list $net mcon {*}[Square $x $y $geral::tech::mcon]]
        }
    }
    return $shapes
}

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

# The mcon pad runs along the row, the direction with room for ct.4's end
proc geral::route::Pad {grid node} {
    lassign $node column row
    set x [lindex [dict get $grid xs] $column]
    set y [lindex [dict get $grid ys] $row]
    set long [expr {$geral::tech::mcon / 2.0 + $geral::tech::mcon_end}]
    set short [expr {$geral::tech::mcon / 2.0 + $geral::tech::mcon_side}]
    return [list [geral::tech::snap [expr {$x - $long}]] [geral::tech::snap [expr {$y - $short}]] \
        [geral::tech::snap [expr {$x + $long}]] [geral::tech::snap [expr {$y + $short}]]]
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
    return [expr {[Clear $shapes $net m1 [Pad $grid $node]] && [Clear $shapes $net mcon [Cut $grid $node]]}]
}

# NETS
# Each net grows a tree from its first terminal by breadth-first search,
# one terminal at a time. Routed shapes are added to the list, so later
# nets keep their spacing to earlier ones.

proc geral::route::net {shapesVar grid net terminals} {
    upvar 1 $shapesVar shapes
    set columns [llength [dict get $grid xs]]
    set rows [llength [dict get $grid ys]]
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

    while {$pending ne {}} {
        set targets [dict create]
        set index 0
        foreach terminal $pending {
            foreach node [dict get $terminal access] {
                dict set targets $node $index
            }
            incr index
        }
        set starts [expr {$tree eq {} ? $sources : $tree}]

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
            lassign $node column row
            foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
                set next [list [expr {$column + $dc}] [expr {$row + $dr}]]
                lassign $next nc nr
                if {$nc < 0 || $nr < 0 || $nc >= $columns || $nr >= $rows || [info exists parent($next)]} {
                    continue
                }
                if {![Clear $shapes $net m1 [Segment $grid $node $next]]} {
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
        if {$tree eq {}} {
            lappend shapes [list $net mcon {*}[Cut $grid $first]] [list $net m1 {*}[Pad $grid $first]]
        }
        lappend shapes [list $net mcon {*}[Cut $grid $reached]] [list $net m1 {*}[Pad $grid $reached]]
        lappend shapes [list $net m1 {*}[Dot $grid $first]]
        for {set step 1} {$step < [llength $path]} {incr step} {
            lappend shapes [list $net m1 {*}[Segment $grid [lindex $path [expr {$step - 1}]] [lindex $path $step]]]
        }
        foreach node $path {
            if {$node ni $tree} {
                lappend tree $node
            }
        }
        set pending [lreplace $pending [dict get $targets $reached] [dict get $targets $reached]]
    }
    return [Fill shapes $net]
}

# NOTCHES
# Two pieces of one net closer than m1.2 are bridged by their hull.
proc geral::route::Fill {shapesVar net} {
    upvar 1 $shapesVar shapes
    set own {}
    foreach shape $shapes {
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
            if {![Clear $shapes $net m1 $bridge]} {
                return 0
            }
            lappend shapes [list $net m1 {*}$bridge]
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

    # reserve every cut that has a single place to go
    set reserved [fixed $plan]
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
    foreach order [Orders $nets $order_limit] {
        incr tried
        set shapes $reserved
        set failed {}
        foreach net $order {
            if {![net shapes $grid $net [dict get $terminals $net]]} {
                set failed $net
                break
            }
        }
        if {$failed eq {}} {
            return [dict create shapes $shapes order $order tried $tried]
        }
    }
    return [dict create shapes {} failed $failed tried $tried]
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
    return [lrange [lsort -unique -command {apply {{a b} {string compare $a $b}}} $orders] 0 [expr {$limit - 1}]]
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
# Contacts sit low in the n strip and high in the p strip, so that their
# li1 clears the rails and the pad row by li.3.

proc geral::route::contact_span {strip width} {
    lassign [geral::place::strip_edges $strip $width] bottom top
    if {$strip eq "n"} {
        set low $geral::tech::diff_contact_bottom
        set high [expr {min($top - $geral::tech::diff_enclosure, $geral::tech::ndiff_contact_top_max)}]
    } else {
        set low [expr {max($bottom + $geral::tech::diff_enclosure, $geral::tech::pdiff_contact_bottom_min)}]
        set high $geral::tech::pdiff_contact_top
    }
    if {$high - $low < $geral::tech::licon - 1e-9} {
        error "a $width um $strip finger leaves no room for a contact"
    }
    return [list $low $high]
}

# Each contacted region as {strip net rect}, the rect being the licon area
proc geral::route::contact_areas {plan} {
    set half [expr {$geral::tech::licon / 2.0}]
    set areas {}
    foreach region [dict get $plan regions] {
        if {![dict get $region contact]} {
            continue
        }
        set strip [dict get $region strip]
        set x [dict get $region x]
        lassign [contact_span $strip [dict get $region width]] low high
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
# Every li1 shape of the cell as {net kind rect}: rails, contacts, spines
# and pads. Drawing and the pin tabs work from this one list.

proc geral::route::li_shapes {plan} {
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
        set liLow [expr {$low - $geral::tech::li_overhang}]
        set liHigh [expr {$high + $geral::tech::li_overhang}]
        if {$net eq "VGND" && $strip eq "n"} {
            set liLow 0
        } elseif {$net eq "VPWR" && $strip eq "p"} {
            set liHigh $height
        } elseif {$net in {VGND VPWR}} {
            error "$net meets the $strip strip"
        }
        lappend shapes [list $net $strip [list $x1 $liLow $x2 $liHigh]]
    }

    # spines on the outer side of an end contact, clear of the first pad
    foreach spine [dict get $plan spines] {
        set x [dict get $spine x]
        set inner [expr {$half + $geral::tech::li_space - $geral::tech::gate_pitch / 2.0}]
        if {[dict get $spine end] eq "left"} {
            set span [list [expr {$x - $inner - $geral::tech::li_width}] [expr {$x - $inner}]]
        } else {
            set span [list [expr {$x + $inner}] [expr {$x + $inner + $geral::tech::li_width}]]
        }
        set low [expr {$geral::tech::diff_contact_bottom - $geral::tech::li_overhang}]
        set high [expr {$geral::tech::pdiff_contact_top + $geral::tech::li_overhang}]
        lappend shapes [list [dict get $spine net] spine [list [lindex $span 0] $low [lindex $span 1] $high]]
    }

    set padBottom [expr {$geral::tech::pad_licon_bottom - $geral::tech::pad_poly_end}]
    set padTop [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon + $geral::tech::pad_poly_end}]
    foreach pad [dict get $plan pads] {
        set x [dict get $pad x]
        lappend shapes [list [dict get $pad net] pad [list [expr {$x - $half}] $padBottom [expr {$x + $half}] $padTop]]
    }
    return $shapes
}

# PIN TABS
# A pin's li1 is widened, where li.3 allows, until it holds an mcon
# centred on a crossing of the kit's li1 and met1 tracks. Pins that no
# widening can serve are returned as misses.

proc geral::route::pin_tabs {plan description} {
    set shapes [li_shapes $plan]
    set tabs {}
    set misses {}
    set pins [dict keys [dict get $description pins]]
    set half [expr {$geral::tech::mcon / 2.0}]
    foreach pin $pins {
        set done 0
        foreach shape $shapes {
            lassign $shape net kind rect
            if {$net ne $pin} {
                continue
            }
            lassign $rect x1 y1 x2 y2
            foreach y [Tracks $geral::tech::track_y0 $geral::tech::track_dy $y1 $y2] {
                if {$y - $half < $y1 - 1e-9 || $y + $half > $y2 + 1e-9} {
                    continue
                }
                foreach x [Nearest [expr {($x1 + $x2) / 2.0}]] {
                    set wide [lmap value [list [expr {min($x1, $x - $half)}] $y1 [expr {max($x2, $x + $half)}] $y2] {
                        geral::tech::snap $value
                    }]
                    if {[LiClear [concat $shapes $tabs] $net $wide]} {
                        if {$wide ne $rect} {
                            lappend tabs [list $net tab $wide]
                        }
                        set done 1
                        break
                    }
                }
                if {$done} {
                    break
                }
            }
            if {$done} {
                break
            }
        }
        if {!$done} {
            lappend misses $pin
        }
    }
    return [dict create tabs $tabs misses $misses]
}

proc geral::route::Tracks {origin step low high} {
    set values {}
    for {set index [expr {int(ceil(($low - $origin) / $step - 1e-9))}]} {$origin + $index * $step <= $high + 1e-9} {incr index} {
        lappend values [geral::tech::snap [expr {$origin + $index * $step}]]
    }
    return $values
}

# The two li1 tracks either side of x, nearest first
proc geral::route::Nearest {x} {
    set step $geral::tech::track_dx
    set index [expr {floor(($x - $geral::tech::track_x0) / $step)}]
    set below [geral::tech::snap [expr {$geral::tech::track_x0 + $index * $step}]]
    set above [geral::tech::snap [expr {$below + $step}]]
    if {$x - $below <= $above - $x} {
        return [list $below $above]
    }
    return [list $above $below]
}

proc geral::route::LiClear {shapes net rect} {
    foreach shape $shapes {
        lassign $shape other kind otherRect
        if {$other eq $net} {
            continue
        }
        if {[Distance $otherRect $rect] < $geral::tech::li_space - 1e-9} {
            return 0
        }
    }
    return 1
}

proc geral::route::li {plan description} {
    set access [pin_tabs $plan $description]
    foreach shape [concat [li_shapes $plan] [dict get $access tabs]] {
        paint locali [lindex $shape 2]
    }
    return [dict get $access misses]
}

# POLY
# Every column carries one pad in the channel. A full column runs from
# strip to strip; a half column stops at its pad.

proc geral::route::poly {plan} {
    set gate [expr {$geral::tech::length / 2.0}]
    set licon [expr {$geral::tech::licon / 2.0}]
    set padBottom [expr {$geral::tech::pad_licon_bottom - $geral::tech::pad_poly_end}]
    set padTop [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon + $geral::tech::pad_poly_end}]
    set padHalf [expr {$licon + $geral::tech::pad_poly_side}]
    foreach pad [dict get $plan pads] {
        set x [dict get $pad x]
        set column [dict get $pad column]
        set nTop $padBottom
        set pBottom $padTop
        dict for {id device} [dict get $plan devices] {
            if {[dict get $device column] != $column} {
                continue
            }
            lassign [geral::place::strip_edges [dict get $device strip] [dict get $device w]] bottom top
            if {[dict get $device strip] eq "n"} {
                set nTop $top
            } else {
                set pBottom $bottom
            }
        }
        paint poly [list [expr {$x - $gate}] $nTop [expr {$x + $gate}] $pBottom]
        paint poly [list [expr {$x - $padHalf}] $padBottom [expr {$x + $padHalf}] $padTop]
        paint polycont [list [expr {$x - $licon}] $geral::tech::pad_licon_bottom [expr {$x + $licon}] [expr {$geral::tech::pad_licon_bottom + $geral::tech::licon}]]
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

    # the implants and the standard-cell marker go out through Magic's mask hints
    magic::property FIXED_BBOX [Units [list 0 0 $width $height]]
    magic::property MASKHINTS_NSDM [Units [list 0 $geral::tech::nsdm_bottom $width $geral::tech::nsdm_top]]
    magic::property MASKHINTS_PSDM [Units [list 0 $geral::tech::psdm_bottom $width $geral::tech::psdm_top]]
    magic::property MASKHINTS_STDCELL [Units [list 0 0 $width $height]]
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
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
# Kit order: inputs, VGND, VNB, VPB, VPWR, outputs.

proc geral::route::pins {plan description} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set index 0
    set pins [dict get $description pins]
    set inputs [dict keys [dict filter $pins value input]]
    set outputs [dict keys [dict filter $pins value output]]
    foreach name $inputs {
        Port [incr index] $name input signal locali [PinRect $plan $name]
    }
    set x $geral::tech::track_x0
    Port [incr index] VGND inout ground metal1 [Square $x 0 $geral::tech::mcon]
    Port [incr index] VNB inout ground pwell [Square $x 0 $geral::tech::mcon]
    Port [incr index] VPB inout power nwell [Square $x $height $geral::tech::mcon]
    Port [incr index] VPWR inout power metal1 [Square $x $height $geral::tech::mcon]
    foreach name $outputs {
        Port [incr index] $name output signal locali [PinRect $plan $name]
    }
}

proc geral::route::Port {index name direction use layer rect} {
    Box $rect
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port make $index
    magic::port $index class $direction
    magic::port $index use $use
}

# A pin label sits on a pad, else on its first contact
proc geral::route::PinRect {plan name} {
    foreach pad [dict get $plan pads] {
        if {[dict get $pad net] eq $name} {
            return [Square [dict get $pad x] $geral::tech::row_pad $geral::tech::licon]
        }
    }
    foreach area [contact_areas $plan] {
        lassign $area strip net rect
        if {$net eq $name} {
            lassign $rect x1 low x2 high
            return [list $x1 $low $x2 [expr {$low + $geral::tech::licon}]]
        }
    }
    error "pin $name has no li1 shape"
}
