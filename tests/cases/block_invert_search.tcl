# Deliberate test bug: a kit inverter between search[0] and SL of
# entry_2_bit_0, so that the entry compares its key bit inverted.
read_db $env(IN)
set block [ord::get_db_block]
set load [$block findInst entry_2_bit_0]
set pin [$load findITerm SL]
set source [$pin getNet]

set inverter [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__inv_1] search_0_inverter]
set output [odb::dbNet_create $block search_0_inverted]
[$inverter findITerm A] connect $source
[$inverter findITerm Y] connect $output

$load setDoNotTouch 0
$pin disconnect
$pin connect $output
$load setDoNotTouch 1

write_db $env(OUT)
