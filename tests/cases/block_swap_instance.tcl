# Deliberate test bug: column driver bank_0_bit_0 (geral_rdrv_4) replaced by
# a kit sky130_fd_sc_hd__ebufn_4 of the same name, place and nets.
read_db $env(IN)
set block [ord::get_db_block]
set old [$block findInst bank_0_bit_0]
set location [$old getLocation]
set orient [$old getOrient]

# The bitlines are dont_touch, which refuses any change to their pins
set bitlines {}
foreach name {local_bitline_0[0] global_bitline[0]} {
    set net [$block findNet $name]
    $net setDoNotTouch 0
    lappend bitlines $net
}

$old setDoNotTouch 0
odb::dbInst_destroy $old
set master [[ord::get_db] findMaster sky130_fd_sc_hd__ebufn_4]
set new [odb::dbInst_create $block $master bank_0_bit_0]
$new setOrient $orient
$new setLocation {*}$location
$new setPlacementStatus PLACED
foreach {pin name} {A local_bitline_0[0] TE_B bank_reb[0] Z global_bitline[0]} {
    [$new findITerm $pin] connect [$block findNet $name]
}
$new setDoNotTouch 1

foreach net $bitlines {
    $net setDoNotTouch 1
}

write_db $env(OUT)
