namespace eval geral::views {}

# BUILD
# Plans, routes and draws one cell, then writes its views under the
# given folder. Nothing is written unless every step succeeds.

proc geral::views::build {name folder} {
    set description $::geral::cells($name)
    set candidates [geral::place::candidates $description]
    set chosen {}
    set tried 0
    foreach candidate $candidates {
        incr tried
        set plan [geral::place::plan $description $candidate]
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
    magic::gds write [file join $folder gds $name.gds]
    magic::lef write [file join $folder lef $name.lef]
}
