package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib project.tcl]
source [file join $root tests lib mag.tcl]

# Runs the Magic build of one cell and returns its exit code and output
proc build_cell {name cellFolder outFolder} {
    global env root
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get env GERAL_*]
    set env(GERAL_CELLS) $name
    set env(GERAL_OUT) $outFolder
    set env(GERAL_CELL_DIR) $cellFolder
    set here [pwd]
    cd $root
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile scripts/build.tcl </dev/null 2>@1
    } output options]
    cd $here
    array unset env GERAL_*
    array set env $saved

    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    return [list $code $output]
}

proc first_error {output} {
    if {[regexp -line {^error: (.*)$} $output -> message]} {
        return $message
    }
    return {}
}

# EARLIER VIEWS
# Known text in place of the given views of a cell, as an earlier build
# would have left them in an out folder
proc earlier_views {folder name {subs {mag gds lef layout}}} {
    foreach sub $subs {
        set ending [dict get {mag mag gds gds lef lef layout txt} $sub]
        file mkdir [file join $folder $sub]
        set channel [open [file join $folder $sub $name.$ending] wb]
        puts $channel "earlier $sub view of $name"
        close $channel
    }
}

# Every path under a folder with the bytes of each file, to tell whether
# anything changed or appeared
proc tree_snapshot {folder} {
    set snapshot {}
    foreach path [folder_contents $folder] {
        set full [file join $folder $path]
        if {[file isdirectory $full]} {
            lappend snapshot $path directory
            continue
        }
        set channel [open $full rb]
        lappend snapshot $path [read $channel]
        close $channel
    }
    return $snapshot
}

# The folders and files of a complete set of views
proc view_files {name} {
    return [list gds gds/$name.gds layout layout/$name.txt lef lef/$name.lef mag mag/$name.mag]
}

set cases [file join $root tests cases]

# BAD DESCRIPTIONS
# The out folder holds earlier views of the cell, which must be left as
# they were
set index 0
foreach {name pattern} {
    geral_bad_kind         {geral_bad_kind stage 1 (Y): unknown stage kind*}
    geral_bad_expression   {geral_bad_expression stage 1 (Y): garbled expression*}
    geral_bad_pin          {geral_bad_pin: pin B is never connected}
    geral_bad_width        {geral_bad_width stage 1 (Y): width 0.3 um is below*}
    geral_bad_direction    {geral_bad_direction: pin Y has direction 'ouput', not input or output}
    geral_bad_option       {geral_bad_option stage 1 (Y): unknown option 'sise' for a static stage*}
    geral_bad_drivers      {geral_bad_drivers stage 2 (Y): a static stage shares net Y with 1 other stage(s)}
    geral_bad_drives_input {geral_bad_drives_input stage 2 (B): drives input pin B}
    geral_bad_legal        {geral_bad_legal: 'WEN' in legal, latch or three_state is not a pin}
} {
    test describe-1.[incr index] "$name stops the build" -setup {
        set out [scratch_folder]
        earlier_views $out $name
        set before [tree_snapshot $out]
    } -body {
        lassign [build_cell $name $cases $out] code output
        list stopped [expr {$code != 0}] message [first_error $output] written [folder_contents $out] \
            views [expr {[tree_snapshot $out] eq $before ? "unchanged" : "changed"}]
    } -cleanup {
        file delete -force $out
    } -match glob -result [list stopped 1 message $pattern written [view_files $name] views unchanged]
}

# GOOD DESCRIPTION
test describe-2.1 {geral_latbit_1 builds and replaces its earlier views} -setup {
    set out [scratch_folder]
    earlier_views $out geral_latbit_1
    set before [tree_snapshot $out]
} -body {
    lassign [build_cell geral_latbit_1 [file join $root cells] $out] code output
    set after [tree_snapshot $out]
    set replaced {}
    foreach {path text} $before {
        if {$text ne "directory" && [dict exists $after $path] && [dict get $after $path] ni [list $text {}]} {
            lappend replaced $path
        }
    }
    list exit $code written [folder_contents $out] replaced $replaced
} -cleanup {
    file delete -force $out
} -result {exit 0 written {gds gds/geral_latbit_1.gds layout layout/geral_latbit_1.txt lef lef/geral_latbit_1.lef mag mag/geral_latbit_1.mag} replaced {gds/geral_latbit_1.gds layout/geral_latbit_1.txt lef/geral_latbit_1.lef mag/geral_latbit_1.mag}}

# BOUNDARY
# geral_latbit_swapped is geral_latbit_1 with WE and WEB exchanged on the
# write three-state only, which changes the strip orders and the wiring.
set index 0
foreach {name folder} [list geral_latbit_1 [file join $root cells] geral_latbit_swapped $cases] {
    test describe-3.[incr index] "$name builds with every drawn rect inside its boundary" -setup {
        set out [scratch_folder]
    } -body {
        lassign [build_cell $name $folder $out] code output
        if {$code != 0} {
            return "exit $code: [first_error $output]"
        }
        set mag [file join $out mag $name.mag]
        regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} [file_text $mag] -> width height
        lassign [lef_size [file join $out lef $name.lef]] lefWidth lefHeight
        list size [expr {abs($width * 0.005 - $lefWidth) < 1e-6 && abs($height * 0.005 - $lefHeight) < 1e-6}] \
            outside [mag_outside $mag]
    } -cleanup {
        file delete -force $out
    } -result {size 1 outside {}}
}

# CHECKER
test describe-4.1 {rects touching each edge and the rails are inside} -body {
    mag_outside [file join $cases geral_mag_edges.mag]
} -result {}

test describe-4.2 {rects 5 nm past each edge, or past a rail's reach, are reported} -body {
    mag_outside [file join $cases geral_mag_past.mag]
} -result {{pmos 28 298 64 545} {ndiffc 30 -1 50 20} {poly -1 100 20 120} {polycont 80 200 93 220} {locali 30 -18 50 17} {locali 30 527 50 562} {viali 29 -18 63 16} {metal1 40 -49 60 48} {metal1 -1 -48 92 48}}

test describe-4.3 {a rect line cut short is refused} -body {
    mag_outside [file join $cases geral_mag_garbled.mag]
} -returnCodes error -match glob -result {*geral_mag_garbled.mag: garbled line under ndiff: rect 0 47 28}

test describe-4.4 {a missing .mag is refused} -body {
    mag_outside [file join $cases geral_mag_none.mag]
} -returnCodes error -match glob -result {couldn't open*geral_mag_none.mag*}

set edges [file_text [file join $cases geral_mag_edges.mag]]
set index 4
foreach {what from to refusal} {
    {no FIXED_BBOX} {string FIXED_BBOX 0 0 92 544} {} {edges: no FIXED_BBOX}
    {another magscale} {magscale 1 2} {magscale 1 1} {edges: magscale is not 1 2}
    {an unknown layer} {<< pdiffc >>} {<< pdifc >>} {edges: unknown layer pdifc}
    {no end} {<< end >>} {} {edges: ends without << end >>}
} {
    test describe-4.[incr index] "a .mag with $what is refused" -body {
        mag_outside_text [string map [list $from $to] $edges] edges
    } -returnCodes error -result $refusal
}

# FAILED WRITE
# A build that fails while it moves its views into place leaves the out
# folder as it found it. In the first case a folder stands where the GDS
# belongs. In the second a file stands where the layout folder belongs,
# which stops the write after the new mag, gds and lef are in place.
test describe-5.1 {a folder in place of the gds stops the build and keeps the earlier lef} -setup {
    set out [scratch_folder]
    earlier_views $out geral_latbit_1 lef
    file mkdir [file join $out gds geral_latbit_1.gds]
    set channel [open [file join $out gds geral_latbit_1.gds keep] w]
    puts $channel "not a view"
    close $channel
    set before [tree_snapshot $out]
} -body {
    lassign [build_cell geral_latbit_1 [file join $root cells] $out] code output
    list stopped [expr {$code != 0}] message [first_error $output] written [folder_contents $out] \
        views [expr {[tree_snapshot $out] eq $before ? "unchanged" : "changed"}]
} -cleanup {
    file delete -force $out
} -match glob -result {stopped 1 message {geral_latbit_1: cannot replace */gds/geral_latbit_1.gds, which is not a file} written {gds gds/geral_latbit_1.gds gds/geral_latbit_1.gds/keep lef lef/geral_latbit_1.lef} views unchanged}

test describe-5.2 {a file in place of the layout folder puts back the earlier mag, gds and lef} -setup {
    set out [scratch_folder]
    earlier_views $out geral_latbit_1 {mag gds lef}
    set channel [open [file join $out layout] w]
    puts $channel "not a folder"
    close $channel
    set before [tree_snapshot $out]
} -body {
    lassign [build_cell geral_latbit_1 [file join $root cells] $out] code output
    list stopped [expr {$code != 0}] message [first_error $output] written [folder_contents $out] \
        views [expr {[tree_snapshot $out] eq $before ? "unchanged" : "changed"}]
} -cleanup {
    file delete -force $out
} -match glob -result {stopped 1 message {geral_latbit_1: can't create directory "*/layout": file already exists} written {gds gds/geral_latbit_1.gds layout lef lef/geral_latbit_1.lef mag mag/geral_latbit_1.mag} views unchanged}

# LECTURE EXAMPLE
# The layout summary holds one key and value a line, as a Tcl list
proc summary_file {path} {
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
    return $summary
}

test describe-6.1 {geral_lecture_1 is drawn in one break-free order on both strips} -setup {
    set out [scratch_folder]
} -body {
    lassign [build_cell geral_lecture_1 $cases $out] code output
    if {$code != 0} {
        return "exit $code: [first_error $output]"
    }
    set summary [summary_file [file join $out layout geral_lecture_1.txt]]
    set n [dict get $summary order_n]
    set p [dict get $summary order_p]
    set faults {}
    if {$n ne $p} {
        lappend faults "n strip $n, p strip $p"
    }
    if {"|" in $n || "|" in $p} {
        lappend faults "break in $n"
    }
    if {[lsort $n] ne {A B C D E}} {
        lappend faults "n strip $n is not one column a gate"
    }
    if {[dict get $summary common] ne "1"} {
        lappend faults "common is '[dict get $summary common]'"
    }
    return $faults
} -cleanup {
    file delete -force $out
} -result {}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
