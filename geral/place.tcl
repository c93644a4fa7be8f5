namespace eval geral::place {
    variable snap_rounds 8         ;# times a pin is moved towards a track
}

# PLAN
# A plan places gate columns and the slots between them along x. Slot k
# lies between columns k and k + 1, slot -1 before the first column. Each
# region of diffusion covers a run of slots and has its contact in one of
# them. A riser is li1 through the channel at a slot, which joins a net's
# p contact to its n contact or to the pad row. Adjacent columns of one
# gate net share one pad over a poly bar.

proc geral::place::plan {description candidate {extra {}}} {
    set cell [dict get $description name]
    set columns [dict get $candidate columns]
    set count [llength $columns]
    set pins [dict get $description pins]

    # devices onto columns
    set deviceByStrip [dict create n {} p {}]
    foreach strip {n p} {
        foreach edge [dict get $candidate $strip edges] {
            dict set deviceByStrip $strip [dict get $edge id] $edge
        }
    }
    set devices [dict create]
    set pieces [dict create n {} p {}]
    foreach strip {n p} {
        set position 0
        foreach piece [geral::euler::pieces [dict get $candidate $strip trail]] {
            set ids {}
            foreach step $piece {
                lassign $step id from to
                set column [ColumnOf $columns $strip $position]
                dict set devices $id [dict merge [dict get $deviceByStrip $strip $id] \
                    [dict create column $column left $from right $to]]
                lappend ids $id
                incr position
            }
            dict lappend pieces $strip $ids
        }
    }

    # regions
    set regions {}
    foreach strip {n p} {
        set pieceIndex 0
        foreach ids [dict get $pieces $strip] {
            foreach region [PieceRegions $strip [lmap id $ids {dict get $devices $id}] $columns] {
                lappend regions [dict set region piece $strip$pieceIndex]
            }
            incr pieceIndex
        }
    }
    set uses [Uses $devices $pins]
    set counts [dict create]
    foreach region $regions {
        dict incr counts [dict get $region net]
    }
    set regions [lmap region $regions {
        set net [dict get $region net]
        dict set region contact [expr {[dict get $uses $net] > 0 || [dict get $counts $net] > 1}]
    }]

    # pads, joined over runs of one gate net
    set pads {}
    set previous {}
    for {set index 0} {$index < $count} {incr index} {
        set net [geral::euler::column_net [lindex $columns $index]]
        if {$net eq {}} {
            set previous {}
            continue
        }
        if {$net eq $previous} {
            set last [lindex $pads end]
            dict lappend last columns $index
            lset pads end $last
        } else {
            lappend pads [dict create net $net columns [list $index] pin [dict exists $pins $net]]
        }
        set previous $net
    }

    set plan [dict create cell $cell height $geral::tech::height count $count columns $columns \
        devices $devices regions $regions pads $pads pins $pins]
    set plan [Risers $plan $extra]
    set plan [Straps $plan [lmap entry $extra {
        if {[lindex $entry 0] ne "prefer"} {
            continue
        }
        lindex $entry 1
    }]]
    set plan [Positions $plan]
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

# A net needs a contact when it is a rail, a pin, a gate, or meets
# diffusion in more than one region.
proc geral::place::Uses {devices pins} {
    set uses [dict create]
    dict for {id device} $devices {
        dict incr uses [dict get $device gate] 2
        dict incr uses [dict get $device left] 0
        dict incr uses [dict get $device right] 0
    }
    foreach pin [dict keys $pins] {
        dict incr uses $pin 2
    }
    dict incr uses VGND 2
    dict incr uses VPWR 2
    return $uses
}

# Regions of one piece as runs of slots between its gates. An end region
# runs on over columns with no gate on its strip, up to a break or the end.
proc geral::place::PieceRegions {strip devices columns} {
    set regions {}
    set count [llength $devices]
    set side [expr {$strip eq "n" ? 0 : 1}]
    for {set index 0} {$index <= $count} {incr index} {
        if {$index == 0} {
            set device [lindex $devices 0]
            set net [dict get $device left]
            set slots [list [expr {[dict get $device column] - 1}]]
            for {set column [expr {[dict get $device column] - 1}]} {$column >= 0} {incr column -1} {
                if {[lindex $columns $column $side 0] ne "none"} {
                    break
                }
                set slots [linsert $slots 0 [expr {$column - 1}]]
            }
            set widths [list [dict get $device w]]
            set end left
        } elseif {$index == $count} {
            set device [lindex $devices end]
            set net [dict get $device right]
            set slots [list [dict get $device column]]
            for {set column [expr {[dict get $device column] + 1}]} {$column < [llength $columns]} {incr column} {
                if {[lindex $columns $column $side 0] ne "none"} {
                    break
                }
                lappend slots $column
            }
            set widths [list [dict get $device w]]
            set end right
        } else {
            set before [lindex $devices [expr {$index - 1}]]
            set after [lindex $devices $index]
            set net [dict get $before right]
            set slots {}
            for {set slot [dict get $before column]} {$slot < [dict get $after column]} {incr slot} {
                lappend slots $slot
            }
            set widths [list [dict get $before w] [dict get $after w]]
            set end {}

            # A step in the strip between two gates 0.48 apart can't keep
            # poly.7 on the wider side and poly.4 on the narrower one
            if {[dict get $before w] != [dict get $after w]} {
                error "devices [dict get $before id] and [dict get $after id] share a $strip region at widths\
                    [dict get $before w] and [dict get $after w] um"
            }
        }
        lappend regions [dict create strip $strip net $net slots $slots \
            width [tcl::mathfunc::min {*}$widths] end $end]
    }
    return $regions
}

# RISERS
# A net with a p contact and anything else gets one riser at one of its
# p contacts: where its n contact can share the slot first, then beside a
# pad of its own, then the first. Its regions take their contacts there.
# An extra entry {via NET SLOT} puts that riser at a slot that no other
# net's contact holds instead, and the net's p contacts reach it along the
# p row. This keeps a riser out from between the pads of another net.

proc geral::place::Risers {plan extra} {
    set regions [dict get $plan regions]
    set nets {}
    foreach region $regions {
        set net [dict get $region net]
        if {[dict get $region contact] && $net ni {VGND VPWR} && $net ni $nets} {
            lappend nets $net
        }
    }
    set risers {}
    set taken {}
    set moved [dict create]
    foreach entry $extra {
        if {[lindex $entry 0] eq "via"} {
            lassign $entry -> net slot
            if {$slot in $taken} {
                error "[dict get $plan cell]: slot $slot holds two risers"
            }
            dict set moved $net $slot
            lappend taken $slot
            lappend risers [dict create net $net slot $slot]
        }
    }
    foreach net $nets {
        if {[dict exists $moved $net]} {
            continue
        }
        set nSlots {}
        set pSlots {}
        set nCount 0
        set pCount 0
        foreach region $regions {
            if {[dict get $region net] ne $net || ![dict get $region contact]} {
                continue
            }
            if {[dict get $region strip] eq "n"} {
                lappend nSlots {*}[dict get $region slots]
                incr nCount
            } else {
                lappend pSlots {*}[dict get $region slots]
                incr pCount
            }
        }
        set padColumns {}
        foreach pad [dict get $plan pads] {
            if {[dict get $pad net] eq $net} {
                lappend padColumns {*}[dict get $pad columns]
            }
        }
        if {$pCount == 0 || ($nCount == 0 && $padColumns eq {} && ![dict exists $plan pins $net])} {
            continue
        }
        set best {}
        set bestScore -1
        foreach slot $pSlots {
            if {$slot in $taken} {
                continue
            }
            set score 0
            if {$slot in $nSlots} {
                incr score 4
            }
            if {$slot in $padColumns || $slot + 1 in $padColumns} {
                incr score 2
            }
            if {$score > $bestScore} {
                set best $slot
                set bestScore $score
            }
        }
        if {$best eq {}} {
            error "[dict get $plan cell]: net $net has no free slot for a riser"
        }
        lappend taken $best
        lappend risers [dict create net $net slot $best]
    }

    # An output met in several regions takes a riser at each of them, so it
    # joins in li1 and the channel instead of along the strip rows
    foreach net $nets {
        if {![dict exists $plan pins $net] || [dict get $plan pins $net] ne "output"} {
            continue
        }
        set regionsOf [lsearch -all -inline -exact -index 3 [lmap region $regions {
            list $region [dict get $region contact] [dict get $region strip] [dict get $region net]
        }] $net]
        if {[llength $regionsOf] < 3} {
            continue
        }
        foreach item $regionsOf {
            lassign $item region contact
            if {!$contact} {
                continue
            }
            set slots [dict get $region slots]
            set covered 0
            foreach riser $risers {
                if {[dict get $riser net] eq $net && [dict get $riser slot] in $slots} {
                    set covered 1
                }
            }
            if {$covered} {
                continue
            }
            foreach slot $slots {
                if {$slot ni $taken} {
                    lappend taken $slot
                    lappend risers [dict create net $net slot $slot]
                    break
                }
            }
        }
    }

    # Any other net whose n and p regions share a slot takes a riser there
    # as well, which joins them in li1 at no cost in width
    foreach net $nets {
        set nSlots {}
        set pSlots {}
        foreach region $regions {
            if {[dict get $region net] ne $net || ![dict get $region contact]} {
                continue
            }
            if {[dict get $region strip] eq "n"} {
                lappend nSlots [dict get $region slots]
            } else {
                lappend pSlots [dict get $region slots]
            }
        }
        foreach nRun $nSlots {
            foreach pRun $pSlots {
                set covered 0
                foreach riser $risers {
                    if {[dict get $riser net] eq $net && [dict get $riser slot] in $nRun && [dict get $riser slot] in $pRun} {
                        set covered 1
                    }
                }
                if {$covered} {
                    continue
                }
                foreach slot $nRun {
                    if {$slot in $pRun && $slot ni $taken} {
                        lappend taken $slot
                        lappend risers [dict create net $net slot $slot]
                        break
                    }
                }
            }
        }
    }

    # a gate tied to a rail takes a riser from the nearest contact of that
    # rail to its pad
    foreach pad [dict get $plan pads] {
        set net [dict get $pad net]
        if {$net ni {VGND VPWR}} {
            continue
        }
        set strip [expr {$net eq "VGND" ? "n" : "p"}]
        set best {}
        foreach region $regions {
            if {[dict get $region net] ne $net || [dict get $region strip] ne $strip} {
                continue
            }
            foreach slot [dict get $region slots] {
                if {$slot in $taken} {
                    continue
                }
                set distance [tcl::mathfunc::min {*}[lmap column [dict get $pad columns] {
                    expr {$slot < $column ? $column - 1 - $slot : $slot - $column}
                }]]
                if {$best eq {} || $distance < [lindex $best 0]} {
                    set best [list $distance $slot]
                }
            }
        }
        if {$best eq {}} {
            error "[dict get $plan cell]: the gate tied to $net has no $net contact to reach"
        }
        lappend taken [lindex $best 1]
        lappend risers [dict create net $net slot [lindex $best 1]]
    }

    foreach entry $extra {
        lassign $entry net slot
        if {$net in {prefer via}} {
            continue
        }
        if {$slot in $taken} {
            error "[dict get $plan cell]: slot $slot holds two risers"
        }
        lappend taken $slot
        lappend risers [dict create net $net slot $slot]
    }

    # contacts go to the riser slot, else to the first slot of the region
    set placed {}
    foreach region $regions {
        set slot [lindex [dict get $region slots] 0]
        foreach riser $risers {
            if {[dict get $riser net] eq [dict get $region net] && [dict get $riser slot] in [dict get $region slots]} {
                set slot [dict get $riser slot]
            }
        }
        lappend placed [dict set region slot $slot]
    }
    dict set plan regions $placed
    dict set plan risers $risers
    return $plan
}

# STRAPS
# Pads and risers of one net that li1 does not already join are joined by
# an li1 strap above the pad row, where no riser of another net crosses the
# track between them and no strap of another net holds it. Straps of one
# net may meet. Straps of the preferred nets are laid first, then shorter
# straps first. A strap ends on a pad or a riser, as {kind index}.

proc geral::place::Straps {plan {preferred {}}} {
    set plan [PadColumns $plan]
    set objects [dict create]
    foreach pad [dict get $plan pads] {
        if {[dict get $pad net] ni {VGND VPWR}} {
            dict lappend objects [dict get $pad net] [list pad [dict get $pad column] [dict get $pad column]]
        }
    }
    foreach riser [dict get $plan risers] {
        if {[dict get $riser net] ni {VGND VPWR}} {
            set slot [dict get $riser slot]
            dict lappend objects [dict get $riser net] [list riser $slot [expr {$slot + 0.5}]]
        }
    }

    # joins that li1 already makes: a riser and the pad its bar reaches
    set group [dict create]
    dict for {net list} $objects {
        foreach object $list {
            dict set group $net,[lrange $object 0 1] $net,[lrange $object 0 1]
        }
    }
    foreach riser [dict get $plan risers] {
        set net [dict get $riser net]
        set pad [geral::route::riser_pad $plan $riser]
        if {$pad ne {} && $net ni {VGND VPWR}} {
            Join group $net,[list riser [dict get $riser slot]] $net,[list pad [dict get $pad column]]
        }
    }

    set wanted {}
    dict for {net list} $objects {
        set list [lsort -real -index 2 $list]
        foreach from [lrange $list 0 end-1] to [lrange $list 1 end] {
            set rank [lsearch -exact $preferred $net]
            if {$rank < 0} {
                set rank [llength $preferred]
            }
            lappend wanted [list $rank [expr {[lindex $to 2] - [lindex $from 2]}] $net $from $to]
        }
    }
    set crossing [lmap riser [dict get $plan risers] {
        if {![Crosses $plan $riser]} {
            continue
        }
        list [dict get $riser net] [expr {[dict get $riser slot] + 0.5}]
    }]
    set straps {}
    foreach entry [lsort -integer -index 0 [lsort -real -index 1 $wanted]] {
        lassign $entry rank length net from to
        set left [lindex $from 2]
        set right [lindex $to 2]
        if {[Root $group $net,[lrange $from 0 1]] eq [Root $group $net,[lrange $to 0 1]]} {
            continue
        }
        set blocked 0
        foreach item $crossing {
            lassign $item other at
            if {$other ne $net && $at > $left && $at < $right} {
                set blocked 1
            }
        }
        foreach strap $straps {
            if {[dict get $strap net] ne $net && [dict get $strap left] <= $right + 0.5
                    && $left <= [dict get $strap right] + 0.5} {
                set blocked 1
            }
        }
        if {!$blocked} {
            lappend straps [dict create net $net from [lrange $from 0 1] to [lrange $to 0 1] left $left right $right]
            Join group $net,[lrange $from 0 1] $net,[lrange $to 0 1]
        }
    }
    dict set plan straps $straps
    return $plan
}

# Whether a riser's li1 comes within li.3 of the strap track; one that
# stops at the pad row lets a strap pass over it
proc geral::place::Crosses {plan riser} {
    set span [geral::route::riser_span $plan $riser]
    set gap $geral::tech::li_space
    return [expr {[dict get $span top] > $geral::tech::strap_bottom - $gap + 1e-9
        && [dict get $span bottom] < $geral::tech::strap_top + $gap - 1e-9}]
}

proc geral::place::Root {group key} {
    while {[dict get $group $key] ne $key} {
        set key [dict get $group $key]
    }
    return $key
}

proc geral::place::Join {groupVar a b} {
    upvar 1 $groupVar group
    dict set group [Root $group $a] [Root $group $b]
}

# POSITIONS
# Slots and columns are laid from the left. A gate keeps the contact gap to
# the slot beside it, and a riser keeps the riser gap to a pad beside it. A
# pin pad off the li1 tracks takes a tab to a track within reach where its
# neighbours leave room. A pin whose li1 then holds no track crossing first
# tries its pad on another column of its run, which costs no width, and
# otherwise has the pad or riser that is cheapest to move moved. The cell
# is laid again, one pin at a time and a fixed number of times. A moved pad
# goes only as far as a tab to the track needs, unless another net's riser
# on its right leaves no room for the tab.

proc geral::place::Positions {plan} {
    variable snap_rounds
    set plan [PadColumns $plan]
    set moved {}
    for {set round 0} {$round <= $snap_rounds} {incr round} {
        set placed [Sweep $plan $moved]
        set sites [geral::route::pin_sites $placed]
        set missing {}
        foreach pin [dict keys [dict get $plan pins]] {
            if {![dict exists $sites $pin]} {
                lappend missing $pin
            }
        }
        if {$missing eq {}} {
            return $placed
        }
        set shifted [ShiftedPad $plan $placed $moved $missing]
        if {$shifted ne {}} {
            set plan $shifted
            continue
        }

        # one pin a round, leftmost first, because a move shifts the rest
        set next {}
        foreach pin $missing {
            set object [Cheapest $placed $pin]
            set x [ObjectX $placed $object]
            if {$next eq {} || $x < [lindex $next 0]} {
                set next [list $x $object]
            }
        }
        lappend moved [lindex $next 1]
    }
    error "[dict get $plan cell]: pins [join $missing {, }] reach no li1 track"
}

# The plan with one missing pin's pad on another column of its run, where
# that gives the pin a track crossing, keeps every other pin's and widens
# nothing; {} where no such column exists. A pad that a riser bar or a
# strap reaches stays where it is.
proc geral::place::ShiftedPad {plan placed moved missing} {
    set ends {}
    foreach strap [dict get $plan straps] {
        lappend ends [list [dict get $strap net] {*}[dict get $strap from]] \
            [list [dict get $strap net] {*}[dict get $strap to]]
    }
    set riserSlots [dict create]
    foreach riser [dict get $plan risers] {
        dict set riserSlots [dict get $riser slot] [dict get $riser net]
    }
    set before [dict keys [geral::route::pin_sites $placed]]
    set pads [dict get $plan pads]
    for {set index 0} {$index < [llength $pads]} {incr index} {
        set pad [lindex $pads $index]
        set net [dict get $pad net]
        set column [dict get $pad column]
        if {$net ni $missing || [llength [dict get $pad columns]] < 2 || [list $net pad $column] in $ends} {
            continue
        }
        set barred 0
        foreach slot [list [expr {$column - 1}] $column] {
            if {[dict exists $riserSlots $slot] && [dict get $riserSlots $slot] eq $net} {
                set barred 1
            }
        }
        if {$barred} {
            continue
        }
        foreach other [dict get $pad columns] {
            if {$other == $column} {
                continue
            }
            set trial [dict set plan pads [lreplace $pads $index $index [dict set pad column $other]]]
            set laid [Sweep $trial $moved]
            if {[dict get $laid sites] > [dict get $placed sites]} {
                continue
            }
            set after [dict keys [geral::route::pin_sites $laid]]
            set kept [expr {$net in $after}]
            foreach pin $before {
                if {$pin ni $after} {
                    set kept 0
                }
            }
            if {$kept} {
                return $trial
            }
        }
    }
    return {}
}

# Pads sit on the column of their run beside a riser of their net, if any
proc geral::place::PadColumns {plan} {
    set riserSlots [dict create]
    foreach riser [dict get $plan risers] {
        dict set riserSlots [dict get $riser slot] [dict get $riser net]
    }
    set pads {}
    foreach pad [dict get $plan pads] {
        set at [lindex [dict get $pad columns] 0]
        foreach column [dict get $pad columns] {
            foreach slot [list [expr {$column - 1}] $column] {
                if {[dict exists $riserSlots $slot] && [dict get $riserSlots $slot] eq [dict get $pad net]} {
                    set at $column
                }
            }
        }
        lappend pads [dict set pad column $at]
    }
    dict set plan pads $pads
    return $plan
}

# The pin object that moves least to reach a track, as {column N} or
# {slot N}. A pad with no other net's riser on its right needs only to come
# within a tab's reach.
proc geral::place::Cheapest {placed pin} {
    set best {}
    foreach pad [dict get $placed pads] {
        if {[dict get $pad net] eq $pin} {
            set cost [expr {[Track [dict get $pad x]] - [dict get $pad x]}]
            set riser [geral::route::RiserAt $placed [dict get $pad column]]
            if {$riser eq {} || [dict get $riser net] eq $pin} {
                set cost [expr {max(0.0, $cost - $geral::tech::tab_shift)}]
            }
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost column [dict get $pad column]]
            }
        }
    }
    foreach riser [dict get $placed risers] {
        if {[dict get $riser net] eq $pin} {
            set cost [expr {[Track [dict get $riser x]] - [dict get $riser x]}]
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost slot [dict get $riser slot]]
            }
        }
    }
    if {$best eq {}} {
        error "[dict get $placed cell]: pin $pin has no pad or riser"
    }
    return [lrange $best 1 2]
}

proc geral::place::ObjectX {placed object} {
    lassign $object kind index
    if {$kind eq "column"} {
        return [dict get [lindex [dict get $placed columns] $index] x]
    }
    return [dict get $placed slots $index]
}

proc geral::place::Sweep {plan moved} {
    set count [dict get $plan count]
    set pads [dict get $plan pads]
    set riserSlots [dict create]
    foreach riser [dict get $plan risers] {
        dict set riserSlots [dict get $riser slot] [dict get $riser net]
    }
    set slotX [dict create]
    set columnX {}
    set sites [dict create]
    set tabbedRight {}
    set reach [expr {$geral::tech::gate_pitch - $geral::tech::li_width - $geral::tech::li_space}]
    set x $geral::tech::end_margin
    dict set slotX -1 $x
    for {set column 0} {$column < $count} {incr column} {
        set hasPad [PadAt $pads $column]
        set empty [expr {[geral::euler::column_net [lindex [dict get $plan columns] $column]] eq {}}]
        set gap [expr {$empty ? $geral::tech::break_gap : $geral::tech::contact_gap}]
        if {$hasPad ne {} && [dict exists $riserSlots [expr {$column - 1}]]} {
            set gap $geral::tech::riser_gap
        }
        set x [geral::tech::snap [expr {$x + $gap}]]
        if {$column == 0} {
            set x [expr {max($x, [EdgeGate $plan])}]
        }

        # a pin pad off the tracks takes an li1 tab to a track within reach,
        # away from another net's riser and from a neighbour's tab. A pad to
        # be moved goes only as far as a tab to the right needs.
        if {$hasPad ne {} && [dict get $hasPad pin]} {
            set net [dict get $hasPad net]
            set leftFree [expr {![dict exists $riserSlots [expr {$column - 1}]]
                || [dict get $riserSlots [expr {$column - 1}]] eq $net}]
            set rightFree [expr {![dict exists $riserSlots $column] || [dict get $riserSlots $column] eq $net}]
            if {[list column $column] in $moved} {
                if {$rightFree} {
                    set x [geral::tech::snap [expr {max($x, [Track $x] - $geral::tech::tab_shift)}]]
                } else {
                    set x [Track $x]
                }
            }
            set left [Track [expr {$x - $geral::tech::track_dx + 1e-6}]]
            set right [Track $x]
            if {abs($right - $x) < 1e-6} {
                dict set sites $column $x
            } elseif {$x - $left <= $reach + 1e-6 && $leftFree && $tabbedRight != $column - 1} {
                dict set sites $column $left
            } elseif {$right - $x <= $reach + 1e-6 && $rightFree} {
                dict set sites $column $right
                set tabbedRight $column
            }
        }
        lappend columnX $x

        set gap [expr {$empty ? $geral::tech::break_gap : $geral::tech::contact_gap}]
        if {[dict exists $riserSlots $column] && $hasPad ne {}} {
            set gap $geral::tech::riser_gap
        }
        set x [geral::tech::snap [expr {$x + $gap}]]
        if {[list slot $column] in $moved} {
            set x [Track $x]
        }
        dict set slotX $column $x
    }
    set span [expr {max($x + $geral::tech::end_margin, [lindex $columnX end] + [EdgeGate $plan])}]
    set siteCount [geral::tech::sites $span]
    set width [geral::tech::snap [expr {$siteCount * $geral::tech::site}]]

    # geometry onto the lists
    set columns {}
    set index 0
    foreach column [dict get $plan columns] x $columnX {
        lassign $column nSlot pSlot
        lappend columns [dict create index $index x $x n [lindex $nSlot 0] p [lindex $pSlot 0]]
        incr index
    }
    set devices [dict map {id device} [dict get $plan devices] {
        dict set device x [lindex $columnX [dict get $device column]]
    }]
    set regions [lmap region [dict get $plan regions] {
        dict set region x [dict get $slotX [dict get $region slot]]
    }]
    set risers [lmap riser [dict get $plan risers] {
        dict set riser x [dict get $slotX [dict get $riser slot]]
    }]
    set pads [lmap pad $pads {
        set column [dict get $pad column]
        set pad [dict set pad x [lindex $columnX $column]]
        if {[dict exists $sites $column]} {
            dict set pad site [dict get $sites $column]
        }
        dict set pad xs [lmap column [dict get $pad columns] {lindex $columnX $column}]
    }]
    return [dict merge $plan [dict create width $width sites $siteCount columns $columns devices $devices \
        regions $regions risers $risers pads $pads slots $slotX]]
}

# Least distance from a side edge to a gate centre, which keeps every
# pfet gate hvtp.4 clear of the hvtp leg
proc geral::place::EdgeGate {plan} {
    set half 0
    dict for {id device} [dict get $plan devices] {
        set half [expr {max($half, [dict get $device l] / 2.0)}]
    }
    return [geral::tech::snap [expr {$geral::tech::hvtp_leg + $geral::tech::hvtp_gap + $half}]]
}

proc geral::place::PadAt {pads column} {
    foreach pad $pads {
        if {[dict get $pad column] == $column} {
            return $pad
        }
    }
    return {}
}

# The first li1 track at or right of x
proc geral::place::Track {x} {
    set step $geral::tech::track_dx
    set index [expr {ceil(($x - $geral::tech::track_x0) / $step - 1e-6)}]
    return [geral::tech::snap [expr {$geral::tech::track_x0 + $index * $step}]]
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
        magic::gencell $generator $id w $width l [dict get $device l] nf 1 m 1 \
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

# DIFFUSION
# Each region is drawn from gate to gate, or from the end gate to past its
# contact, at the narrower width of the devices beside it.

proc geral::place::diffusion_shapes {plan} {
    set shapes {}
    set reach [expr {$geral::tech::licon / 2.0 + $geral::tech::diff_enclosure}]
    dict for {id device} [dict get $plan devices] {
        lassign [strip_edges [dict get $device strip] [dict get $device w]] bottom top
        set x [dict get $device x]
        set half [expr {[dict get $device l] / 2.0}]
        lappend shapes [list [dict get $device strip] [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]]
    }
    foreach region [dict get $plan regions] {
        set strip [dict get $region strip]
        lassign [strip_edges $strip [dict get $region width]] bottom top
        set gates [RegionGates $plan $region]
        set x [dict get $region x]
        switch -- [dict get $region end] {
            left {set span [list [expr {$x - $reach}] [lindex $gates 1]]}
            right {set span [list [lindex $gates 0] [expr {$x + $reach}]]}
            default {set span $gates}
        }
        lappend shapes [list $strip [list [lindex $span 0] $bottom [lindex $span 1] $top]]
    }
    return $shapes
}

proc geral::place::diffusion {plan} {
    set cell [list 0 -1 [dict get $plan width] [expr {[dict get $plan height] + 1}]]
    geral::route::erase ndiffc $cell
    geral::route::erase pdiffc $cell
    geral::route::erase locali $cell

    # gencell wells below the kit's nwell edge would leave notches
    geral::route::erase nwell [list -1 -1 [expr {[dict get $plan width] + 1}] $geral::tech::nwell_bottom]

    foreach shape [diffusion_shapes $plan] {
        lassign $shape strip rect
        geral::route::paint [expr {$strip eq "n" ? "ndiff" : "pdiff"}] $rect
    }
}

# Gate edges either side of a region, in its own strip
proc geral::place::RegionGates {plan region} {
    set x [dict get $region x]
    set left {}
    set right {}
    dict for {id device} [dict get $plan devices] {
        if {[dict get $device strip] ne [dict get $region strip]} {
            continue
        }
        set half [expr {[dict get $device l] / 2.0}]
        set dx [expr {[dict get $device x] - $x}]
        if {$dx < 0 && ($left eq {} || $dx + $half > $left)} {
            set left [expr {$dx + $half}]
        }
        if {$dx > 0 && ($right eq {} || $dx - $half < $right)} {
            set right [expr {$dx - $half}]
        }
    }
    set low [expr {$left eq {} ? $x : $x + $left}]
    set high [expr {$right eq {} ? $x : $x + $right}]
    return [list $low $high]
}
