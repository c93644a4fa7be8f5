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
        if {[regexp {^wire\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)$} $statement -> high low name]} {
            if {[string match *bitline* $name]} {
                if {$high eq ""} {
                    error "bitline $name is not a bus"
                }
                for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                    lappend bitlines "$name\[$bit\]"
                }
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
# the netlist's net when a chain of kit buffers leads back to it. A
# bitline is never buffered.
proc buffer {master} {
    regexp {^sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s[0-9]+|dlygate4sd[0-9]+|dlymetal6s[0-9]+s)_[0-9]+$} $master
}

proc reaches {net expected bitlines} {
    if {$expected in $bitlines} {
        return [expr {[$net getName] eq $expected}]
    }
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
        if {![buffer [[[$driver getInst] getMaster] getName]]} {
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
            } elseif {![reaches $net $want $bitlines]} {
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

    # COMPLEMENT DRIVERS
    # repair_clock_inverters rewires any WEB driver that is not dont_touch
    set drivers {}
    foreach inst [$block getInsts] {
        if {![dict exists $instances [$inst getName]]} {
            continue
        }
        set iterm [$inst findITerm WEB]
        if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
            continue
        }
        foreach driver [[$iterm getNet] getITerms] {
            if {[$driver isOutputSignal]} {
                dict set drivers [[$driver getInst] getName] [$driver getInst]
            }
        }
    }
    dict for {name inst} $drivers {
        if {![$inst isDoNotTouch]} {
            lappend faults "$name: drives WEB and is not dont_touch"
        }
    }

    # BITLINES
    # Only the geral outputs that the netlist puts on a bitline drive it
    set nets 0
    foreach name $bitlines {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            lappend faults "$name: missing from the database"
            continue
        }
        incr nets
        if {![$net isDoNotTouch]} {
            lappend faults "$name: not dont_touch"
        }
        foreach iterm [$net getITerms] {
            if {![$iterm isOutputSignal]} {
                continue
            }
            set inst [[$iterm getInst] getName]
            set pin [[$iterm getMTerm] getName]
            set wanted {}
            if {[dict exists $instances $inst]} {
                set wanted [lindex [dict get $instances $inst] 1]
            }
            if {![dict exists $wanted $pin] || [dict get $wanted $pin] ne $name} {
                lappend faults "$name: driven by $inst/$pin, which the netlist does not put on it"
            }
        }
    }

    foreach fault $faults {
        puts "mismatch $fault"
    }
    puts "instances = [dict size $found]"
    puts "pins = $pins"
    puts "bitlines = $nets"
    puts "complements = [dict size $drivers]"
    puts "mismatches = [llength $faults]"
    return [llength $faults]
}

if {[catch {compare $::env(GERAL_ODB) $::env(GERAL_NETLIST)} result]} {
    puts "error: $result"
    exit 2
}
exit [expr {$result > 0}]
