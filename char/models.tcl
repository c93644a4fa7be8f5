namespace eval char {
    variable limits [file join [file dirname [file dirname [file normalize [info script]]]] signoff geral.limits.toml]
}

# CORNERS
# The [[corner]] tables of the locked limits file, each as a dict of name,
# process, vdd and temp
proc char::corners {{path {}}} {
    variable limits
    if {$path eq {}} {
        set path $limits
    }
    if {![file exists $path]} {
        error "no limits file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || $line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "garbled line in a corner of $path: $line"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend corners $current
    }

    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        if {![string is double -strict [dict get $corner vdd]] || ![string is double -strict [dict get $corner temp]]} {
            error "corner [dict get $corner name] of $path has a garbled vdd or temp"
        }
    }
    if {$corners eq {}} {
        error "$path has no corner"
    }
    return $corners
}

proc char::corner {name {path {}}} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# MODEL SUBSET
# The library section of the process, with only its .param lines, its
# parameter files and the global and fet model files. The other devices
# take about 7 s to load in each ngspice process.
proc char::library {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
}

proc char::section {path process} {
    if {![file exists $path]} {
        error "no model library $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .lib] && [lindex $words 1] eq $process} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [string equal -nocase [lindex $words 0] .endl]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "$path has no section $process"
    }
    return $lines
}

proc char::subset {process} {
    set path [library]
    set folder [file dirname $path]
    set header {}
    set files 0
    foreach line [section $path $process] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .param {
                lappend header $line
            }
            .include {
                set file [string trim [lindex $words 1] {"'}]
                if {[regexp {^parameters_|^models_(global|fet)\.spice$} [file tail $file]]} {
                    lappend header ".include [file join $folder $file]"
                    if {[regexp {fet} [file tail $file]]} {
                        incr files
                    }
                }
            }
        }
    }
    if {$files != 2} {
        error "section $process of $path does not name one fet parameter file and one fet model file"
    }
    return $header
}

# The deck's header at a corner: the subset, or the whole section where
# whole is set
proc char::header {corner {whole 0}} {
    set process [dict get $corner process]
    if {$whole} {
        set lines [list ".lib [library] $process"]
    } else {
        set lines [subset $process]
    }
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}
