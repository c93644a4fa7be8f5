# usage: [GERAL_CELLS="cell ..."] [GERAL_LEF_DIR=dir] openroad -exit -no_init -no_splash scripts/pin_access.tcl

set ORIENTS {R0 MX MY R180}
set NEIGHBOURS {sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__ebufn_1}
set LEAST_ACCESS 2
set MARGIN_SITES 10 ;# free sites at both row ends, away from the die edge

proc repository_root {} {
    return [file dirname [file dirname [file normalize [info script]]]]
}

# CELLS of the Makefile, unless GERAL_CELLS names others
proc library_cells {root} {
    if {[info exists ::env(GERAL_CELLS)]} {
        set cells $::env(GERAL_CELLS)
    } else {
        set channel [open [file join $root Makefile]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^CELLS\s*:?=\s*(.*)$} $text -> cells]} {
            error "no CELLS in [file join $root Makefile]"
        }
    }
    if {[llength $cells] == 0} {
        error "no cells to analyse"
    }
    return $cells
}

proc platform_setting {config name} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    if {![regexp -line "^export\\s+$name\\s*\\??=\\s*(\\S+)\\s*$" $text -> value]} {
        error "no $name in $config"
    }
    return $value
}

# OpenROAD sends the stderr channel to its log on stdout, so messages are
# written to /dev/stderr to keep the table clean. It is opened for appending,
# because truncating would wipe a stderr that was redirected to a file.
proc complain {text} {
    set channel [open /dev/stderr {WRONLY APPEND}]
    puts $channel $text
    close $channel
}

# LOG CAPTURE
proc quietly {script} {
    utl::redirectStringBegin
    set status [catch {uplevel 1 $script} result]
    set log [utl::redirectStringEnd]
    return [list $status $result $log]
}

proc checked {what script} {
    lassign [uplevel 1 [list quietly $script]] status result log
    if {$status || [llength [log_errors $log]] > 0} {
        complain $log
        error "$what failed: $result"
    }
}

proc log_errors {log} {
    return [regexp -all -inline -line {^\[(?:ERROR|CRITICAL) [^\]]*\].*$} $log]
}

proc read_lef_file {path} {
    lassign [quietly [list read_lef $path]] status result log
    # The LEF parser reports its syntax errors as ODB warnings
    set errors [concat [log_errors $log] [regexp -all -inline -line {^.*ERROR \(LEFPARS-.*$} $log]]
    if {$status || [llength $errors] > 0} {
        complain $log
        error "cannot read $path: [expr {$status ? $result : [lindex $errors 0]}]"
    }
}

# FAILED RUN
# A pin without any access point stops pin_access with DRT-0073. Every line
# that reports an error must be such a line naming one of our instances, and
# at least one must be there, or the run counts as not understood.
proc parse_failure {message log instances} {
    if {$message ne "DRT-0073"} {
        error "pin_access stopped with \"$message\""
    }
    set found {}
    foreach line [split $log \n] {
        if {[string match {\[*} $line] && ![regexp {^\[(INFO|WARNING|ERROR|CRITICAL) [A-Z]{3}-\d{4}\] } $line]} {
            error "unexpected line in the pin_access log: $line"
        }
        if {![string match {*ERROR*} $line] && ![string match {*CRITICAL*} $line] && ![string match {*DRT-0073*} $line]} {
            continue
        }
        if {![regexp {^\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+) \((\S+)\)\.$} $line -> inst pin master]} {
            error "unexpected line in the pin_access log: $line"
        }
        if {![dict exists $instances $inst]} {
            error "pin_access names an unknown instance: $line"
        }
        set placed [dict get $instances $inst]
        if {[dict get $placed master] ne $master} {
            error "pin_access names $inst as an instance of $master: $line"
        }
        if {$pin ni [dict get $placed pins]} {
            error "pin_access names a pin that $inst does not have: $line"
        }
        lappend found [list $inst $pin]
    }
    if {[llength $found] == 0} {
        error "pin_access stopped with DRT-0073 but no pin was named in its log"
    }
    return $found
}

# COUNT TABLE
# Rows are {cell orient pin count}. Where one cell and orientation is placed
# more than once, the least count stands.
proc least_by_orient {rows} {
    set least {}
    foreach row $rows {
        lassign $row cell orient pin count
        set key [list $cell $orient $pin]
        if {![string is integer -strict $count] || $count < 0} {
            error "bad count \"$count\" for $cell $orient $pin"
        }
        if {![dict exists $least $key] || $count < [dict get $least $key]} {
            dict set least $key $count
        }
    }
    return $least
}

# Least count of each pin of the cells over the orientations, as
# {cell pin orient count} with the first orientation that has it
proc least_over_orients {least cells orients} {
    set result {}
    foreach cell $cells {
        set pins {}
        dict for {key count} $least {
            lassign $key name orient pin
            if {$name eq $cell && $pin ni $pins} {
                lappend pins $pin
            }
        }
        if {[llength $pins] == 0} {
            error "no pins counted for $cell"
        }
        foreach pin $pins {
            set worst {}
            foreach orient $orients {
                set key [list $cell $orient $pin]
                if {![dict exists $least $key]} {
                    error "no count for $cell $pin in $orient"
                }
                set count [dict get $least $key]
                if {$worst eq {} || $count < [lindex $worst 1]} {
                    set worst [list $orient $count]
                }
            }
            lappend result [list $cell $pin {*}$worst]
        }
    }
    return $result
}

proc short_pins {least cells orients limit} {
    set short {}
    foreach row [least_over_orients $least $cells $orients] {
        if {[lindex $row 3] < $limit} {
            lappend short $row
        }
    }
    return $short
}

# DESIGN
proc create_design {cells neighbours orients} {
    set db [ord::get_db]
    set tech [$db getTech]
    set site NULL
    foreach lib [$db getLibs] {
        if {$site eq "NULL"} {
            set site [$lib findSite unithd]
        }
    }
    if {$site eq "NULL"} {
        error "no site unithd in the LEF"
    }
    foreach name [concat $cells $neighbours] {
        if {[$db findMaster $name] eq "NULL"} {
            error "no cell $name in the LEF"
        }
    }
    foreach cell $cells {
        set signals 0
        foreach mterm [[$db findMaster $cell] getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} {
                incr signals
            }
        }
        if {$signals == 0} {
            error "no signal pins in $cell"
        }
    }

    set chip [odb::dbChip_create $db $tech]
    set block [odb::dbBlock_create $chip geral_pin_access]
    $block setDefUnits [$tech getDbUnitsPerMicron]
    set power [odb::dbNet_create $block VPWR]
    set ground [odb::dbNet_create $block VGND]
    foreach net [list $power $ground] type {POWER GROUND} {
        $net setSpecial
        $net setSigType $type
    }

    set siteWidth [$site getWidth]
    set rowHeight [$site getHeight]
    set rowWidth 0
    foreach cell $cells {
        set width 0
        foreach name [list [lindex $neighbours 0] $cell [lindex $neighbours 1]] {
            incr width [[$db findMaster $name] getWidth]
        }
        set rowWidth [expr {max($rowWidth, $width)}]
    }
    set rowSites [expr {($rowWidth + $siteWidth - 1) / $siteWidth + 2 * $::MARGIN_SITES}]

    # Rows alternate R0 and MX as the kit stacks them, so R0 and MY sit in
    # R0 rows and MX and R180 in MX rows
    set instances {}
    set row 0
    foreach cell $cells {
        foreach orient $orients {
            set y [expr {$row * $rowHeight}]
            set rowOrient [expr {$orient in {R0 MY} ? "R0" : "MX"}]
            if {$rowOrient ne [expr {$row % 2 ? "MX" : "R0"}]} {
                error "orientation $orient falls in a row of the wrong kind"
            }
            odb::dbRow_create $block row$row $site 0 $y $rowOrient HORIZONTAL $rowSites $siteWidth

            set x [expr {$::MARGIN_SITES * $siteWidth}]
            foreach name [list [lindex $neighbours 0] $cell [lindex $neighbours 1]] role {left cell right} {
                set master [$db findMaster $name]
                set inst [odb::dbInst_create $block $master row${row}_$role]
                $inst setOrient $orient
                $inst setLocation $x $y
                $inst setPlacementStatus PLACED
                incr x [$master getWidth]

                set pins {}
                foreach mterm [$master getMTerms] {
                    set iterm [$inst findITerm [$mterm getName]]
                    switch -- [$mterm getSigType] {
                        POWER {$iterm connect $power}
                        GROUND {$iterm connect $ground}
                        default {
                            $iterm connect [odb::dbNet_create $block [$inst getName]_[$mterm getName]]
                            lappend pins [$mterm getName]
                        }
                    }
                }
                dict set instances [$inst getName] [dict create master $name orient $orient pins $pins]
            }
            incr row
        }
    }
    $block setDieArea [odb::new_Rect 0 0 [expr {$rowSites * $siteWidth}] [expr {$row * $rowHeight}]]
    return [list $block $instances]
}

# PIN ACCESS
# Runs pin_access until it passes. A pin that it reports without access
# points is counted as 0 and disconnected, so that the next run analyses the
# other pins of that instance. Returns the {inst pin} found with none.
proc analyse {block instances} {
    set zero {}
    set limit 1
    dict for {inst placed} $instances {
        incr limit [llength [dict get $placed pins]]
    }
    for {set run 0} {$run < $limit} {incr run} {
        lassign [quietly {pin_access}] status message log
        if {!$status} {
            set errors [log_errors $log]
            if {[llength $errors] > 0 || ![regexp -line {^\[INFO DRT-0166\] Complete pin access\.$} $log]} {
                complain $log
                error "pin_access did not complete cleanly"
            }
            return $zero
        }
        if {[catch {parse_failure $message $log $instances} found]} {
            complain $log
            error $found
        }
        foreach pair $found {
            lassign $pair inst pin
            if {$pair in $zero} {
                error "pin_access named $inst/$pin again after it was disconnected"
            }
            set placed [dict get $instances $inst]
            dict for {other otherPlaced} $instances {
                if {[dict get $otherPlaced master] eq [dict get $placed master]
                        && [dict get $otherPlaced orient] eq [dict get $placed orient]} {
                    [[$block findInst $other] findITerm $pin] disconnect
                    lappend zero [list $other $pin]
                }
            }
        }
    }
    error "pin_access still failing after $limit runs"
}

# Tcl sees dbMPin getPinAccess only as an opaque pointer, so the points of
# one pin access index are counted as those that go when it is cleared.
proc access_points_per_index {block masters indices} {
    set before [access_points_per_mpin $block]
    set counts {}
    foreach index [lsort -integer -unique $indices] {
        foreach master $masters {
            foreach mterm [$master getMTerms] {
                foreach mpin [$mterm getMPins] {
                    $mpin clearPinAccess $index
                }
            }
        }
        set after [access_points_per_mpin $block]
        dict for {mpin total} $before {
            set left [expr {[dict exists $after $mpin] ? [dict get $after $mpin] : 0}]
            dict set counts $mpin $index [expr {$total - $left}]
        }
        set before $after
    }
    return $counts
}

proc access_points_per_mpin {block} {
    set totals {}
    foreach point [$block getAccessPoints] {
        set mpin [$point getMPin]
        if {$mpin ne "NULL"} {
            dict incr totals $mpin
        }
    }
    return $totals
}

proc count_rows {block instances zero} {
    set db [ord::get_db]
    set masters {}
    set indices {}
    dict for {inst placed} $instances {
        set master [$db findMaster [dict get $placed master]]
        if {$master ni $masters} {
            lappend masters $master
        }
        lappend indices [[$block findInst $inst] getPinAccessIdx]
    }
    set counts [access_points_per_index $block $masters [lsearch -all -inline -integer -not -exact $indices -1]]

    set rows {}
    dict for {inst placed} $instances {
        set dbInst [$block findInst $inst]
        set index [$dbInst getPinAccessIdx]
        foreach pin [dict get $placed pins] {
            set count 0
            if {[list $inst $pin] ni $zero} {
                foreach mpin [[[$dbInst findITerm $pin] getMTerm] getMPins] {
                    if {$index >= 0 && [dict exists $counts $mpin $index]} {
                        incr count [dict get $counts $mpin $index]
                    }
                }
                # pin_access stops on a pin without points, so a zero here
                # means that the pin was never analysed
                if {$count == 0} {
                    error "no access points read for $inst/$pin ([dict get $placed master])"
                }
            }
            lappend rows [list [dict get $placed master] [dict get $placed orient] $pin $count]
        }
    }
    return $rows
}

# MAIN
proc run {} {
    if {![namespace exists ::ord]} {
        error "this script runs under openroad"
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set root [repository_root]
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    set cells [library_cells $root]
    set lefDir [expr {[info exists ::env(GERAL_LEF_DIR)] ? $::env(GERAL_LEF_DIR) : [file join $root lef]}]

    set lefs [list [file join $platform lef sky130_fd_sc_hd.tlef] [file join $platform lef sky130_fd_sc_hd_merged.lef]]
    foreach cell $cells {
        lappend lefs [file join $lefDir $cell.lef]
    }
    foreach path [concat $lefs [list [file join $platform config.mk] [file join $platform make_tracks.tcl]]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set config [file join $platform config.mk]
    set signalLayers [platform_setting $config MIN_ROUTING_LAYER]-[platform_setting $config MAX_ROUTING_LAYER]
    set clockLayers [platform_setting $config MIN_CLK_ROUTING_LAYER]-[platform_setting $config MAX_ROUTING_LAYER]

    checked "set_thread_count" {set_thread_count max}
    foreach path $lefs {
        read_lef_file $path
    }
    lassign [create_design $cells $::NEIGHBOURS $::ORIENTS] block instances

    checked "track setup" {
        source [file join $platform make_tracks.tcl]
        set_routing_layers -signal $signalLayers
        set_routing_layers -clock $clockLayers
    }

    set zero [analyse $block $instances]
    set least [least_by_orient [count_rows $block $instances $zero]]

    foreach cell [concat $cells $::NEIGHBOURS] {
        foreach orient $::ORIENTS {
            dict for {key count} $least {
                lassign $key name pinOrient pin
                if {$name eq $cell && $pinOrient eq $orient} {
                    puts "access $cell $orient $pin $count"
                }
            }
        }
    }

    set pins [llength [least_over_orients $least $cells $::ORIENTS]]
    set short [short_pins $least $cells $::ORIENTS $::LEAST_ACCESS]
    foreach row $short {
        lassign $row cell pin orient count
        puts "short $cell $pin $orient $count"
    }
    puts "summary [expr {[llength $short] ? "fail" : "pass"}] cells [llength $cells] pins $pins short [llength $short] least $::LEAST_ACCESS"
    return [expr {[llength $short] > 0}]
}

proc main {} {
    if {[catch {run} result]} {
        complain "pin_access: $result"
        return 1
    }
    return $result
}

# A test sets ::procedures_only before it sources this file. OpenROAD sets
# argv0 to its own binary, so argv0 cannot tell a run from a source here.
if {![info exists ::procedures_only]} {
    exit [main]
}
