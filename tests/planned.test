package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib project.tcl]
source [file join $root tests lib mag.tcl]
lappend auto_path [file join $root geral]
package require geral
set geral_attempt_limit $geral::views::attempt_limit

# The planned cells of the plan that are not signed off yet
set expected {geral_rdmux2i_2 geral_rdrv_2 geral_rom0_1 geral_rom1_1 geral_wlnand3_2 geral_wldrv_4}
set planned [lsort [lmap path [glob -nocomplain -directory [file join $root doc planned] *.tcl] {
    file rootname [file tail $path]
}]]

# BUILD
# Every description is built into build/planned, one Magic process a cell,
# as many at once as there are cores. Each build leaves its log and exit
# status beside its views.
set out [file join $root build planned]
file delete -force $out
file mkdir $out
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set jobs [exec nproc]
set script [string map [list @OUT@ $out @RC@ $rcfile @DIR@ [file join $root doc planned]] {
    GERAL_CELLS=$1 GERAL_OUT=@OUT@ GERAL_CELL_DIR=@DIR@ \
        magic -dnull -noconsole -rcfile @RC@ scripts/build.tcl </dev/null >@OUT@/$1.log 2>&1
    echo $? >@OUT@/$1.status
}]
set here [pwd]
cd $root
exec printf {%s\n} {*}$planned | xargs -P $jobs -I @ sh -c $script sh @
cd $here

proc build_result {name} {
    global out
    set status [string trim [file_text [file join $out $name.status]]]
    set log [file_text [file join $out $name.log]]
    if {$status ne "0"} {
        if {[regexp -line {^error: (.*)$} $log -> message]} {
            return "exit $status: $message"
        }
        return "exit $status with no message"
    }
    if {![regexp -line "^built $name: (\\d+) sites, (\\d+) plans tried, (\[0-9.\]+) s$" $log -> sites attempts seconds]} {
        return "no build line in the log"
    }
    return [list built $sites $attempts $seconds]
}

# DESCRIPTIONS
test planned-1.1 {doc/planned holds the six planned cells} -body {
    set planned
} -result [lsort $expected]

# LAYOUTS
# A cell that is written has routed within the attempt limit and passed the
# generator's boundary, pin crossing and free track checks.
set index 0
foreach name $planned {
    test planned-2.[incr index] "$name builds within the attempt limit" -body {
        set result [build_result $name]
        if {[lindex $result 0] ne "built"} {
            return $result
        }
        expr {[lindex $result 2] <= $geral_attempt_limit ? "within" : "[lindex $result 2] attempts"}
    } -result within
}

set index 0
foreach name $planned {
    test planned-3.[incr index] "$name keeps every drawn rect inside its boundary" -body {
        set mag [file join $out mag $name.mag]
        if {![file exists $mag]} {
            return "no $name.mag: [build_result $name]"
        }
        mag_outside $mag
    } -result {}
}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
