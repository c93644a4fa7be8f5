package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral

# A bare plan of three sites with the given pins
proc pin_plan {pins} {
    return [dict create width 1.38 height 2.72 pins $pins]
}

# An mcon-sized square of li1 on a crossing
proc pin_square {net x y} {
    return [list $net pad [geral::route::Square $x $y 0.17]]
}

# FREE CROSSINGS
# Pin A holds one crossing at (0.69, 1.19), whose mcon spans 0.605 to 0.775
# in x. The 0.23 um landing spans 0.575 to 0.805, so another net's met1
# must start at 0.805 + 0.14 = 0.945 or later.
test route-1.1 {another net's met1 0.01 um inside m1.2 of the landing leaves no crossing, at m1.2 one} -body {
    set plan [pin_plan {A input}]
    set li [list [pin_square A 0.69 1.19]]
    list [geral::route::free_crossings $plan $li {{X m1 0.935 0.9 1.075 1.5}}] \
        [geral::route::free_crossings $plan $li {{X m1 0.945 0.9 1.085 1.5}}]
} -result {{A {}} {A {{0.69 1.19}}}}

# Below the landing (1.075) the same limit is 1.075 - 0.14 = 0.935
test route-1.2 {the landing keeps m1.2 below it too} -body {
    set plan [pin_plan {A input}]
    set li [list [pin_square A 0.69 1.19]]
    list [geral::route::free_crossings $plan $li {{X m1 0.3 0.805 1.2 0.945}}] \
        [geral::route::free_crossings $plan $li {{X m1 0.3 0.795 1.2 0.935}}]
} -result {{A {}} {A {{0.69 1.19}}}}

test route-1.3 {an mcon 0.005 um out of the pin's li1 on either axis is not counted} -body {
    set plan [pin_plan {A input}]
    list [geral::route::free_crossings $plan {{A pad {0.61 1.105 0.775 1.275}}} {}] \
        [geral::route::free_crossings $plan {{A pad {0.605 1.105 0.775 1.27}}} {}] \
        [geral::route::free_crossings $plan {{A pad {0.605 1.105 0.775 1.275}}} {}]
} -result {{A {}} {A {}} {A {{0.69 1.19}}}}

test route-1.4 {met1 of the pin's own net never blocks} -body {
    set plan [pin_plan {A input}]
    geral::route::free_crossings $plan [list [pin_square A 0.69 1.19]] {{A m1 0.5 1.0 0.9 1.4}}
} -result {A {{0.69 1.19}}}

test route-1.5 {another net's mcon alone does not block, its met1 does} -body {
    set plan [pin_plan {A input}]
    set li [list [pin_square A 0.69 1.19]]
    list [geral::route::free_crossings $plan $li {{X mcon 0.905 1.105 1.075 1.275}}] \
        [geral::route::free_crossings $plan $li {{X m1 0.905 1.105 1.075 1.275}}]
} -result {{A {{0.69 1.19}}} {A {}}}

# A's li1 runs up the 0.69 track over 1.19 and 1.53, B holds (1.15, 1.19).
# A wire from x 1.30 starts 0.035 right of B's landing, which ends at
# 1.265, and 0.495 right of A's.
test route-1.6 {two pins with two and with no free crossings, in both orders} -body {
    set plan [pin_plan {A input B input}]
    set wire {{X m1 1.30 1.12 1.44 1.26}}
    set first [geral::route::free_crossings $plan [list {A pad {0.605 1.105 0.775 1.615}} [pin_square B 1.15 1.19]] $wire]
    set second [geral::route::free_crossings $plan [list {B pad {0.605 1.105 0.775 1.615}} [pin_square A 1.15 1.19]] $wire]
    list $first $second
} -result {{A {{0.69 1.19} {0.69 1.53}} B {}} {A {} B {{0.69 1.19} {0.69 1.53}}}}

test route-1.7 {a pin that no li1 carries has no crossing} -body {
    geral::route::free_crossings [pin_plan {A input Z output}] [list [pin_square A 0.69 1.19]] {}
} -result {A {{0.69 1.19}} Z {}}

test route-1.8 {a plan without pins is refused} -body {
    geral::route::free_crossings [dict create width 1.38] [list [pin_square A 0.69 1.19]] {}
} -returnCodes error -match glob -result {key "pins" not known*}

test route-1.9 {a met1 shape with a garbled coordinate is refused} -body {
    geral::route::free_crossings [pin_plan {A input}] [list [pin_square A 0.69 1.19]] {{X m1 0.9 x 1.1 1.3}}
} -returnCodes error -match glob -result {*not a number*}

test route-1.10 {a pin's li1 cut short is refused} -body {
    geral::route::free_crossings [pin_plan {A input}] {{A pad {0.605 1.105 0.775}}} {}
} -returnCodes error -match glob -result {*not four coordinates*}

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

# The landing at (0.69, 1.19) spans 0.545 to 0.835 in x, so another net's
# met1 may start at 0.835 + 0.14 = 0.975
test route-2.4 {another net's met1 0.01 um inside m1.2 of a pin landing is refused, at m1.2 it is clear} -body {
    set shapes [list [list X pin {*}[geral::route::Landing 0.69 1.19]]]
    list [lrange [lindex $shapes 0] 2 end] \
        [geral::route::Clear $shapes Y m1 {0.965 1.12 1.105 1.26}] \
        [geral::route::Clear $shapes Y m1 {0.975 1.12 1.115 1.26}] \
        [geral::route::Clear $shapes X m1 {0.965 1.12 1.105 1.26}]
} -result {{0.545 1.075 0.835 1.305} 0 1 1}

# FREE TRACKS
# A track is blocked by met1 within 0.07 + 0.14 = 0.21 um of it. A wire
# from 0.84 to 0.98 blocks 0.85 and stops exactly 0.21 short of 1.19.
test route-3.1 {a wire 0.01 um inside the reach blocks the track, one at the reach does not} -body {
    list [geral::route::free_tracks {{X m1 0 0.84 1 0.98}}] [geral::route::free_tracks {{X m1 0 0.85 1 0.99}}]
} -result {{0.51 1.19 1.53 1.87 2.21} {0.51 1.53 1.87 2.21}}

test route-3.2 {the reach holds above the track as well} -body {
    list [geral::route::free_tracks {{X m1 0 1.40 1 1.50}}] [geral::route::free_tracks {{X m1 0 1.39 1 1.50}}]
} -result {{0.51 0.85 1.19 1.87 2.21} {0.51 0.85 1.87 2.21}}

test route-3.3 {rail met1 never blocks, the same shape on a signal does} -body {
    list [geral::route::free_tracks {{VGND m1 0 0.40 1 0.60} {VPWR m1 0 2.10 1 2.30}}] \
        [geral::route::free_tracks {{X m1 0 0.40 1 0.60}}]
} -result {{0.51 0.85 1.19 1.53 1.87 2.21} {0.85 1.19 1.53 1.87 2.21}}

test route-3.4 {mcon alone does not block a track} -body {
    geral::route::free_tracks {{X mcon 0.1 0.425 0.27 0.595}}
} -result {0.51 0.85 1.19 1.53 1.87 2.21}

# Y lies exactly at the reach of 0.51 and blocks 0.85
test route-3.5 {a blocking and a clear wire on one track block it in both orders} -body {
    list [geral::route::free_tracks {{X m1 0 0.44 1 0.58} {Y m1 0 0.72 1 0.86}}] \
        [geral::route::free_tracks {{Y m1 0 0.72 1 0.86} {X m1 0 0.44 1 0.58}}]
} -result {{1.19 1.53 1.87 2.21} {1.19 1.53 1.87 2.21}}

test route-3.6 {wires on the lowest and highest tracks, in both orders} -body {
    list [geral::route::free_tracks {{X m1 0 0.44 1 0.58} {Y m1 0 2.14 1 2.28}}] \
        [geral::route::free_tracks {{Y m1 0 2.14 1 2.28} {X m1 0 0.44 1 0.58}}]
} -result {{0.85 1.19 1.53 1.87} {0.85 1.19 1.53 1.87}}

test route-3.7 {a met1 shape cut short is refused} -body {
    geral::route::free_tracks {{X m1 0 0.44 1}}
} -returnCodes error -result {shape '0 0.44 1' is not four coordinates}

test route-3.8 {a met1 shape with a garbled coordinate is refused} -body {
    geral::route::free_tracks {{X m1 0 x 1 0.58}}
} -returnCodes error -result {shape '0 x 1 0.58' has a coordinate that is not a number}

# OUTSIDE
test route-4.1 {a shape 0.005 um past each edge is reported} -body {
    geral::route::outside [dict create width 1.38 height 2.72] {
        {li1 {-0.005 1.0 0.2 1.2}} {li1 {1.2 1.0 1.385 1.2}}
        {poly {0.5 -0.005 0.7 0.2}} {m1 {0.5 2.6 0.7 2.725}}
    }
} -result {{li1 {-0.005 1.0 0.2 1.2}} {li1 {1.2 1.0 1.385 1.2}} {poly {0.5 -0.005 0.7 0.2}} {m1 {0.5 2.6 0.7 2.725}}}

test route-4.2 {a shape touching each edge is not reported} -body {
    geral::route::outside [dict create width 1.38 height 2.72] {
        {li1 {0 1.0 0.2 1.2}} {li1 {1.2 1.0 1.38 1.2}}
        {poly {0.5 0 0.7 0.2}} {m1 {0.5 2.6 0.7 2.72}} {n {0 0 1.38 2.72}}
    }
} -result {}

test route-4.3 {a plan without a height is refused} -body {
    geral::route::outside [dict create width 1.38] {{li1 {0 1.0 0.2 1.2}}}
} -returnCodes error -match glob -result {key "height" not known*}

test route-4.4 {a shape cut short is refused} -body {
    geral::route::outside [dict create width 1.38 height 2.72] {{li1 {0 1.0 0.2}}}
} -returnCodes error -result {shape '0 1.0 0.2' is not four coordinates}

test route-4.5 {a shape with a garbled coordinate is refused} -body {
    geral::route::outside [dict create width 1.38 height 2.72] {{li1 {0 x 0.2 1.2}}}
} -returnCodes error -result {shape '0 x 0.2 1.2' has a coordinate that is not a number}

# CHECKS BEFORE WRITING
# geral_latbit_1 as routed, with shapes added to its met1. Q's own met1
# blocks tracks without touching any crossing of another pin.
geral::load_cell geral_latbit_1
set latbit [geral::views::layout geral_latbit_1]

proc checked {extra} {
    set plan [dict get $::latbit plan]
    set metal [concat [dict get $::latbit metal] $extra]
    return [geral::views::Checked geral_latbit_1 $plan $metal 1]
}

# Another net's met1 at y = row - 0.07 to row + 0.07, starting 0.13 to the
# right of every landing of the pin (0.01 inside m1.2)
proc crossing_blocks {pin} {
    set shapes {}
    foreach crossing [dict get $::latbit crossings $pin] {
        lassign $crossing x y
        set x1 [expr {$x + 0.115 + 0.13}]
        lappend shapes [list X m1 $x1 [expr {$y - 0.07}] [expr {$x1 + 0.14}] [expr {$y + 0.07}]]
    }
    return $shapes
}

proc track_blocks {tracks} {
    lmap y $tracks {list Q m1 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}]}
}

# Interior tracks that no signal met1 comes within 0.21 um of (half a
# 0.14 um wire and m1.2), counted apart from geral::route::free_tracks
proc clear_tracks {metal} {
    set clear {}
    foreach y {0.51 0.85 1.19 1.53 1.87 2.21} {
        set blocked 0
        foreach shape $metal {
            lassign $shape net layer x1 y1 x2 y2
            if {$layer eq "m1" && $net ni {VGND VPWR} && $y1 < $y + 0.21 - 1e-6 && $y2 > $y - 0.21 + 1e-6} {
                set blocked 1
            }
        }
        if {!$blocked} {
            lappend clear $y
        }
    }
    return $clear
}

test route-5.1 {geral_latbit_1 as routed passes the checks, with the free tracks counted here} -body {
    set tracks [dict get [checked {}] tracks]
    set clear [clear_tracks [dict get $latbit metal]]
    expr {$tracks eq $clear ? "equal" : "checks $tracks, counted $clear"}
} -result equal

test route-5.2 {met1 0.005 um past the left edge stops the cell, touching it does not} -body {
    set touching [catch {checked {{Q m1 0 0.40 0.14 0.54}}} message]
    list $touching [catch {checked {{Q m1 -0.005 0.40 0.135 0.54}}} message] $message
} -result [list 0 1 "geral_latbit_1: m1 at -0.005 0.40 0.135 0.54 lies outside the [dict get $latbit plan width] um cell"]

test route-5.3 {met1 0.005 um past the right edge stops the cell} -body {
    set width [dict get $latbit plan width]
    set x2 [expr {$width + 0.005}]
    catch {checked [list [list Q m1 [expr {$width - 0.14}] 0.40 $x2 0.54]]} message
    set message
} -match glob -result "geral_latbit_1: m1 at * lies outside the [dict get $latbit plan width] um cell"

test route-5.4 {a pin whose crossings are all blocked stops the cell, whichever pin it is} -body {
    list [catch {checked [crossing_blocks D]} first] $first [catch {checked [crossing_blocks WEB]} second] $second
} -result {1 {geral_latbit_1: pin D holds no track crossing clear of other nets' met1} 1 {geral_latbit_1: pin WEB holds no track crossing clear of other nets' met1}}

# The free tracks are blocked from the top down until three, then two, are left
test route-5.5 {three free tracks pass and two stop the cell} -body {
    set tracks [lsort -real -decreasing [dict get $latbit tracks]]
    set three [track_blocks [lrange $tracks 0 end-3]]
    set two [track_blocks [lrange $tracks 0 end-2]]
    list [llength [dict get [checked $three] tracks]] [catch {checked $two} message] $message
} -result [list 3 1 "geral_latbit_1: only 2 interior met1 tracks are free ([lrange [lsort -real [dict get $latbit tracks]] 0 1])"]

# ATTEMPT LIMIT
# geral_latbit_1 routes its first plan at a known attempt. With the limit
# there it is written; one attempt short it is refused, naming the nets.
set first [dict get $latbit first]

test route-6.1 {a limit at the first routed attempt builds the cell} -body {
    set saved $geral::views::attempt_limit
    set geral::views::attempt_limit $first
    set result [geral::views::layout geral_latbit_1]
    set geral::views::attempt_limit $saved
    list [dict get $result first] [dict get $result attempts]
} -result [list $first $first]

test route-6.2 {a limit one attempt short refuses the cell and names the nets} -body {
    set saved $geral::views::attempt_limit
    set geral::views::attempt_limit [expr {$first - 1}]
    set status [catch {geral::views::layout geral_latbit_1} message]
    set geral::views::attempt_limit $saved
    list $status $message
} -match regexp -result "^1 {geral_latbit_1: no plan routed in [expr {$first - 1}] attempts; nets that could not be routed, with their failures: \\S+ \\(\\d+\\).*}\$"

test route-6.3 {the failures are named most frequent first, with the counts} -body {
    geral::views::Failures {A 2 B 5 C 1} {}
} -result {nets that could not be routed, with their failures: B (5), A (2), C (1)}

test route-6.4 {the same failures in the other order give the same naming} -body {
    geral::views::Failures {C 1 B 5 A 2} {}
} -result {nets that could not be routed, with their failures: B (5), A (2), C (1)}

test route-6.5 {where no net failed, the refusal is named} -body {
    geral::views::Failures {} {geral_x: pin A reaches no li1 track}
} -result {no net was routed because: geral_x: pin A reaches no li1 track}

# WIDTH STEPS
# An inverter of 0.42 um nfet driving one of 0.56 um. Orders that put the two
# nfets on one VGND region are refused, in either order, and every plan that
# is kept has equal widths on both sides of each shared region.
geral::cell test_width_step {
    pins {A input Y output}
    stage x static {pulldown A size min}
    stage Y static {pulldown x wn 0.56}
}

# A candidate from trails given as steps, in the form the search returns
proc stepped_candidate {description nTrail pTrail} {
    foreach strip {n p} {
        set edges($strip) [lindex [geral::euler::strip_variants $description $strip] 1]
    }
    set pair [geral::euler::Candidate [list $edges(n) $nTrail] [list $edges(p) $pTrail]]
    return [dict create columns [dict get $pair columns] \
        n [dict create edges $edges(n) trail $nTrail] p [dict create edges $edges(p) trail $pTrail]]
}

test route-9.1 {a region between nfets of 0.42 and 0.56 um is refused in both orders} -body {
    set description $::geral::cells(test_width_step)
    set refusals {}
    foreach {nTrail pTrail} {
        {{s1n1 x VGND} {s2n1 VGND Y}} {{s1p1 x VPWR} {s2p1 VPWR Y}}
        {{s2n1 Y VGND} {s1n1 VGND x}} {{s2p1 Y VPWR} {s1p1 VPWR x}}
    } {
        set status [catch {geral::place::plan $description [stepped_candidate $description $nTrail $pTrail]} plan]
        lappend refusals $status [regsub -all {s[12]n1} $plan D]
    }
    set refusals
} -result {1 {devices D and D share a n region at widths 0.42 and 0.56 um} 1 {devices D and D share a n region at widths 0.56 and 0.42 um}}

test route-9.2 {the search breaks the strip at the step, so every order it offers is placed without one} -body {
    set refused 0
    set placed 0
    set steps 0
    foreach candidate [geral::euler::search $::geral::cells(test_width_step)] {
        if {[catch {geral::place::plan $::geral::cells(test_width_step) $candidate} plan]} {
            incr refused
            continue
        }
        incr placed
        dict for {id device} [dict get $plan devices] {
            foreach {otherId other} [dict get $plan devices] {
                if {$otherId ne $id && [dict get $other strip] eq [dict get $device strip]
                        && [dict get $other column] == [dict get $device column] + 1
                        && [dict get $device right] eq [dict get $other left]
                        && [dict get $device w] != [dict get $other w]} {
                    incr steps
                }
            }
        }
    }
    list $refused [expr {$placed > 0}] $steps
} -result {0 1 0}

# KEPT PIN SITES
# The pad landing avoided sits on the channel row at x 0.69, within m1.2 of
# both landings at 0.69 and of none at 1.15
set avoid [list [geral::route::Landing 0.69 0.85]]

test route-10.1 {a pin keeps the track clear of other pads, in both orders of its sites} -body {
    set sites {{0.69 1.19} {0.69 1.53} {1.15 1.19} {1.15 1.53}}
    list [geral::route::Kept $sites $avoid] [geral::route::Kept [lreverse $sites] $avoid]
} -result {{{1.15 1.19} {1.15 1.53}} {{1.15 1.53} {1.15 1.19}}}

test route-10.2 {with nothing to avoid, or nothing clear, the first track with both rows is kept} -body {
    set sites {{0.69 1.19} {0.69 1.53} {1.15 1.19}}
    set both [list {*}$avoid [geral::route::Landing 0.69 1.80]]
    list [geral::route::Kept $sites] [geral::route::Kept [lrange $sites 0 1] $both]
} -result {{{0.69 1.19} {0.69 1.53}} {{0.69 1.19} {0.69 1.53}}}

# Kept has no check of its own, so the refusal comes from Landing
test route-10.3 {a site that is not two numbers is refused} -body {
    geral::route::Kept {{0.69}} $avoid
} -returnCodes error -result {wrong # args: should be "Landing x y"}

# RISER MOVES
# geral_camx_1 as its storage loop and compare stage laid apart, written
# as node, gate, node walks. m's first riser at its p contact stands
# between the WEB pads and crosses the strap track that joins them.
proc walk_trail {edges walk} {
    set trail {}
    set used {}
    set node [lindex $walk 0]
    foreach {gate next} [lrange $walk 1 end] {
        if {$gate eq "|"} {
            lappend trail break
            set node $next
            continue
        }
        foreach edge $edges {
            set ends [list [dict get $edge a] [dict get $edge b]]
            if {[dict get $edge id] ni $used && [dict get $edge gate] eq $gate
                    && ($ends eq [list $node $next] || $ends eq [list $next $node])} {
                lappend used [dict get $edge id]
                lappend trail [list [dict get $edge id] $node $next]
                break
            }
        }
        set node $next
    }
    return $trail
}

proc compare_candidate {} {
    set description [geral::load_cell geral_camx_1]
    set nEdges [lindex [geral::euler::strip_variants $description n] 1]
    set pEdges [lindex [geral::euler::strip_variants $description p] 1]
    set nTrail [walk_trail $nEdges {VGND D s1nx1 WE m WEB s3nx1 q VGND m q | VGND SL s4nx4 m MATCH q s4nx1 SLB VGND}]
    set pTrail [walk_trail $pEdges {VPWR D s1px1 WEB m WE s3px1 q VPWR m q |
        s4px1 SL VPWR SL s4px1 m VPWR m s4px1 q MATCH q s4px1 SLB MATCH SLB s4px1}]
    set pair [geral::euler::Candidate [list $nEdges $nTrail] [list $pEdges $pTrail] {} 1]
    return [dict create columns [dict get $pair columns] written 1 \
        n [dict create edges $nEdges trail $nTrail] p [dict create edges $pEdges trail $pTrail]]
}

test route-11.1 {the riser across WEB's strap track is offered both ways, the narrower first} -body {
    set description [geral::load_cell geral_camx_1]
    set candidate [compare_candidate]
    set extra {{prefer WEB}}
    set plan [geral::place::plan $description $candidate $extra]
    set moves [geral::views::BlockerMoves $description $candidate $extra $plan WEB]
    list $moves [lmap move $moves {dict get [geral::place::plan $description $candidate [linsert $extra end $move]] sites}]
} -result {{{via m 3} {via m 0}} {19 20}}

test route-11.2 {a net with one pad or riser, or a riser already moved, asks for no move} -body {
    set description [geral::load_cell geral_camx_1]
    set candidate [compare_candidate]
    set extra {{prefer WEB} {via m 3}}
    set plan [geral::place::plan $description $candidate $extra]
    list [geral::views::BlockerMoves $description $candidate $extra $plan D] \
        [geral::views::BlockerMoves $description $candidate $extra $plan WEB]
} -result {{} {}}

test route-11.3 {with the move and the strap track for q, the compare bit routes in 19 sites} -body {
    set plan [geral::place::plan [geral::load_cell geral_camx_1] [compare_candidate] {{prefer WEB} {via m 3} {prefer q}}]
    set routed [geral::route::wires $plan]
    list [dict get $plan sites] [dict exists $routed failed]
} -result {19 0}

# On column 14 SLB's pad would sit 0.20 um from the nearest track, past a
# tab's reach, and would be moved; column 15 lies within reach
test route-11.4 {SLB's pad takes the other column of its run instead of a move} -body {
    set plan [geral::place::plan [geral::load_cell geral_camx_1] [compare_candidate] {{prefer WEB} {via m 3} {prefer q}}]
    foreach pad [dict get $plan pads] {
        if {[dict get $pad net] eq "SLB"} {
            set found [list [dict get $pad columns] [dict get $pad column] [dict exists $pad site]]
        }
    }
    set found
} -result {{14 15} 15 1}

test route-11.5 {two moves onto one slot are refused} -body {
    geral::place::plan [geral::load_cell geral_camx_1] [compare_candidate] {{via m 3} {via q 3}}
} -returnCodes error -result {geral_camx_1: slot 3 holds two risers}

test route-11.6 {two straps of q meet at its riser} -body {
    set plan [geral::place::plan [geral::load_cell geral_camx_1] [compare_candidate] {{prefer WEB} {via m 3} {prefer q}}]
    lmap strap [dict get $plan straps] {list [dict get $strap net] [dict get $strap left] [dict get $strap right]}
} -result {{WEB 1 3} {q 4 5.5} {q 5.5 12}}

# LI1 NOTCHES
# Two li1 shapes of one net that overlap along one axis and stand less than
# li.3 apart along the other leave a notch, unless one shape of the net
# fills the gap. geral_wldrv_4 has a WLB pin pad with tabs on both rows
# beside the bar that joins it to its riser.
proc li_notches {shapes} {
    set space $geral::tech::li_space
    set notches {}
    foreach first $shapes {
        lassign $first net kind rect
        foreach second $shapes {
            lassign $second other otherKind otherRect
            if {$other ne $net || $second eq $first} continue
            lassign $rect ax1 ay1 ax2 ay2
            lassign $otherRect bx1 by1 bx2 by2
            set gaps {}
            if {min($ax2, $bx2) - max($ax1, $bx1) > 1e-6 && $by1 - $ay2 > 1e-6 && $by1 - $ay2 < $space - 1e-6} {
                lappend gaps [list [expr {max($ax1, $bx1)}] $ay2 [expr {min($ax2, $bx2)}] $by1]
            }
            if {min($ay2, $by2) - max($ay1, $by1) > 1e-6 && $bx1 - $ax2 > 1e-6 && $bx1 - $ax2 < $space - 1e-6} {
                lappend gaps [list $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]]
            }
            foreach gap $gaps {
                set filled 0
                foreach shape $shapes {
                    if {[lindex $shape 0] eq $net && [geral::route::Inside $gap [lindex $shape 2]]} {
                        set filled 1
                    }
                }
                if {!$filled} {
                    lappend notches [list $net $kind $otherKind $gap]
                }
            }
        }
    }
    return $notches
}

test route-12.1 {a bar 0.12 um below a tab of its own net is a notch, and 0.17 um below is not} -body {
    list [li_notches {{N bar {0 1.075 1 1.325}} {N tab {0.5 1.445 1 1.615}}}] \
        [li_notches {{N bar {0 1.075 1 1.325}} {N tab {0.5 1.495 1 1.665}}}] \
        [li_notches {{N bar {0 1.075 1 1.325}} {M tab {0.5 1.445 1 1.615}}}]
} -result {{{N bar tab {0.5 1.325 1 1.445}}} {} {}}

test route-12.2 {a shape of the net that fills the gap closes the notch} -body {
    li_notches {{N bar {0 1.075 1 1.325}} {N tab {0.5 1.445 1 1.615}} {N pad {0.4 1.0 1 1.7}}}
} -result {}

test route-12.3 {geral_wldrv_4 and geral_latbit_1 have no li1 notch} -body {
    source [file join $root doc planned geral_wldrv_4.tcl]
    set wldrv [geral::views::layout geral_wldrv_4]
    list [li_notches [geral::route::li_shapes [dict get $wldrv plan] [dict get $wldrv metal]]] \
        [li_notches [geral::route::li_shapes [dict get $latbit plan] [dict get $latbit metal]]]
} -result {{} {}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
