package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib project.tcl]

# Runs the Magic build of one cell and returns its exit code and output
proc build_cell {name cellFolder outFolder} {
    global env root
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get env GERAL_*]
    set env(GERAL_CELLS) $name
    set env(GERAL_OUT) $outFolder
    set env(GERAL_CELL_DIR) $cellFolder
    set here [pwd]
    cd $root
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile scripts/build.tcl </dev/null 2>@1
    } output options]
    cd $here
    array unset env GERAL_*
    array set env $saved

    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    return [list $code $output]
}

proc first_error {output} {
    if {[regexp -line {^error: (.*)$} $output -> message]} {
        return $message
    }
    return {}
}

set cases [file join $root tests cases]
set lef [file join $root lef]

# BAD DESCRIPTIONS
set index 0
foreach {name pattern} {
    geral_bad_kind       {geral_bad_kind stage 1 (Y): unknown stage kind*}
    geral_bad_expression {geral_bad_expression stage 1 (Y): garbled expression*}
    geral_bad_pin        {geral_bad_pin: pin B is never connected}
    geral_bad_width      {geral_bad_width stage 1 (Y): width 0.3 um is below*}
} {
    test describe-1.[incr index] "$name stops the build" -setup {
        set out [scratch_folder]
        set before [folder_snapshot $lef]
    } -body {
        lassign [build_cell $name $cases $out] code output
        list stopped [expr {$code != 0}] message [first_error $output] \
            written [folder_contents $out] lef [expr {[folder_snapshot $lef] eq $before ? "unchanged" : "changed"}]
    } -cleanup {
        file delete -force $out
    } -match glob -result [list stopped 1 message $pattern written {} lef unchanged]
}

# GOOD DESCRIPTION
test describe-2.1 {geral_latbit_1 builds and writes its views} -setup {
    set out [scratch_folder]
    set before [folder_snapshot $lef]
} -body {
    lassign [build_cell geral_latbit_1 [file join $root cells] $out] code output
    list exit $code written [folder_contents $out] \
        lef [expr {[folder_snapshot $lef] eq $before ? "unchanged" : "changed"}]
} -cleanup {
    file delete -force $out
} -result {exit 0 written {gds gds/geral_latbit_1.gds lef lef/geral_latbit_1.lef mag mag/geral_latbit_1.mag} lef unchanged}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
