# Not a bug: a kit buffer (MASTER, such as sky130_fd_sc_hd__buf_2) between
# search[0] and SL of entry_2_bit_0, as the resizer may insert on a long
# search line.
read_db $env(IN)
set block [ord::get_db_block]
set load [$block findInst entry_2_bit_0]
set pin [$load findITerm SL]
set source [$pin getNet]

set buffer [odb::dbInst_create $block [[ord::get_db] findMaster $env(MASTER)] search_0_buffer]
set output [odb::dbNet_create $block search_0_buffered]
[$buffer findITerm A] connect $source
[$buffer findITerm X] connect $output

$load setDoNotTouch 0
$pin disconnect
$pin connect $output
$load setDoNotTouch 1

write_db $env(OUT)
