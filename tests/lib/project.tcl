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
