# Every file and folder under a folder, as sorted relative paths
proc folder_contents {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} {
            continue
        }
        lappend found $name
        if {[file isdirectory $path]} {
            foreach inner [folder_contents $path] {
                lappend found $name/$inner
            }
        }
    }
    return [lsort $found]
}

# Names and contents of the files in a folder, to tell whether it changed
proc folder_snapshot {folder} {
    set snapshot {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder *]] {
        set channel [open $path rb]
        lappend snapshot [file tail $path] [read $channel]
        close $channel
    }
    return $snapshot
}

proc scratch_folder {} {
    return [exec mktemp -d -t geral-test.XXXXXX]
}

# Cells that the Makefile builds and that have a description in cells/
proc listed_cells {root} {
    set channel [open [file join $root Makefile]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^CELLS\s*:?=\s*(.*)$} $text -> names]} {
        error "no CELLS in the Makefile"
    }
    set cells {}
    foreach name $names {
        if {[file exists [file join $root cells $name.tcl]]} {
            lappend cells $name
        }
    }
    return $cells
}

# COMMAND BENCHES
# Runs a bench script in a run folder as signoff does, with the settings
# changed for the run alone; a setting given as {} is left unset. Returns
# the exit code, output, error output and the folder.
proc run_command_bench {script folder arguments changes {path {}}} {
    global env
    set changes [dict merge [dict create SIGNOFF_DIR $folder] $changes]
    if {$path ne {}} {
        dict set changes PATH $path
    }
    set saved [dict create]
    dict for {name value} $changes {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        if {$value eq {}} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set errors [file join $folder stderr.txt]
    set status [catch {exec tclsh $script {*}$arguments 2> $errors} output options]
    foreach name [dict keys $changes] {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset -nocomplain env($name)
        }
    }

    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    return [list $code $output $text $folder]
}

# OPENROAD SCRIPTS
# Runs a script under OpenROAD with some variables set, returns
# {code stdout stderr}. A run killed by a signal gives the signal's name
# as its code.
proc run_openroad {path settings} {
    global env
    set saved {}
    foreach {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set folder [scratch_folder]
    set status [catch {
        exec openroad -exit -no_init -no_splash $path </dev/null >[file join $folder stdout] 2>[file join $folder stderr]
    } message options]
    foreach {name value} $settings {
        unset env($name)
    }
    dict for {name value} $saved {
        set env($name) $value
    }

    set streams {}
    foreach stream {stdout stderr} {
        set channel [open [file join $folder $stream]]
        lappend streams [read $channel]
        close $channel
    }
    file delete -force $folder

    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ni {CHILDSTATUS CHILDKILLED}} {
            error $message
        }
    }
    return [list $code {*}$streams]
}
