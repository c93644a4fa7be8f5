package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
set deck [file join $here cases spice_devices.spice]

proc devices_by_name {path cell} {
    set result {}
    foreach device [spice_devices $path $cell] {
        dict set result [dict get $device name] $device
    }
    return $result
}

# GOOD SUBCIRCUIT
test spice-1.1 {only transistor lines are listed, in file order} -body {
    lmap device [spice_devices $deck good_inv] {dict get $device name}
} -result {X0 XMP1 M2}

test spice-1.2 {terminals and model of a magic line} -body {
    set device [dict get [devices_by_name $deck good_inv] X0]
    dict filter $device key type d g s b
} -result {type sky130_fd_pr__nfet_01v8 d Y g A s VGND b VNB}

test spice-1.3 {scaled magic sizes come out in um} -body {
    set device [dict get [devices_by_name $deck good_inv] X0]
    list [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device m]
} -result {0.42 0.15 1 1}

test spice-1.4 {continuation lines are joined across a comment} -body {
    set device [dict get [devices_by_name $deck good_inv] XMP1]
    list [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device m]
} -result {1.0 0.15 2 1}

test spice-1.5 {sizes in metres and spaced parameters} -body {
    set device [dict get [devices_by_name $deck good_inv] M2]
    list [dict get $device w] [dict get $device l] [dict get $device m]
} -result {0.42 0.15 2}

test spice-1.6 {subckt names match without regard to case} -body {
    llength [spice_devices $deck GOOD_INV]
} -result 3

# ERRORS
test spice-2.1 {a device line with a missing terminal names file and line} -body {
    spice_devices $deck garbled_inv
} -returnCodes error -match glob -result "$deck:17: cannot parse device line*XMP1 Y A VPWR*"

test spice-2.2 {an absent subckt is an error} -body {
    spice_devices $deck no_such_cell
} -returnCodes error -result "$deck: no .subckt no_such_cell"

test spice-2.3 {an unknown suffix is an error} -body {
    spice_device {XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.42x L=0.15}
} -returnCodes error -result {unknown suffix in 0.42x}

test spice-2.4 {a missing width is an error} -body {
    spice_device {XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15}
} -returnCodes error -result {no W=}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
