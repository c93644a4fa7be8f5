namespace eval geral {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
}

foreach step {tech network sizing stack_factors euler place route views} {
    source [file join $geral::home $step.tcl]
}

proc geral::load_cell {name {folder {}}} {
    if {$folder eq {}} {
        set folder [file join [file dirname $geral::home] cells]
    }
    source [file join $folder $name.tcl]
    return $::geral::cells($name)
}

package provide geral $geral::version
