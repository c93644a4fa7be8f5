# Deliberate test bug: a kit buffer (sky130_fd_sc_hd__buf_2) from search[0]
# drives the local bitline local_bitline_1[3] against its four geral_latrd_1
# three-state drivers. Every geral pin stays on the netlist's net.
read_db $env(IN)
set block [ord::get_db_block]
set bitline [$block findNet {local_bitline_1[3]}]

set buffer [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__buf_2] bitline_1_3_driver]
[$buffer findITerm A] connect [$block findNet {search[0]}]
$bitline setDoNotTouch 0
[$buffer findITerm X] connect $bitline
$bitline setDoNotTouch 1

write_db $env(OUT)
