namespace eval geral::place {
    variable candidate_limit 60    ;# strip orders handed to the router, best first
    variable sequence_limit 40     ;# distinct gate sequences kept for each strip
}

# STRIP ORDERS
# Each strip's devices form a multigraph on their diffusion nets. Trails of
# both strips are paired and aligned into columns, and the pairs are ranked
# by breaks, then columns, then how many nets need met1.

proc geral::place::candidates {description} {
    variable candidate_limit
    variable sequence_limit
    set devices [geral::network::devices $description]
    set strips {}
    foreach strip {n p} {
        set edges [lsearch -all -inline -index 1 -exact [Pairs $devices] $strip]
        set edges [lmap pair $edges {lindex $pair 0}]
        set seen [dict create]
        set kept {}
        foreach trail [geral::euler::trails $edges] {
            set signature [Signature $edges $trail]
            if {[dict exists $seen $signature]} {
                continue
            }
            dict set seen $signature 1
            lappend kept $trail
            if {[llength $kept] >= $sequence_limit} {
                break
            }
        }
        if {$kept eq {}} {
            error "[dict get $description name]: no trail covers the $strip strip"
        }
        dict set strips $strip [dict create edges $edges trails $kept]
    }

    set ranked {}
    foreach nTrail [dict get $strips n trails] {
        set nEdges [dict get $strips n edges]
        set nLabels [geral::euler::labels $nEdges $nTrail]
        foreach pTrail [dict get $strips p trails] {
            set pEdges [dict get $strips p edges]
            set pLabels [geral::euler::labels $pEdges $pTrail]
            set columns [geral::euler::align $nLabels $pLabels]
            set breaks [expr {[geral::euler::breaks $nTrail] + [geral::euler::breaks $pTrail]}]
            lappend ranked [list $breaks [llength $columns] $nTrail $pTrail $columns]
        }
    }
    set ranked [lsort -integer -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    set result {}
    foreach entry [lrange $ranked 0 [expr {$candidate_limit - 1}]] {
        lassign $entry breaks count nTrail pTrail columns
        lappend result [dict create breaks $breaks columns $columns \
            n [dict create edges [dict get $strips n edges] trail $nTrail] \
            p [dict create edges [dict get $strips p edges] trail $pTrail]]
    }
    return $result
}

proc geral::place::Pairs {devices} {
    return [lmap device $devices {list $device [dict get $device strip]}]
}

proc geral::place::Signature {edges trail} {
    set gates [dict create]
    foreach edge $edges {
        dict set gates [dict get $edge id] [dict get $edge gate]
    }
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

# COLUMN COUNT
# The gate columns that a description will take, before any layout.

proc geral::place::column_count {description} {
    return [llength [dict get [lindex [candidates $description] 0] columns]]
}

# PLAN
# Columns get x positions, every diffusion node between two gates becomes
# a region, and each region whose net is used elsewhere gets a contact.

proc geral::place::plan {description candidate} {
    set pitch $geral::tech::gate_pitch
    set columns [dict get $candidate columns]
    set count [llength $columns]
    set span [expr {$pitch * ($count - 1) + 2 * ($pitch / 2 + $geral::tech::end_margin)}]
    set sites [geral::tech::sites $span]
    set width [geral::tech::snap [expr {$sites * $geral::tech::site}]]
    set first [geral::tech::snap [expr {($width - $pitch * ($count - 1)) / 2.0}]]

    set plan [dict create cell [dict get $description name] width $width height $geral::tech::height \
        sites $sites first $first columns {} devices {} regions {} pads {}]
    set deviceByStrip [dict create n {} p {}]
    foreach strip {n p} {
        set edges [dict get $candidate $strip edges]
        foreach edge $edges {
            dict set deviceByStrip $strip [dict get $edge id] $edge
        }
    }

    # columns and devices
    set gates [dict create n {} p {}]
    set index 0
    foreach column $columns {
        set x [geral::tech::snap [expr {$first + $pitch * $index}]]
        set entry [dict create x $x index $index]
        foreach strip {n p} slot $column {
            lassign $slot label position
            dict set entry $strip $label
        }
        dict lappend plan columns $entry
        incr index
    }
    foreach strip {n p} {
        set trail [dict get $candidate $strip trail]
        set position 0
        set steps [lsearch -all -inline -not -exact $trail break]
        foreach step $steps {
            lassign $step id from to
            set column [ColumnOf $columns $strip $position]
            set x [geral::tech::snap [expr {$first + $pitch * $column}]]
            set device [dict merge [dict get $deviceByStrip $strip $id] [dict create x $x column $column left $from right $to]]
            dict set plan devices $id $device
            dict lappend gates $strip $device
            incr position
        }
    }

    # regions
    set uses [Uses $plan $description]
    foreach strip {n p} {
        set trail [dict get $candidate $strip trail]
        set pieces [Pieces $trail]
        set devices [dict get $gates $strip]
        set cursor 0
        foreach piece $pieces {
            set pieceDevices [lrange $devices $cursor [expr {$cursor + [llength $piece] - 1}]]
            incr cursor [llength $piece]
            foreach region [PieceRegions $strip $pieceDevices] {
                dict lappend plan regions $region
            }
        }
    }
    set counts [dict create]
    foreach region [dict get $plan regions] {
        dict incr counts [dict get $region net]
    }
    set marked {}
    foreach region [dict get $plan regions] {
        set net [dict get $region net]
        dict set region contact [expr {[dict get $uses $net] > 0 || [dict get $counts $net] > 1}]
        lappend marked $region
    }
    dict set plan regions $marked

    # spines
    # Where both strips end in one net, li1 along the outer edge joins them
    dict set plan spines {}
    set xs [lmap region [dict get $plan regions] {dict get $region x}]
    set edges [dict create left [tcl::mathfunc::min {*}$xs] right [tcl::mathfunc::max {*}$xs]]
    foreach end {left right} {
        set ends [dict create]
        foreach region [dict get $plan regions] {
            if {[dict get $region end] eq $end && [dict get $region contact]
                    && abs([dict get $region x] - [dict get $edges $end]) < 1e-6} {
                dict set ends [dict get $region strip] $region
            }
        }
        if {[dict size $ends] != 2} {
            continue
        }
        set net [dict get $ends n net]
        if {$net ne [dict get $ends p net] || $net in {VGND VPWR}} {
            continue
        }
        if {abs([dict get $ends n x] - [dict get $ends p x]) > 1e-6} {
            continue
        }
        dict lappend plan spines [dict create net $net end $end x [dict get $ends n x]]
    }

    # pads
    foreach column [dict get $plan columns] {
        set nGate [dict get $column n]
        set pGate [dict get $column p]
        set gate [expr {$nGate ni {none gap} ? $nGate : $pGate}]
        if {$gate in {none gap}} {
            continue
        }
        if {$nGate ni {none gap} && $pGate ni {none gap} && $nGate ne $pGate} {
            error "[dict get $plan cell]: column [dict get $column index] joins $nGate and $pGate"
        }
        set kind [expr {$nGate in {none gap} ? "p" : ($pGate in {none gap} ? "n" : "both")}]
        dict lappend plan pads [dict create x [dict get $column x] net $gate kind $kind column [dict get $column index]]
    }
    return $plan
}

proc geral::place::ColumnOf {columns strip position} {
    set index 0
    set slot [expr {$strip eq "n" ? 0 : 1}]
    foreach column $columns {
        if {[lindex $column $slot 1] == $position} {
            return $index
        }
        incr index
    }
    error "gate $position of the $strip strip has no column"
}

proc geral::place::Pieces {trail} {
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

# A net needs a contact when it is a rail, a pin, a gate, or meets
# diffusion in more than one region.
proc geral::place::Uses {plan description} {
    set uses [dict create]
    dict for {id device} [dict get $plan devices] {
        dict incr uses [dict get $device gate] 2
        dict incr uses [dict get $device left] 0
        dict incr uses [dict get $device right] 0
    }
    foreach pin [dict keys [dict get $description pins]] {
        dict incr uses $pin 2
    }
    dict incr uses VGND 2
    dict incr uses VPWR 2
    return $uses
}

proc geral::place::PieceRegions {strip devices} {
    set half [expr {$geral::tech::gate_pitch / 2.0}]
    set regions {}
    set count [llength $devices]
    for {set index 0} {$index <= $count} {incr index} {
        if {$index == 0} {
            set net [dict get [lindex $devices 0] left]
            set x [expr {[dict get [lindex $devices 0] x] - $half}]
            set leftWidth {}
            set rightWidth [dict get [lindex $devices 0] w]
        } elseif {$index == $count} {
            set net [dict get [lindex $devices end] right]
            set x [expr {[dict get [lindex $devices end] x] + $half}]
            set leftWidth [dict get [lindex $devices end] w]
            set rightWidth {}
        } else {
            set before [lindex $devices [expr {$index - 1}]]
            set after [lindex $devices $index]
            set net [dict get $before right]
            set x [expr {([dict get $before x] + [dict get $after x]) / 2.0}]
            set leftWidth [dict get $before w]
            set rightWidth [dict get $after w]
        }
        set widths [lsearch -all -inline -not -exact [list $leftWidth $rightWidth] {}]
        set width [tcl::mathfunc::min {*}$widths]
        set end [expr {$index == 0 ? "left" : ($index == $count ? "right" : "")}]
        lappend regions [dict create strip $strip net $net x [geral::tech::snap $x] width $width end $end]
    }
    return $regions
}

# GENCELLS
# Each device is a kit gencell with guard ring and contacts off its metal.
# The gencell's own diffusion contacts are taken out after flattening and
# drawn again where the plan wants them.

proc geral::place::draw {plan} {
    dict for {id device} [dict get $plan devices] {
        set width [dict get $device w]
        set half [expr {$width / 2.0}]
        if {[dict get $device strip] eq "n"} {
            set generator sky130::sky130_fd_pr__nfet_01v8
            set middle [expr {$geral::tech::ndiff_bottom + $half}]
        } else {
            set generator sky130::sky130_fd_pr__pfet_01v8
            set middle [expr {$geral::tech::pdiff_top - $half}]
        }
        magic::box 0um 0um 0um 0um
        magic::gencell $generator $id w $width l $geral::tech::length nf 1 m 1 \
            guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0

        # the gencell lands by its corner; its drawing is centred on the gate
        magic::select cell $id
        lassign [magic::box values] x1 y1 x2 y2
        set left [geral::tech::snap [expr {[dict get $device x] - 0.005 * ($x2 - $x1) / 2.0}]]
        set bottom [geral::tech::snap [expr {$middle - 0.005 * ($y2 - $y1) / 2.0}]]
        magic::move to ${left}um ${bottom}um
        magic::select clear
    }
}

proc geral::place::strip_edges {strip width} {
    if {$strip eq "n"} {
        return [list $geral::tech::ndiff_bottom [expr {$geral::tech::ndiff_bottom + $width}]]
    }
    return [list [expr {$geral::tech::pdiff_top - $width}] $geral::tech::pdiff_top]
}

proc geral::place::diffusion {plan} {
    set cell [list 0 -1 [dict get $plan width] [expr {[dict get $plan height] + 1}]]
    geral::route::erase ndiffc $cell
    geral::route::erase pdiffc $cell
    geral::route::erase locali $cell

    # gencell wells below the kit's nwell edge would leave notches
    geral::route::erase nwell [list -1 -1 [expr {[dict get $plan width] + 1}] $geral::tech::nwell_bottom]

    # device diffusion beside each gate
    set gate [expr {$geral::tech::length / 2.0}]
    dict for {id device} [dict get $plan devices] {
        set layer [expr {[dict get $device strip] eq "n" ? "ndiff" : "pdiff"}]
        lassign [strip_edges [dict get $device strip] [dict get $device w]] bottom top
        set x [dict get $device x]
        geral::route::paint $layer [list [expr {$x - 0.365}] $bottom [expr {$x - $gate}] $top]
        geral::route::paint $layer [list [expr {$x + $gate}] $bottom [expr {$x + 0.365}] $top]
    }

    # regions between gates and at the ends of each piece
    set half [expr {$geral::tech::gate_pitch / 2.0}]
    set reach [expr {$half + $geral::tech::licon / 2.0 + $geral::tech::diff_enclosure}]
    foreach region [dict get $plan regions] {
        set strip [dict get $region strip]
        set layer [expr {$strip eq "n" ? "ndiff" : "pdiff"}]
        lassign [strip_edges $strip [dict get $region width]] bottom top
        set x [dict get $region x]
        switch -- [dict get $region end] {
            left {set span [list [expr {$x - $reach + $half}] [expr {$x + $half - $gate}]]}
            right {set span [list [expr {$x - $half + $gate}] [expr {$x + $reach - $half}]]}
            default {
                set span [RegionSpan $plan $region]
            }
        }
        geral::route::paint $layer [list [lindex $span 0] $bottom [lindex $span 1] $top]
    }
}

# The diffusion between the two gates that bound a middle region
proc geral::place::RegionSpan {plan region} {
    set gate [expr {$geral::tech::length / 2.0}]
    set x [dict get $region x]
    set left {}
    set right {}
    dict for {id device} [dict get $plan devices] {
        if {[dict get $device strip] ne [dict get $region strip]} {
            continue
        }
        set dx [expr {[dict get $device x] - $x}]
        if {$dx < 0 && ($left eq {} || $dx > $left)} {
            set left $dx
        }
        if {$dx > 0 && ($right eq {} || $dx < $right)} {
            set right $dx
        }
    }
    return [list [expr {$x + $left + $gate}] [expr {$x + $right - $gate}]]
}
