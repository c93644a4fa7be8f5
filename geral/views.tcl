namespace eval geral::views {}

# BUILD
# Plans, routes and draws one cell, then writes its views under the
# given folder. Nothing is written unless every step succeeds.

proc geral::views::build {name folder} {
    set description $::geral::cells($name)
    set plans {}
    foreach candidate [geral::place::candidates $description] {
        set plan [geral::place::plan $description $candidate]
        set rank [list [dict get $candidate breaks] [llength [dict get $candidate columns]] {*}[geral::route::congestion $plan]]
        lappend plans [list $rank $plan]
    }
    foreach key {3 2 1 0} {
        set plans [lsort -integer -index [list 0 $key] $plans]
    }
    set chosen {}
    set tried 0
    foreach entry $plans {
        set plan [lindex $entry 1]
        incr tried
        set routed [geral::route::wires $plan]
        if {![dict exists $routed failed]} {
            set chosen $plan
            break
        }
    }
    if {$chosen eq {}} {
        error "$name: no strip order of $tried could be routed"
    }
    set plan $chosen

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
    set misses [geral::route::li $plan $description]
    if {$misses ne {}} {
        puts "note: $name pins off every track crossing: $misses"
    }
    geral::route::poly $plan
    geral::route::frame $plan
    geral::route::metal [dict get $routed shapes]
    geral::route::pins $plan $description

    write $name $folder
    return [dict create plan $plan tried $tried]
}

proc geral::views::write {name folder} {
    foreach sub {mag gds lef} {
        file mkdir [file join $folder $sub]
    }
    set folder [file normalize $folder]
    set here [pwd]
    magic::select top cell
    cd [file join $folder mag]
    magic::save $name
    cd $here
    MaskHints [file join $folder mag $name.mag]
    magic::gds write [file join $folder gds $name.gds]
    magic::lef write [file join $folder lef $name.lef]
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
