# usage: GERAL_ODB=FILE GERAL_NETLIST=FILE openroad -exit -no_init -no_splash block/compare.tcl
# Compares every geral instance of a routed database with the structural
# netlist that has supply pins: its cell, every pin and that pin's net.

# ROW CELLS
# Named geral_FUNCTION_DRIVE, which the control module's name is not
proc row_cell {master} {
    regexp {^geral_[a-z0-9]+_[0-9]+$} $master
}

# NETLIST
# Every statement must be a module header, a wire, an instance or the end
# of the module; any other is an error, not a skip.
proc read_netlist {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text {} text

    set instances {}
    set bitlines {}
    set statements [split $text ";"]
    set last [string trim [lindex $statements end]]
    if {$last ne "endmodule"} {
        error "netlist does not end with endmodule: '$last'"
    }
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim $statement]
        if {[regexp {^endmodule\s+} $statement]} {
            error "netlist holds more than one module"
        }
        if {[regexp {^module\s+\w+\s*\(.*\)$} $statement]} {
            continue
        }
        if {[regexp {^wire\s+(\[\d+:\d+\]\s+)?(\w+)$} $statement -> range name]} {
            if {[string match *bitline* $name]} {
                lappend bitlines $name
            }
            continue
        }
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> master name body]} {
            error "unparsed statement: '$statement'"
        }
        if {![row_cell $master]} {
            continue
        }
        set pins {}
        foreach connection [split $body ,] {
            if {![regexp {^\s*\.(\w+)\s*\(\s*([^()\s]+)\s*\)\s*$} $connection -> pin net]} {
                error "unparsed connection of $name: '[string trim $connection]'"
            }
            if {[dict exists $pins $pin]} {
                error "pin $pin of $name is connected twice"
            }
            dict set pins $pin $net
        }
        if {[dict exists $instances $name]} {
            error "instance $name appears twice"
        }
        dict set instances $name [list $master $pins]
    }
    return [list $instances $bitlines]
}

# BUFFERS
# The flow may buffer a net that a geral pin reads; the pin still reads
# the netlist's net when a chain of kit buffers leads back to it.
proc reaches {net expected} {
    for {set step 0} {$step < 8} {incr step} {
        if {[$net getName] eq $expected} {
            return 1
        }
        set drivers {}
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {
                lappend drivers $iterm
            }
        }
        if {[llength $drivers] != 1} {
            return 0
        }
        set driver [lindex $drivers 0]
        if {![regexp {^sky130_fd_sc_hd__(clk)?buf_\d+$} [[[$driver getInst] getMaster] getName]]} {
            return 0
        }
        set input [[$driver getInst] findITerm A]
        if {$input eq "NULL" || [$input getNet] eq "NULL"} {
            return 0
        }
        set net [$input getNet]
    }
    return 0
}

proc compare {odb netlist} {
    lassign [read_netlist $netlist] instances bitlines
    if {[dict size $instances] == 0} {
        error "netlist $netlist has no geral instance"
    }
    if {![file readable $odb]} {
        error "cannot read $odb"
    }
    read_db $odb
    set block [ord::get_db_block]

    set faults {}
    set pins 0
    set found {}
    foreach inst [$block getInsts] {
        set name [$inst getName]
        set master [[$inst getMaster] getName]
        if {[dict exists $instances $name]} {
            dict set found $name 1
        } elseif {[row_cell $master]} {
            lappend faults "$name: a $master that the netlist does not hold"
            continue
        } else {
            continue
        }

        lassign [dict get $instances $name] expected connections
        if {$master ne $expected} {
            lappend faults "$name: $master in place of $expected"
            continue
        }
        if {![$inst isDoNotTouch]} {
            lappend faults "$name: not dont_touch"
        }
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            set net [$iterm getNet]
            if {![dict exists $connections $pin]} {
                if {$net ne "NULL"} {
                    lappend faults "$name/$pin: on [$net getName], which the netlist does not connect"
                }
                continue
            }
            set want [dict get $connections $pin]
            dict unset connections $pin
            incr pins
            if {$net eq "NULL"} {
                lappend faults "$name/$pin: on no net, not $want"
            } elseif {![reaches $net $want]} {
                lappend faults "$name/$pin: on [$net getName], not $want"
            }
        }
        foreach pin [dict keys $connections] {
            lappend faults "$name/$pin: the cell has no such pin"
        }
    }
    foreach name [dict keys $instances] {
        if {![dict exists $found $name]} {
            lappend faults "$name: missing from the database"
        }
    }

    # BITLINES
    set nets 0
    foreach net [$block getNets] {
        regexp {^(\w+)\[\d+\]$} [$net getName] -> base
        if {[info exists base] && $base in $bitlines} {
            incr nets
            if {![$net isDoNotTouch]} {
                lappend faults "[$net getName]: not dont_touch"
            }
        }
        unset -nocomplain base
    }
    if {$nets == 0} {
        lappend faults "no bitline net of the netlist in the database"
    }

    foreach fault $faults {
        puts "mismatch $fault"
    }
    puts "instances = [dict size $found]"
    puts "pins = $pins"
    puts "bitlines = $nets"
    puts "mismatches = [llength $faults]"
    return [llength $faults]
}

if {[catch {compare $::env(GERAL_ODB) $::env(GERAL_NETLIST)} result]} {
    puts "error: $result"
    exit 2
}
exit [expr {$result > 0}]
