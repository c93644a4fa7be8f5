package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib project.tcl]

set script [file join $root block compare.tcl]
set cases [file join $root tests cases]
set routed [file join $root build block results sky130hd geral_block base 6_final.odb]
set netlist [file join $root build block geral_block_power.v]

proc run_compare {odb netlist} {
    run_openroad $::script [list GERAL_ODB $odb GERAL_NETLIST $netlist]
}

# Counts and mismatches of a report. Any other line is an error.
proc report {output} {
    set counts {}
    set mismatches {}
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp {^mismatch (.+)$} $line -> fault]} {
            lappend mismatches $fault
        } elseif {[regexp {^(instances|pins|bitlines|complements|mismatches) = (\d+)$} $line -> name value]} {
            dict set counts $name $value
        } else {
            error "unexpected output line: $line"
        }
    }
    return [list $counts $mismatches]
}

# Exit code, counts, mismatches and error output of a comparison
proc compared {odb netlist} {
    lassign [run_compare $odb $netlist] code output errors
    return [list $code {*}[report $output] $errors]
}

# Exit code and last line of a comparison that stops on an error
proc refused {odb netlist} {
    lassign [run_compare $odb $netlist] code output errors
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# PLANTED DATABASES
# A script from tests/cases edits a copy of the routed database, which is
# then compared with the netlist. A script that fails is an error.
proc planted {name {settings {}}} {
    global cases routed netlist
    set folder [scratch_folder]
    set copy [file join $folder $name.odb]
    try {
        lassign [run_openroad [file join $cases $name.tcl] [list IN $routed OUT $copy {*}$settings]] code output errors
        if {$code != 0 || ![file exists $copy]} {
            error "$name.tcl stopped with exit $code: $output$errors"
        }
        return [compared $copy $netlist]
    } finally {
        file delete -force $folder
    }
}

# NETLIST COPIES
# Writes a copy of the power netlist with every match of each pattern
# replaced. A pattern that matches nothing is an error.
proc edited_netlist {folder edits} {
    global netlist
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "no match for $pattern"
        }
    }
    set copy [file join $folder geral_block_power.v]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

set agree {instances 120 pins 1152 bitlines 24 complements 16 mismatches 0}

# ROUTED BLOCK
test block-1.1 {the routed database agrees with the power netlist} -body {
    compared $routed $netlist
} -result [list 0 $agree {} {}]

# FAULTS PLANTED IN THE DATABASE
test block-2.1 {a column driver swapped for a kit three-state buffer fails} -body {
    planted block_swap_instance
} -result {1 {instances 120 pins 1144 bitlines 24 complements 16 mismatches 1} {{bank_0_bit_0: sky130_fd_sc_hd__ebufn_4 in place of geral_rdrv_4}} {}}

test block-2.2 {a supply pin on no net fails} -body {
    planted block_open_supply
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 1} {{word_3_bit_5/VPWR: on no net, not VDD}} {}}

test block-2.3 {RE and REB exchanged on one latrd_1 fail} -body {
    planted block_swap_read_enables
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 2} {{word_6_bit_2/RE: on row_reb[2], not row_re[2]} {word_6_bit_2/REB: on row_re[2], not row_reb[2]}} {}}

test block-2.4 {a geral instance without dont_touch fails} -body {
    planted block_release_instance
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 1} {{entry_5_valid: not dont_touch}} {}}

test block-2.5 {a bitline without dont_touch fails} -body {
    planted block_release_bitline
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 1} {{global_bitline[6]: not dont_touch}} {}}

test block-2.9 {a WEB inverter without dont_touch fails} -body {
    lassign [planted block_release_complement] code counts mismatches
    list $code [dict get $counts mismatches] [regexp {^control/.*word_complement: drives WEB and is not dont_touch$} [lindex $mismatches 0]]
} -result {1 1 1}

test block-2.6 {a kit inverter between search[0] and an SL pin fails} -body {
    planted block_invert_search
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 1} {{entry_2_bit_0/SL: on search_0_inverted, not search[0]}} {}}

# A buffer in a dont_touch net can only come from a flow that broke
# dont_touch, so the buffer rule must not accept it.
test block-2.7 {a kit buffer between a local bitline and a column driver's A fails} -body {
    planted block_buffer_bitline
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 1} {{bank_0_bit_0/A: on bitline_0_0_buffered, not local_bitline_0[0]}} {}}

test block-2.8 {a kit driver added to a local bitline fails} -body {
    lassign [planted block_drive_bitline] code counts mismatches errors
    list $code [dict get $counts mismatches] [lsearch -all -inline -glob $mismatches {*local_bitline_1\[3\]*}] $errors
} -match glob -result {1 1 {{*local_bitline_1?3?*}} {}}

# BUFFERS THE FLOW MAY INSERT
test block-3.1 {a kit buffer between search[0] and an SL pin passes} -body {
    planted block_buffer_search {MASTER sky130_fd_sc_hd__buf_2}
} -result [list 0 $agree {} {}]

# The flow buffered every port of this block with clkdlybuf4s50_1
test block-3.2 {a kit delay buffer between search[0] and an SL pin passes} -body {
    planted block_buffer_search {MASTER sky130_fd_sc_hd__clkdlybuf4s50_1}
} -result [list 0 $agree {} {}]

# NETLIST EDITS
test block-4.1 {a geral instance that the netlist lacks fails} -setup {
    set folder [scratch_folder]
} -body {
    compared $routed [edited_netlist $folder {{^\s*geral_latrd_1 word_7_bit_7 .*\n} {}}]
} -cleanup {
    file delete -force $folder
} -result {1 {instances 119 pins 1142 bitlines 24 complements 16 mismatches 2} {{word_7_bit_7: a geral_latrd_1 that the netlist does not hold} {local_bitline_1[7]: driven by word_7_bit_7/Z, which the netlist does not put on it}} {}}

test block-4.2 {a netlist instance that the database lacks fails} -setup {
    set folder [scratch_folder]
} -body {
    compared $routed [edited_netlist $folder {{^(\s*)(geral_latbit_1) entry_7_valid (.*)$} "&\n\\1\\2 entry_8_valid \\3"}]
} -cleanup {
    file delete -force $folder
} -result {1 {instances 120 pins 1152 bitlines 24 complements 16 mismatches 1} {{entry_8_valid: missing from the database}} {}}

test block-4.3 {the flow's netlist without supply pins fails on every supply pin} -body {
    lassign [compared $routed [file join $root build block geral_block.v]] code counts mismatches errors
    set supplies [lsearch -all -regexp $mismatches {^\w+/(VPWR: on VDD|VPB: on VDD|VGND: on VSS|VNB: on VSS), which the netlist does not connect$}]
    list $code $counts [llength $mismatches] [llength $supplies] $errors
} -result {1 {instances 120 pins 672 bitlines 24 complements 16 mismatches 480} 480 480 {}}

# INPUTS THAT CANNOT BE READ
test block-5.1 {an instance statement cut short is an error} -setup {
    set folder [scratch_folder]
} -body {
    refused $routed [edited_netlist $folder {{^(\s*geral_rdrv_4 bank_1_bit_3 \(.A\(local_bitline_1\[3\]\), .RE\(bank_re\[1\]).*;$} {\1;}}]
} -cleanup {
    file delete -force $folder
} -result {2 {error: unparsed statement: 'geral_rdrv_4 bank_1_bit_3 (.A(local_bitline_1[3]), .RE(bank_re[1]'}}

test block-5.2 {a pin connected twice is an error} -setup {
    set folder [scratch_folder]
} -body {
    refused $routed [edited_netlist $folder {{^(\s*geral_latrd_1 word_2_bit_4 .*)\.RE\(} {\1.D(}}]
} -cleanup {
    file delete -force $folder
} -result {2 {error: pin D of word_2_bit_4 is connected twice}}

test block-5.3 {a netlist without geral instances is an error} -setup {
    set folder [scratch_folder]
} -body {
    set copy [edited_netlist $folder {{^\s*geral_[a-z0-9]+_[0-9]+ \w+ \(.*\);\n} {}}]
    string map [list $folder SCRATCH] [refused $routed $copy]
} -cleanup {
    file delete -force $folder
} -result {2 {error: netlist SCRATCH/geral_block_power.v has no geral instance}}

test block-5.4 {a missing netlist is an error} -setup {
    set folder [scratch_folder]
} -body {
    string map [list $folder SCRATCH] [refused $routed [file join $folder none.v]]
} -cleanup {
    file delete -force $folder
} -result {2 {error: couldn't open "SCRATCH/none.v": no such file or directory}}

test block-5.5 {a missing database is an error} -setup {
    set folder [scratch_folder]
} -body {
    string map [list $folder SCRATCH] [refused [file join $folder none.odb] $netlist]
} -cleanup {
    file delete -force $folder
} -result {2 {error: cannot read SCRATCH/none.odb}}

test block-5.6 {a file that is not a database is an error} -body {
    refused $netlist $netlist
} -result {2 {error: database file is not an OpenDB Database}}

# OpenROAD reports ORD-0054 for a database cut short, then crashes on the
# way out while it frees the part it read.
test block-5.7 {a database cut short is an error} -setup {
    set folder [scratch_folder]
} -body {
    set copy [file join $folder cut.odb]
    set source [open $routed rb]
    set target [open $copy wb]
    puts -nonewline $target [read $source 100000]
    close $source
    close $target
    refused $copy $netlist
} -cleanup {
    file delete -force $folder
} -result {2 {error: ORD-0054}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
