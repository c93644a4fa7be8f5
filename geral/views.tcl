namespace eval geral::views {
    variable attempt_limit 240     ;# plans routed for one cell, over all strip orders
    variable round_limit 12        ;# rounds of straps and risers added to one strip order
    variable keep_limit 24         ;# strip orders carried into the next round
}

# LAYOUT
# Strip orders are routed best first, in rounds. In each round every open
# order is routed once. Where a net cannot be routed, the next round gives
# that net the first claim on the strap track, or where it has it already,
# a move of another net's riser that stands across its strap track, then
# a riser of that net (or, where it has no room, of another net that
# failed) beside one of its pads or contacts. An order
# closes at its first routed plan, when it has no riser left to add, or
# when its plan is no narrower than the best, because a riser only widens
# it. A plan as wide as the best is still routed where it keeps the series
# order of the description and the best does not, because that is the
# order the schematic draws. After each round only the orders that left
# the fewest nets unrouted go on. The narrowest routed plan is kept.
# Attempts are counted over all orders and rounds and stop at the attempt
# limit. The layout records the attempts made, the attempt of the first
# routed plan and of the plan kept, and the limit.

proc geral::views::layout {name} {
    variable attempt_limit
    variable round_limit
    variable keep_limit
    set description $::geral::cells($name)
    set open {}
    foreach candidate [geral::euler::search $description] {
        lappend open [dict create candidate $candidate extra {}]
    }
    set attempts 0
    set failed [dict create]
    set refusal {}
    set best {}
    set bestWritten 0
    for {set round 0} {$round <= $round_limit && $open ne {} && $attempts < $attempt_limit} {incr round} {
        set next {}
        foreach entry $open {
            if {$attempts >= $attempt_limit} {
                break
            }
            incr attempts
            set extra [dict get $entry extra]
            if {[catch {geral::place::plan $description [dict get $entry candidate] $extra} plan]} {
                set refusal $plan
                continue
            }
            set written [expr {[dict exists $entry candidate written] && [dict get $entry candidate written]}]
            if {$best ne {} && ([dict get $plan sites] > [dict get $best plan sites]
                    || ([dict get $plan sites] == [dict get $best plan sites] && ($bestWritten || !$written)))} {
                continue
            }
            set routed [geral::route::wires $plan]
            if {![dict exists $routed failed]} {
                if {[catch {Checked $name $plan [dict get $routed shapes] $attempts} result]} {
                    set refusal $result
                } else {
                    if {$best eq {}} {
                        set first $attempts
                    }
                    set best $result
                    set bestWritten $written
                }
                continue
            }
            dict incr failed [dict get $routed failed]
            dict set entry left [expr {[dict get $routed nets] - [dict get $routed routed]}]

            # the failed net first takes the strap track, then the other
            # nets that failed in this round, most failures first, then risers
            set unpreferred {}
            foreach net [concat [list [dict get $routed failed]] \
                    [dict keys [lsort -integer -decreasing -stride 2 -index 1 [dict get $routed failures]]]] {
                if {[list prefer $net] ni $extra && $net ni $unpreferred} {
                    lappend unpreferred $net
                }
            }
            if {$unpreferred ne {}} {
                lappend next [dict set entry extra [linsert $extra end [list prefer [lindex $unpreferred 0]]]]
                continue
            }
            set options [concat [BlockerMoves $description [dict get $entry candidate] $extra $plan \
                [dict get $routed failed]] [RiserOptions $plan [dict get $routed failed]]]
            foreach {other times} [lsort -integer -decreasing -stride 2 -index 1 [dict get $routed failures]] {
                if {$options eq {}} {
                    set options [RiserOptions $plan $other]
                }
            }
            if {$options ne {}} {
                lappend next [dict set entry extra [linsert $extra end [lindex $options 0]]]
            }
        }
        # the orders that came closest go on, narrowest first among equals
        set open [lrange [lsort -integer -index 1 [lmap entry $next {list $entry [dict get $entry left]}]] \
            0 [expr {$keep_limit - 1}]]
        set open [lmap item $open {lindex $item 0}]
    }
    if {$best eq {}} {
        error "$name: no plan routed in $attempts attempts; [Failures $failed $refusal]"
    }
    dict set best attempts $attempts
    dict set best first $first
    dict set best limit $attempt_limit
    return $best
}

# The nets that failed most often, or the last refusal where none did
proc geral::views::Failures {failed refusal} {
    if {[dict size $failed] == 0} {
        return "no net was routed because: $refusal"
    }
    set ranked [lsort -integer -decreasing -stride 2 -index 1 $failed]
    set words {}
    foreach {net times} [lrange $ranked 0 5] {
        lappend words "$net ($times)"
    }
    return "nets that could not be routed, with their failures: [join $words {, }]"
}

# Moves that clear a net's strap track: another net's first riser that
# stands at its p contact between the net's pads and risers, and crosses
# the track, may move to the nearest slot on either side that no other
# net's contact holds, as {via NET SLOT}. The two moves are planned and
# the narrower comes first.
proc geral::views::BlockerMoves {description candidate extra plan net} {
    set places {}
    foreach pad [dict get $plan pads] {
        if {[dict get $pad net] eq $net} {
            lappend places [dict get $pad column]
        }
    }
    foreach riser [dict get $plan risers] {
        if {[dict get $riser net] eq $net} {
            lappend places [expr {[dict get $riser slot] + 0.5}]
        }
    }
    if {[llength $places] < 2} {
        return {}
    }
    set low [tcl::mathfunc::min {*}$places]
    set high [tcl::mathfunc::max {*}$places]
    set used [geral::route::slot_contacts $plan]
    set taken [lmap riser [dict get $plan risers] {dict get $riser slot}]

    set moves {}
    foreach riser [dict get $plan risers] {
        set other [dict get $riser net]
        set slot [dict get $riser slot]
        if {$other in [list $net VGND VPWR] || $slot + 0.5 <= $low || $slot + 0.5 >= $high
                || ![dict exists $used p,$slot] || [dict get $used p,$slot] ne $other
                || ![geral::place::Crosses $plan $riser]} {
            continue
        }
        set moved 0
        foreach entry $extra {
            if {[lindex $entry 0] eq "via" && [lindex $entry 1] eq $other} {
                set moved 1
            }
        }
        if {$moved} {
            continue
        }
        foreach {start step} [list [expr {int(ceil($low - 0.5)) - 1}] -1 [expr {int(floor($high - 0.5)) + 1}] 1] {
            for {set to $start} {$to >= -1 && $to < [dict get $plan count]} {incr to $step} {
                if {$to in $taken || ![SlotFree $used $to $other]} {
                    continue
                }
                set move [list via $other $to]
                if {![catch {geral::place::plan $description $candidate [linsert $extra end $move]} trial]} {
                    lappend moves [list [dict get $trial sites] $move]
                }
                break
            }
        }
    }
    return [lmap item [lsort -integer -index 0 $moves] {lindex $item 1}]
}

# Whether neither strip holds a contact of another net at a slot
proc geral::views::SlotFree {used slot net} {
    foreach strip {n p} {
        if {[dict exists $used $strip,$slot] && [dict get $used $strip,$slot] ne $net} {
            return 0
        }
    }
    return 1
}

# Slots for one more riser of a net: beside its pads, then at its contacts.
# Last come slots that no other net's contact holds in either strip, to
# which the net's first riser may move and reach its p contacts along the
# p row, as {via NET SLOT}, nearest first.
proc geral::views::RiserOptions {plan net} {
    set taken [lmap riser [dict get $plan risers] {dict get $riser slot}]
    set options {}
    foreach pad [dict get $plan pads] {
        if {[dict get $pad net] eq $net} {
            foreach column [dict get $pad columns] {
                lappend options [expr {$column - 1}] $column
            }
        }
    }
    foreach region [dict get $plan regions] {
        if {[dict get $region net] eq $net && [dict get $region contact]} {
            lappend options {*}[dict get $region slots]
        }
    }
    set used [geral::route::slot_contacts $plan]
    set result {}
    foreach slot $options {
        if {$slot in $taken || $slot < -1 || $slot >= [dict get $plan count] || [list $net $slot] in $result} {
            continue
        }
        set blocked 0
        foreach strip {n p} {
            if {[dict exists $used $strip,$slot] && [dict get $used $strip,$slot] ne $net} {
                incr blocked
            }
        }
        if {$blocked < 2} {
            lappend result [list $net $slot]
        }
    }

    set own [lmap riser [dict get $plan risers] {
        if {[dict get $riser net] ne $net} {
            continue
        }
        dict get $riser slot
    }]
    if {$own eq {} || ![dict exists $used p,[lindex $own 0]] || [dict get $used p,[lindex $own 0]] ne $net} {
        return $result
    }
    set vias {}
    for {set slot -1} {$slot < [dict get $plan count]} {incr slot} {
        if {$slot ni $taken && [SlotFree $used $slot $net]} {
            lappend vias [list [expr {abs($slot - [lindex $own 0])}] [list via $net $slot]]
        }
    }
    foreach item [lsort -integer -index 0 $vias] {
        lappend result [lindex $item 1]
    }
    return $result
}

# Every shape of the plan, then the checks that stop a cell from being
# written: a shape past the boundary, a pin with no free crossing, and
# fewer than three interior met1 tracks left free.
proc geral::views::Checked {name plan metal attempt} {
    set li [geral::route::li_shapes $plan $metal]
    set poly [geral::route::poly_shapes $plan]
    set diffusion [geral::place::diffusion_shapes $plan]

    set drawn {}
    foreach shape $li {
        lassign $shape net kind rect
        if {$kind ne "rail"} {
            lappend drawn [list li1 $rect]
        }
    }
    foreach shape $metal {
        if {[lindex $shape 0] ni {VGND VPWR}} {
            lappend drawn [list [lindex $shape 1] [lrange $shape 2 5]]
        }
    }
    lappend drawn {*}$poly {*}$diffusion
    set outside [geral::route::outside $plan $drawn]
    if {$outside ne {}} {
        error "$name: [lindex $outside 0 0] at [lindex $outside 0 1] lies outside the [dict get $plan width] um cell"
    }

    set crossings [geral::route::free_crossings $plan $li $metal]
    dict for {pin free} $crossings {
        if {$free eq {}} {
            error "$name: pin $pin holds no track crossing clear of other nets' met1"
        }
    }
    set tracks [geral::route::free_tracks $metal]
    if {[llength $tracks] < 3} {
        error "$name: only [llength $tracks] interior met1 tracks are free ($tracks)"
    }
    set over [geral::route::over_pins $plan $li $metal]
    return [dict create plan $plan metal $metal li $li poly $poly crossings $crossings tracks $tracks \
        over_pins $over kept $attempt]
}

# BUILD
# Draws one cell from its layout and writes its views under the given
# folder. The four views are written to a scratch folder and all of them
# or none are moved into place, so a failed step leaves the earlier views
# as they were.

proc geral::views::build {name folder} {
    set description $::geral::cells($name)
    set layout [layout $name]
    set plan [dict get $layout plan]

    # devices, then the flat cell
    set placed ${name}_placed
    magic::cellname delete $placed
    magic::cellname create $placed
    magic::load $placed
    geral::place::draw $plan
    magic::select clear
    magic::cellname delete $name
    magic::flatten $name
    magic::load $name
    magic::cellname delete $placed

    geral::place::diffusion $plan
    geral::route::contacts $plan
    geral::route::li $plan [dict get $layout metal]
    geral::route::poly $plan
    geral::route::frame $plan
    geral::route::metal [dict get $layout metal]
    geral::route::pins $plan $description [dict get $layout crossings]
    Inside $name $plan

    write $name $folder [summary $layout $description]
    return $layout
}

# The drawn cell, gencells included, against its boundary. Rails and the
# pin layers reach past the top and bottom edges, so li1 and met1 are held
# only to the side edges.
proc geral::views::Inside {name plan} {
    set width [Units [dict get $plan width]]
    set height [Units [dict get $plan height]]
    foreach {layers sides} {
        ndiff,pdiff,nmos,pmos,poly,polycont,ndiffc,pdiffc {x y}
        locali,viali,metal1 {x}
    } {
        magic::box -10um -10um [expr {[dict get $plan width] + 10}]um 10um
        magic::select area $layers
        set box [magic::select bbox]
        magic::select clear
        if {$box eq {}} {
            continue
        }
        lassign $box x1 y1 x2 y2
        if {$x1 < 0 || $x2 > $width || ("y" in $sides && ($y1 < 0 || $y2 > $height))} {
            error "$name: $layers drawn over [lmap value $box {expr {$value / 200.0}}] um, outside the [dict get $plan width] um cell"
        }
    }
}

# The figures of a layout that tests and notes read, as a Tcl dict
proc geral::views::summary {layout description} {
    set plan [dict get $layout plan]
    set orders [dict create]
    foreach strip {n p} {
        set order {}
        foreach column [dict get $plan columns] {
            set label [dict get $column $strip]
            if {$label eq "gap"} {
                if {[lindex $order end] ne "|"} {
                    lappend order |
                }
            } elseif {$label ne "none"} {
                lappend order $label
            }
        }
        dict set orders $strip $order
    }

    # where both strips take one order, whether the check accepts it
    set common {}
    if {[dict get $orders n] eq [dict get $orders p] && "|" ni [dict get $orders n]} {
        set common [geral::euler::check $description [dict get $orders n]]
    }
    set columns 0
    foreach column [dict get $plan columns] {
        if {[dict get $column n] ni {none gap} || [dict get $column p] ni {none gap}} {
            incr columns
        }
    }
    set metal 0
    foreach shape [dict get $layout metal] {
        if {[lindex $shape 1] eq "m1"} {
            incr metal
        }
    }
    return [dict create sites [dict get $plan sites] width [dict get $plan width] columns $columns \
        risers [llength [dict get $plan risers]] met1_shapes $metal free_tracks [dict get $layout tracks] \
        crossings [dict get $layout crossings] over_pins [dict get $layout over_pins] \
        attempts [dict get $layout attempts] first [dict get $layout first] kept [dict get $layout kept] \
        limit [dict get $layout limit] order_n [dict get $orders n] order_p [dict get $orders p] common $common]
}

proc geral::views::write {name folder summary} {
    set folder [file normalize $folder]
    set scratch [file join $folder .views.$name]
    set here [pwd]
    file delete -force $scratch
    set failed [catch {
        foreach sub {mag gds lef layout earlier} {
            file mkdir [file join $scratch $sub]
        }
        set channel [open [file join $scratch layout $name.txt] w]
        dict for {key value} $summary {
            puts $channel [list $key $value]
        }
        close $channel
        magic::select top cell
        cd [file join $scratch mag]
        magic::save $name
        cd $here
        MaskHints [file join $scratch mag $name.mag]
        magic::gds write [file join $scratch gds $name.gds]
        magic::lef write [file join $scratch lef $name.lef]
        foreach {sub ending} {mag mag gds gds lef lef layout txt} {
            if {![file isfile [file join $scratch $sub $name.$ending]]} {
                error "$name: Magic wrote no $ending view"
            }
        }
        Replace $name $folder $scratch
    } message options]
    cd $here
    file delete -force $scratch
    if {$failed} {
        return -options $options $message
    }
}

# The earlier views are moved aside into the scratch folder, then the new
# ones are moved into place. On a failure the new ones are removed and the
# earlier ones moved back. Anything other than a file where a view belongs
# stops the write, because once moved aside it would go with the scratch
# folder.
proc geral::views::Replace {name folder scratch} {
    set views {mag mag gds gds lef lef layout txt}
    set earlier {}
    set placed {}
    set created {}
    if {[catch {
        foreach {sub ending} $views {
            set target [file join $folder $sub $name.$ending]
            if {![file exists $target]} {
                continue
            }
            if {![file isfile $target]} {
                error "cannot replace $target, which is not a file"
            }
            set aside [file join $scratch earlier $name.$ending]
            file rename $target $aside
            lappend earlier $aside $target
        }

        foreach {sub ending} $views {
            set directory [file join $folder $sub]
            if {![file isdirectory $directory]} {
                file mkdir $directory
                lappend created $directory
            }
            set target [file join $directory $name.$ending]
            file rename [file join $scratch $sub $name.$ending] $target
            lappend placed $target
        }
    } message options]} {
        foreach target $placed {
            catch {file delete $target}
        }
        foreach {aside target} $earlier {
            catch {file rename -force $aside $target}
        }
        foreach directory [lreverse $created] {
            catch {file delete $directory}
        }
        error "$name: $message" [dict get $options -errorinfo] [dict get $options -errorcode]
    }
}

# Magic 8.3.629 saves mask-hint properties without their values, so the
# .mag would lose its implants when read back. The values are written in
# again, in the file's 5 nm units.
proc geral::views::MaskHints {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $text -> width height]} {
        error "$path: no FIXED_BBOX"
    }
    set hints [dict create \
        NSDM [list 0 [Units $geral::tech::nsdm_bottom] $width [Units $geral::tech::nsdm_top]] \
        PSDM [list 0 [Units $geral::tech::psdm_bottom] $width [Units $geral::tech::psdm_top]] \
        HVTP [lmap value [geral::route::hvtp [expr {$width / 200.0}]] {Units $value}] \
        STDCELL [list 0 0 $width $height]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^string MASKHINTS_(\S+)\s*$} $line -> layer] && [dict exists $hints $layer]} {
            set line "string MASKHINTS_$layer [dict get $hints $layer]"
        }
        lappend lines $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc geral::views::Units {value} {
    return [expr {round($value * 200)}]
}
