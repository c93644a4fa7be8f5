package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral
source [file join $root tests lib project.tcl]

set build [file join $root build]

# SITE BUDGETS
# Each cell is held to its present width, so that a change that widens it
# is seen. A cell that is made narrower or wider on purpose is updated here.
set site_budgets {
    geral_latbit_1 11
    geral_latrd_1  17
    geral_rdrv_4   19
    geral_camx_1   19
}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The .mag is written with magscale 1 2 (5 nm units). Sums x1 + x2 stand in
# for the centres, which keeps them whole.
proc layout_columns {path} {
    set lines [split [file_text $path] \n]
    set scale {}
    set layer {}
    set centres {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale "$numerator $denominator"
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {$layer in {nmos pmos} && [regexp {^rect (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> x1 x2]} {
            lappend centres [expr {$x1 + $x2}]
        }
    }
    if {$scale ne "1 2"} {
        error "$path: magscale is '$scale', not 1 2"
    }
    return [llength [lsort -unique -integer $centres]]
}

proc lef_width {path} {
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [file_text $path] -> width height]} {
        error "$path: no SIZE"
    }
    return [format %.3f $width]
}

# LAYOUT SUMMARY
# build/layout/NAME.txt holds one key and value a line, as a Tcl list
proc layout_summary {path} {
    set summary [dict create]
    foreach line [split [file_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            error "$path: garbled line: $line"
        }
        dict set summary {*}$line
    }
    foreach key {sites width columns free_tracks crossings} {
        if {![dict exists $summary $key]} {
            error "$path: no $key"
        }
    }
    return $summary
}

test cells-0.2 {a summary with a garbled line is refused} -body {
    layout_summary [file join $root tests cases geral_summary_garbled.txt]
} -returnCodes error -match glob -result {*geral_summary_garbled.txt: garbled line: columns 7 8}

test cells-0.3 {a missing summary is refused} -body {
    layout_summary [file join $root tests cases geral_summary_none.txt]
} -returnCodes error -match glob -result {couldn't open*}

# EACH LISTED CELL
# These read build/ and fail when `make all` has not been run. The
# generator keeps the narrowest routed plan, so the drawn cell is held to
# its own summary rather than to a plan made here.
test cells-0.1 {the Makefile lists cells that have descriptions} -body {
    expr {[llength [listed_cells $root]] > 0}
} -result 1

set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-1.$index "$name has the gate columns of its layout summary" -body {
        set summary [layout_summary [file join $build layout $name.txt]]
        set drawn [layout_columns [file join $build mag $name.mag]]
        set planned [dict get $summary columns]
        expr {$drawn == $planned ? "equal" : "summary $planned, layout $drawn"}
    } -result equal

    test cells-2.$index "$name LEF width is the site count of its layout summary" -body {
        set summary [layout_summary [file join $build layout $name.txt]]
        set planned [format %.3f [expr {[dict get $summary sites] * 0.46}]]
        set recorded [format %.3f [dict get $summary width]]
        set written [lef_width [file join $build lef $name.lef]]
        expr {$written == $planned && $recorded == $planned ? "equal" : "sites $planned um, summary $recorded um, LEF $written um"}
    } -result equal
}

# PIN ACCESS
# Every signal pin holds an mcon-sized square of li1 centred on a crossing
# of the kit's tracks (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k).

proc pin_rects {path} {
    set lines [split [file_text $path] \n]
    set pins [dict create]
    set pin {}
    set layer {}
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict set pins $pin {}
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
            set pin {}
        } elseif {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        } elseif {$pin ne {} && $layer eq "li1" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend pins $pin [list $x1 $y1 $x2 $y2]
        }
    }
    return $pins
}

proc holds_crossing {rects} {
    set half 0.085
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set k 0} {0.23 + 0.46 * $k <= $x2} {incr k} {
            set x [expr {0.23 + 0.46 * $k}]
            if {$x - $half < $x1 - 1e-6 || $x + $half > $x2 + 1e-6} continue
            for {set j 0} {0.17 + 0.34 * $j <= $y2} {incr j} {
                set y [expr {0.17 + 0.34 * $j}]
                if {$y - $half >= $y1 - 1e-6 && $y + $half <= $y2 + 1e-6} {
                    return 1
                }
            }
        }
    }
    return 0
}

test cells-4.0 {a pin of one narrow li1 rectangle off the tracks holds no crossing} -body {
    list [holds_crossing {{1.025 0.995 1.195 1.325}}] [holds_crossing {{1.025 0.995 1.235 1.325}}]
} -result {0 1}

set index 0
foreach name [listed_cells $root] {
    set description [geral::load_cell $name]
    foreach pin [dict keys [dict get $description pins]] {
        incr index
        test cells-4.$index "$name pin $pin holds a track crossing" -body {
            set pins [pin_rects [file join $build lef $name.lef]]
            if {![dict exists $pins $pin]} {
                return "no pin"
            }
            expr {[holds_crossing [dict get $pins $pin]] ? "holds" : "misses"}
        } -result holds
    }
}

# SITES
set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-3.$index "$name fits in its site budget" -body {
        if {![dict exists $site_budgets $name]} {
            return "no site budget"
        }
        set budget [dict get $site_budgets $name]
        set sites [expr {round([lef_width [file join $build lef $name.lef]] / $geral::tech::site)}]
        expr {$sites <= $budget ? "fits" : "$sites sites, budget $budget"}
    } -result fits
}

# FREE CROSSINGS AND TRACKS OF THE SUMMARY
set index 0
foreach name [listed_cells $root] {
    set description [geral::load_cell $name]
    foreach pin [dict keys [dict get $description pins]] {
        incr index
        test cells-5.$index "$name pin $pin has a free crossing in its layout summary" -body {
            set crossings [dict get [layout_summary [file join $build layout $name.txt]] crossings]
            if {![dict exists $crossings $pin]} {
                return "no pin"
            }
            llength [dict get $crossings $pin]
        } -match regexp -result {^[1-9][0-9]*$}
    }
}

set interior_tracks {0.51 0.85 1.19 1.53 1.87 2.21}

set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-6.$index "$name keeps at least three interior met1 tracks free in its layout summary" -body {
        set tracks [dict get [layout_summary [file join $build layout $name.txt]] free_tracks]
        foreach y $tracks {
            if {$y ni $interior_tracks} {
                return "$y is not an interior track"
            }
        }
        expr {[llength [lsort -unique $tracks]] >= 3 ? "free" : "free only $tracks"}
    } -result free
}

# FREE TRACKS OF THE LEF
# Counted apart from the generator: an interior track is free when no met1
# of the LEF, pin or OBS, comes within 0.21 um of it (half a 0.14 wire and
# m1.2). The rails lie within 0.24 um of the bottom and top edges and are
# left out.
proc lef_met1_text {text path} {
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path: no SIZE"
    }
    set layer {}
    set rects {}
    foreach line [split $text \n] {
        set words [string trim $line]
        if {[regexp {^LAYER\s+(\S+)\s*;$} $words -> layer]} {
            continue
        }
        if {[regexp {^(PORT|OBS|END)\M} $words]} {
            set layer {}
            continue
        }
        if {$layer ne "met1" || ![regexp {^(RECT|POLYGON)\M} $words]} {
            continue
        }
        set number {(-?[0-9]+(?:\.[0-9]+)?)}
        if {![regexp "^RECT\\s+$number\\s+$number\\s+$number\\s+$number\\s*;\$" $words -> x1 y1 x2 y2]} {
            error "$path: garbled met1 shape: $words"
        }
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    return [dict create height $height rects $rects]
}

proc lef_met1 {path} {
    return [lef_met1_text [file_text $path] $path]
}

proc lef_free_tracks {height rects} {
    global interior_tracks
    set reach 0.21
    set rail 0.24
    set free {}
    foreach y $interior_tracks {
        set blocked 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {($y1 >= -$rail - 1e-6 && $y2 <= $rail + 1e-6)
                    || ($y1 >= $height - $rail - 1e-6 && $y2 <= $height + $rail + 1e-6)} {
                continue
            }
            if {$y1 < $y + $reach - 1e-6 && $y2 > $y - $reach + 1e-6} {
                set blocked 1
            }
        }
        if {!$blocked} {
            lappend free $y
        }
    }
    return $free
}

# A wire from 0.84 to 0.98 blocks 0.85 and stops exactly 0.21 short of 1.19
test cells-7.1 {met1 0.01 um inside the reach blocks a track, at the reach it does not} -body {
    list [lef_free_tracks 2.72 {{0 0.84 1 0.98}}] [lef_free_tracks 2.72 {{0 0.85 1 0.99}}] \
        [lef_free_tracks 2.72 {{0 1.40 1 1.50}}] [lef_free_tracks 2.72 {{0 1.39 1 1.50}}]
} -result {{0.51 1.19 1.53 1.87 2.21} {0.51 1.53 1.87 2.21} {0.51 0.85 1.19 1.87 2.21} {0.51 0.85 1.87 2.21}}

test cells-7.2 {the kit rails block nothing, a rail widened past 0.30 um blocks 0.51} -body {
    list [lef_free_tracks 2.72 {{0 -0.24 1 0.24} {0 2.48 1 2.96}}] \
        [lef_free_tracks 2.72 {{0 -0.24 1 0.31} {0 2.41 1 2.96}}]
} -result {{0.51 0.85 1.19 1.53 1.87 2.21} {0.85 1.19 1.53 1.87}}

test cells-7.3 {a blocking and a clear rect on one track block it in both orders} -body {
    list [lef_free_tracks 2.72 {{0 0.44 1 0.58} {0 0.72 1 0.86}}] \
        [lef_free_tracks 2.72 {{0 0.72 1 0.86} {0 0.44 1 0.58}}]
} -result {{1.19 1.53 1.87 2.21} {1.19 1.53 1.87 2.21}}

# geral_tracks has pin A's met1 over 1.53, OBS met1 over 0.51, the kit
# rails, and li1 over every track
test cells-7.4 {met1 of pins and OBS is read, li1 is not} -body {
    set lef [lef_met1 [file join $root tests cases geral_tracks.lef]]
    list [dict get $lef rects] [lef_free_tracks [dict get $lef height] [dict get $lef rects]]
} -result {{{0.550 1.400 0.830 1.640} {0.000 -0.240 1.380 0.240} {0.000 2.480 1.380 2.960} {0.100 0.440 1.200 0.580}} {0.85 1.19 1.87 2.21}}

test cells-7.5 {a met1 RECT cut short is refused} -body {
    lef_met1 [file join $root tests cases geral_tracks_garbled.lef]
} -returnCodes error -match glob -result {*geral_tracks_garbled.lef: garbled met1 shape: RECT 0.100 0.440 1.200 ;}

test cells-7.6 {a met1 POLYGON is refused rather than passed over} -body {
    set text [file_text [file join $root tests cases geral_tracks.lef]]
    lef_met1_text [string map {{RECT 0.550 1.400 0.830 1.640 ;} {POLYGON 0.55 1.4 0.83 1.4 0.83 1.64 ;}} $text] tracks
} -returnCodes error -result {tracks: garbled met1 shape: POLYGON 0.55 1.4 0.83 1.4 0.83 1.64 ;}

test cells-7.7 {a LEF without SIZE is refused} -body {
    set text [file_text [file join $root tests cases geral_tracks.lef]]
    lef_met1_text [string map {{SIZE 1.380 BY 2.720 ;} {}} $text] tracks
} -returnCodes error -result {tracks: no SIZE}

test cells-7.8 {a missing LEF is refused} -body {
    lef_met1 [file join $root tests cases geral_tracks_none.lef]
} -returnCodes error -match glob -result {couldn't open*}

set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-8.$index "$name LEF leaves at least three interior met1 tracks free" -body {
        set lef [lef_met1 [file join $build lef $name.lef]]
        set free [lef_free_tracks [dict get $lef height] [dict get $lef rects]]
        expr {[llength $free] >= 3 ? "free" : "free only $free"}
    } -result free
}

# MET1 OVER PINS
# No met1 of one net lies over li1 of another net's pin, as the summary
# counts it (geral::route::over_pins).
set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-9.$index "$name has no met1 over another net's pin" -body {
        set summary [layout_summary [file join $build layout $name.txt]]
        if {![dict exists $summary over_pins]} {
            error "no over_pins in the summary"
        }
        dict get $summary over_pins
    } -result {}
}

# ROUTING MARGIN
# A cell whose first routed plan came after half the attempt limit can be
# left unroutable by a small change to the generator or the description.
set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-10.$index "$name routed its first plan within half the attempt limit" -body {
        set summary [layout_summary [file join $build layout $name.txt]]
        foreach key {first limit} {
            if {![dict exists $summary $key]} {
                error "no $key in the summary"
            }
        }
        set first [dict get $summary first]
        set limit [dict get $summary limit]
        expr {2 * $first <= $limit ? "within" : "first routed at attempt $first of $limit"}
    } -result within
}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
