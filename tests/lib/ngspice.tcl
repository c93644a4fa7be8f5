# MODELS
# Only the fet files of the combined library are read, because the whole
# library takes several times longer to load. The kit's special and hvt
# devices are not in them, so kit cells can't be simulated this way.
proc ngspice_models {process} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name [list parameters_fet_$process parameters_res_nom models_global models_fet] {
        set path [file join $folder $name.spice]
        if {![file exists $path]} {
            error "no model file $path"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

# The same files with what the kit's cells need as well (special_nfet_01v8
# and the other devices that the hd cells draw), in the order that signoff
# writes them into its header
proc ngspice_kit_models {process} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list [ngspice_models $process]]
    set names [list continuous/parameters_cap_nom continuous/models_bjt continuous/models_diodes \
        continuous/models_resistors continuous/models_capacitors corners/$process corners/$process/specialized_cells \
        rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin]
    foreach name $names {
        set path [file join $folder $name.spice]
        if {![file exists $path]} {
            error "no model file $path"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

# BENCH DECKS
# A [[bench]] deck wrapped as signoff runs it: models, supply and
# temperature ahead of the cell netlists, then the deck less its title.
proc ngspice_bench_deck {text netlists process vdd temp} {
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    set deck [list "* [lindex $lines 0]" [ngspice_models $process] ".param vdd=$vdd" ".temp $temp"]
    foreach path $netlists {
        if {![file exists $path]} {
            error "no netlist $path"
        }
        lappend deck ".include [file normalize $path]"
    }
    lappend deck $body
    return [join $deck \n]
}

# RUNNING
# The benches' own runner
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench ngspice.tcl]

# FIGURES
# Every "name = number" line under the measures' heading, in lower case.
# ngspice prints 0 for a window that lies outside the run, with from after
# to, so such a window is an error rather than a figure.
proc ngspice_figures {text} {
    set figures [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Measurements for } $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\s*Total analysis time} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {$value eq "failed"} {
            error "the measure $name failed"
        }
        if {[catch {spice_number $value} number]} {
            error "the measure $name is not a number: $line"
        }
        if {[regexp {from=\s*(\S+)\s+to=\s*(\S+)} $rest -> from to] && [spice_number $from] > [spice_number $to]} {
            error "the window of $name lies outside the run: $line"
        }
        if {[dict exists $figures $name]} {
            error "the measure $name is printed twice"
        }
        dict set figures $name $number
    }
    return $figures
}

proc ngspice_figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name was printed"
    }
    return [dict get $figures $name]
}
